LNA two-tone: two tones 20 MHz apart in the design's band from the 100 ohm differential port
.include $ROOT/benches/lna_fixture.inc

* Each tone is an EMF behind the 100 ohm source, so its available power is
* tone_emf^2 / (8 * 100). At -32 dBm the core's IM3 sits some 58 dB under the
* tones and moves 3 dB for each dB of the tones; 6 dB higher it does not yet.
.param tone_dbm = -32
.param tone_emf = {sqrt(8 * 100 * 1e-3 * pwr(10, tone_dbm / 10))}
.csparam tone_dbm = {tone_dbm}
vtone1 tone 0 dc 0 sin(0 {tone_emf} {tone_low})
vtone2 source tone dc 0 sin(0 {tone_emf} {tone_high})
rsource source primary 100

* ideal balun, primary to RFP and RFN
eplus rfp_drive 0 primary 0 0.5
vplus rfp_drive rfp 0
eminus rfn_drive 0 primary 0 -0.5
vminus rfn_drive rfn 0
fplus primary 0 vplus 0.5
fminus primary 0 vminus -0.5

rloadp outp 0 50
rloadn outn 0 50

* Sparse, not KLU: ngspice 45 under KLU hung in this transient on the
* extracted core of 18 units a side (doc/benches.md, section Run time).
* Only the outputs are kept, which the deck reads.
.save v(outp) v(outn)

.control
* The bias comes from the operating point. 10 ns lets the input and output
* resonances settle, and the next 50 ns, one period of the 20 MHz beat, hold
* whole periods of every tone and product, which the tones' grid of 20 MHz
* ensures, so each is one bin of a DFT with no window. The 6.25 ps step
* puts 32 points in a period at 5 GHz.
tran 6.25p 60n 10n 6.25p
linearize v(outp) v(outn)
let out = v(outp) - v(outn)
* 8001 points from 10 to 60 ns; the last is the first of the next period
let x = out[0,7999]
let t = time[0,7999]

* the amplitude at each frequency, 2 |mean(x exp(-j w t))|
let f1 = tone_low
let f2 = tone_high
let f3 = 2 * tone_low - tone_high
let f4 = 2 * tone_high - tone_low
let a1 = 2 * sqrt(mean(x * cos(2 * pi * f1 * t))^2 + mean(x * sin(2 * pi * f1 * t))^2)
let a2 = 2 * sqrt(mean(x * cos(2 * pi * f2 * t))^2 + mean(x * sin(2 * pi * f2 * t))^2)
let b1 = 2 * sqrt(mean(x * cos(2 * pi * f3 * t))^2 + mean(x * sin(2 * pi * f3 * t))^2)
let b2 = 2 * sqrt(mean(x * cos(2 * pi * f4 * t))^2 + mean(x * sin(2 * pi * f4 * t))^2)

* IIP3 from the mean of the two tones and of the two products, in dB
let tone_db = (db(a1) + db(a2)) / 2
let im3_db = (db(b1) + db(b2)) / 2
let im3_dbc = im3_db - tone_db
let pin_dbm = tone_dbm
let iip3_dbm = pin_dbm - im3_dbc / 2
print pin_dbm tone_db im3_db im3_dbc iip3_dbm
.endc
.end
