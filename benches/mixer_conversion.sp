Mixer conversion gain: RF at 5.25 GHz, LO at 5.26 GHz, differential IF at 10 MHz
.include $ROOT/benches/mixer_fixture.inc

* The RF is a differential voltage at RFP and RFN of peak rf_peak, small
* enough that half of it must read the same gain within 0.1 dB.
.param rf_peak = 1e-3
.csparam rf_peak = {rf_peak}
vrf rf 0 dc 0 sin(0 {rf_peak} 5.25e9)
erfp rfp 0 rf 0 0.5
erfn rfn 0 rf 0 -0.5

vlo lo 0 sin(0 {lo_amplitude} 5.26e9)

.control
* The bias comes from the operating point. Rb behind Cc feeds the gate
* bias of M1 and M4 with a time constant of tens of ns, and the LO's first
* periods kick it through Cgd, so the first 100 ns are left to settle. The
* next 100 ns are one IF period and hold whole periods of the RF, the LO
* and every product, all multiples of 10 MHz, so the IF is one bin of a DFT
* with no window.
tran 2p 200n 100n 2p
linearize v(ifp) v(ifn)
let out = v(ifp) - v(ifn)
* 50001 points from 100 to 200 ns; the last is the first of the next period
let x = out[0,49999]
let t = time[0,49999]

* the IF amplitude, 2 |mean(x exp(-j w t))|
let if_amplitude = 2 * sqrt(mean(x * cos(2 * pi * 10e6 * t))^2 + mean(x * sin(2 * pi * 10e6 * t))^2)
let rf_amplitude = rf_peak
let gain_db = db(if_amplitude / rf_amplitude)
print rf_amplitude if_amplitude gain_db
.endc
.end
