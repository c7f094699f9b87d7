# Sizing

The sizer turns the design input and the unit tables into device sizes, and into the bench models of the passives around the core.

## Passive models

The spirals Lg and Ld are not drawn in this release, so every bench uses a lumped pi model of each. `cirfet::passives::inductor NAME L Q` writes it as `.subckt NAME A B SUB` with numeric SI values, and `cirfet::passives::inductor_values L Q` returns the same values as a dict. Both take the frequency as an optional last argument, 5.25 GHz by default.

| element | from | to | value |
|---|---|---|---|
| Lseries | A | series | L |
| Rseries | series | B | solved for the stated Q |
| CoxA | A | substrateA | 6 fF per nH of L |
| RsubA | substrateA | SUB | 1500 ohm nH / L |
| CoxB | B | substrateB | 6 fF per nH of L |
| RsubB | substrateB | SUB | 1500 ohm nH / L |

The benches take the same model from `cirfet::passives::stated_inductor NAME L`, which writes Rseries as the same root in ngspice expressions of the param ind_q, so that each corner's stated Q reaches the bench, and `cirfet::passives::stated_bond_wires NAME n` writes the bond wires from the params bond_l, bond_r and bond_k. The sizer writes both into build/lna/bench.sp (the design note "Benches").

The Q of the model is -Im(Y11)/Re(Y11) at A with B and SUB grounded. The shunt branch at B then carries no current, and Y11 is the series branch 1/(R + jwL) beside the shunt branch at A, which we write as g + jb. Setting Q equal to the stated Q0 gives a quadratic in R,

c R^2 + Q0 R + c (wL)^2 - wL = 0, with c = b + Q0 g,

which has exactly one positive root when c wL < 1. That is also the condition for the shunt branch alone (R = 0) to give a Q above Q0. We take the root in closed form, and the module fails with a message that names the limit when no R meets the stated Q. The shunt branch grows with L, so `cirfet::passives::largest_inductance Q` gives the largest L that can still meet a Q. For Q 10 at 5.25 GHz it is 6.480 nH with the values below, which bounds the Ld that the sizer may choose. `cirfet::passives::q L R Cox Rsub frequency` gives the model's Q from the same admittance, written out as complex arithmetic, and is the hand check of the solution.

### Oxide and substrate

A square spiral of three turns of 10 um TopMetal2 at 2.1 um spacing reaches 2.5 nH at about 187 um across (modified Wheeler formula). Its track is about 1.83 mm long, so 18300 um² of metal faces the substrate. The bottom of TopMetal2 lies 11.2 um above the silicon over field oxide, in a dielectric of relative permittivity 4.1 (SG13G2 Process Specification, sections 1.1 and 2.16). That gives 3.2 aF/um² and 59 fF of plate capacitance, or 30 fF under each half of the coil.

The substrate is 50 ohm cm (SG13G2 Process Specification, section 2.13). Taken as a disc of the coil's area on a half-space of silicon, the footprint has a spreading resistance of ρ/(4a) = 1.2 kohm with a = 106 um, so 2.4 kohm for each half. At 5.25 GHz the silicon is not a plain resistor. Its own capacitance has the time constant ρ ε_si = 53 ps and carries 1.7 times the current of its resistance, and a 2.4 kohm Rsub behind 30 fF would overstate the substrate loss about threefold. The model has one C and one R at each end, so we set them to the series form of the oxide and the silicon at 5.25 GHz, which is 15 fF and 590 ohm. We round this to 6 fF per nH and 1500 ohm nH and scale Cox with L and Rsub with 1/L, because the metal area grows about as L does. Every end branch then has the same time constant. The fringe field at the track edges is left out, and the values hold exactly only at 5.25 GHz. Across the band the model's Q at 2.5 nH moves from 9.905 at 5.15 GHz to 10.089 at 5.35 GHz.

### Values and checks

Lg = 2.5 nH at Q 10 and 5.25 GHz gives these elements.

| element | value |
|---|---|
| Lseries | 2.5 nH |
| Rseries | 7.010 ohm |
| CoxA, CoxB | 15 fF |
| RsubA, RsubB | 600 ohm |

Rseries is 85% of wL/Q = 8.25 ohm, because the substrate takes the rest of the loss. The table checks Q at three values of L, by the hand formula and by an ngspice AC analysis of the subckt with B and SUB grounded.

| L (nH) | Rseries (ohm) | Cox (fF) | Rsub (ohm) | Q, formula | Q, ngspice |
|---|---|---|---|---|---|
| 1.2 | 3.821 | 7.2 | 1250 | 10.0000 | 10.0000 |
| 2.5 | 7.010 | 15.0 | 600 | 10.0000 | 10.0000 |
| 4.0 | 8.148 | 24.0 | 375 | 10.0000 | 10.0000 |

### Bond wires

`cirfet::passives::bond_wires NAME n L R k` writes `.subckt NAME A B` with n parallel wires from 1 to 3, each a series R and L, and every pair coupled by a K element of coefficient k. The effective inductance is L (1 + (n - 1) k) / n and the resistance R / n. ngspice reads both from Z = 1/Y11 at 5.25 GHz with B grounded. With the stated bond_l = 0.6 nH, bond_r = 0.2 ohm and bond_k = 0.25 we get the following.

| n | Leff, formula (nH) | Leff, ngspice (nH) | Reff, formula (ohm) | Reff, ngspice (ohm) |
|---|---|---|---|---|
| 1 | 0.6000 | 0.6000 | 0.2000 | 0.2000 |
| 2 | 0.3750 | 0.3750 | 0.1000 | 0.1000 |
| 3 | 0.3000 | 0.3000 | 0.0667 | 0.0667 |

The tables, the Q at the band edges and the largest L were made by `echo 'lappend auto_path cirfet; package require cirfet::passives; puts [cirfet::passives::summary build/runs/passives]' | tclsh`, run in the repository at commit 91e4de8. `tclsh tests/all.tcl` holds the same figures to 1% of the stated Q and of the formula for Leff.

## Gate wiring

The tables hold one unit with its own gate wiring and the strap of the fixture lna_unit_strap, which drives both gate bars. What the core adds at each gate net is its Metal3 buses, the Via2 and Metal2 straps down to the far pads, and the straps at the row ends. We read it from two extracted leaf arrays that differ only in length, lna_leaf_array with two units per side and lna_leaf_array4 with four. The buses grow by two unit pitches for each unit of one side, because the sides alternate A B B A, so the difference of the two arrays divided by the two extra units is the wiring per unit, and what is left of the short array is the fixed part at its ends.

`cirfet::wiring::leaf` sums the capacitors of the extracted netlists on the gate net GA, with every piece GA__* counted as the net. It splits them by the net at the other end, because each part loads the input in its own way. A capacitor to the other side's gate GB counts twice in differential drive, one to the own drain DA carries the Miller gain, and the rest goes to AC ground. The sizer then adds, for N1 units per side, N1 times the added part plus the fixed part, with the Miller gain of its operating point.

| part | to the substrate and other nets | to the own drain | to the other side's gate |
|---|---|---|---|
| array, per unit | 0.928 | 0.191 | 0.527 |
| array, fixed part at the ends | 0.750 | 0.001 | 0.010 |
| strapped unit of the tables | 0.800 | 0.205 | 0.000 |
| added to the tables, per unit | 0.128 | -0.015 | 0.527 |

Made by `bin/cirfet wiring` on the extraction of commit f45bd73, in fF. At commit 91e4de8, with the far gate buses 0.315 um from the other side's pad buses, the coupling between the gates was 0.983 fF per unit.

The gate-to-gate coupling is the part that matters. In differential drive it adds 1.05 fF per unit, against a unit Cgg near 6 fF and an effective Cin near 8 fF, so it moves the input resonance by about 6%. The buses to ground cost little more than the fixture's strap, which the tables already hold.

We check the coupling by hand from the drawing. Each A unit adds 3.2 um to each of the two GA buses, and each GA bus runs beside a GB bus on Metal3 at a spacing of 0.615 um (the top A bus at y = 2.675 um under the far B bus at 3.50 um, and the far A bus at -0.71 um under the bottom B bus at 0.115 um). Magic's sidewall rule for Metal3 in the kit gives 37.679 aF/um / (s - 0.045 um), which is 66.1 aF/um at that spacing, and 0.423 fF per unit for the two bus pairs. Each side's pad bus also crosses one pad of the other side's unit, 0.72 um by 0.21 um of Metal2 under the Metal3, which Magic's overlap rule (67.225 aF/um^2) and the fringe of the pad's two ends under the bus (36.907 aF/um) give 25.7 aF, twice per unit. The hand figure is 0.474 fF per unit, against 0.527 fF from the extraction, which also counts the fringe of the vias and straps of neighbouring units. Test wiring-4.1 holds the two within 15% on every build. With the first layout's 0.315 um the same sum gives 0.944 fF against 0.983 fF extracted.

## The sizer

`cirfet size designs/wlan5g_lna.tcl` (`make size`) reads the design input, the binding rows of the specification, the tables of each design corner and of tt at 27 C, and the gate wiring, and writes build/lna/sizing.tcl, build/lna/lna.sp and build/lna/prediction.tsv. It writes all three or none. The search is arithmetic on the tables with no ngspice in its loop, and took 11 to 20 s on this machine.

### Operating point

A candidate is a current density gm/ID of M1 (6 to 18 S/A in steps of 1), a ratio of cascode to input units (0.25, 0.5 or 1), a count of bond wires (1 to 3), an output loading (1 or 2, see below) and N1, the units of M1 on each side, rising in steps of two from 8. The density sets M1's gate voltage in the tt 27 C cascode table, which fixes the unit current. The replica mirror then gets Nb = Nbc units, the count that brings the reference nearest 200 uA, and the reference current is what Mb under Mbc carries at that gate voltage. At every design corner the sizer solves the mirror afresh for that reference current, each device at its own VDS and VSB, and M1 shares the mirror's gate voltage because Rb carries no DC current. M1's drain voltage is solved next, where M1 and the cascode carry one current with M2's gate on VDD. Every figure of the corner is then read at those biases from the corner's own tables.

Mbc runs in triode at 0.06 to 0.2 V, which is below the 0.2 V that the plan's grid started at, and M2's source sits at the VDS of M1, up to 0.55 V. The tables therefore reach VDS 0.05 V and VSB 0.75 V. A mirror or a cascode whose solution would fall outside the grid stops the candidate rather than being clamped, and that removes every density above 9 S/A, where Mbc would need less than 50 mV.

### Small-signal model

Each side is a node model of four nodes (M1's gate behind Rg, its source, its drain and M2's drain) with the unit tables' gm, gmb, gds, Cgs, Cgd, Cgb, Csd and Cdb scaled by the unit counts, the bond wires at the source, and the Ld pi model, the drain capacitance and C1 into 50 ohm at the output. The input ladder is the Lg pi model, Cc and Rb, with what the core adds around them: Cc's bottom plate at INP, and Cc's strap and top plate, Rb's head and the gate line at the gate node (section Input fixture below). The drain noise of each device is 4 k T gamma gm with gamma = 0.85, which an ngspice .noise of the kit device gives within 10% (test lna-5.1). Test lna-2.1 holds the ladder to a hand answer, and lna-1.2 to 1.4 the node solver.

Csd, the source current for a drain drive, is a column that the tables gained for this model. In the extracted unit it is mostly the wiring between the drain and source strips, 0.95 fF per unit, and in the cascode it carries the output's swing to M1's drain and, through Cgd, to the gate. With that path and M2's gds, the model's S12 of the first candidates was -28 to -29 dB, which misses the specification's -30 dB. The search answers with a smaller cascode and by loading the drain node harder.

C1 sets the load's conductance at the drain node to the loading times the node's losses, and Ld tunes out what is left. A loading of 1 is the conjugate match. A loading of 2 halves the node's resistance, which costs gain and buys the same amount of reverse isolation.

### Cin and Lg

The plan's formula takes Lg = (1/Cin + 1/Cc)/w0^2 - Ls with Cin from the cascode table or Cgg + Cgd gm1/(gm2 + gmb2 + gds1 + gds2). Both are 100 MHz values of a cascode of equal size. The sizer reads Cin instead from the node model at the band centre, with the real cascode and the loaded drain (Cin_device in the table below), which lands within 1.5% of the 100 MHz formula (Cin_low) for the chosen design. Lg from the formula with that Cin still put the port's Im(Zin) = 0 point below the band (4.96 to 5.08 GHz for the first candidates of this work), because the Lg pi model's oxide capacitance at the gate end (about 25 fF behind its substrate resistance), Rb and the core's input parasitics load the ladder as well. The sizer therefore takes Lg from the formula first and then trims it until the mean Im(Zin) of the six corners is zero at the band centre. The trimmed Lg of the chosen design is 4.31 nH against 5.42 nH from the formula (lg_formula in sizing.tcl).

The resonance that the sizer predicts is the port's Im(Zin) = 0 point, read between five points across the band. The effective Cin of the invariants is the capacitance that resonates there with Lg + Ls and Cc in series, as the design review's finding R6 reads it.

### Input fixture

The first extraction of the core (section Prediction check) resonated 4.3 to 4.6% below the prediction, at 4.97 to 5.06 GHz, below the band, with a design sized without the core's input parasitics. The extraction traced it to Cc and Rb: Cc's bottom plate put 14.2 fF on INP, and Cc's strap and top plate, Rb's head and the gate line put 6.6 fF more on each gate and 3.1 fF across Cc. The sizer now reads these from lna_input, a fixture drawn by the core's own code (one side's Cc, strap, stack, 10 um of gate line and Rb, with no pair), which `make leaf-pex` extracts, in the way it reads the gate wiring from the leaf arrays. The bottom plate's figure agrees with the hand figure under Magic's rules for Metal5 over the substrate: 1421 um^2 at 7.136 aF/um^2 and 150.8 um of edge at 27.527 aF/um, 14.3 fF.

| figure | extracted (fF) |
|---|---|
| INP to the substrate and other nets | 14.29 |
| gate to the substrate and other nets | 6.59 |
| gate to INP, beside Cc | 3.09 |

Made by `make leaf-pex` and `cirfet::wiring::input` at commit 3185a74. The prediction check's schematic form carries the same three figures on each side.

### The chosen design

| value | chosen |
|---|---|
| gm/ID of M1 at tt 27 C | 8 S/A |
| N1, N2 (units per side) | 18, 10 |
| Nb, Nbc | 1, 1 |
| IBIAS | 136.9 uA |
| bond wires per side | 2 (Ls = 0.375 nH) |
| Lg | 4.31 nH, Q 10 |
| Ld | 4.53 nH, Q 10 |
| Cc | 2.004 pF (cap_cmim 36.5 um square) |
| C1 | 159.2 fF (cap_cmim 10.25 um square) |
| Rb | 19.7 kohm (rppd 0.5 um by 38 um) |
| output loading | 2 |
| gate wiring per side | 3.1 fF to ground, -0.26 fF to the drain, 9.5 fF to the other gate |
| worst M1 current per side | 2.48 mA (ff 85 C), for the tiler's buses |

Each M1 is 18 units of two 2 um fingers, 72 um of gate on each side, under a cascode of 10 units. The whole LNA is predicted to draw 4.91 to 5.09 mA with the reference, against the specification's 10 mA and the plan's budget of about 8.6 mA. The plan expected more current, but the least current that meets every row with the margins is what the search is asked for. At commit 3185a74, with the first layout's gate wiring between the sides (15.7 fF per side), the search chose 16 and 16 units and 4.57 to 4.74 mA. With less capacitance between the gates the sides' input resonates higher for a given M1, and the search found its least current with two more input units and a cascode of half their number.

Predicted operating point and input, one side (Cgs, Cgd, Cin in fF; Re(Zin) in ohm; f_res in GHz):

| corner | VGS | ID (mA) | gm (mS) | Cgs | Cgd | Cin | Cin_low | Cin_device | fT (GHz) | Re(Zin) | model Re(Zin) | intrinsic Re(Zin) | f_res | intrinsic f_res |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0c | 0.673 | 2.406 | 21.09 | 56.0 | 39.7 | 218.1 | 174.4 | 172.9 | 30.5 | 52.4 | 36.0 | 141 | 5.241 | 9.96 |
| tt_85c | 0.635 | 2.420 | 19.12 | 54.2 | 39.1 | 215.9 | 170.9 | 170.9 | 28.2 | 49.3 | 35.7 | 132 | 5.265 | 10.11 |
| ss_0c | 0.729 | 2.388 | 20.85 | 55.7 | 39.3 | 215.8 | 173.6 | 170.8 | 30.4 | 52.3 | 35.7 | 140 | 5.266 | 9.99 |
| ss_85c | 0.696 | 2.389 | 18.80 | 54.0 | 38.8 | 213.7 | 170.6 | 169.0 | 27.9 | 49.1 | 35.4 | 130 | 5.290 | 10.13 |
| ff_0c | 0.613 | 2.439 | 21.54 | 56.8 | 40.1 | 221.3 | 176.1 | 175.7 | 30.7 | 52.6 | 36.3 | 142 | 5.206 | 9.89 |
| ff_85c | 0.575 | 2.476 | 19.71 | 55.0 | 39.5 | 219.4 | 172.7 | 173.9 | 28.7 | 49.8 | 36.1 | 134 | 5.227 | 10.04 |

Predicted figures of the specification's rows (dB and dBm; IDD for the whole LNA in mA; margins above VDSsat in mV):

| corner | S11 max | S21 | S12 max | NF max | IIP3 | IDD | M1 margin | M2 margin |
|---|---|---|---|---|---|---|---|---|
| tt_0c | -14.3 | 17.91 | -33.0 | 2.29 | 4.3 | 4.95 | 198 | 514 |
| tt_85c | -14.0 | 17.03 | -31.7 | 2.88 | 10.2 | 4.98 | 203 | 467 |
| ss_0c | -14.0 | 17.89 | -33.6 | 2.30 | 6.8 | 4.91 | 157 | 569 |
| ss_85c | -13.6 | 16.96 | -32.4 | 2.90 | 3.5 | 4.92 | 158 | 527 |
| ff_0c | -14.7 | 17.97 | -32.6 | 2.27 | 2.1 | 5.01 | 248 | 459 |
| ff_85c | -14.5 | 17.17 | -31.3 | 2.85 | 4.9 | 5.09 | 250 | 413 |

Made by `bin/cirfet size designs/wlan5g_lna.tcl` at commit f45bd73, from build/lna/prediction.tsv. The search keeps 0.5 dB of margin on S11, S21 and NF and 1 dB on IIP3, as the plan asks, and none on S12 and the supply current, for which the plan names no margin. NF at 85 C (2.90 dB against 3.0 dB with the margin) and S12 at ff 85 C are the rows nearest their limits. The sizer predicts no stability figure, so mu is left to the sparam bench. The predicted S21 of 16.96 to 17.97 dB is well above what the extracted core gives (13.53 to 15.72 dB, the design note "Benches"), because the sizer's node model leaves out the wiring of the pair's drain, cascode and source nets (the layout note, section The differential load of each net).

### Invariants

The first three invariants of the plan are held by `cirfet::sizer::invariant_misses` on every candidate and on the chosen design, with the limits applied to the effective-Cin reading of finding R6.

| invariant | limit | chosen design, worst corner |
|---|---|---|
| Re(Zin) = gm Ls / Cin + Rg + w Lg / Q + R_bond / n | 45 to 55 ohm | 49.1 ohm, ss_85c |
| resonance, Im(Zin) = 0 | 5.15 to 5.35 GHz | 5.206 GHz, ff_0c |
| M1 above VDSsat at ss | 50 mV or more | 157 mV, ss_0c |
| M2 above VDSsat at ss, with the DC drop on Ld | 50 mV or more | 527 mV, ss_85c |

The intrinsic reading, with Cgs = Cgg - Cgd of M1 alone, is printed beside them with no limit: 130 to 142 ohm and 9.9 to 10.1 GHz, which is what finding R6 warned of.

The plan's formula and the sizer's own node model disagree on Re(Zin). The formula gives 49.1 to 52.6 ohm, while the node model of the same design gives 35 to 36 ohm, because the cascode and the output resonance feed back a negative real part through Cgd that the formula leaves out. A trial run of the sizer that held the node model's reading to 45 to 55 ohm as well found no candidate (its best node-model reading was 43.5 ohm), so the sizer holds the plan's reading and the prediction prints both. S11 comes from the node model and holds either way. The extracted core reads 46 to 48 ohm (section Prediction check), because its gate and source networks add real part.

Tests sizer-1.1 to 1.8 hold the invariant procedure at 45 and 55 ohm and just outside, just inside and outside each band edge, and at 49 and 51 mV for each device. Test sizer-5.1 holds the built prediction to the invariants at every corner. Test sizer-5.3 sizes the same density with a cascode of N1/4 units, which the plan expects to push M1 below its margin at ss. At 8 S/A that cascode would need M2's VGS above 0.9 V, the top of the tables' VDS grid, so the sizer stops instead of solving it, and the case stays in as a listed miss.

## Prediction check

`bin/cirfet check prediction schematic|extracted` (`make check-prediction`, run by `make check`) holds build/lna/prediction.tsv to ngspice at the six corners of the specification, without reading the tables. The schematic form runs a copy of build/lna/lna.sp in which lna_unit_bulk is the extracted strapped unit and each side carries the sizer's gate wiring and input fixture figures. The sized netlist itself keeps bare devices, because it is the LVS schematic. The extracted form runs the same copy with lna_core replaced by build/extracted/lna_core.spice, as signoff extracts it with parasitics "rc". Both place the core in the benches' own fixture, with its 0 V probe in each source lead, its Lg, bond wires and Ld and the reference current from VDD, and drive the input through ideal baluns and a 50 ohm port on each side into 50 ohm loads. The models and the stated passives follow the corner.

For each corner the check reads the operating point (VGS of M1 and of Mb, M1's current), then finds the input resonance as the point where Im(Zin) of the port rises through zero in an AC sweep from 4 to 7 GHz at 10 MHz steps, and reads Re(Zin) of one side there and the effective Cin that resonates there. gm, Cgs and Cgd come from a Y-parameter run of one extracted unit at M1's measured VGS, VDS and VSB, with the characterisation's definitions, scaled by N1, and fT is gm / (2 pi Cgg). It prints one line per corner and quantity, a FAIL line for each miss and the worst difference of each quantity as a share of its limit.

| quantity | limit |
|---|---|
| VGS of M1, VGS of Mb | 20 mV |
| gm, Cgs, Cgd | 10% |
| fT | 15% |
| input resonance | 2% |
| M1's current, Cin, Re(Zin) | printed, no limit |

Predicted, schematic and extracted, one side (VGS in V, gm in mS, Cgd and Cin in fF, resonance in GHz, Re(Zin) in ohm):

| corner | VGS pred. | VGS sch. | VGS ext. | gm pred. | gm sch. | gm ext. | Cgd pred. | Cgd sch. | Cgd ext. | Cin pred. | Cin sch. | Cin ext. | f_res pred. | f_res sch. | f_res ext. | Re(Zin) formula | Re(Zin) model | Re(Zin) sch. | Re(Zin) ext. |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0c | 0.6733 | 0.6730 | 0.6748 | 21.09 | 21.17 | 21.33 | 39.68 | 39.62 | 39.66 | 218.1 | 221.7 | 216.8 | 5.241 | 5.202 | 5.255 | 52.4 | 36.0 | 36.0 | 47.4 |
| tt_85c | 0.6350 | 0.6349 | 0.6367 | 19.12 | 19.22 | 19.35 | 39.13 | 39.06 | 39.10 | 215.9 | 219.5 | 213.4 | 5.265 | 5.227 | 5.293 | 49.3 | 35.7 | 36.2 | 47.7 |
| ss_0c | 0.7295 | 0.7295 | 0.7312 | 20.85 | 21.01 | 21.14 | 39.31 | 39.20 | 39.24 | 215.8 | 218.5 | 213.7 | 5.266 | 5.237 | 5.290 | 52.3 | 35.7 | 37.8 | 47.5 |
| ss_85c | 0.6962 | 0.6960 | 0.6978 | 18.80 | 18.92 | 19.03 | 38.78 | 38.70 | 38.73 | 213.7 | 215.8 | 210.4 | 5.290 | 5.266 | 5.327 | 49.1 | 35.4 | 37.8 | 47.4 |
| ff_0c | 0.6128 | 0.6127 | 0.6145 | 21.54 | 21.63 | 21.80 | 40.11 | 40.05 | 40.08 | 221.3 | 224.0 | 221.9 | 5.206 | 5.178 | 5.201 | 52.6 | 36.3 | 33.1 | 46.1 |
| ff_85c | 0.5750 | 0.5747 | 0.5766 | 19.71 | 19.78 | 19.93 | 39.52 | 39.46 | 39.49 | 219.4 | 222.7 | 219.1 | 5.227 | 5.193 | 5.231 | 49.8 | 36.1 | 33.1 | 46.8 |

Made by `bin/cirfet check prediction schematic` and `bin/cirfet check prediction extracted` at commit f45bd73. Every quantity with a limit passes at every corner in both forms. The worst differences are, on the schematic, 0.4 mV on VGS (ff_85c), 0.7% on gm (ss_0c), 0.3% on Cgd and -0.74% on the resonance (tt_85c), and on the extracted core 2.0 mV on VGS of Mb (ss_0c), 1.4% on gm and 1.5% on fT (ss_0c), 0.2% on Cgd, and +0.70% on the resonance (ss_85c), 0.35 of its limit. The extracted core's M1 current is 1.9 to 2.5% below the prediction, through the source network. At commit 3185a74, with the first pair layout and 16 and 16 units, the extracted core resonated 1.3 to 1.8% above the prediction. Each form takes 4 to 12 s.

Note what this agreement does and does not show. gm, Cgs and Cgd are measured on one extracted unit with the same definitions as the tables, so they hold the sizer's bias (the mirror and the cascode solved on the tables) and its interpolation, not the tables themselves, which `bin/cirfet check tables` holds to a second simulation. The resonance, Cin and Re(Zin) come from the whole circuit and are the independent part.

### Where the extracted core resonates

The extracted core resonates within 0.7% of the prediction, at 5.20 to 5.33 GHz, inside the band at every corner, and its effective Cin lies within 1.5% of the prediction's. At commit 3185a74 it resonated 1.3 to 1.8% above the prediction, at 5.28 to 5.37 GHz, above the band at tt 85 C and ss 85 C, because the gate wiring that the sizer took from the leaf arrays was about 3% more than the core's. The pair's far gate buses now lie as far from the other side's pad buses as the leaf arrays draw them, and test prediction-7.1, which holds the extracted resonance inside the band at every corner, passes.

The history of this figure is the project's premise in numbers. The first core, sized without Cc's and Rb's parasitics, resonated 4.3 to 4.6% below its prediction and below the band, as the premise expects of a match set without the layout: Cc's bottom plate at INP (14.2 fF) and the strap, top plate and Rb at the gate (6.6 fF) were the pieces of the layout that moved it. With those read from the input fixture, the sizer's prediction landed within 1.8% of the extracted core, and with the leaf arrays' gate buses drawn as the pair's, within 0.7%.

Re(Zin) of the extracted core is 46 to 48 ohm, against 33 to 38 ohm on the schematic form, inside the invariant's 45 to 55 ohm at every corner. The difference is the gate and source networks of the layout (section The extracted pair against the tables), which add series resistance at the gate. At commit 3185a74 it was 43 to 45 ohm, below 45 ohm at five corners.

### Planted faults

Two [[fault]] entries of signoff/lna.toml plant a patch in a copy of the project, rebuild the sizing with `make size`, and run the schematic check there.

| fault | patch | caught by |
|---|---|---|
| cgs_doubled | the table reader returns twice Cgs | FAIL Cgs at every corner: the prediction is twice the simulation, -50% |
| tt_tables_in_ss_sizing | the sizer's table lookup loads tt tables for an ss corner | FAIL VGS_M1 and VGS_Mb at ss_0c (56.2 mV off) and ss_85c (61.0 mV, 3.0 times the limit) |

Both were caught by `signoff run signoff/lna.toml --only faults,drc,lvs,pex,lef,rebuilt,lock` at commit 3185a74. The S21 entry of the tt-tables patch (tt_tables_in_ss_sizing_s21) comes with the repair of S21, because s21_center still fails on the clean design, and stays in signoff/pending.

## The extracted pair against the tables

The sizer works from the strapped unit's tables and adds the gate wiring that the leaf arrays show per unit. The first check of how far the tiled device moves from that is M1P of the extracted lna_pair (`make layout-pex`, which runs `signoff extract signoff/lna.toml lna_pair`), measured by `tclsh cirfet/pair_report.tcl` with the characterisation's Y-parameter definitions at the sized bias at mos_tt 27 C. The cascodes are held off for the measurement, because M2P's source would otherwise take part of M1P's drain current, and the drain net is joined into one node, because the extraction hangs its reference node off the bus through some 40 ohm at a place that no circuit drives. The gate and source networks are as extracted.

| figure, per unit | unit table | table plus gate wiring | extracted lna_pair | pair against table plus wiring |
|---|---|---|---|---|
| gm (mS) | 1.145 | 1.145 | 1.077 | -5.9% |
| Cgg (fF) | 6.07 | 6.75 | 6.92 | +2.4% |
| Cgd (fF) | 2.19 | 2.18 | 2.25 | +3.2% |
| Rg (ohm) | 32.1 | 32.1 | 111.1 | +246.1% |

Bias: VGS 0.6605 V, VDS 0.4327 V, VSB 0. Made by `tclsh cirfet/pair_report.tcl` at commit f45bd73, on the pair of 18 and 10 units.

The capacitances land where the sizer put them. Cgg is 2.4% and Cgd 3.2% above the tables plus the wiring read from the leaf arrays, so the leaf arrays' buses are a fair stand-in for the pair's at the gate. gm is 5.9% low: the source network (through each strap's single vias and the 2 um source bus) degenerates M1 and lowers its current. Rg is the figure that moves. Per side it is 6.2 ohm against the tables' 1.8 ohm, because the Metal3 gate buses along the 40-unit row add their resistance, mostly the 0.21 um pad buses, and the source network adds its part to Re(1/Y11). The sizer does not carry the bus resistance, and it is most of why the extracted core's Re(Zin) sits 10 ohm above the schematic's. At commit 3185a74, with the first layout and 16 and 16 units, the pair read gm -4.7%, Cgg +0.8%, Cgd +2.9% and Rg 126.4 ohm per unit, 7.9 ohm per side.
