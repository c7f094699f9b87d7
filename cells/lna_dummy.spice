* lna_dummy: the unit finger pair with every terminal on VSS
.subckt lna_dummy VSS
XM1 VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM2 VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends
