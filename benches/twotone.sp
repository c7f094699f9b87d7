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

* KLU solves the extracted core's equations in less than half the time
* that Sparse takes, with the same figures (doc/benches.md, section Run
* time); ngspice 45 has no noise analysis with it, so the noise bench
* keeps Sparse
.options klu

.control
* The bias comes from the operating point. 15 ns lets the input and output
* resonances settle, and the next 50 ns, one period of the 20 MHz beat, hold
* whole periods of every tone and product, which the tones' grid of 20 MHz
* ensures, so each is one bin of a DFT with no window.
tran 5p 65n 15n 5p
linearize v(outp) v(outn)
let out = v(outp) - v(outn)
* 10001 points from 15 to 65 ns; the last is the first of the next period
let x = out[0,9999]
let t = time[0,9999]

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
