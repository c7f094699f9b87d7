* stand-in bench models: Lg, Ld and the bond wire as 1 mohm, a 1 uA reference
.param lna_ibias = 1e-6

.subckt lna_lg A B SUB
R1 A B 1e-3
.ends lna_lg

.subckt lna_ld A B SUB
R1 A B 1e-3
.ends lna_ld

.subckt lna_bond A B
R1 A B 1e-3
.ends lna_bond
