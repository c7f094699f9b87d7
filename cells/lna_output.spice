* lna_output: both sides' C1 over pieces of the drain buses, the fixture of the core's output parasitics
.subckt lna_output DP DN OUTP OUTN
XC1P DP OUTP cap_cmim w=11u l=11u
XC1N DN OUTN cap_cmim w=11u l=11u
.ends
