* Known answer of the twotone bench: each input ends in 50 ohm, and a
* current of g1 v + g3 v^3, with v the differential input, flows through
* the two 50 ohm loads. With g1 = 20 mS and g3 = 0.422 S/V^2 the input
* amplitude at the intercept is sqrt(4/3 g1/g3) and the available power
* there, (2 v)^2 / (8 * 100), is 0.316 mW: IIP3 = -5.00 dBm.
rinp rfp 0 50
rinn rfn 0 50
bout outn outp i = 0.02 * v(rfp, rfn) + 0.422 * v(rfp, rfn) * v(rfp, rfn) * v(rfp, rfn)
