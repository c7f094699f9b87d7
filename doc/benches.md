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

The models and the reference current come from build/lna/bench.sp, which `cirfet size` writes beside the netlist. The spirals' inductance and the number of bond wires are the sizer's, and the rest follows the corner. Each pi model solves its series resistance inside ngspice for the corner's ind_q, with the closed form of the design note "Sizing" (section Passive models), and the bond wires take bond_l, bond_r and bond_k as they stand. bench.sp writes no default for these params, so a deck that does not set them fails. The sizer's own copy of the values, in the design input, must equal every corner's, or `cirfet size` stops (test design-2.1). A corner with other values changes the bench: at tt 0 C and commit b7ea39a an ind_q of 20 raised S21 from 13.95 to 15.49 dB, and a bond_l of 0.9 nH raised Re(Zin) from 44.2 to 50.1 ohm (test bench-4.1 holds the direction on every build).

The fixture leaves the ports RFP, RFN, OUTP and OUTN to the bench. A known circuit can take the place of the fixture's line, which is how the known answers below run the benches' own ports and arithmetic.

## The benches and their figures

| bench | analysis | figures |
|---|---|---|
| sparam | .op, then .sp with four 50 ohm ports, 1 to 20 GHz in 100 MHz steps and 3 to 8 GHz in 10 MHz steps | s11_max_db, s21_db, s12_max_db, mu_min, s11_pass, f_res_ghz, zin_re_ohm, f_peak_ghz, id_m1_ma |
| noise | .noise over the band in 10 MHz steps, with a 100 ohm differential source at 290 K through an ideal balun | nf_max_db, nf_center_db |
| dc | .op with the ports terminated in 50 ohm | idd_ma |
| headroom | .op, with a replica of M1 and M2 on each side | m1_margin_mv, m2_margin_mv, and each side's margin |

The sparam bench writes both sweeps with wrdata, because `meas` on an .sp plot crashes ngspice 45, and its post step `bin/cirfet post sparam designs/wlan5g_lna.tcl` reads them (cirfet/sparam.tcl). The differential two-port is formed from the 4-port matrix with ports 1 and 2 the inputs P and N and ports 3 and 4 the outputs, Sdd11 = (S11 - S12 - S21 + S22) / 2 and likewise for the others, at a reference of 100 ohm.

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

The noise source is the 100 ohm resistor of the balun's primary. In ngspice 45 a resistor's temp sets a noise temperature of 300.15 K plus the value, and dtemp, which is relative to the circuit, works. The circuit's temperature is not a param, so a B source carries it as a voltage, the control block reads it after an operating point, and `alter` sets the source's dtemp to 16.85 C minus it. The balun is made of noiseless controlled sources, two voltage sources that put plus and minus half the primary's voltage on RFP and RFN and two current sources that draw the matching current from the primary, and the 50 ohm loads carry noisy=0, so NF follows the IEEE definition.

The extracted core renumbers its devices, so no device parameter of M1 or M2 can be read by name. The headroom bench copies the gate, drain and source voltages of each device's nets (xcore.gp, xcore.xpair.xp and SP for M1P, VDD, DP and xcore.xpair.xp for M2P, and the same on the N side) onto a replica finger through voltage-controlled voltage sources, which load nothing in the core, and reads the replica's vdss. It is a bench of its own, so that a failed measurement there can't void idd_ma. The specification has no row for the margins, so signoff/lna.toml gives them two stretch rows of its own, which only make signoff run the bench and print them.

## Known answers

`make test` runs each bench deck on a circuit with a known answer in place of the fixture (cirfet/bench.test, circuits in tests/cases/bench_*.sp), through our own runner, which builds the deck as signoff does.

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

The hand figures of the circuits are in their own files. The pad of bench-2.1 shows differentially 100 ohm beside 200 ohm at the input (66.7 ohm, so Sdd11 = -0.2) and delivers 0.2 of the source's voltage to the load (Sdd21 = 0.4). The mu of the lines in bench-2.4 comes from their ABCD matrices, worked at every point of both sweeps.

The post step itself is held by cases on written sweeps: the differential matrix of sixteen distinct terms (bench-6.1, which a transposed index fails), the greatest and least in both orders (6.3), a band edge on the grid and one point past it (6.4), the resonance nearest the centre in both orders (6.5), a crossing that only falls (6.6), the peak between points and at an end of the range (6.7), the value between two points (6.8) and S21 and its peak on a written line (6.10). A missing sweep, one without its column names, a value that is not a number, a short row, one frequency and a falling frequency all fail (7.1 to 7.5), and so do the post command without a folder or with an empty one (7.6, 7.7) and a bench figure that ngspice prints as nan or not at all (7.8).

## Second simulations

Two figures of the benches are read a second way in `make test`.

NF at tt 0 C and 5.25 GHz (test bench-3.3). The noise bench's circuit on the extracted core is run again with one frequency point whose device contributions ngspice lists, and F is the sum of every device's output noise over the source resistor's own. At commit b7ea39a the contributions summed to the whole output noise within 1e-7, and the NF they gave was 2.4778 dB against the bench's 2.4778 dB. The second method needs neither the source's 290 K nor the 100 ohm of the bench's formula, so a wrong dtemp or reference would part them.

The headroom margins at tt 0 C (test bench-5.1). On the schematic netlist, where M1's and M2's own devices can be read by name, the replicas read 273.06 mV for M1 and 487.03 mV for M2 at commit b7ea39a, and the devices' own VDS minus VDSsat read the same to 0.01 mV. On that extracted core the replicas read 266.6 and 486.8 mV, because the wiring of the source and drain nets drops a few millivolts that the schematic has not.

## The extracted core at the six corners

| corner | S11 max (dB) | S21 (dB) | S12 max (dB) | mu min | f_res (GHz) | Re(Zin) (ohm) | f_peak (GHz) | ID M1 (mA) | NF max (dB) | NF centre (dB) | IDD (mA) | M1 margin (mV) | M2 margin (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0c | -14.63 | 15.83 | -33.65 | 1.0017 | 5.231 | 35.26 | 4.951 | 3.816 | 1.916 | 1.909 | 7.771 | 201.6 | 495.8 |
| tt_85c | -14.62 | 14.94 | -32.48 | 1.0017 | 5.260 | 35.62 | 4.939 | 3.854 | 2.501 | 2.492 | 7.848 | 206.7 | 448.6 |
| ss_0c | -14.92 | 15.43 | -34.63 | 1.0021 | 5.260 | 35.80 | 4.837 | 3.796 | 1.921 | 1.912 | 7.732 | 160.9 | 550.5 |
| ss_85c | -14.77 | 14.50 | -33.51 | 1.0021 | 5.291 | 35.88 | 4.829 | 3.814 | 2.523 | 2.513 | 7.767 | 162.9 | 507.8 |
| ff_0c | -13.95 | 16.20 | -32.99 | 1.0014 | 5.194 | 33.91 | 5.081 | 3.860 | 1.911 | 1.904 | 7.860 | 251.4 | 441.7 |
| ff_85c | -14.06 | 15.36 | -31.83 | 1.0014 | 5.213 | 34.40 | 5.064 | 3.942 | 2.481 | 2.474 | 8.024 | 254.1 | 393.9 |

Made by `signoff run signoff/lna.toml` at commit c5ccff3, from the run logs under build/signoff/lna/spec/.

| row | limit | worst | corner | status |
|---|---|---|---|---|
| s11_band | -10 dB or less | -13.95 dB | ff_0c | met |
| s21_center | 14 dB or more | 14.50 dB | ss_85c | met |
| s12_band | -30 dB or less | -31.83 dB | ff_85c | met |
| nf_band | 3.5 dB or less | 2.523 dB | ss_85c | met |
| iip3 | -12 dBm or more | | | no two-tone bench yet, open in signoff/pending |
| supply_current | 10 mA or less | 8.024 mA | ff_85c | met |
| stability | mu 1 or more | 1.0014 | ff_0c | met |
| nf_band_stretch | 2.8 dB or less, stretch | 2.523 dB | ss_85c | met |
| s11_yield | every sample of 40 at tt_0c, stretch | 1 | tt_0c | met |

The core of 30 input and 16 cascode units, sized with every net of the pair in the node model, meets every row that a bench measures at every corner, S21 by 0.50 dB at ss 85 C. The sizer predicts 15.30 to 17.03 dB, 0.80 to 0.86 dB above the core (the design note "Sizing", section Predicted against extracted). The drain tank, where the S21 peak lies, sits at 4.83 to 5.08 GHz, within 1% of where the node model puts it. Re(Zin) is 33.9 to 35.9 ohm, outside the plan's 45 to 55 ohm, where the node model reads 35.8 to 37.7 ohm and the plan's formula, which the sizer holds, 49.8 to 53.4 ohm, so S11 is -13.9 dB at its worst.

At commit f45bd73 the core of 18 and 10 units gave 13.53 to 15.72 dB of S21 and missed 14 dB at ss 85 C, with the drain tank at 4.76 to 5.01 GHz, Re(Zin) at 46.5 to 47.9 ohm, S11 at -20.6 dB or better and NF at 3.215 dB at its worst. Its Cc reached the gate through a single Via3, Via4 and TopVia1, some 24 ohm in series with the gate, which the three by three stack now cuts to 3.85 ohm (the design note "Sizing", section Wiring of the pair). At commit b7ea39a, with the first pair layout and its sizing of 16 and 16 units, the core gave 12.52 to 14.62 dB and missed 14 dB at five corners.

mu is least at 1 GHz, the bottom of its range, at every corner. At 1 GHz Cc and C1 still reflect most of the power, so the figure sits only 0.1 to 0.2% above 1 there, as the design review's finding R10 expected of lower frequencies. It is met, but it says little about the stability of the core in the band.

The 40 mismatch samples of the s11_yield row at tt 0 C all meet -10 dB. s11_max_db spreads from -14.79 to -14.50 dB (mean -14.64 dB, standard deviation 0.07 dB), S21 from 15.64 to 16.10 dB, f_res from 5.219 to 5.238 GHz and Re(Zin) from 35.1 to 35.4 ohm, from the same run.

## The invariants on the extracted core

The plan's invariants hold the input resonance inside the band, Re(Zin) within 10% of 50 ohm, and M1 and M2 at least 50 mV above VDSsat at the ss corners. On the extracted core these figures exist only after `signoff run`, which empties build/signoff/lna first, so `make check` runs `bin/cirfet check invariants` after it (cirfet/invariants.tcl). The check reads report.json, to know that the run finished and that its spec check ran, and the sparam and headroom run logs of every corner, and fails on a missing file, figure or corner. report.json holds only the worst figure of each row of the specification, so the per-corner figures come from the logs. It holds them to the sizer's own invariant procedure, `cirfet::sizer::invariant_misses`, so the limits are written once. A miss listed in tests/invariant_misses is printed with its reason and does not fail, and a listed miss that no longer misses fails. Its tests (cirfet/invariants.test) run on committed fixtures, written by tests/cases/invariants_make.tcl.

| corner | f_res (GHz) | Re(Zin) (ohm) | M1 margin (mV) | M2 margin (mV) | result |
|---|---|---|---|---|---|
| tt_0c | 5.231 | 35.26 | 201.6 | 495.8 | Re(Zin) missed, listed |
| tt_85c | 5.260 | 35.62 | 206.7 | 448.6 | Re(Zin) missed, listed |
| ss_0c | 5.260 | 35.80 | 160.9 | 550.5 | Re(Zin) missed, listed |
| ss_85c | 5.291 | 35.88 | 162.9 | 507.8 | Re(Zin) missed, listed |
| ff_0c | 5.194 | 33.91 | 251.4 | 441.7 | Re(Zin) missed, listed |
| ff_85c | 5.213 | 34.40 | 254.1 | 393.9 | Re(Zin) missed, listed |

Made by `bin/cirfet check invariants` after the same run. The resonance and both margins pass at every corner. Re(Zin) misses 45 ohm at all six corners, and tests/invariant_misses lists the six with their reason: the sizer holds the plan's formula to the invariant, and the core now follows the node model, which reads 35.8 to 37.7 ohm. At commit f45bd73 every corner passed, with Re(Zin) at 46.5 to 47.9 ohm, because the gate's 24 ohm of via stack and its bus resistance, which the node model did not carry then, added real part. At commit b7ea39a, with the first pair layout, Re(Zin) lay 0.1 to 1.8 ohm below 45 ohm at five corners and the resonance 10 and 28 MHz above the band at tt 85 C and ss 85 C. The prediction check reads the resonance from its own AC sweep of the balun-driven input, a few MHz from the sparam bench, whose Zin is the pure differential mode with each input on its own 50 ohm port.

## Planted fault

m1_width_halved_s11 halves the M1 units in the sizer's output, rounded down to the even count that the A B B A row needs, and the cascode's with them, because the tiler draws no cascode row longer than the input row, and rebuilds the netlist and the layout (tests/faults/m1_width_halved_s11.patch). signoff's fault check simulates s11_band alone on that core, and it fails. It was caught again by `signoff run signoff/lna.toml --only faults` at commit c5ccff3, on the core of 14 and 8 units that the patch now gives. At commit f45bd73, on the patched core of 8 and 4 units, `signoff sim` of the sparam bench read S11 of -2.9 to -3.0 dB at the six corners. Its S21 entry comes with the S21 prediction.
