* the fixture of wiring_pair.spice at four input units per side, in fF:
* rail g 3 s 9 x 4.5 d 2, same g 12 d 0.25 s 1, own {g s} 5 {x d} 1
* {g x} 0.8, cross {g x} 0.4 {s d} 1.6
.subckt wiring_pair_large GP GN SP SN DP DN IBIAS VDD VSS
Cw0 GP VSS 2e-15
Cw1 GN VSS 4e-15
Cw2 SP VSS 8e-15
Cw3 SN VSS 10e-15
Cw4 xp__a_1 VSS 4.5e-15
Cw5 xn__a_1 VSS 4.5e-15
Cw6 DP VDD 2e-15
Cw7 DN VDD 2e-15
Cw8 GP GN 12e-15
Cw9 DP DN 0.25e-15
Cw10 SP SN 1e-15
Cw11 GP SP 4e-15
Cw12 GN SN 6e-15
Cw13 xp__a_1 DP 1e-15
Cw14 xn__a_1 DN 1e-15
Cw15 GP xp__a_2 0.8e-15
Cw16 GN xn__a_2 0.8e-15
Cw17 GP xn__a_1 0.4e-15
Cw18 GN xp__a_1 0.4e-15
Cw19 SP DN 1.6e-15
Cw20 SN DP 1.6e-15
.ends
