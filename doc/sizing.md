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
| array, per unit | 0.905 | 0.191 | 0.983 |
| array, fixed part at the ends | 0.713 | 0.001 | 0.010 |
| strapped unit of the tables | 0.800 | 0.205 | 0.000 |
| added to the tables, per unit | 0.105 | -0.015 | 0.983 |

Made by `bin/cirfet wiring` on the extraction of commit 91e4de8, in fF.

The gate-to-gate coupling is the part that matters. In differential drive it adds 1.97 fF per unit, against a unit Cgg near 6 fF and an effective Cin near 8 fF, so it moves the input resonance by about 12%. The buses to ground cost little more than the fixture's strap, which the tables already hold.

We check the coupling by hand from the drawing. Each A unit adds 3.2 um to each of the two GA buses, and each GA bus runs beside a GB bus on Metal3 at a spacing of 0.315 um (the top A bus at y = 2.675 um under the far B bus at 3.20 um, and the far A bus at -0.41 um under the bottom B bus at 0.115 um). Magic's sidewall rule for Metal3 in the kit gives 37.679 aF/um / (s - 0.045 um), which is 139.6 aF/um at that spacing. The hand figure is 2 x 3.2 um x 139.6 aF/um = 0.893 fF per unit, against 0.983 fF from the extraction. The extraction is 10% higher because it also counts the fringe between the pads, vias and straps of neighbouring units. Test wiring-4.1 holds the two within 15% on every build.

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

The plan's formula takes Lg = (1/Cin + 1/Cc)/w0^2 - Ls with Cin from the cascode table or Cgg + Cgd gm1/(gm2 + gmb2 + gds1 + gds2). Both are 100 MHz values of a cascode of equal size. The sizer reads Cin instead from the node model at the band centre, with the real cascode and the loaded drain (Cin_device in the table below), which lands within 1.5% of the 100 MHz formula (Cin_low) for the chosen design. Lg from the formula with that Cin still put the port's Im(Zin) = 0 point below the band (4.96 to 5.08 GHz for the first candidates of this work), because the Lg pi model's oxide capacitance at the gate end (about 25 fF behind its substrate resistance), Rb and the core's input parasitics load the ladder as well. The sizer therefore takes Lg from the formula first and then trims it until the mean Im(Zin) of the six corners is zero at the band centre. The trimmed Lg of the chosen design is 4.51 nH against 5.79 nH from the formula (lg_formula in sizing.tcl).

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
| N1, N2 (units per side) | 16, 16 |
| Nb, Nbc | 1, 1 |
| IBIAS | 136.9 uA |
| bond wires per side | 2 (Ls = 0.375 nH) |
| Lg | 4.51 nH, Q 10 |
| Ld | 4.09 nH, Q 10 |
| Cc | 2.004 pF (cap_cmim 36.5 um square) |
| C1 | 168.6 fF (cap_cmim 10.55 um square) |
| Rb | 19.7 kohm (rppd 0.5 um by 38 um) |
| output loading | 2 |
| gate wiring per side | 2.4 fF to ground, -0.23 fF to the drain, 15.7 fF to the other gate |

Each M1 is 16 units of two 2 um fingers, 64 um of gate on each side. The whole LNA is predicted to draw 4.57 to 4.74 mA with the reference, against the specification's 10 mA and the plan's budget of about 8.6 mA. The plan expected more current, but the least current that meets every row with the margins is what the search is asked for. The cascode came out as large as M1 and the mirror as one unit, where the sizer's first designs had chosen half-size cascodes to meet S12.

Predicted operating point and input, one side (Cgs, Cgd, Cin in fF; Re(Zin) in ohm; f_res in GHz):

| corner | VGS | ID (mA) | gm (mS) | Cgs | Cgd | Cin | Cin_low | Cin_device | fT (GHz) | Re(Zin) | model Re(Zin) | intrinsic Re(Zin) | f_res | intrinsic f_res |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0c | 0.673 | 2.229 | 19.30 | 49.6 | 35.0 | 208.5 | 160.6 | 161.7 | 31.5 | 51.7 | 33.0 | 146 | 5.240 | 10.35 |
| tt_85c | 0.635 | 2.255 | 17.56 | 48.0 | 34.5 | 206.7 | 157.7 | 160.1 | 29.3 | 48.8 | 33.0 | 137 | 5.260 | 10.51 |
| ss_0c | 0.729 | 2.216 | 19.15 | 49.3 | 34.6 | 205.9 | 159.3 | 159.4 | 31.6 | 51.9 | 32.7 | 146 | 5.269 | 10.38 |
| ss_85c | 0.696 | 2.230 | 17.30 | 47.8 | 34.1 | 204.1 | 156.7 | 157.9 | 29.0 | 48.7 | 32.6 | 136 | 5.290 | 10.54 |
| ff_0c | 0.613 | 2.255 | 19.68 | 50.3 | 35.4 | 211.1 | 162.2 | 164.1 | 31.7 | 51.9 | 33.4 | 147 | 5.209 | 10.28 |
| ff_85c | 0.575 | 2.300 | 18.05 | 48.7 | 34.8 | 209.6 | 159.3 | 162.7 | 29.7 | 49.3 | 33.5 | 139 | 5.227 | 10.44 |

Predicted figures of the specification's rows (dB and dBm; IDD for the whole LNA in mA; margins above VDSsat in mV):

| corner | S11 max | S21 | S12 max | NF max | IIP3 | IDD | M1 margin | M2 margin |
|---|---|---|---|---|---|---|---|---|
| tt_0c | -12.7 | 17.56 | -32.6 | 2.36 | 2.8 | 4.59 | 274 | 487 |
| tt_85c | -12.5 | 16.68 | -31.2 | 2.96 | 6.9 | 4.65 | 285 | 434 |
| ss_0c | -12.3 | 17.64 | -33.2 | 2.36 | 9.4 | 4.57 | 234 | 540 |
| ss_85c | -12.1 | 16.72 | -31.9 | 2.97 | 3.7 | 4.60 | 242 | 491 |
| ff_0c | -13.0 | 17.60 | -32.3 | 2.35 | 1.0 | 4.65 | 323 | 434 |
| ff_85c | -12.9 | 16.79 | -30.9 | 2.93 | 3.4 | 4.74 | 333 | 381 |

Made by `bin/cirfet size designs/wlan5g_lna.tcl` at commit 3185a74, from build/lna/prediction.tsv; the intrinsic resonance column at commit 59eb797, which reads it through the plan's formula with Cc in series. The search keeps 0.5 dB of margin on S11, S21 and NF and 1 dB on IIP3, as the plan asks, and none on S12 and the supply current, for which the plan names no margin. NF at 85 C (2.97 dB against 3.0 dB with the margin) and S12 at ff 85 C are the rows nearest their limits. The sizer predicts no stability figure, so mu is left to the sparam bench. No bench has checked the S-parameter, noise or IIP3 figures yet.

### Invariants

The first three invariants of the plan are held by `cirfet::sizer::invariant_misses` on every candidate and on the chosen design, with the limits applied to the effective-Cin reading of finding R6.

| invariant | limit | chosen design, worst corner |
|---|---|---|
| Re(Zin) = gm Ls / Cin + Rg + w Lg / Q + R_bond / n | 45 to 55 ohm | 48.7 ohm, ss_85c |
| resonance, Im(Zin) = 0 | 5.15 to 5.35 GHz | 5.209 GHz, ff_0c |
| M1 above VDSsat at ss | 50 mV or more | 234 mV, ss_0c |
| M2 above VDSsat at ss, with the DC drop on Ld | 50 mV or more | 491 mV, ss_85c |

The intrinsic reading, with Cgs = Cgg - Cgd of M1 alone, is printed beside them with no limit: 136 to 147 ohm and 10.3 to 10.5 GHz, which is what finding R6 warned of.

The plan's formula and the sizer's own node model disagree on Re(Zin). The formula gives 48.7 to 51.9 ohm, while the node model of the same design gives 33 ohm, because the cascode and the output resonance feed back a negative real part through Cgd that the formula leaves out. A trial run of the sizer that held the node model's reading to 45 to 55 ohm as well found no candidate (its best node-model reading was 43.5 ohm), so the sizer holds the plan's reading and the prediction prints both. S11 comes from the node model and holds either way. The extracted core reads 43 to 45 ohm (section Prediction check), because its gate and source networks add real part.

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
| tt_0c | 0.6733 | 0.6731 | 0.6748 | 19.30 | 19.28 | 19.43 | 34.99 | 34.99 | 35.01 | 208.5 | 209.8 | 202.0 | 5.240 | 5.225 | 5.316 | 51.7 | 33.0 | 32.9 | 44.2 |
| tt_85c | 0.6350 | 0.6349 | 0.6367 | 17.56 | 17.54 | 17.67 | 34.48 | 34.48 | 34.51 | 206.7 | 207.9 | 198.8 | 5.260 | 5.246 | 5.354 | 48.8 | 33.0 | 33.3 | 44.2 |
| ss_0c | 0.7295 | 0.7295 | 0.7312 | 19.15 | 19.15 | 19.29 | 34.60 | 34.59 | 34.62 | 205.9 | 206.5 | 200.1 | 5.269 | 5.262 | 5.338 | 51.9 | 32.7 | 34.2 | 43.3 |
| ss_85c | 0.6962 | 0.6960 | 0.6978 | 17.30 | 17.29 | 17.40 | 34.14 | 34.14 | 34.16 | 204.1 | 204.3 | 197.3 | 5.290 | 5.288 | 5.373 | 48.7 | 32.6 | 34.4 | 43.2 |
| ff_0c | 0.6128 | 0.6127 | 0.6145 | 19.68 | 19.66 | 19.82 | 35.36 | 35.36 | 35.39 | 211.1 | 212.0 | 205.3 | 5.209 | 5.200 | 5.277 | 51.9 | 33.4 | 30.5 | 44.8 |
| ff_85c | 0.5750 | 0.5747 | 0.5766 | 18.05 | 18.02 | 18.16 | 34.83 | 34.83 | 34.86 | 209.6 | 210.9 | 201.9 | 5.227 | 5.212 | 5.316 | 49.3 | 33.5 | 30.8 | 45.2 |

Made by `bin/cirfet check prediction schematic` and `bin/cirfet check prediction extracted` at commit 3185a74. Every quantity with a limit passes at every corner in both forms. The worst differences are, on the schematic, 0.3 mV on VGS (ff_85c), 0.17% on gm, 0.02% on Cgs and Cgd and -0.29% on the resonance, and on the extracted core 2.0 mV on VGS of Mb (ss_0c), 0.73% on gm and 0.66% on fT (ss_0c), 0.14% on Cgs, 0.08% on Cgd, and +1.78% on the resonance (tt_85c), 0.89 of its limit. The extracted core's M1 current is 1 to 2.3% below the prediction, through the source network. Each form takes 4 to 10 s.

Note what this agreement does and does not show. gm, Cgs and Cgd are measured on one extracted unit with the same definitions as the tables, so they hold the sizer's bias (the mirror and the cascode solved on the tables) and its interpolation, not the tables themselves, which `bin/cirfet check tables` holds to a second simulation. The resonance, Cin and Re(Zin) come from the whole circuit and are the independent part.

### Where the extracted core resonates

The extracted core resonates 1.3 to 1.8% above the prediction, at 5.28 to 5.37 GHz. Its effective Cin is 3 to 4% (about 7 fF) below the prediction's, so the gate wiring that the sizer takes from the leaf arrays and the input fixture is a little more than the core has. The corners spread by 1.5% with temperature, so the shift puts tt 85 C at 5.354 GHz and ss 85 C at 5.373 GHz, just above the band's upper edge, while the other four corners lie inside it. The prediction check's 2% holds, but the plan's invariant of a resonance inside the band does not hold on the extracted core at those two corners, and test prediction-7.1 stays in as a listed miss with these figures.

The history of this figure is the project's premise in numbers. The first core, sized without Cc's and Rb's parasitics, resonated 4.3 to 4.6% below its prediction and below the band, as the premise expects of a match set without the layout: Cc's bottom plate at INP (14.2 fF) and the strap, top plate and Rb at the gate (6.6 fF) were the pieces of the layout that moved it. With those read from the input fixture, the sizer's prediction lands within 1.8% of the extracted core.

Re(Zin) of the extracted core is 43 to 45 ohm, against 31 to 34 ohm on the schematic form. The difference is the gate and source networks of the layout (section The extracted pair against the tables), which add series resistance at the gate. It lies below the invariant's 45 ohm at five corners, by up to 1.8 ohm.

### Planted faults

Two [[fault]] entries of signoff/lna.toml plant a patch in a copy of the project, rebuild the sizing with `make size`, and run the schematic check there.

| fault | patch | caught by |
|---|---|---|
| cgs_doubled | the table reader returns twice Cgs | FAIL Cgs at every corner: the prediction is twice the simulation, -50% |
| tt_tables_in_ss_sizing | the sizer's table lookup loads tt tables for an ss corner | FAIL VGS_M1 and VGS_Mb at ss_0c (56.2 mV off) and ss_85c (61.0 mV, 3.0 times the limit) |

Both were caught by `signoff run signoff/lna.toml --only faults,drc,lvs,pex,lef,rebuilt,lock` at commit 3185a74. The S21 entry of the tt-tables patch (tt_tables_in_ss_sizing_s21) needs the sparam bench and stays in signoff/pending.

## The extracted pair against the tables

The sizer works from the strapped unit's tables and adds the gate wiring that the leaf arrays show per unit. The first check of how far the tiled device moves from that is M1P of the extracted lna_pair (`make layout-pex`, which runs `signoff extract signoff/lna.toml lna_pair`), measured by `tclsh cirfet/pair_report.tcl` with the characterisation's Y-parameter definitions at the sized bias at mos_tt 27 C. The cascodes are held off for the measurement, because M2P's source would otherwise take part of M1P's drain current, and the drain net is joined into one node, because the extraction hangs its reference node off the bus through some 40 ohm at a place that no circuit drives. The gate and source networks are as extracted.

| figure, per unit | unit table | table plus gate wiring | extracted lna_pair | pair against table plus wiring |
|---|---|---|---|---|
| gm (mS) | 1.174 | 1.174 | 1.119 | -4.7% |
| Cgg (fF) | 6.05 | 7.17 | 7.22 | +0.8% |
| Cgd (fF) | 2.18 | 2.16 | 2.22 | +2.9% |
| Rg (ohm) | 32.1 | 32.1 | 126.4 | +294.3% |

Bias: VGS 0.6605 V, VDS 0.4969 V, VSB 0. Made by `tclsh cirfet/pair_report.tcl` at commit 3185a74.

The capacitances land where the sizer put them. Cgg is 0.8% and Cgd 2.9% above the tables plus the wiring read from the leaf arrays, so the leaf arrays' buses are a fair stand-in for the pair's at the gate. gm is 4.7% low: the source network (about 1.5 ohm for the side, through each strap's single vias) degenerates M1 and lowers its current. Rg is the figure that moves. Per side it is 7.9 ohm against the tables' 2.0 ohm, because the Metal3 gate buses along the 36-unit row add about 6.8 ohm from the end where the core feeds them, and the source network adds its 1.5 ohm to Re(1/Y11). The sizer does not carry the bus resistance, and it is most of why the extracted core's Re(Zin) sits 10 ohm above the schematic's.
