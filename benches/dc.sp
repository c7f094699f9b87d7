LNA supply current: the operating point with the reference drawn from VDD
.include $ROOT/benches/lna_fixture.inc

* port terminations
rportp rfp 0 50
rportn rfn 0 50
rloadp outp 0 50
rloadn outn 0 50

.control
op
let idd_ma = -1e3 * i(vdd)
print idd_ma
.endc
.end
