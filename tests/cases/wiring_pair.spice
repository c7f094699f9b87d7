* a pair fixture of two input units per side, in fF (mean of the sides):
* rail g 2 s 5 x 0.5 d 2, same g 8 d 0.25, own {g s} 3 {x d} 1,
* cross {g x} 0.4 {s d} 0.8; one capacitor inside GP and one between two
* nets off the pair, both left out; a cascode finger 2 ohm from M1's drain
* on xp, and a mirror finger whose source is 5 ohm from VSS
.subckt wiring_pair GP GN SP SN DP DN IBIAS VDD VSS
X0 xp__a_1 GP__n1 SP__n1 VSS sg13_lv_nmos w=2u l=0.13u
X1 xn__a_1 GN__n1 SN__n1 VSS sg13_lv_nmos w=2u l=0.13u
Rw0 GP GP__n1 10
Rw1 SP SP__n1 4
X2 DP VDD xp__a_2 VSS sg13_lv_nmos w=2u l=0.13u
Rw2 xp__a_2 xp__a_1 2
X3 xb IBIAS VSS__n2 VSS sg13_lv_nmos w=2u l=0.13u
Rw3 VSS VSS__n2 5
Cw0 GP__n1 VSS 1e-15
Cw1 GN VDD__n3 3e-15
Cw2 SP VSS 4e-15
Cw3 SN__n1 IBIAS 6e-15
Cw4 xp__a_1 VSS 0.5e-15
Cw5 VSS xn__a_2 0.5e-15
Cw6 DP VDD 2e-15
Cw7 DN__n2 VDD 2e-15
Cw8 GP GN 7e-15
Cw9 GP__n2 GN__n5 1e-15
Cw10 DP__n1 DN 0.25e-15
Cw11 GP SP__n1 2e-15
Cw12 SN GN__n1 4e-15
Cw13 xp__a_1 DP 1e-15
Cw14 DN xn__a_3 1e-15
Cw15 GP xn__a_1 0.6e-15
Cw16 xp__a_2 GN 0.2e-15
Cw17 SP__n2 DN 1.6e-15
Cw18 GP GP__n1 9e-15
Cw19 VDD VSS 5e-15
.ends
