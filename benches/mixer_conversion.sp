Mixer conversion gain: RF and LO of the design input, the differential IF by a single-bin DFT
.include $ROOT/benches/mixer_fixture.inc

* The RF is a differential voltage at RFP and RFN of peak rf_peak, small
* enough that half of it must read the same gain within 0.1 dB.
.param rf_peak = 1e-3
.csparam rf_peak = {rf_peak}
vrf rf 0 dc 0 sin(0 {rf_peak} {mixer_rf})
erfp rfp 0 rf 0 0.5
erfn rfn 0 rf 0 -0.5

vlo lo 0 sin(0 {lo_amplitude} {mixer_lo})

.control
* The bias comes from the operating point. Rb behind Cc feeds the gate
* bias of M1 and M4 with a time constant of tens of ns, and the LO's first
* periods kick it through Cgd, so the first 100 ns are left to settle. The
* next IF period holds whole periods of the RF, the LO and every product,
* all multiples of the IF, so the IF is one bin of a DFT with no window.
* The sizer refuses an RF or LO that is not a whole multiple of the IF.
let window = 1 / mixer_if

* step of 2 ps, or 95 to the period of the faster of RF and LO where that
* is finer, then trimmed to a whole number of steps to the window
let fastest = mixer_lo
if mixer_rf gt mixer_lo
  let fastest = mixer_rf
end
let step_size = 2e-12
if 1 / (95 * fastest) lt step_size
  let step_size = 1 / (95 * fastest)
end
let points = nint(window / step_size)
let step_size = window / points
let end_time = 100e-9 + window
tran $&step_size $&end_time 100e-9 $&step_size
linearize v(ifp) v(ifn)
let out = v(ifp) - v(ifn)

* one IF period from 100 ns; the point after it is the first of the next
let x = out[0,points-1]
let t = time[0,points-1]
if length(x) <> points
  echo "Error: the transient holds less than one IF period after the settling"
else
  * the IF amplitude, 2 |mean(x exp(-j w t))|
  let w = 2 * pi * mixer_if
  let if_amplitude = 2 * sqrt(mean(x * cos(w * t))^2 + mean(x * sin(w * t))^2)
  let rf_amplitude = rf_peak
  let gain_db = db(if_amplitude / rf_amplitude)
  print rf_amplitude if_amplitude gain_db
end
.endc
.end
