* a sized netlist cut down to what the schematic form rewrites
.subckt lna_unit_bulk D G S B
XM1 D G S B sg13_lv_nmos w=2u l=0.13u ng=1
.ends lna_unit_bulk

.subckt lna_pair GP GN SP SN DP DN IBIAS VDD VSS
XM1P_1 XP GP SP VSS lna_unit_bulk
XM1P_2 XP GP SP VSS lna_unit_bulk
XM1N_1 XN GN SN VSS lna_unit_bulk
XM1N_2 XN GN SN VSS lna_unit_bulk
XM2P_1 DP VDD XP VSS lna_unit_bulk
XM2N_1 DN VDD XN VSS lna_unit_bulk
.ends lna_pair

.subckt lna_core INP INN SP SN DP DN OUTP OUTN IBIAS VDD VSS
Xpair GP GN SP SN DP DN IBIAS VDD VSS lna_pair
XCCP GP INP cap_cmim w=36.5u l=36.5u
XCCN GN INN cap_cmim w=36.5u l=36.5u
XC1P DP OUTP cap_cmim w=11u l=11u
XC1N DN OUTN cap_cmim w=11u l=11u
RBP GP IBIAS 20k
.ends lna_core
