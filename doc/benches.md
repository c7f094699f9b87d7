# Benches

The benches measure the LNA as signoff signs it off, on the extracted lna_core at the six corners of the specification. Each bench is a plain ngspice deck under benches/ that includes one fixture, benches/lna_fixture.inc, and adds its own ports and analysis. signoff supplies the kit's models at the corner, the temperature, the params vdd, ind_q, bond_l, bond_r and bond_k, and the extracted core in place of the schematic, and reads every line `name = value` that a run prints. The benches are listed in signoff/lna.toml.

## The fixture

The fixture holds the LNA with its bench models around the core, and nothing else.

| element | from | to | model |
|---|---|---|---|
| vdd | VDD | ground | the supply, {vdd} |
| iref | VDD | IBIAS | the reference current, drawn from VDD so that the supply current counts it |
| xlgp, xlgn | RFP, RFN | INP, INN | Lg, pi model |
| vprobep, vproben | SP, SN | the bond wires | 0 V probes of the M1 currents |
| xbondp, xbondn | the probes | ground | the bond wires of each side |
| xldp, xldn | DP, DN | VDD | Ld, pi model |
| xcore | | | lna_core |

The models and the reference current come from build/wlan5g_lna/bench.sp, which `cirfet size` writes beside the netlist. The spirals' inductance and the number of bond wires are the sizer's, and the rest follows the corner. Each pi model solves its series resistance inside ngspice for the corner's ind_q at the centre of the design's band, where the sizer takes the Q, with the closed form of the design note "Sizing" (section Passive models), and the bond wires take bond_l, bond_r and bond_k as they stand. Until this was so the models were solved at 5.25 GHz whatever the band, and a 3.4 to 3.6 GHz design's Ld of 9.57 nH, beyond the largest that holds Q 10 at 5.25 GHz, got an Rseries of -38 ohm in the bench (the design note "Sizing", section A design of another band). `cirfet size` now refuses a spiral that cannot hold the design's Q at the centre (tests netlist-3.3 to 3.6). bench.sp writes no default for these params, so a deck that does not set them fails. The sizer's own copy of the values, in the design input, must equal every corner's, or `cirfet size` stops (test design-2.1). A corner with other values changes the bench: at tt 0 C and commit b7ea39a an ind_q of 20 raised S21 from 13.95 to 15.49 dB, and a bond_l of 0.9 nH raised Re(Zin) from 44.2 to 50.1 ohm (test bench-4.1 holds the direction on every build).

The fixture leaves the ports RFP, RFN, OUTP and OUTN to the bench. A known circuit can take the place of the fixture's line, which is how the known answers below run the benches' own ports and arithmetic.

## The benches and their figures

| bench | analysis | figures |
|---|---|---|
| sparam | .op, then .sp with four 50 ohm ports, 1 to 20 GHz in 100 MHz steps and 3 to 8 GHz in 10 MHz steps | s11_max_db, s21_db, s12_max_db, mu_min, s11_pass, f_res_ghz, zin_re_ohm, f_peak_ghz, id_m1_ma |
| noise | .noise over the band in 10 MHz steps, with a 100 ohm differential source at 290 K through an ideal balun | nf_max_db, nf_center_db |
| dc | .op with the ports terminated in 50 ohm | idd_ma |
| headroom | .op, with a replica of M1 and M2 on each side | m1_margin_mv, m2_margin_mv, and each side's margin |
| twotone | .tran of two tones at 5.24 and 5.26 GHz of -32 dBm each, from the 100 ohm differential port through an ideal balun, 50 ohm loads | iip3_dbm, im3_dbc, tone_db, im3_db, pin_dbm |
| psrr | .ac with 1 V of ripple on VDD, the inputs in 50 ohm, 50 ohm loads | psrr_db, psrr_cm_db, psrr_min_db |

The sparam bench writes both sweeps with wrdata, because `meas` on an .sp plot crashes ngspice 45, and its post step `bin/cirfet post sparam designs/wlan5g_lna.tcl` reads them (cirfet/lna/sparam.tcl). The differential two-port is formed from the 4-port matrix with ports 1 and 2 the inputs P and N and ports 3 and 4 the outputs, Sdd11 = (S11 - S12 - S21 + S22) / 2 and likewise for the others, at a reference of 100 ohm.

| figure | definition |
|---|---|
| s11_max_db, s12_max_db | the greatest 20 log10 abs(Sdd11) and abs(Sdd12) at the points from 5.15 to 5.35 GHz |
| s21_db | 20 log10 abs(Sdd21) at 5.25 GHz |
| mu_min | the least Edwards-Sinsky mu of the differential two-port, (1 - abs(S11)^2) / (abs(S22 - D conj(S11)) + abs(S12 S21)), over both sweeps from 1 to 20 GHz |
| s11_pass | 1 where s11_max_db meets the s11_band row's bound, read from the specification, else 0 |
| f_res_ghz | where Im(Zin) rises through zero nearest 5.25 GHz, between the 10 MHz points, with Zin = 100 (1 + Sdd11) / (1 - Sdd11) |
| zin_re_ohm | Re(Zin) / 2 there, one side's resistance |
| f_peak_ghz | the frequency of the greatest abs(Sdd21) from 3 to 8 GHz, from a parabola through its point and the two beside it; a greatest value at either end of the range fails, as it is no peak |
| id_m1_ma | the current through vprobep, M1P's source current, so that a run whose bias has collapsed is seen at once |
| nf_max_db, nf_center_db | 10 log10 of the input-referred noise over 4 k T0 100 ohm with T0 = 290 K, the greatest over the band and the value at 5.25 GHz |
| idd_ma | the current drawn from the supply, the reference included |
| m1_margin_mv, m2_margin_mv | VDS minus VDSsat of the replica, the lesser of the two sides |
| tone_db, im3_db | the mean in dB of the differential output's amplitude at 5.24 and 5.26 GHz, and at 5.22 and 5.28 GHz |
| im3_dbc, iip3_dbm | im3_db minus tone_db, and pin_dbm - im3_dbc / 2, with pin_dbm the available power of each tone |
| psrr_db, psrr_cm_db | 20 log10 of the ripple over the differential output, v(outp) - v(outn), and over the common-mode output, the mean of the two, at 5.25 GHz |
| psrr_min_db | the least psrr_db over the band |

The noise source is the 100 ohm resistor of the balun's primary. In ngspice 45 a resistor's temp sets a noise temperature of 300.15 K plus the value, and dtemp, which is relative to the circuit, works. The circuit's temperature is not a param, so a B source carries it as a voltage, the control block reads it after an operating point, and `alter` sets the source's dtemp to 16.85 C minus it. The balun is made of noiseless controlled sources, two voltage sources that put plus and minus half the primary's voltage on RFP and RFN and two current sources that draw the matching current from the primary, and the 50 ohm loads carry noisy=0, so NF follows the IEEE definition.

The twotone bench takes its bias from the operating point and runs a transient to 60 ns at a fixed 6.25 ps step, 32 points to a period at 5 GHz, and keeps only the two outputs. The first 10 ns let the input and output resonances settle. The next 50 ns are one period of the 20 MHz beat, so they hold whole periods of both tones and both products, which lie 20 MHz apart, and each is a single bin of a discrete Fourier transform with no window. After `linearize` the deck forms each amplitude as 2 abs(mean(x exp(-j w t))) over the 8000 points of the window in its own control block, so no post step is needed. The tones' level is the one place where the design review's guidance and the measurement part (section Two-tone level below).

The psrr bench sets the supply's AC magnitude with `alter @vdd[acmag] = 1`, so it needs no line of its own in the fixture. The specification has no row for PSRR, so it gates nothing. The invariant check after `signoff run` reads both figures at every corner and fails on a missing or garbled one (tests invariants-3.8 and 3.9).

The extracted core renumbers its devices, so no device parameter of M1 or M2 can be read by name. The headroom bench copies the gate, drain and source voltages of each device's nets (xcore.gp, xcore.xpair.xp and SP for M1P, VDD, DP and xcore.xpair.xp for M2P, and the same on the N side) onto a replica finger through voltage-controlled voltage sources, which load nothing in the core, and reads the replica's vdss. It is a bench of its own, so that a failed measurement there can't void idd_ma. The specification has no row for the margins, so signoff/lna.toml gives them two stretch rows of its own, which only make signoff run the bench and print them.

## Known answers

`make test` runs each bench deck on a circuit with a known answer in place of the fixture (cirfet/lna/bench.test, circuits in tests/cases/bench_*.sp), through our own runner, which builds the deck as signoff does.

| test | circuit | expected | read |
|---|---|---|---|
| bench-2.1 | differential pad, 50 ohm in each line and 100 ohm across the inputs | Sdd11 -0.2, Sdd21 and Sdd12 0.4, Sdd22 0.2, mu 3, id_m1_ma 1 | each within 1e-6, mu within 1e-5 |
| bench-2.2 | the same pad | no input resonance, so the post step fails | fails |
| bench-2.3 | 10 ohm, 1 nH and 0.919 pF in series in each line | f_res and f_peak 5.25 GHz, Re(Zin) 60 ohm, S21 -0.828 dB | 5.25, 5.25001 GHz, 60.0 ohm, -0.8279 dB |
| bench-2.4 | 1 nH lines with 50 kohm across both ends, and with -50 kohm | mu_min 1.0000315 and 0.9705564 | each within 2e-6, the first above 1 and the second below |
| bench-2.5 | matched differential 3 dB pad | S21 -3.0103 dB | within 0.001 dB |
| bench-3.1 | the source alone, its balun into the loads | NF 0.00 dB at 0, 27 and 85 C | -0.000002 dB at each |
| bench-3.2 | the matched 3 dB pad at the circuit's temperature | 2.88, 3.09 and 3.49 dB at 0, 27 and 85 C | 2.882, 3.086, 3.493 dB |
| bench-5.2 | fixed voltages on the nets the replicas read, each side lower in turn | the lesser side's margin, in both orders | taken from the lower side each time |
| bench-8.1 | a current of g1 v + g3 v^3 into the loads, g1 = 20 mS and g3 = 0.422 S/V^2, the inputs in 50 ohm | IIP3 -5.00 dBm | -4.87 dBm, within 0.5 dB |
| bench-8.2 | the same with g3 = 0, the deck's floor | IM3 90 dB or more under the tones | -149.8 dBc |
| bench-8.5 | a tenth of the ripple on OUTP alone | psrr_db 20.00, psrr_cm_db 26.02 | 20.00, 26.02 |

The hand figures of the circuits are in their own files. The pad of bench-2.1 shows differentially 100 ohm beside 200 ohm at the input (66.7 ohm, so Sdd11 = -0.2) and delivers 0.2 of the source's voltage to the load (Sdd21 = 0.4). The mu of the lines in bench-2.4 comes from their ABCD matrices, worked at every point of both sweeps.

The post step itself is held by cases on written sweeps: the differential matrix of sixteen distinct terms (bench-6.1, which a transposed index fails), the greatest and least in both orders (6.3), a band edge on the grid and one point past it (6.4), the resonance nearest the centre in both orders (6.5), a crossing that only falls (6.6), the peak between points and at an end of the range (6.7), the value between two points (6.8) and S21 and its peak on a written line (6.10). A missing sweep, one without its column names, a value that is not a number, a short row, one frequency and a falling frequency all fail (7.1 to 7.5), and so do the post command without a folder or with an empty one (7.6, 7.7) and a bench figure that ngspice prints as nan or not at all (7.8).

## Two-tone level

The design review (finding R23) asked for a level that puts IM3 40 to 50 dB under the tones, with the floor shown on a linear stand-in at least 20 dB under the IM3 that is read, and for the figure to be taken where IM3 moves 3 dB for each dB of the tones. On this core the two do not meet. At tt 0 C on the extracted core, with the deck's level changed and nothing else:

| tones (dBm) | IM3 under the tones (dBc) | IM3 (dB) | IIP3 (dBm) |
|---|---|---|---|
| -26 | 44.15 | -61.52 | -3.92 |
| -30 | 53.99 | -75.27 | -3.00 |
| -32 | 58.41 | -81.67 | -2.80 |
| -36 | 66.93 | -94.18 | -2.53 |
| -38 | 71.29 | -100.53 | -2.36 |

Made by `cirfet::bench::run` of benches/twotone.sp at commit 86c6719, one run per level. From -26 to -32 dBm IM3 moves 20.15 dB and the IIP3 1.12 dB, so at -26 dBm, where IM3 lies 44 dB down, the core is not yet in the 3:1 region: a fifth-order term still bends it. From -32 to -38 dBm IM3 moves 18.86 dB and the IIP3 0.44 dB, both inside the review's bounds, so the deck runs at -32 dBm, where IM3 sits 58 dB under the tones. The floor is no concern there: the linear stand-in reads IM3 150 dB under the tones (bench-8.2), 90 dB under the IM3 that is read. Test bench-8.3 runs the core at -32 and -38 dBm on every build and holds the move to 18 +- 1 dB, the IIP3 to 0.5 dB and the floor to 20 dB under the IM3. The IIP3 still creeps up by some 0.1 dB per dB at lower levels, so the figure at -32 dBm is about 0.4 dB on the low side of the small-signal intercept.

## Run time

Most of a sign-off run's CPU goes into the twotone transients and the 40 mismatch samples of the sparam bench. The sparam bench solves with KLU (`.options klu`), which takes half of Sparse's time on the extracted core and gives the same figures. The twotone transient keeps Sparse: under KLU, ngspice 45 ran it on the core of 16 units a side in 46.5 s of CPU against 109.9 s, with IIP3, IM3 and the tones the same to three decimals (-3.232 dBm at tt 0 C), but on the core of 18 units a side it hung after the operating point (no time point in 240 s, with Gear integration, a gmin of 1e-11 or tighter tolerances alike, where Sparse ended in 120 s), and a bench that can hang has no place in sign-off. ngspice 45 has no noise analysis under KLU at all ("Noise simulation is not (yet) supported with 'option KLU'"). The twotone deck instead settles for 10 ns instead of 30, steps at 6.25 ps instead of 5 and saves the outputs alone.

KLU changes no figure of the sparam bench: every figure that it prints at the six corners, the 40 samples' included, is the same to every digit printed in the clean clone of 14bab9f and in the run of commit 5b2a044. Each of the twotone deck's two steps moves the IIP3 by no more than 0.04 dB at any corner of either design, and both together by no more than 0.08 dB:

| corner | proof, 30 ns, 5 ps (dBm) | proof, 15 ns, 5 ps (dBm) | 4.4 to 4.6 GHz, 30 ns, 5 ps (dBm) | 4.4 to 4.6 GHz, 15 ns, 5 ps (dBm) |
|---|---|---|---|---|
| tt_0c | -3.232 | -3.219 | -4.052 | -4.027 |
| tt_85c | -3.587 | -3.574 | -4.364 | -4.339 |
| ss_0c | -2.050 | -2.025 | -2.824 | -2.789 |
| ss_85c | -2.129 | -2.103 | -2.863 | -2.825 |
| ff_0c | -5.405 | -5.397 | -6.474 | -6.462 |
| ff_85c | -6.049 | -6.043 | -7.028 | -7.016 |

The first step is on the designs of commit 14bab9f (16 and 16, and 20 and 10 units), the 30 ns column from `signoff run` in the clean clone of 14bab9f and the 15 ns column from the run of commit 5b2a044, both under KLU, whose own figures are Sparse's. The second step is on the designs sized with the margins of the design note "Sizing" (18 and 18, and 24 and 24 units):

| corner | proof, 15 ns, 5 ps (dBm) | proof, 10 ns, 6.25 ps (dBm) | 4.4 to 4.6 GHz, 15 ns, 5 ps (dBm) | 4.4 to 4.6 GHz, 10 ns, 6.25 ps (dBm) |
|---|---|---|---|---|
| tt_0c | -2.688 | -2.681 | -3.060 | -3.085 |
| tt_85c | -3.076 | -3.076 | -3.539 | -3.575 |
| ss_0c | -1.395 | -1.382 | -1.362 | -1.344 |
| ss_85c | -1.508 | -1.491 | -1.557 | -1.535 |
| ff_0c | -4.910 | -4.926 | -5.715 | -5.728 |
| ff_85c | -5.597 | -5.617 | -6.474 | -6.466 |

The 5 ps column is from `signoff run` in a clean clone of the tree with the margins, the 6.25 ps column from the deck run by `cirfet::bench::run` on the same extracted cores. A 10 ps step, tried on the core of 16 units, moved the IIP3 at tt 0 C by 0.37 dB and was not taken. The seconds of each bench in a run are in the README's CI section.

## Second simulations

Two figures of the benches are read a second way in `make test`.

NF at tt 0 C and 5.25 GHz (test bench-3.3). The noise bench's circuit on the extracted core is run again with one frequency point whose device contributions ngspice lists, and F is the sum of every device's output noise over the source resistor's own. At commit b7ea39a the contributions summed to the whole output noise within 1e-7, and the NF they gave was 2.4778 dB against the bench's 2.4778 dB. The second method needs neither the source's 290 K nor the 100 ohm of the bench's formula, so a wrong dtemp or reference would part them.

The headroom margins at tt 0 C (test bench-5.1). On the schematic netlist, where M1's and M2's own devices can be read by name, the replicas read 273.06 mV for M1 and 487.03 mV for M2 at commit b7ea39a, and the devices' own VDS minus VDSsat read the same to 0.01 mV. On that extracted core the replicas read 266.6 and 486.8 mV, because the wiring of the source and drain nets drops a few millivolts that the schematic has not.

## The extracted core at the six corners

| corner | S11 max (dB) | S21 (dB) | S12 max (dB) | mu min | f_res (GHz) | Re(Zin) (ohm) | f_peak (GHz) | ID M1 (mA) | NF max (dB) | NF centre (dB) | IDD (mA) | M1 margin (mV) | M2 margin (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0c | -27.08 | 15.81 | -34.08 | 1.0013 | 5.232 | 50.47 | 5.004 | 4.165 | 1.873 | 1.858 | 8.520 | 121.9 | 510.6 |
| tt_85c | -26.89 | 15.04 | -32.96 | 1.0013 | 5.222 | 49.63 | 4.992 | 4.185 | 2.431 | 2.414 | 8.560 | 122.0 | 467.4 |
| ss_0c | -27.67 | 15.26 | -35.03 | 1.0015 | 5.264 | 50.98 | 4.878 | 4.140 | 1.903 | 1.887 | 8.470 | 80.2 | 568.3 |
| ss_85c | -27.91 | 14.42 | -33.97 | 1.0015 | 5.256 | 49.90 | 4.870 | 4.145 | 2.489 | 2.470 | 8.480 | 76.2 | 530.2 |
| ff_0c | -24.36 | 16.16 | -33.34 | 1.0010 | 5.194 | 48.63 | 5.147 | 4.202 | 1.858 | 1.843 | 8.594 | 173.2 | 454.6 |
| ff_85c | -23.75 | 15.41 | -32.21 | 1.0010 | 5.179 | 47.78 | 5.131 | 4.252 | 2.404 | 2.387 | 8.694 | 171.9 | 410.3 |

Made by `signoff run signoff/lna.toml` at commit 86c6719, from the run logs under build/signoff/lna/spec/.

| row | limit | worst | corner | status |
|---|---|---|---|---|
| s11_band | -10 dB or less | -23.75 dB | ff_85c | met |
| s21_center | 14 dB or more | 14.42 dB | ss_85c | met |
| s12_band | -30 dB or less | -32.21 dB | ff_85c | met |
| nf_band | 3.5 dB or less | 2.489 dB | ss_85c | met |
| iip3 | -12 dBm or more | | | no two-tone bench yet, open in signoff/pending |
| supply_current | 10 mA or less | 8.694 mA | ff_85c | met |
| stability | mu 1 or more | 1.0010 | ff_0c | met |
| nf_band_stretch | 2.8 dB or less, stretch | 2.489 dB | ss_85c | met |
| s11_yield | every sample of 40 at tt_0c, stretch | 1 | tt_0c | met |

The core of 24 input and 12 cascode units with one bond wire a side meets every row that a bench measures at every corner, S21 by 0.42 dB at ss 85 C. The sizer predicts S21 0.18 to 0.22 dB above the core, the input resonance 0.4 to 0.6% above it and the output resonance, where the S21 peak lies, 0.22 to 0.37% above it (the design note "Sizing", section Predicted against extracted). Re(Zin) is 47.8 to 51.0 ohm, within 10% of 50 ohm at every corner, so S11 is -23.8 dB at its worst.

At commit c5ccff3 the core of 30 and 16 units with three bond wires gave 14.50 to 16.20 dB of S21, but its Re(Zin) was 33.9 to 35.9 ohm and its S11 -13.9 dB at its worst, because the sizer held the plan's formula for Re(Zin), which read 49.8 to 53.4 ohm for it. At commit f45bd73 the core of 18 and 10 units gave 13.53 to 15.72 dB and missed 14 dB at ss 85 C, with the drain tank at 4.76 to 5.01 GHz and NF at 3.215 dB at its worst. Its Cc reached the gate through a single Via3, Via4 and TopVia1, some 24 ohm in series with the gate, which the three by three stack now cuts to 3.85 ohm. At commit b7ea39a, with the first pair layout and its sizing of 16 and 16 units, the core gave 12.52 to 14.62 dB and missed 14 dB at five corners.

mu is least at 1 GHz, the bottom of its range, at every corner. At 1 GHz Cc and C1 still reflect most of the power, so the figure sits only 0.1 to 0.2% above 1 there, as the design review's finding R10 expected of lower frequencies. It is met, but it says little about the stability of the core in the band.

The 40 mismatch samples of the s11_yield row at tt 0 C all meet -10 dB. s11_max_db spreads from -27.32 to -26.88 dB (mean -27.06 dB, standard deviation 0.10 dB), S21 from 15.64 to 15.95 dB, f_res from 5.227 to 5.235 GHz and Re(Zin) from 50.0 to 50.8 ohm, from the same run.

Mb's own mismatch sets most of the supply current's spread, which the s11_yield samples do not print. Over 40 mismatch samples (seeds 1 to 40, one thread a run) of the dc bench's operating point on the extracted core of commit c4e1ed3 (22 and 22 units, one Mb unit) the LNA drew 8.17 mA mean with 3.8% sigma at tt 0 C (7.56 to 9.03 mA) and 8.36 mA with 3.4% at ff 85 C (7.83 to 9.14 mA). The schematic netlist with Mb and Mbc repeated gave 4.8%, 3.4% and 2.0% sigma at tt 0 C and 4.2%, 3.0% and 1.8% at ff 85 C for one, two and four units, so the sizer now takes two (the design note "Sizing", section Bias mirror). These runs were made by hand with ngspice and are not part of `make check`.

## Two-tone and supply rejection at the six corners

| corner | tones (dB) | IM3 under the tones (dBc) | IIP3 (dBm) | IIP3 predicted (dBm) | PSRR differential (dB) | PSRR common mode (dB) | PSRR, least in the band (dB) |
|---|---|---|---|---|---|---|---|
| tt_0c | -23.26 | 58.41 | -2.80 | 10.9 | 26.88 | -3.50 | 26.55 |
| tt_85c | -24.04 | 57.64 | -3.18 | 7.9 | 27.88 | -3.01 | 27.52 |
| ss_0c | -23.82 | 60.95 | -1.53 | 5.3 | 28.19 | -3.20 | 27.74 |
| ss_85c | -24.65 | 60.90 | -1.55 | 4.3 | 29.25 | -2.70 | 28.78 |
| ff_0c | -22.91 | 53.35 | -5.32 | 16.5 | 25.75 | -3.50 | 25.70 |
| ff_85c | -23.67 | 52.19 | -5.91 | 11.6 | 26.71 | -3.03 | 26.62 |

Made by `signoff run signoff/lna.toml` at commit 86c6719, tones of -32 dBm. The iip3 row of the specification (-12 dBm or more) is met at every corner, by 6.1 dB at ff 85 C. The sizer's IIP3 of that commit, which took only M1's third-order term at its gate, read 6 to 22 dB above the core. The sizer now carries a Volterra series of M1 and the cascode and lies within -1.0 to +1.1 dB of the bench on the re-sized core (the design note "Sizing", section The node model held to the benches). At the ff corners IM3 lies 52 to 53 dB under the tones, some 5 dB nearer than at tt, and the 3:1 check runs at tt 0 C only.

The differential output rejects the supply's ripple by 25.7 to 29.2 dB, which only the two sides' unequal layouts leave to it, since the bench's Ld, Lg and bond wires are alike on both sides. The common mode passes the ripple with 2.7 to 3.5 dB of gain, because both drains hang from VDD through Ld, whose tank resonates near the band.

## The invariants on the extracted core

The plan's invariants hold the input resonance inside the band, Re(Zin) within 10% of 50 ohm, and M1 and M2 at least 50 mV above VDSsat at the ss corners. On the extracted core these figures exist only after `signoff run`, which empties build/signoff/lna first, so `make check` runs `bin/cirfet check invariants` after it (cirfet/lna/invariants.tcl). The check reads report.json, to know that the run finished and that its spec check ran, and the sparam and headroom run logs of every corner, and fails on a missing file, figure or corner. report.json holds only the worst figure of each row of the specification, so the per-corner figures come from the logs. It holds them to the sizer's own invariant procedure, `cirfet::sizer::invariant_misses`, so the limits are written once. A miss listed in tests/invariant_misses is printed with its reason and does not fail, and a listed miss that no longer misses fails. Its tests (cirfet/lna/invariants.test) run on committed fixtures, written by tests/cases/invariants_make.tcl.

| corner | f_res (GHz) | Re(Zin) (ohm) | M1 margin (mV) | M2 margin (mV) | result |
|---|---|---|---|---|---|
| tt_0c | 5.232 | 50.47 | 121.9 | 510.6 | pass |
| tt_85c | 5.222 | 49.63 | 122.0 | 467.4 | pass |
| ss_0c | 5.264 | 50.98 | 80.2 | 568.3 | pass |
| ss_85c | 5.256 | 49.90 | 76.2 | 530.2 | pass |
| ff_0c | 5.194 | 48.63 | 173.2 | 454.6 | pass |
| ff_85c | 5.179 | 47.78 | 171.9 | 410.3 | pass |

Made by `bin/cirfet check invariants` after the same run, and tests/invariant_misses lists no miss. M1's margin at ss is 76 to 80 mV, some 20 mV under the sizer's prediction (97 to 100 mV), because the source's spread and the bond wire raise M1's source at DC. At commit c5ccff3 Re(Zin) missed at all six corners (33.9 to 35.9 ohm), which the re-sizing of this commit answers. At commit b7ea39a, with the first pair layout, Re(Zin) lay 0.1 to 1.8 ohm below 45 ohm at five corners and the resonance 10 and 28 MHz above the band at tt 85 C and ss 85 C. The prediction check reads the resonance from its own AC sweep of the balun-driven input, a few MHz from the sparam bench, whose Zin is the pure differential mode with each input on its own 50 ohm port.

## Planted faults

m1_width_halved_s11 and m1_width_halved_s21 share one patch (tests/faults/m1_width_halved.patch). It halves the M1 units in the sizer's output, rounded down to the even count that the A B B A row needs, and the cascode's with them, because the tiler draws no cascode row longer than the input row, and rebuilds the netlist and the layout. signoff's fault check simulates the row of each entry alone on that core, and both fail. On the patched core of 12 and 6 units S11 is -4.4 to -4.6 dB and S21 12.11 to 13.41 dB at the six corners (`signoff run signoff/lna.toml` at commit 86c6719). The S21 entry was added once s21_center passed on the clean design, because a row that already fails shows nothing when a patch fails it too (design review, R22).

tt_tables_in_ss_sizing_s21 sizes the ss corners from the tt tables and rebuilds the layout. It stays uncaught, as the design review expected, and stands in signoff/pending with the S21 that it gives at ss (15.56 and 14.79 dB).
