* DN carries only a capacitor inside its own net
.subckt wiring_pair_bare GP GN SP SN DP DN IBIAS VDD VSS
Cw0 GP VSS 1e-15
Cw1 GN VSS 1e-15
Cw2 SP VSS 1e-15
Cw3 SN VSS 1e-15
Cw4 xp__a_1 VSS 1e-15
Cw5 xn__a_1 VSS 1e-15
Cw6 DP VDD 1e-15
Cw7 DN DN__n1 1e-15
.ends
* a capacitor with no value
.subckt wiring_pair_garbled GP GN SP SN DP DN IBIAS VDD VSS
Cw0 GP VSS 1e-15
Cw1 GN VSS 1e-15
Cw2 SP VSS
Cw3 SN VSS 1e-15
Cw4 xp__a_1 VSS 1e-15
Cw5 xn__a_1 VSS 1e-15
Cw6 DP VDD 1e-15
Cw7 DN VDD 1e-15
.ends
