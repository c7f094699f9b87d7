* stand-in core whose two inputs differ: 40 ohm at INP, 60 ohm at INN
.subckt lna_core INP INN SP SN DP DN OUTP OUTN IBIAS VDD VSS
RP INP GP 1e-3
RGP GP VSS 40
RN INN GN 1e-3
RGN GN VSS 60
xpair DP DN stand_pair
RSP SP VSS 1k
RSN SN VSS 1k
ROP DP OUTP 1k
RON DN OUTN 1k
RIB IBIAS VSS 1k
.ends lna_core

.subckt stand_pair DP DN
RXP DP XP 1k
RXN XP DN 1k
.ends stand_pair
