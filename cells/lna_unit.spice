* lna_unit: two fingers of sg13_lv_nmos with a shared drain
.subckt lna_unit D G S
XM1 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM2 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends
