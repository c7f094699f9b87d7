* a core of capacitors only, each net's load by hand in fF:
* dp: rails 1 + 2 (VSS, IBIAS), same 3 over two pieces, own 4 (xpair_xp), other 5 (xpair_xn),
* differential 3 + 2 x 3 = 9; dn: rails 6, same 3, own 0.5 (OUTN), other 7 (xpair_xp);
* a capacitor inside dp is left out
.subckt lna_core INP INN SP SN DP DN OUTP OUTN IBIAS VDD VSS
C0 DP VSS 1e-15
C1 DP__n1 IBIAS 2e-15
C2 DP DN__n3 1e-15
C3 DP__n1 DN 2e-15
C4 DP xpair_xp__a1 4e-15
C5 DP__n1 xpair_xn 5e-15
C6 DN VDD 6e-15
C7 DN OUTN 0.5e-15
C8 DN__n3 xpair_xp 7e-15
C9 DP DP__n1 9e-15
C10 gp gn 1e-15
C11 gp VSS 1e-15
C12 gn VSS 1e-15
C13 xpair_xp xpair_xn 1e-15
C14 SP SN 1e-15
.ends
