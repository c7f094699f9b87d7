* The LNA in its bench: Lg into each input, the bond wires from each source
* through a 0 V probe, Ld from each drain to VDD, the supply, and the
* reference current drawn from VDD, around lna_core. A bench attaches its
* ports to RFP, RFN, OUTP and OUTN. The sized design's bench.sp, with the
* models, the reference current and the band, comes from the signoff
* configuration's [spice] include, so that one fixture serves every design.

* supply and reference
vdd vdd 0 {vdd}
iref vdd ibias {lna_ibias}

* gate inductors
xlgp rfp inp 0 lna_lg
xlgn rfn inn 0 lna_lg

* source leads: a probe each, then the bond wires
vprobep sp sp_bond 0
vproben sn sn_bond 0
xbondp sp_bond 0 lna_bond
xbondn sn_bond 0 lna_bond

* drain inductors
xldp dp vdd 0 lna_ld
xldn dn vdd 0 lna_ld

xcore inp inn sp sn dp dn outp outn ibias vdd 0 lna_core
