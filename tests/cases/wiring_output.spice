* An output fixture by hand, in fF, each side unequal so that a swap shows.
* P side: C1 from DP__b to OUTP__a behind DP -> 0.25 -> DP__a -> 0.5 -> DP__b,
* N side: C1 from DN__b to OUTN__a behind DN -> 1.25 -> DN__b.
* drain: P 3 + 1 + 0.5 (to a net off the fixture) = 4.5, N 8, mean 6.25
* same (DP-DN) 1; bridge (DP-OUTP, DN-OUTN) 2 and 4, mean 3
* cross (DP-OUTN, DN-OUTP) 0.2 and 0.6, mean 0.4
* out: P 5 + 2 x 0.5 = 6, N 7 + 2 x 0.5 = 8, mean 7
* so, with cross twice on drain and out and once off bridge: drain 7.05, same 1,
* out 7.8, bridge 2.6; series 0.75 and 1.25, mean 1
* A capacitor inside DP (C11) is left out.
.subckt wiring_output DP DN OUTP OUTN
X0 DP__b OUTP__a cap_cmim l=11u w=11u
X1 DN__b OUTN__a cap_cmim l=11u w=11u
Rw0 DP DP__a 0.25
Rw1 DP__a DP__b 0.5
Rw2 DN DN__b 1.25
Rw3 OUTP OUTP__a 0.04
Rw4 OUTN OUTN__a 0.04
C0 DP__a DN__b 1e-15
C1 DP__b OUTP__a 2e-15
C2 OUTN__a DN__b 4e-15
C3 DP__b OUTN__a 0.2e-15
C4 DN__b OUTP 0.6e-15
C5 DP__a untied_substrate 3e-15
C6 DP untied_substrate 1e-15
C7 untied_substrate DN__b 8e-15
C8 OUTP__a untied_substrate 5e-15
C9 OUTN__a untied_substrate 7e-15
C10 OUTP OUTN__a 0.5e-15
C11 DP__a DP__b 9e-15
C12 DP__b ibias 0.5e-15
Rsubstrate untied_substrate 0 1m
.ends wiring_output

* the fixture without OUTN among its ports
.subckt wiring_output_noport DP DN OUTP
X0 DP OUTP cap_cmim l=11u w=11u
C0 DP DN 1e-15
C1 DP OUTP 2e-15
C2 DN OUTP 0.6e-15
C3 OUTP untied_substrate 5e-15
.ends wiring_output_noport

* a capacitor with a unit suffix, which Magic does not write
.subckt wiring_output_garbled DP DN OUTP OUTN
C0 DP DN 1e-15
C1 DP OUTP 2e-15
C2 DN OUTN 4f
C3 OUTP untied_substrate 5e-15
C4 OUTN untied_substrate 7e-15
.ends wiring_output_garbled

* nothing but the coupling from each drain to the other side's bottom
* plate, 1 fF each
.subckt wiring_output_cross DP DN OUTP OUTN
C0 DP OUTN 1e-15
C1 DN OUTP 1e-15
.ends wiring_output_cross

* the N side's C1 is no cap_cmim
.subckt wiring_output_nocap DP DN OUTP OUTN
X0 DP__b OUTP cap_cmim l=11u w=11u
X1 DN__b OUTN rppd w=0.5u l=1u
R0 DP DP__b 1
R1 DN DN__b 1
C0 DP DN 1e-15
C1 DP OUTP 2e-15
C2 DN OUTN 4e-15
C3 OUTP OUTN 5e-15
.ends wiring_output_nocap
