* substrate left as the internal node vss, as Magic writes an untied cell
.subckt cell D G
+ S
X0 S G D vss sg13_lv_nmos w=2u l=0.13u
Rw0 D Dx 3.0
Cw0 G vss 1e-16
.ends cell
.subckt other D G S
C0 D G 1e-16
.ends other
