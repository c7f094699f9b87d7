LNA S-parameters: four 50 ohm ports, differential figures from the post step
.include $ROOT/benches/lna_fixture.inc

* inputs P and N are ports 1 and 2, outputs P and N ports 3 and 4
vport1 rfp 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfn 0 dc 0 ac 1 portnum 2 z0 50
vport3 outp 0 dc 0 ac 1 portnum 3 z0 50
vport4 outn 0 dc 0 ac 1 portnum 4 z0 50

* the band's fine sweep, whose edges the control language would round
.sp lin {sweep_points} {sweep_low} {sweep_high}

* KLU solves the extracted core's equations in half the time that Sparse
* takes, with the same figures (doc/benches.md, section Run time)
.options klu

.control
* M1's bias, so that a collapsed bias shows at once
op
let id_m1_ma = 1e3 * i(vprobep)
print id_m1_ma

* 1 to 20 GHz for mu, then the fine sweep around the design's band for
* the band, the input resonance and the S21 peak; meas on an sp plot
* crashes ngspice 45, so the post step reads these files
set wr_singlescale
set wr_vecnames
sp lin 191 1e9 20e9
wrdata sparam_wide.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
run
wrdata sparam_fine.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
