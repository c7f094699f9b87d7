LNA noise figure: 100 ohm differential source at 290 K through an ideal balun
.include $ROOT/benches/lna_fixture.inc

* source, its noise temperature set to 290 K below
vsource source 0 dc 0 ac 1
rsource source primary 100

* ideal balun of noiseless controlled sources, primary to RFP and RFN
eplus rfp_drive 0 primary 0 0.5
vplus rfp_drive rfp 0
eminus rfn_drive 0 primary 0 -0.5
vminus rfn_drive rfn 0
fplus primary 0 vplus 0.5
fminus primary 0 vminus -0.5

* noiseless loads
rloadp outp 0 50 noisy=0
rloadn outn 0 50 noisy=0

* the circuit temperature in C as a voltage, for the source's dtemp
bcelsius celsius 0 v=temper

.control
* A resistor's temp gives 300.15 K plus its value in ngspice 45, and
* dtemp, relative to the circuit, works: the source sits at 16.85 C.
op
let celsius = v(celsius)
alter rsource dtemp = 16.85 - celsius

* F is the input-referred noise over that of the source alone, 4 k T0 R
noise v(outp, outn) vsource lin 21 $&band_low $&band_high
setplot noise1
let nf_db = 10 * log10(inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 100))
let nf_max_db = vecmax(nf_db)
let nf_center_db = nf_db[10]
print nf_max_db nf_center_db
.endc
.end
