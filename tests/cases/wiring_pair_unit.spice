* a strapped unit, in fF: ds 1 gd 2 gs 3, g 4 d 5 s 6 to the substrate;
* one capacitor inside G and one between two nets off the unit left out
.subckt wiring_pair_unit D G S
X0 D__n1 G__n1 S__n1 vss sg13_lv_nmos w=2u l=0.13u
Cw0 D__n1 S 1e-15
Cw1 G__n1 D 2e-15
Cw2 S G 3e-15
Cw3 G vss 4e-15
Cw4 sub D 5e-15
Cw5 S__n2 vss 6e-15
Cw6 G G__n1 9e-15
Cw7 vss sub 7e-15
.ends
