LNA supply rejection: a ripple on VDD against the differential and common-mode outputs
.include $ROOT/benches/lna_fixture.inc

* the inputs end in the source's 50 ohm, the outputs in their loads
rsourcep rfp 0 50
rsourcen rfn 0 50
rloadp outp 0 50
rloadn outn 0 50

.control
op
* 1 V of ripple on the supply, the only AC source
alter @vdd[acmag] = 1
ac lin 21 $&band_low $&band_high
let differential = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2

* rejection: the ripple over what reaches each output mode, at the band's centre
let psrr_db = -db(differential[10])
let psrr_cm_db = -db(common[10])
let psrr_min_db = -vecmax(db(differential))
print psrr_db psrr_cm_db psrr_min_db
.endc
.end
