# Sizing

The sizer turns the design input and the unit tables into device sizes, and into the bench models of the passives around the core.

## Passive models

The spirals Lg and Ld are not drawn in this release, so every bench uses a lumped pi model of each. `cirfet::passives::inductor NAME L Q frequency` writes it as `.subckt NAME A B SUB` with numeric SI values, and `cirfet::passives::inductor_values L Q frequency` returns the same values as a dict. The stated Q holds at the centre of the design's band, (low + high) / 2, which is 5.25 GHz for the proof band (section A design of another band). The sizer and the bench models that it writes pass that centre. There is no default frequency, and a call with an empty one fails.

| element | from | to | value |
|---|---|---|---|
| Lseries | A | series | L |
| Rseries | series | B | solved for the stated Q |
| CoxA | A | substrateA | series C of oxide and silicon at the band centre, as L |
| RsubA | substrateA | SUB | series R of oxide and silicon at the band centre, as 1/L |
| CoxB | B | substrateB | as CoxA |
| RsubB | substrateB | SUB | as RsubA |

The benches take the same model from `cirfet::passives::stated_inductor NAME L ind_q frequency`, which writes Rseries as the same root in ngspice expressions of the param ind_q, so that each corner's stated Q reaches the bench, and `cirfet::passives::stated_bond_wires NAME n` writes the bond wires from the params bond_l, bond_r and bond_k. The sizer writes both into build/wlan5g_lna/bench.sp (the design note "Benches").

The Q of the model is -Im(Y11)/Re(Y11) at A with B and SUB grounded. The shunt branch at B then carries no current, and Y11 is the series branch 1/(R + jwL) beside the shunt branch at A, which we write as g + jb. Setting Q equal to the stated Q0 gives a quadratic in R,

c R^2 + Q0 R + c (wL)^2 - wL = 0, with c = b + Q0 g,

which has exactly one positive root when c wL < 1. That is also the condition for the shunt branch alone (R = 0) to give a Q above Q0. We take the root in closed form, and the module fails with a message that names the limit when no R meets the stated Q. The shunt branch grows with L, so `cirfet::passives::largest_inductance Q frequency` gives the largest L that can still meet a Q. For Q 10 it is 6.568 nH at 5.25 GHz and 8.578 nH at 3.5 GHz with the values below, which bounds the Ld that the sizer may choose. It is larger at the lower frequency because both w and the shunt's c fall there. For the same reason a given L and Q have a highest frequency, 6.03 GHz for 6 nH at Q 10. `cirfet::passives::q L R Cox Rsub frequency` gives the model's Q from the same admittance, written out as complex arithmetic, and is the hand check of the solution.

### Oxide and substrate

A square spiral of three turns of 10 um TopMetal2 at 2.1 um spacing reaches 2.5 nH at about 187 um across (modified Wheeler formula). Its track is about 1.83 mm long, so 18300 um² of metal faces the substrate. The bottom of TopMetal2 lies 11.2 um above the silicon over field oxide, in a dielectric of relative permittivity 4.1 (SG13G2 Process Specification, sections 1.1 and 2.16). That gives 3.2 aF/um² and 59 fF of plate capacitance, or 30 fF under each half of the coil.

The substrate is 50 ohm cm (SG13G2 Process Specification, section 2.13). Taken as a disc of the coil's area on a half-space of silicon, the footprint has a spreading resistance of ρ/(4a) = 1.2 kohm with a = 106 um, so 2.4 kohm for each half. Above about 3 GHz the silicon is not a plain resistor. Its own capacitance has the time constant ρ ε_si = 53 ps, and at 5.25 GHz it carries 1.7 times the current of its resistance, so a 2.4 kohm Rsub behind 30 fF would overstate the substrate loss about threefold.

The model has one C and one R at each end. `cirfet::passives::shunt L frequency` sets them to the series form of the oxide's 30 fF and the silicon's 2.4 kohm beside its own capacitance, at the frequency that it is given, and every caller gives it the design's band centre. It keeps the physical values per nH of L (12 fF per nH of plate, 6000 ohm nH of silicon and the 53 ps), so Cox scales with L and Rsub with 1/L, because the metal area grows about as L does. Every end branch then has the same time constant. For 2.5 nH the series form is the following.

| band centre | w τ | Cox | Rsub |
|---|---|---|---|
| 5.25 GHz | 1.748 | 14.83 fF | 591.6 ohm |
| 3.5 GHz | 1.166 | 16.83 fF | 1017.6 ohm |

Test passives-9.4 holds both rows to a hand calculation within 1%. Until this release the model used 6 fF per nH and 1500 ohm nH, the 5.25 GHz row rounded, at every frequency. The proof design's elements move by about 1% now that the rounding is gone, and a design of another band gets its own substrate. The fringe field at the track edges is left out, and the elements hold exactly only at the band centre. Across the proof band the model's Q at 2.5 nH moves from 9.902 at 5.15 GHz to 10.091 at 5.35 GHz, and across 3.4 to 3.6 GHz from 9.792 to 10.198.

### Values and checks

The series form is taken at the band centre, where the Q is stated. Lg = 2.5 nH at Q 10 gives these elements at the proof band's centre and at 3.5 GHz, the centre of 3.4 to 3.6 GHz.

| element | at 5.25 GHz | at 3.5 GHz |
|---|---|---|
| Lseries | 2.5 nH | 2.5 nH |
| Rseries | 7.043 ohm | 5.027 ohm |
| CoxA, CoxB | 14.83 fF | 16.83 fF |
| RsubA, RsubB | 591.6 ohm | 1017.6 ohm |

Rseries is 85% of wL/Q = 8.25 ohm at 5.25 GHz and 91% of 5.50 ohm at 3.5 GHz, because the substrate takes the rest of the loss. The table checks Q at three values of L at 5.25 GHz, by the hand formula and by an ngspice AC analysis of the subckt with B and SUB grounded. Tests passives-9.6 to 9.8 make the same checks at 3.5 GHz.

| L (nH) | Rseries (ohm) | Cox (fF) | Rsub (ohm) | Q, formula | Q, ngspice |
|---|---|---|---|---|---|
| 1.2 | 3.825 | 7.12 | 1232.6 | 10.0000 | 10.0000 |
| 2.5 | 7.043 | 14.83 | 591.6 | 10.0000 | 10.0000 |
| 4.0 | 8.281 | 23.72 | 369.8 | 10.0000 | 10.0000 |

### Bond wires

`cirfet::passives::bond_wires NAME n L R k` writes `.subckt NAME A B` with n parallel wires from 1 to 3, each a series R and L, and every pair coupled by a K element of coefficient k. The effective inductance is L (1 + (n - 1) k) / n and the resistance R / n. ngspice reads both from Z = 1/Y11 at the band centre with B grounded. With the stated bond_l = 0.6 nH, bond_r = 0.2 ohm and bond_k = 0.25 we get the following.

| n | Leff, formula (nH) | Leff, ngspice (nH) | Reff, formula (ohm) | Reff, ngspice (ohm) |
|---|---|---|---|---|
| 1 | 0.6000 | 0.6000 | 0.2000 | 0.2000 |
| 2 | 0.3750 | 0.3750 | 0.1000 | 0.1000 |
| 3 | 0.3000 | 0.3000 | 0.0667 | 0.0667 |

The tables at 5.25 GHz, the Q at the band edges and the largest L were made by `echo 'lappend auto_path cirfet; package require cirfet::passives; puts [cirfet::passives::summary build/runs/passives {5.15e9 5.35e9}]' | tclsh`, run in the repository on the tree of commit ab8e6f4 with the series form taken at the band centre. The figures at 3.5 GHz and across 3.4 to 3.6 GHz come from the same command with the band {3.4e9 3.6e9}, and the highest frequency for 6 nH from the bisection of test passives-9.12. `tclsh tests/all.tcl` holds the same figures to 1% of the stated Q and of the formula for Leff.

## Gate wiring

The tables hold one unit with its own gate wiring and the strap of the fixture lna_unit_strap, which drives both gate bars. What the core adds at each gate net is its Metal3 buses, the Via2 and Metal2 straps down to the far pads, and the straps at the row ends. We read it from two extracted leaf arrays that differ only in length, lna_leaf_array with two units per side and lna_leaf_array4 with four. The buses grow by two unit pitches for each unit of one side, because the sides alternate A B B A, so the difference of the two arrays divided by the two extra units is the wiring per unit, and what is left of the short array is the fixed part at its ends.

`cirfet::wiring::leaf` sums the capacitors of the extracted netlists on the gate net GA, with every piece GA__* counted as the net. It splits them by the net at the other end, because each part loads the input in its own way. A capacitor to the other side's gate GB counts twice in differential drive, one to the own drain DA carries the Miller gain, and the rest goes to AC ground. The sizer read these figures until the pair fixtures (next section) took their place. `bin/cirfet wiring` still prints them, and test wiring-4.1 holds the coupling between the gates to the hand figure below.

| part | to the substrate and other nets | to the own drain | to the other side's gate |
|---|---|---|---|
| array, per unit | 0.928 | 0.191 | 0.527 |
| array, fixed part at the ends | 0.750 | 0.001 | 0.010 |
| strapped unit of the tables | 0.800 | 0.205 | 0.000 |
| added to the tables, per unit | 0.128 | -0.015 | 0.527 |

Made by `bin/cirfet wiring` on the extraction of commit f45bd73, in fF. At commit 91e4de8, with the far gate buses 0.315 um from the other side's pad buses, the coupling between the gates was 0.983 fF per unit.

The gate-to-gate coupling is the part that matters. In differential drive it adds 1.05 fF per unit, against a unit Cgg near 6 fF and an effective Cin near 8 fF, so it moves the input resonance by about 6%. The buses to ground cost little more than the fixture's strap, which the tables already hold.

We check the coupling by hand from the drawing. Each A unit adds 3.2 um to each of the two GA buses, and each GA bus runs beside a GB bus on Metal3 at a spacing of 0.615 um (the top A bus at y = 2.675 um under the far B bus at 3.50 um, and the far A bus at -0.71 um under the bottom B bus at 0.115 um). Magic's sidewall rule for Metal3 in the kit gives 37.679 aF/um / (s - 0.045 um), which is 66.1 aF/um at that spacing, and 0.423 fF per unit for the two bus pairs. Each side's pad bus also crosses one pad of the other side's unit, 0.72 um by 0.21 um of Metal2 under the Metal3, which Magic's overlap rule (67.225 aF/um^2) and the fringe of the pad's two ends under the bus (36.907 aF/um) give 25.7 aF, twice per unit. The hand figure is 0.474 fF per unit, against 0.527 fF from the extraction, which also counts the fringe of the vias and straps of neighbouring units. Test wiring-4.1 holds the two within 15% on every build. With the first layout's 0.315 um the same sum gives 0.944 fF against 0.983 fF extracted.

## Wiring of the pair

The gate is not the only net whose wiring moves a figure. The drain, the cascode node and the source of each side carry the pair's buses and straps, the two sides couple wherever they run side by side, and the gate buses and the source network put resistance in front of the fingers. The sizer reads all of it from pair fixtures, lna_pair_N1_N2, which `cirfet::pair::draw` tiles at three sizes for each cascode ratio that the search may choose (8, 16 and 32 input units a side, with cascodes of 1, 1/2 and 1/4 of that), with the buses that `cirfet::pair::plan` gives them for 0.14 mA a unit. `bin/cirfet fixtures` writes their LVS schematics and `make leaf-pex` extracts them with parasitics "rc", as it extracts the leaf arrays.

`cirfet::wiring::pair_couplings` splits the capacitors of a fixture over the node model's four nodes of a side: the gate g (GP), the source s (SP), the cascode node x (xp) and the drain d (DP). A capacitor to a rail or to the mirror's nets is rail, one to the other side's same net is same, one between two nets of a side is own, and one to another net of the other side is cross. Each figure is the mean of the two sides. Between neighbouring fixtures of a ratio the wiring is a straight line in N1, and what the strapped unit of the tables already holds (its own gate, drain and source wiring, from lna_unit_strap) comes off the slope, so the tables and the fixtures count no capacitance twice. `cirfet::wiring::pair_at` gives the wiring at any N1 from the two fixtures that hold it between them, and the search goes no further than 32 units, the largest that the fixtures of every ratio reach.

`bin/cirfet wiring` prints the table for every ratio. For a cascode of equal size it reads, per input unit of a side and as the fixed part of the 16 and 32 unit fixtures, in fF:

| ratio | kind | between | per unit (fF) | fixed (fF) |
|---|---|---|---|---|
| 1 | rail | drain | 0.345 | -1.338 |
| 1 | rail | gate | -0.150 | 0.687 |
| 1 | rail | source | 0.002 | -0.251 |
| 1 | rail | cascode | -0.065 | 0.727 |
| 1 | same | drain | 0.586 | -3.462 |
| 1 | same | gate | 0.577 | 0.617 |
| 1 | same | source | 1.480 | -2.809 |
| 1 | same | cascode | 1.161 | -0.330 |
| 1 | own | gate to source | 0.109 | 0.186 |
| 1 | own | gate to cascode | 0.066 | 0.035 |
| 1 | own | source to cascode | 0.062 | -0.006 |
| 1 | own | cascode to drain | 0.041 | -0.002 |
| 1 | cross | gate to source | 0.123 | -0.022 |
| 1 | cross | gate to cascode | 0.095 | -0.010 |
| 1 | cross | source to cascode | 0.008 | -0.001 |
| 1 | cross | cascode to drain | 0.024 | -0.029 |

A negative figure per unit is wiring that the unit's own fixture puts to the substrate and that the row puts to a neighbour instead. In differential drive the same coupling counts twice, so SP and XP carry most: 3.0 and 2.3 fF per unit against the gate's 1.2 fF.

The resistance is read the same way. `cirfet::wiring::spread` solves in ngspice, on the extracted resistors of one net, the mean voltage at M1P's fingers when each draws an equal share of 1 A from the port. That is the one series resistance which a net spread over many fingers puts in front of them. The gate's and the source's spread through the three fixtures of equal rows are fitted as a / N1 + b + c N1 (vias and straps in parallel, and a bus that grows with the row), less the strapped unit's own spread, which the tables hold:

| spread | a (ohm unit) | b (ohm) | c (ohm per unit) | at 30 units (ohm) |
|---|---|---|---|---|
| gate | 4.312 | 0.472 | 0.0875 | 3.24 |
| source | 10.243 | 0.749 | 0.0152 | 1.55 |

Each pair port is labelled where lna_core feeds it, GP at the left end of the far A bus and GN at the right end of the far B bus, so the fixtures read the spread from the point that the core drives. With the label on the top pad bus, where the first fixtures had it, the gate's spread read 5.5 ohm at 24 units, because the 0.21 um pad bus then carried the whole current. The input fixture adds the series resistance from Cc's top plate to the gate line's end, 3.85 ohm through the TopMetal1 strap, the via stack and the line. Its first drawing had a single Via3, Via4 and TopVia1 (9, 9 and 2.2 ohm in the kit's extraction rules) and read 24 ohm, so the stack now has three by three vias on each level and two by two TopVia1, and the line is 0.8 um wider outside the pair.

The node model takes the wiring as a capacitance matrix over g, s, x and d (`cirfet::lna::wiring_matrix`). The other side's nodes stand at minus this side's, so a rail capacitor loads its node, a same one loads it twice, an own one couples two nodes as usual, and a cross one adds to both nodes and couples them with the sign turned. The gate's spread and the input's series resistance join Rg, and the source's spread joins the bond wires' resistance. The prediction check's schematic form draws the same wiring (below), so it differs from the extracted core only by what the fixtures miss.

Made by `bin/cirfet wiring` and `make leaf-pex` on the fixtures of commit c5ccff3.

### Hand checks of the couplings

We check the pair's couplings between the two sides' same net by hand as well, per input unit of a side, against the slope of "same" at cascode ratio 1 that the sizer reads from lna_pair_16_16 and lna_pair_32_32. Magic spreads the fringe of an edge over its 8 um side halo. A shape d0 to d1 um from the edge takes (2/pi)(atan(k d1) - atan(k d0)) of the rule's aF/um, with k = 0.02 /um per aF/um^2 of the two layers' overlap rule (1.34 /um for Metal4 under Metal5), and the fringe stops at the nearest shape on the edge's own layer. A probe cell of a Metal5 edge over Metal4 gives that share within 0.1%. The drain buses DP and DN are Metal5 2.0 um apart. Each unit of a side adds 3.2 um of facing edges, and Magic's sidewall rule for Metal5, 53.129 aF/um / (s + 0.021 um), gives 84 aF for that length. Each B unit's drain strap, Metal4 0.21 um wide, runs up under DP to DN. That is 67.225 aF/um^2 over 0.21 um by the bus width, the fringe of DP's two edges onto the strap (49.517 aF/um, 0.77 and 0.87 of it across the gap and along the strap below), and the fringe of the strap's sides up onto DP (41.956 aF/um, 0.69 to 0.90 of it by the distance to the next strap), 124 aF at 1.4 um of bus and 229 aF at 2.7 um. The buses widen from 1.4 to 2.7 um between the two fixtures, so the slope takes the crossings as 2 x 229 - 124 = 334 aF per unit, more than either fixture holds per unit. Where an A unit meets a B unit in row 2, once per unit of a side, the two drain straps run 1.39 um apart for 4.12 um (146 aF), and their Metal3 pads for 0.70 um (20 aF). The hand figure is 0.584 fF per unit, against 0.586 fF from the extraction. We left out the bus ends, which fall into the fixed part, and the fringe of DP onto the Metal3 pads under the straps. Test pair_wiring-1.1 holds the two within 15%, and pair_wiring-2.1 holds the bus widths and gaps that the hand figures take.

The cascode nodes' buses XP and XN are Metal5 0.5 um wide and 1.0 um apart in both fixtures, 167 aF per unit by the same sidewall rule. Most of the coupling sits at the A|B boundaries of row 2, where the two sides' source strips face each other 0.37 um apart. By the kit's sidewall rules that is 0.180 fF on Metal1 (1.96 um), 0.190 fF on Metal2 (1.56 um) and 0.081 fF on the Metal3 pads (0.70 um), and 0.208 fF on the Metal4 straps for the 1.57 um over which both run down to their buses, 0.659 fF in all. At the same boundary in row 1, the two drain straps run 1.39 um apart from 1.93 to 4.60 um, where the A unit's row 2 strap comes down between them, and so do their pads (0.115 fF). From 4.60 to 6.10 um the A unit's row 2 source strap runs 0.88 um from the B unit's row 1 drain strap (0.084 fF). Three straps per unit of a side cross the other side's bus, 0.124 fF with their fringe. These are the B unit's row 1 drain strap under XP and the A unit's two row 2 source straps under XN. The hand figure is 1.147 fF per unit, against 1.161 fF extracted, and test pair_wiring-1.2 holds them within 15%. We left out the bus ends and the fringe between the straps and the Metal3 gate buses.

The source buses SP and SN are Metal5 2.0 um apart, 84 aF per unit. At each A|B boundary of row 1 the source strips face each other 0.37 um apart on Metal1, Metal2 and the Metal3 pads (0.451 fF, as for the cascode nodes). The Metal4 straps run side by side for 3.82 um, from their pads down to the end of the A strap 0.65 um inside SP (0.506 fF), 0.957 fF a boundary as the layout note estimates. Each B unit's two source straps cross SP to SN. That is the overlap of 0.21 um by the bus width, SP's edges fringing onto them across the 2.0 um gap and along 3.17 um of strap above, and the straps' sides fringing up onto SP, 261 aF at 2.0 um of bus and 346 aF at 2.7 um. SP widens from 2.0 to 2.7 um between the fixtures, so the slope takes the crossings at 2 x 346 - 261 = 430 aF. The hand figure is 1.471 fF per unit, against 1.480 fF extracted, and test pair_wiring-1.3 holds them within 15%. We left out the bus ends and the fringe of SP onto the Metal3 pads under the straps.

### Passives at their corner

The kit's corner libraries scale cap_cmim by 0.9 at cap_bcs and 1.1 at cap_wcs, and the rppd sheet (not its heads) by the same factors at res_bcs and res_wcs. The specification runs ss with cap_wcs and res_wcs and ff with cap_bcs and res_bcs, and C1 holds about two thirds of the drain tank's capacitance (design review, finding R17). The sizer evaluates Cc, C1 and Rb at each corner's scale wherever it works at that corner, while Lg and Ld stay as sized from the mean of the corners. Test sizer-3.7 holds C1 at cap_bcs, cap_typ and cap_wcs to an ngspice AC run of cap_cmim under each library within 1%, and sizer-3.8 and 3.9 hold the scale of a corner that names no library, an unknown one, and Rb's heads.

## The sizer

`cirfet size designs/wlan5g_lna.tcl` (`make size`) reads the design input, the binding rows of the specification, the tables of each design corner and of tt at 27 C, the pair's wiring and the input fixture, and writes build/wlan5g_lna/sizing.tcl, build/wlan5g_lna/lna.sp, build/wlan5g_lna/bench.sp, build/wlan5g_lna/prediction.tsv and build/wlan5g_lna/stability.tsv. It writes all five or none. The search is arithmetic on the tables with no ngspice in its loop. It took 11 to 20 s on this machine before it read mu, and 29 s for the proof design with it. With the intercept's Volterra series and the headroom at the low supply (section The node model held to the benches) it takes 53 s for the proof design and 40 s for the 4.4 to 4.6 GHz design.

### Operating point

A candidate is a current density gm/ID of M1 (6 to 18 S/A in steps of 1), a ratio of cascode to input units (0.25, 0.5 or 1), a count of bond wires (1 to 3), an output loading (1 or 2, see below) and N1, the units of M1 on each side, rising in steps of two from 8 to 32, the largest pair fixture. The density sets M1's gate voltage in the tt 27 C cascode table, which fixes the unit current. The replica mirror then gets Nb = Nbc units, the count that brings the reference nearest 200 uA but never fewer than two, and the reference current is what Mb under Mbc carries at that gate voltage, so two units draw twice one unit's current. With one unit Mb's own mismatch set the LNA's bias: over 40 fixed-seed mismatch samples of the dc bench's operating point the extracted core of commit c4e1ed3 (22 and 22 units, one Mb unit) drew 8.17 mA with 3.8% sigma at tt 0 C, where the schematic netlist with Mb and Mbc repeated gave 4.8%, 3.4% and 2.0% sigma for one, two and four units (section The node model held to the benches, Bias mirror). Two units cost 0.19 mA at 7 S/A and four would cost 0.38 mA more for about one point less of spread, so the sizer takes two (tests sizer-10.1 to 10.5). At every design corner the sizer solves the mirror afresh for that reference current, each device at its own VDS and VSB, and M1 shares the mirror's gate voltage because Rb carries no DC current. M1's drain voltage is solved next, where M1 and the cascode carry one current with M2's gate on VDD. Every figure of the corner is then read at those biases from the corner's own tables. The cascode is solved as drawn: N2 is the even count nearest the ratio times N1, so 26 units under a ratio of a quarter get 6 cascode units, and the operating point is solved at 6/26, where each cascode unit carries 8% more current than a quarter would give it (test sizer-8.8). Before this the point was solved at the ratio itself, which put M1's drain 11 to 13 mV too high and gm2 4% too low for that design.

M1's current runs through the source's spread and the bond wires on its way to ground, so its source sits some 6 mV above VSS at DC while its gate sits at the mirror's voltage. The mirror's own sources sit above VSS too, by the reference current through VSS's spread in front of them (11.0 ohm in the pair fixtures, which carry two mirror units as the sizer now draws them), and that lifts the mirror's gate and M1's with it. `cirfet::sizer::degenerate` takes one Newton step from the mirror's lifted gate voltage to the VGS at which N1 units carry their current through the source's resistance, and reads every figure of M1 and the cascode there. Without the mirror's lift the re-sized design's supply current read 2.7% under its extracted core and its gate voltage 6.1 mV low. Without it the sized current was 5 to 6% above the extracted core's and S21 0.15 to 0.19 dB high.

Mbc runs in triode at 0.06 to 0.2 V, which is below the 0.2 V that the plan's grid started at, and M2's source sits at the VDS of M1, up to 0.55 V. The tables therefore reach VDS 0.05 V and VSB 0.75 V. A mirror or a cascode whose solution would fall outside the grid stops the candidate rather than being clamped, and that removes every density above 9 S/A, where Mbc would need less than 50 mV.

### Small-signal model

Each side is a node model of six nodes (the gate line's head at Cc, M1's gates behind the line and the units' Rg, its source, its drain, M2's drain, and M2's source behind the cascode node's wiring resistance from M1's drain) with the unit tables' gm, gmb, gds, Cgs, Cgd, Cgb, Csd and Cdb scaled by the unit counts, the pair's wiring matrix and spreads (section Wiring of the pair), the bond wires at the source, and the Ld pi model, the drain capacitance and C1 into 50 ohm at the output, with what the output fixture adds (section Output fixture below). The input ladder is the Lg pi model, Cc and Rb, with what the core adds around them: Cc's bottom plate at INP, and Cc's strap and top plate, Rb's head and the gate line at the gate node (section Input fixture below). The pair's wiring capacitance of the gate net stands at the head, before the line's resistance, because the extraction lumps a net's wiring capacitance at one node, and for the gate net that node is Cc's terminal (section The node model held to the benches, Noise). The drain noise of each device is 4 k T gamma gm with gamma = 0.85, which an ngspice .noise of the kit device gives within 10% (test lna-5.1). Test lna-2.1 holds the ladder to a hand answer, and lna-1.2 to 1.4 the node solver.

Csd, the source current for a drain drive, is a column that the tables gained for this model. In the extracted unit it is mostly the wiring between the drain and source strips, 0.95 fF per unit, and in the cascode it carries the output's swing to M1's drain and, through Cgd, to the gate. With that path and M2's gds, the model's S12 of the first candidates was -28 to -29 dB, which misses the specification's -30 dB. The search answers with a smaller cascode and by loading the drain node harder.

C1 sets the load's conductance at the drain node to the loading times the node's losses, and Ld tunes out what is left. A loading of 1 is the conjugate match. A loading of 2 halves the node's resistance, which costs gain and buys the same amount of reverse isolation.

### Cin and Lg

The plan's formula takes Lg = (1/Cin + 1/Cc)/w0^2 - Ls with Cin from the cascode table or Cgg + Cgd gm1/(gm2 + gmb2 + gds1 + gds2). Both are 100 MHz values of a cascode of equal size. The sizer reads Cin instead from the node model at the band centre, with the real cascode and the loaded drain (Cin_device in the table below), which lands within 1.5% of the 100 MHz formula (Cin_low) for the chosen design. Lg from the formula with that Cin still put the port's Im(Zin) = 0 point below the band (4.96 to 5.08 GHz for the first candidates of this work), because the Lg pi model's oxide capacitance at the gate end (about 25 fF behind its substrate resistance), Rb and the core's input parasitics load the ladder as well. The sizer therefore takes Lg from the formula first and then trims it until the mean Im(Zin) of the six corners is zero at the band centre. The trimmed Lg of the chosen design is 3.69 nH against 4.30 nH from the formula (lg_formula in sizing.tcl).

The resonance that the sizer predicts is the port's Im(Zin) = 0 point, read between five points across the band and then refined by secant steps on the node model itself, because across a wide band the five points lie up to 170 MHz apart and Im(Zin) bends enough between them to move a linear reading by some 10 MHz. Re(Zin) is read at that point, where the sparam bench reads it (section The 5.15 to 5.825 GHz input). The effective Cin of the invariants is the capacitance that resonates there with Lg + Ls and Cc in series, as the design review's finding R6 reads it.

### Input fixture

The first extraction of the core (section Prediction check) resonated 4.3 to 4.6% below the prediction, at 4.97 to 5.06 GHz, below the band, with a design sized without the core's input parasitics. The extraction traced it to Cc and Rb: Cc's bottom plate put 14.2 fF on INP, and Cc's strap and top plate, Rb's head and the gate line put 6.6 fF more on each gate and 3.1 fF across Cc. The sizer now reads these from lna_input, a fixture drawn by the core's own code (one side's Cc, strap, stack, 10 um of gate line and Rb, with no pair), which `make leaf-pex` extracts, in the way it reads the gate wiring from the leaf arrays. The bottom plate's figure agrees with the hand figure under Magic's rules for Metal5 over the substrate: 1421 um^2 at 7.136 aF/um^2 and 150.8 um of edge at 27.527 aF/um, 14.3 fF.

| figure | extracted (fF) |
|---|---|
| INP to the substrate and other nets | 14.29 |
| gate to the substrate and other nets | 6.59 |
| gate to INP, beside Cc | 3.09 |

Made by `make leaf-pex` and `cirfet::wiring::input` at commit 3185a74. The prediction check's schematic form carries the same three figures on each side.

### Output fixture

lna_output holds both sides' C1 with their straps as `cirfet::core::outputs` draws them in the core, over pieces of DP and DN as the pair's plan draws them for 32 units a side, just long enough for the straps' landings and for DP's strap where it crosses DN. The buses themselves are left out, because the pair fixtures hold them. C1 is 11.0 um square there, near what the search gives. `make leaf-pex` extracts it and `cirfet::wiring::output` reads, as the mean of the two sides: the drain's capacitance to the rails, the coupling between the two drains, C1's bottom plate to the rails and (twice) to the other side's, the wiring across C1 beside its device, and the resistance from the drain's port to C1's top plate. A coupling from a drain to the other side's bottom plate loads both nodes and couples them the other way in differential drive, so it is added twice to the first and the third figures and taken once off the fourth.

| figure | extracted |
|---|---|
| drain to the rails | 2.81 fF |
| between the two drains | 1.31 fF |
| bottom plate to the rails and the other side's | 3.13 fF |
| across C1 beside its device | 0.96 fF |
| C1's strap, port to top plate | 0.606 ohm |

Made by `make leaf-pex` and `cirfet::wiring::output` at commit 86c6719. The node model adds the first two to the drain node, puts the strap in series with C1 and the wiring beside it, and the bottom plate's figure beside the load, and the output match takes the load as 50 ohm plus the strap. The drain port of the core is labelled where C1's strap lands on its bus, where Ld joins too, so no stretch of the drain bus lies between them. The strap lands on two by two TopVia1 (a single one was 2.2 ohm, which cost 0.2 dB of S21 in a trial on the schematic form), and test pair_wiring-3.1 holds the strap's resistance to the hand figure of its vias and TopMetal1 (0.588 ohm) within 15%.

### The chosen design

| value | chosen |
|---|---|
| gm/ID of M1 at tt 27 C | 7 S/A |
| N1, N2 (units per side) | 18, 18 |
| Nb, Nbc | 2, 2 |
| IBIAS | 376.7 uA |
| bond wires per side | 1 (Ls = 0.600 nH) |
| Lg | 4.52 nH, Q 10 |
| Ld | 3.43 nH, Q 10 |
| Cc | 2.004 pF (cap_cmim 36.5 um square) |
| C1 | 188.3 fF (cap_cmim 11.15 um square) |
| Rb | 19.7 kohm (rppd 0.5 um by 38 um) |
| output loading | 2 |
| gate spread, source spread | 2.29 and 1.59 ohm |
| cascode node's drop, VSS's spread at the mirror | 2.80 and 11.0 ohm |
| worst M1 current per side | 3.47 mA (ff 85 C), for the tiler's buses |

Each M1 is 18 units of two 2 um fingers, 72 um of gate on each side, under a cascode of 18 units. The whole LNA is predicted to draw 7.14 to 7.31 mA with the reference, against the specification's 10 mA. This is the design that `make size` chose once every sizing margin covered its model's error (section Margins): the margin on Re(Zin) moved it from the 16 and 16 units of commit 14bab9f, which drew 6.41 to 6.55 mA. The design of commit 86c6719 and a9a5af7 (24 and 12 units, 8.46 to 8.70 mA) and that of commit c4e1ed3 (22 and 22 units, 8.17 to 8.38 mA) were chosen with an NF 0.5 dB pessimistic, which bound the search at ss 85 C.

Predicted figures of the specification's rows (dB and dBm; IDD for the whole LNA in mA; Re(Zin) of the node model at its resonance in ohm; margins above VDSsat in mV):

| corner | S11 max | S21 | S12 max | NF max | IIP3 | IDD | Re(Zin) | M1 margin | M2 margin |
|---|---|---|---|---|---|---|---|---|---|
| tt_0c | -25.2 | 16.44 | -34.4 | 1.99 | -2.31 | 7.16 | 49.6 | 202 | 490 |
| tt_85c | -24.7 | 15.72 | -33.1 | 2.52 | -2.82 | 7.21 | 48.8 | 210 | 441 |
| ss_0c | -23.2 | 16.00 | -35.4 | 1.99 | -1.28 | 7.14 | 50.3 | 162 | 544 |
| ss_85c | -22.8 | 15.21 | -34.1 | 2.53 | -1.22 | 7.17 | 49.2 | 166 | 498 |
| ff_0c | -23.4 | 16.79 | -33.8 | 1.99 | -4.62 | 7.20 | 47.7 | 252 | 437 |
| ff_85c | -23.1 | 16.09 | -32.5 | 2.52 | -5.35 | 7.31 | 46.9 | 259 | 387 |

Made by `bin/cirfet size designs/wlan5g_lna.tcl` on the tree of this change, from build/wlan5g_lna/prediction.tsv. NF does not bind the search, Re(Zin) with its margin at the ff corners does (section The designs sized with the margins).

The tables below are of the design of commit 86c6719 (24 and 12 units), kept for the comparisons that name it.

Predicted operating point and input, one side (Cgs, Cgd, Cin in fF; Re(Zin) in ohm; f_res and f_peak in GHz; VGS is the mirror's gate voltage, and ID and the small-signal figures are those of M1 behind its source's drop):

| corner | VGS | ID (mA) | gm (mS) | Cgs | Cgd | Cin | Cin_low | Cin_device | fT (GHz) | Re(Zin) model | Re(Zin) formula | intrinsic Re(Zin) | f_res | f_peak | intrinsic f_res |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0c | 0.714 | 4.153 | 32.63 | 76.1 | 53.6 | 238.9 | 241.1 | 205.9 | 34.9 | 52.2 | 103.8 | 257 | 5.261 | 5.018 | 8.97 |
| tt_85c | 0.680 | 4.184 | 29.63 | 74.1 | 52.8 | 240.4 | 237.1 | 206.8 | 32.3 | 51.5 | 95.8 | 240 | 5.246 | 5.007 | 9.09 |
| ss_0c | 0.771 | 4.135 | 31.94 | 75.7 | 53.2 | 233.3 | 240.2 | 201.9 | 34.4 | 52.6 | 104.0 | 253 | 5.291 | 4.889 | 8.98 |
| ss_85c | 0.742 | 4.140 | 28.62 | 73.8 | 52.6 | 234.8 | 236.3 | 202.7 | 31.3 | 51.5 | 95.0 | 233 | 5.276 | 4.882 | 9.10 |
| ff_0c | 0.653 | 4.194 | 33.54 | 77.2 | 54.1 | 245.9 | 243.6 | 211.0 | 35.5 | 50.9 | 103.7 | 261 | 5.225 | 5.165 | 8.93 |
| ff_85c | 0.619 | 4.254 | 30.52 | 75.0 | 53.3 | 247.9 | 239.2 | 212.5 | 32.9 | 50.2 | 95.7 | 244 | 5.206 | 5.150 | 9.06 |

Predicted figures of the specification's rows (dB and dBm; IDD for the whole LNA in mA; margins above VDSsat in mV):

| corner | S11 max | S21 | S12 max | NF max | IIP3 | IDD | M1 margin | M2 margin |
|---|---|---|---|---|---|---|---|---|
| tt_0c | -27.0 | 15.99 | -34.3 | 2.36 | 10.9 | 8.49 | 143 | 510 |
| tt_85c | -27.0 | 15.26 | -33.3 | 2.96 | 7.9 | 8.56 | 143 | 467 |
| ss_0c | -25.4 | 15.44 | -35.3 | 2.38 | 5.3 | 8.46 | 100 | 568 |
| ss_85c | -26.6 | 14.61 | -34.2 | 2.99 | 4.3 | 8.47 | 97 | 530 |
| ff_0c | -25.3 | 16.34 | -33.6 | 2.35 | 16.5 | 8.58 | 194 | 455 |
| ff_85c | -24.6 | 15.61 | -32.5 | 2.95 | 11.6 | 8.70 | 193 | 410 |

Made by `bin/cirfet size designs/wlan5g_lna.tcl` at commit 86c6719, from build/wlan5g_lna/prediction.tsv. The search keeps 0.5 dB of margin on S11, S21 and NF and 1 dB on IIP3, as the plan asks, and none on S12 and the supply current, for which the plan names no margin. At commit 86c6719 the sizer predicted no stability figure; it now holds mu as a row (section Stability). f_peak, the frequency of the S21 peak, is the output resonance, which the sizer reads from its node model on the grid of the sparam bench's fine sweep.

### Predicted against extracted

The project's premise is that a match set without the layout lands off the band once the layout is extracted, and that a sizer which reads the layout's parasitics from extracted fixtures lands on it. The core of commit 8982a85 (16 and 16 units) was sized with only the gate's wiring of the leaf arrays and Cc's and Rb's parasitics:

| corner | S21 pred. (dB) | S21 ext. (dB) | f_res pred. (GHz) | f_res ext. (GHz) | output resonance pred. (GHz) | output resonance ext. (GHz) |
|---|---|---|---|---|---|---|
| tt_0c | 17.56 | 13.94 | 5.240 | 5.316 | not predicted | 4.739 |
| tt_85c | 16.68 | 13.03 | 5.260 | 5.354 | not predicted | 4.728 |
| ss_0c | 17.64 | 13.47 | 5.269 | 5.338 | not predicted | 4.645 |
| ss_85c | 16.72 | 12.52 | 5.290 | 5.373 | not predicted | 4.636 |
| ff_0c | 17.60 | 14.62 | 5.209 | 5.277 | not predicted | 4.848 |
| ff_85c | 16.79 | 13.74 | 5.227 | 5.316 | not predicted | 4.834 |

Its S21 came out 3.0 to 4.2 dB under the prediction and missed 14 dB at five corners, its input resonated 1.3 to 1.8% above the prediction and above the band at tt 85 C and ss 85 C, and its drain tank sat 0.30 to 0.51 GHz below the band, where the sizer had set no output resonance of its own. The figures are those of `bin/cirfet size` and `bin/cirfet check prediction extracted` at commit 3185a74 and of `signoff run signoff/lna.toml` at commit b7ea39a, whose layout and sizing are 8982a85's. The core of this commit, sized from every net of the pair, the input and output fixtures, the source's DC drop and the passives at their corner:

| corner | S21 pred. (dB) | S21 ext. (dB) | difference (dB) | f_res pred. (GHz) | f_res ext. (GHz) | difference | output resonance pred. (GHz) | output resonance ext. (GHz) | difference |
|---|---|---|---|---|---|---|---|---|---|
| tt_0c | 15.99 | 15.81 | -0.18 | 5.261 | 5.232 | -0.55% | 5.018 | 5.004 | -0.28% |
| tt_85c | 15.26 | 15.04 | -0.22 | 5.246 | 5.222 | -0.45% | 5.007 | 4.992 | -0.29% |
| ss_0c | 15.44 | 15.26 | -0.19 | 5.291 | 5.264 | -0.52% | 4.889 | 4.878 | -0.22% |
| ss_85c | 14.61 | 14.42 | -0.19 | 5.276 | 5.256 | -0.39% | 4.882 | 4.870 | -0.23% |
| ff_0c | 16.34 | 16.16 | -0.18 | 5.225 | 5.194 | -0.59% | 5.165 | 5.147 | -0.33% |
| ff_85c | 15.61 | 15.41 | -0.20 | 5.206 | 5.179 | -0.52% | 5.150 | 5.131 | -0.37% |

Made by `bin/cirfet size` and `signoff run signoff/lna.toml` (the sparam bench) at commit 86c6719. S21 lands 0.18 to 0.22 dB under the prediction, the input resonance 0.39 to 0.59% under it and the output resonance 0.22 to 0.37% under it. Every binding row that the benches measure passes on the extracted core at every corner, S21 by 0.42 dB at ss 85 C, and the invariant check passes at every corner with Re(Zin) at 47.8 to 51.0 ohm (the design note "Benches"). The prediction check's own runs give the same agreement (section Prediction check). Along the way, at commit c5ccff3, the sizer read every net of the pair but not yet the source's DC drop or the output fixture, and its S21 lay 0.80 to 0.86 dB above the extracted core's.

NF was where the node model was still pessimistic at commit 86c6719: 2.35 to 2.99 dB predicted against 1.86 to 2.49 dB on the extracted core, 0.47 to 0.54 dB more, and NF bound the search, so the sizer spent current that the core did not need. Section The node model held to the benches gives the repair and the design sized again.

### Invariants

The first three invariants of the plan are held by `cirfet::sizer::invariant_misses` on every candidate and on the chosen design, with the limits applied to the effective-Cin reading of finding R6. Re(Zin) is held on the node model's reading, the real part of the impedance that the port sees at the model's own input resonance, which is where the sparam bench reads the extracted core's. Until the change of section The 5.15 to 5.825 GHz input the sizer read it at the band centre.

| invariant | limit | chosen design, worst corner |
|---|---|---|
| Re(Zin) of the node model at the band centre (at its resonance since the change of section The 5.15 to 5.825 GHz input) | 45 to 55 ohm | 46.5 ohm, ff_85c, and 48.9 ohm, ss_0c |
| resonance, Im(Zin) = 0 | 5.15 to 5.35 GHz | 5.291 GHz, ss_85c |
| M1 above VDSsat at ss | 50 mV or more | 162 mV at 1.2 V, ss_0c; 110 mV at 1.14 V, ss_0c |
| M2 above VDSsat at ss, with the DC drop on Ld | 50 mV or more | 494 mV at 1.14 V, ss_85c |

The plan's formula, gm Ls / Cin + Rg + w Lg / Q + R_bond / n, and the node model disagree on Re(Zin), because the cascode and the output resonance feed back a negative real part through Cgd that the formula leaves out. The prediction prints both. No candidate of the search meets the 45 to 55 ohm on both readings. Of the candidates that meet every row and the other invariants, those whose formula lies inside (three, all with three bond wires) read 37.6 ohm at best on the node model, and those whose node model lies inside (four, all with one bond wire) read 95.0 ohm at best on the formula (a sweep of every density, ratio, wire count, loading and N1 of the search with `cirfet::sizer::candidate` at commit 86c6719). The extracted core follows the node model: at commit c5ccff3, whose sizer held the formula, the core read 33.9 to 35.9 ohm against the node model's 35.8 to 37.7 ohm and the formula's 49.8 to 53.4 ohm, and the invariant check listed a miss at every corner. The sizer therefore holds the node model's reading, and the chosen design's formula reads 95.0 to 104.0 ohm, a disagreement with the plan that the closing note records. The intrinsic reading, with Cgs = Cgg - Cgd of M1 alone, is printed beside them with no limit: 233 to 261 ohm and 8.9 to 9.1 GHz, which is what finding R6 warned of.

Tests sizer-1.1 to 1.10 and 6.x hold the invariant procedure at 45 and 55 ohm and just outside, just inside and outside each band edge, at 49 and 51 mV for each device at 1.2 V and at 49.9 and 50.1 mV at 1.14 V. Test sizer-5.1 holds the built prediction to the invariants at every corner. Test sizer-5.3 sizes the same density with a cascode of N1/4 units, which the plan expects to push M1 below its margin at ss. At 8 S/A that cascode would need M2's VGS above 0.9 V, the top of the tables' VDS grid, so the sizer stops instead of solving it, and the case stays in as a listed miss.

### Stability

The sizer holds the specification's stability row as it holds the others. The node model gives the whole two-port of a side between its 50 ohm ports: S11 and S21 as before, S12 through the reverse path, and S22, the reflection at OUT with the input on its port. For S22 the output port sees the bottom plate beside C1 and its strap, in series with what the drain node presents once the load's own branch is taken off. A side's two-port is the differential two-port between 100 ohm ports, so its Edwards-Sinsky mu is what the sparam bench reads. The search reads mu at every corner at the sparam bench's 100 MHz points from 1 to 20 GHz, and keeps only candidates whose mu is 1 or more at every point and corner (the row's limit, with no margin). The chosen candidate is read again on the bench's 10 MHz points from 3 to 8 GHz, and the sizer stops with a message if it then misses any row. mu costs 191 solutions of the node equations at each corner, so it is read last, only for a candidate that meets every other row, and a search's reading stops at its first point under 1. The sizer writes mu at each corner and 100 MHz point to build/wlan5g_lna/stability.tsv, and mu_min and the frequency where it falls to prediction.tsv.

The proof design, sized again with mu in the search, is the design of commit 86c6719: 24 and 12 units at 7 S/A with one bond wire and a loading of 2, the same Cc, C1 and Rb, and Lg and Ld about 1 pH less (3.686 and 3.785 nH), because the band centre moved from 5.249 to 5.25 GHz. Predicted against the sparam bench on its extracted core:

| corner | S21 pred. (dB) | S21 ext. (dB) | difference (dB) | f_res pred. (GHz) | f_res ext. (GHz) | difference | f_peak pred. (GHz) | f_peak ext. (GHz) | difference | mu pred. | mu ext. |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0c | 15.99 | 15.82 | -0.18 | 5.262 | 5.233 | -0.55% | 5.019 | 5.005 | -0.28% | 1.0012 | 1.0013 |
| tt_85c | 15.25 | 15.04 | -0.21 | 5.247 | 5.223 | -0.45% | 5.008 | 4.993 | -0.29% | 1.0012 | 1.0013 |
| ss_0c | 15.44 | 15.26 | -0.18 | 5.292 | 5.265 | -0.52% | 4.889 | 4.879 | -0.22% | 1.0015 | 1.0015 |
| ss_85c | 14.61 | 14.43 | -0.18 | 5.277 | 5.257 | -0.39% | 4.882 | 4.871 | -0.23% | 1.0015 | 1.0015 |
| ff_0c | 16.34 | 16.16 | -0.18 | 5.226 | 5.195 | -0.59% | 5.165 | 5.148 | -0.33% | 1.0010 | 1.0010 |
| ff_85c | 15.61 | 15.41 | -0.20 | 5.207 | 5.180 | -0.52% | 5.150 | 5.131 | -0.37% | 1.0010 | 1.0010 |

Made by `bin/cirfet size designs/wlan5g_lna.tcl` and `signoff run signoff/lna.toml` (the sparam bench) on the tree of commit 59cfcd4.

The node model's mu is least at 1 GHz at every corner, where Cc and C1 still reflect most of the power, and the bench reads the same to the fourth decimal. The prediction check holds the two within 0.020 on the schematic form and 0.032 on the extracted core at every 100 MHz point where either is under 1.5 (`bin/cirfet check prediction schematic|extracted` on the tree of commit 59cfcd4). In the band mu is 1.72 to 3.96 over the six corners (the sparam bench on the extracted core, read at its 10 MHz points), above 1.5, and is not compared. Every binding row passes on the extracted core at the six corners: S11 -23.8 dB, S21 14.43 dB, S12 -32.2 dB, NF 2.49 dB, IIP3 -5.91 dBm and 8.69 mA at their worst, and mu 1.0010 at its least.

Tests lna-8.1 to 8.3 hold the two-port. With every transconductance off, a side is a passive reciprocal network, so S12 equals S21, phase included, and mu is 1 or more at 1, 5.25 and 20 GHz. S22 of a drain that holds Ld and cd alone equals the hand figure, and the figures and the two-port give the same S-parameters. Tests sizer-8.1 to 8.8 hold the row: a candidate at mu 0.99 is refused and one at 1.0 or 1.01 kept, the least corner is named in either order, the least mu of a sweep and its frequency are found in either order, a search's reading stops at its first point under 1, a sweep with no point or a garbled matrix fails, and the built stability.tsv holds six corners at 191 points. The planted fault s22_as_s11 (section Planted faults) takes S22 as S11 in the node model, which reads mu 1.21 against the bench's 1.03 at 3 GHz at tt 0 C, and the prediction check fails it at every corner.

## The node model held to the benches

Every figure that the sizer holds against a limit is held to its bench on the extracted core at every corner: each row of the specification, Re(Zin) and the input resonance of the invariants, and the margins of M1 and M2. The sizer keeps a margin on each, and a margin must cover its model's error, so `bin/cirfet check accuracy [DESIGN CONFIG]` (cirfet/lna/accuracy.tcl) lets the sizer be optimistic by at most 80% of the margin (`model_share` of cirfet/lna/sizer.tcl), where optimistic means the side on which the design would pass the sizer and fail the bench. It reads the margins from the sizer itself, so the two cannot drift apart. NF is held within 0.15 dB and M1's margin within 10 mV either way as well. The check runs after `signoff run` in `make check` for both designs, reads prediction.tsv and the sparam post step's, noise, twotone, dc and headroom logs at every corner, fails on a missing or garbled figure, file or corner, and keeps listed misses in tests/model_misses and tests/model_misses_n79_lna, both empty. Its tests (cirfet/lna/accuracy.test) hold each bound just past and just inside, on cases written by tests/cases/accuracy_make.tcl.

S11 is taken on the magnitude of the reflection, where the margin of 0.5 dB at the -10 dB limit is 0.0177, because its error in dB grows without bound as the match deepens, at a point where the design is far from its limit. The resonance's margin is a share of the band's centre.

### Margins

| figure | sizer's margin | optimism allowed | worst optimism measured | where |
|---|---|---|---|---|
| S11 | 0.5 dB | 0.0142 in the reflection | 0.0031 | proof, ff_0c |
| S21 | 0.5 dB | 0.4 dB | 0.18 dB | proof, tt_85c |
| S12 | 0.5 dB | 0.4 dB | 0.23 dB | 4.4 to 4.6 GHz, ff_0c |
| NF | 0.5 dB | 0.4 dB (and 0.15 dB either way) | none, 0.04 to 0.08 dB pessimistic | |
| IIP3 | 1 dB | 0.8 dB | 0.39 dB | 5.15 to 5.825 GHz, tt_0c |
| supply current | 0.05 mA | 0.04 mA | 0.027 mA | 4.4 to 4.6 GHz, tt_0c |
| mu | 0.0005 | 0.0004 | none, within the 1e-4 that the bench prints | |
| Re(Zin) | 1.25 ohm inside 45 and 55 ohm | 1.0 ohm either way | 0.56 ohm | 5.15 to 5.825 GHz, ss_0c |
| input resonance | 0.4% of the centre inside each band edge | 0.32% either way | 0.24% | 4.4 to 4.6 GHz, ff_0c |
| M1's and M2's margins | 2 mV over 50 mV | 1.6 mV | 1.19 mV (M2) | 4.4 to 4.6 GHz, ff_0c |

Made by `bin/cirfet check accuracy` after `signoff run CONFIG --only spec` on the three designs sized with these margins (section The designs sized with the margins below), on the tree of this change. Before it, S12, the supply current, mu, Re(Zin), the resonance and the margins had no sizing margin, so any optimism at all could pass the sizer and fail the specification. The measured errors that set them, on the same designs before the margins: S12 0.12 to 0.23 dB low, the supply current up to 5 uA low, mu 1e-4 to 2e-4 low, Re(Zin) 0.27 to 0.92 ohm high, the resonance 0.10 to 0.24% high, M1's margin 0.3 to 3.1 mV low and M2's 0.6 to 1.2 mV high.

### The designs sized with the margins

Only the Re(Zin) margin moves a design. With each margin in turn set back to zero, the sizer picks the same design as with all of them, except without the Re(Zin) margin, which gives the sizing of section The 5.15 to 5.825 GHz input. The 4.4 to 4.6 GHz design there read 0.73 to 0.92 ohm too high on Re(Zin) at 20 input and 10 cascode units, the sum of several errors of both signs that three recorded attempts did not mend (section Re(Zin) of the node model against the extracted core), and its extracted core read 44.48 and 44.75 ohm at the ff corners, under the invariant's 45 ohm. With the margin the sizer moves it to 24 and 24 units at 7 S/A, where the core reads 46.5 ohm at its least and the model's error is 0.21 ohm, and the two listed misses of tests/invariant_misses_n79_lna are met.

| design | sized before | IDD before (mA) | FoM before | sized with the margins | IDD after (mA) | FoM after |
|---|---|---|---|---|---|---|
| proof | 16 and 16 units at 7 S/A | 6.41 to 6.55 | 5.3 to 10.7 | 18 and 18 units at 7 S/A | 7.14 to 7.29 | 4.8 to 9.6 |
| 4.4 to 4.6 GHz | 20 and 10 units at 8 S/A | 5.49 to 5.68 | 6.1 to 12.4 | 24 and 24 units at 7 S/A | 9.31 to 9.51 | 5.1 to 9.9 |
| 5.15 to 5.825 GHz | 16 and 16 units at 7 S/A | 6.41 to 6.55 | 4.6 to 9.4 | the same | 6.41 to 6.55 | 4.6 to 9.4 |

The currents are the dc bench's on each extracted core, and the figure of merit is that of section Figure of merit, least and greatest over the six corners. For the 5.15 to 5.825 GHz input, before means the sizing of section The 5.15 to 5.825 GHz input, after the model's mends, not the design of commit 14bab9f that failed its rows. The margin on Re(Zin) costs the proof design 0.75 mA and the 4.4 to 4.6 GHz design 3.8 mA, which now leaves it 0.5 mA under the 10 mA budget. Every binding row and every invariant is met on the extracted cores of all three at the six corners, by `signoff run CONFIG --only spec` and `bin/cirfet check invariants` and `bin/cirfet check accuracy` on each, on the tree of this change.

### Noise

The noise bench lists every device's contribution at one frequency, so the node model's terms can be compared one by one. Each share below is that term's output noise over the source's at 5.25 GHz, F - 1 in parts, for the whole differential core (the bench's two sides summed, the model's half circuit). The bench's terms are grouped as the model's: the gate's wiring with M1's rgate part and Cc's series resistance under rg, the source's wiring with the bond wires under bond, and M1 without its rgate part.

| term | tt 0 C model | tt 0 C bench | ss 85 C model | ss 85 C bench |
|---|---|---|---|---|
| Lg's series resistance | 0.1401 | 0.1401 | 0.1837 | 0.1837 |
| Lg's substrate, port end | 0.0119 | 0.0119 | 0.0157 | 0.0157 |
| Lg's substrate, gate end | 0.1385 | 0.1385 | 0.1816 | 0.1816 |
| Rb | 0.0243 | 0.0250 | 0.0294 | 0.0297 |
| gate wiring and Rg | 0.0714 | 0.0589 | 0.0930 | 0.0766 |
| bond wires and the source's wiring | 0.0112 | 0.0119 | 0.0149 | 0.0159 |
| M1 | 0.1137 | 0.1054 | 0.1666 | 0.1664 |
| M2 | 0.0577 | 0.0540 | 0.0885 | 0.0891 |
| Ld | 0.0151 | 0.0156 | 0.0235 | 0.0244 |
| cascode, drain and supply wiring | | 0.0051 | | 0.0068 |
| F - 1 | 0.5839 | 0.5664 | 0.7969 | 0.7900 |

Made by a one-point `noise` of the noise bench's deck on the extracted core with `print all`, grouped by net, and by `cirfet::lna::figures` (its noise_shares) on the sizing of section The chosen design, on the tree of this change.

Two terms of the model were wrong at commit c4e1ed3, where the model read F - 1 of 0.717 against the bench's 0.527 at tt 0 C (0.51 dB of NF). The substrate resistor at Lg's gate end sits in Lg's own shunt, beside the input fixture's capacitance at INP, but the model took its EMF in series with both, which read 0.218 against 0.085. Its current e / zsa into the node's whole impedance is the right form (test lna-2.3 holds it to a nodal solve). The gate's wiring read 0.107 against 0.066, although the DC spread from Cc's terminal to the 44 gates of the extracted core, 6.53 ohm, agreed with the model's 6.44 ohm and a 1 ohm resistor put in series at Cc's terminal gave the model's share per ohm within 5%. The extraction lumps every coupling capacitance of the gate net, 53 fF, at that one node, Cc's terminal, so the whole line's resistance lies between that capacitance and the gates, and the capacitance shunts the line's noise away from them. With the capacitance taken off that node in a copy of the netlist, the strap's 3.45 ohm resistor gave the per-ohm share of the resistor at Cc's terminal again. The node model now puts the gate net's wiring capacitance at the head of the line, before rg (tests lna-6.11 to 6.13). The rest agreed within 10% throughout: M1's channel at gamma 0.85 against the bench's channel and induced gate noise, M2, the bond wire, Rb and the load. The model still reads the gate's wiring about 20% high and leaves out the cascode node's, drain's and supply's wiring, 0.005 to 0.007 together.

### Intercept

The sizer's IIP3 is a Volterra series on the node equations (`cirfet::lna::intercept`). M1's and the cascode's drain currents are Taylor series in their gate-source, drain-source and, for the cascode, source-bulk voltages, to third order, from central differences of the tables' ID over their own steps (`cirfet::lna::taylor`). The second-order products at the tones' difference and at twice a tone are common-mode, so they return through the common-mode half circuit, where the balun holds the input port at 0 V and the other side's nets move with this side's, mix with the tones again and add to the third-order current. The intercept is the differential source's available power where the product's output equals the tone's. Four attempts are recorded:

| attempt | what it holds | sizer against the twotone bench |
|---|---|---|
| 1, commit c4e1ed3 | M1's gm3 at its gate-source voltage | 5.0 to 19.9 dB above, 22 and 22 units |
| 2 | M1 in VGS, with the second-order products fed back in common mode | 7.8 to 13.9 dB above, 22 and 22 units |
| 3 | M1 in VGS and VDS | 4.3 to 10.4 dB above, 22 and 22 units; 3.2 to 8.9 dB above, 16 and 16 units |
| 4 | M1 and the cascode, the cascode with its VSB | -1.0 to +1.1 dB, 16 and 16 units |
| 5 | as 4, each device at its bias after the DC drops, and each device's own product of the tones read along the bench's waveform at -32 dBm from the tables | +0.19 to +0.40 dB on the proof design, +0.17 to +0.41 dB on the 5.15 to 5.825 GHz design, +0.13 to +0.63 dB on the 4.4 to 4.6 GHz design |

The bench located the missing part. In the twotone deck on the extracted core at tt 0 C the IM3 of M1's source current lay 2.5 dB under the output's, and that of M1's drain-source voltage at one finger (-57.5 dBc) matched the output's, while its gate-source voltage's lay 17 dB lower (-74.8 dBc), so the distortion returns from the cascode through M1's drain. M1's body effect changed attempt 3 by 0.1 dB. Taylor coefficients fitted to an ngspice grid of the extracted unit at the same biases agreed with the tables' differences within a few per cent and moved the intercept by less than 0.4 dB, so the tables' 25 mV, 100 mV and 250 mV steps are fine enough. The grid holds no VSB two steps either way of the cascode's, so its third derivative in VSB is taken as zero, which the fit put near 7% of its third derivative in VGS. The 1.0 dB of margin on IIP3 is the plan's, as before. On the 4.4 to 4.6 GHz design the sizer lay 0.9 to 1.3 dB above the bench at the ff corners and 0.6 to 6.5 dB below it at tt and ss, pessimistic there, most at ss 0 C (section A second design in CI).

Attempt 5 came from the 5.15 to 5.825 GHz input (section The 5.15 to 5.825 GHz input). The twotone bench reads its intercept at -32 dBm a tone, and a design whose cascode's drain swings near its saturation edge at the envelope's peaks is not in its third-order range there. The sizer therefore reads the intercept at the bench's own tone power, taken from benches/twotone.sp (`cirfet::design::tone_power`). Each device's own product at 2 f1 - f2 is the component of its current along the tones' waveform, the first-order voltages at that power, over a grid of 12 phases of each tone (`cirfet::lna::tone_product`). The current is read from the tables by cubic Hermite interpolation along VGS, VDS and VSB with the tables' own gm, gds and gmb as slopes (`cirfet::tables::smooth_id`), because the linear lookup would put the curvature in kinks at the grid values. Above the tables' top VDS of 0.9 V the current goes on along gds and its change for up to 0.3 V, and a candidate whose waveform leaves that reach is refused. The second-order products still come from the Taylor series. Both the series and the waveform are now taken at each device's bias as the core sees it, after Ld's drop, the cascode node's drop and the source's rise (`cirfet::sizer::device_biases`). Tests lna-9.6 to 9.11, tables-11.1 to 11.6, design-9.1 to 9.3 and sizer-1.11b hold these against hand figures.

### Headroom

M1's margin was 17.6 mV above the headroom bench at every corner on the core of commit c4e1ed3, and the bench's node voltages showed why. The cascode's sources sat 9.2 mV above M1's drains across the cascode node's wiring, M1's sources 7.2 mV above VSS across the source's spread and the bond wire, and Ld's DC drop moved the cascode's source down a little more through its output conductance, while the tables put M1's drain at the cascode's source and M1's source on VSS. The sizer now reads the cascode node's drop from the pair fixtures, as the DC resistance between the cascode's fingers and M1's with equal shares of the current (`cirfet::wiring::cascode_drop`, 3.15 ohm at 16 units, interpolated in conductance between fixtures), and takes M1's margin at its own drain and source (`cirfet::sizer::margins`). That brought the margin within 1 mV at the six corners of that core. On the re-sized core it then read 5.5 mV high, because with two mirror units the mirror's sources sit 4 to 5 mV above VSS and lift every gate with them; with VSS's spread at the mirror in the model as well (section Operating point) it lies within 1.1 mV.

The design review's finding R29 holds the margin over the supply's range. M1's drain sits at VDD less the cascode's VGS, so it follows the supply. At the ss corners the sizer also reads both margins at 1.14 V, the low end of the crossings' range (5% under VDD), and holds them to 50 mV there as at 1.2 V. M1 loses part of the 60 mV, because the cascode's lower source takes back some VGS through the body effect, and M2 loses a few mV (test sizer-1.13). The sizer has M1 lose 51 mV and the bench 57 mV, so at 1.14 V the sizer reads 5.2 to 5.4 mV high, inside the 10 mV that the plan allows. Tests sizer-1.9 to 1.12 hold 50.1 and 49.9 mV at 1.14 V for each device, an ss corner without its low-supply figure, which fails, and the margins by hand.

| corner | M1 sizer (mV) | M1 bench (mV) | M2 sizer (mV) | M2 bench (mV) |
|---|---|---|---|---|
| ss_0c, 1.14 V | 110.4 | 105.2 | 540.4 | 541.1 |
| ss_85c, 1.14 V | 115.4 | 110.0 | 494.5 | 495.5 |

Made by the headroom deck of `signoff run signoff/lna.toml --only spec` with VDD at 1.14 V, run by hand with ngspice on the extracted core of the re-sized proof design, and by the sizer on the tree of this change. Signoff runs the headroom bench at 1.2 V alone, so the 1.14 V figures are held in CI only by the sizer; the crossings are to run the bench there (signoff/pending, cirfet:crossings).

### Bias mirror

| view | corner | Mb units | mean (mA) | sigma | least (mA) | greatest (mA) |
|---|---|---|---|---|---|---|
| extracted, 22 and 22 units | tt_0c | 1 | 8.173 | 3.81% | 7.560 | 9.030 |
| extracted, 22 and 22 units | ff_85c | 1 | 8.356 | 3.38% | 7.830 | 9.136 |
| schematic, 22 and 22 units | tt_0c | 1 | 8.505 | 4.75% | 7.676 | 9.290 |
| schematic, 22 and 22 units | tt_0c | 2 | 8.692 | 3.39% | 8.210 | 9.387 |
| schematic, 22 and 22 units | tt_0c | 4 | 9.055 | 2.04% | 8.749 | 9.401 |
| schematic, 22 and 22 units | ff_85c | 1 | 8.668 | 4.19% | 7.926 | 9.378 |
| schematic, 22 and 22 units | ff_85c | 2 | 8.857 | 2.99% | 8.423 | 9.475 |
| schematic, 22 and 22 units | ff_85c | 4 | 9.221 | 1.81% | 8.943 | 9.527 |

The supply current over 40 mismatch samples (seeds 1 to 40, the libraries and seeds of signoff's s11_yield row, one thread a run) of the dc bench's operating point on the design of commit c4e1ed3, with Mb and Mbc repeated in the netlist. With one Mb unit three sigma at ff 85 C reached about 9.2 mA on the extracted core, inside the 10 mA with 0.8 mA of room. The sizer now takes two units, which draws 0.19 mA more at 7 S/A and cuts the sigma by about a third. The re-sized design draws 6.41 to 6.55 mA on its extracted core, so at the schematic's 3.0% sigma for two units three sigma at ff 85 C is about 7.1 mA, far inside the budget. These runs were made by hand and are not in CI; the s11_yield row's samples hold S11 alone.

### Figure of merit

G / ((F - 1) P), with G and F as power ratios and P the supply's power in mW, on the extracted cores:

| corner | S21, a9a5af7 | NF, a9a5af7 | IDD (mA), a9a5af7 | FoM, a9a5af7 | S21, now | NF, now | IDD (mA), now | FoM, now |
|---|---|---|---|---|---|---|---|---|
| tt_0c | 15.81 | 1.873 | 8.520 | 6.9 | 16.42 | 1.974 | 6.431 | 9.9 |
| tt_85c | 15.04 | 2.431 | 8.560 | 4.1 | 15.65 | 2.534 | 6.474 | 6.0 |
| ss_0c | 15.26 | 1.903 | 8.470 | 6.0 | 15.95 | 1.981 | 6.413 | 8.8 |
| ss_85c | 14.42 | 2.489 | 8.480 | 3.5 | 15.13 | 2.556 | 6.440 | 5.3 |
| ff_0c | 16.16 | 1.858 | 8.594 | 7.5 | 16.78 | 1.971 | 6.465 | 10.7 |
| ff_85c | 15.41 | 2.404 | 8.694 | 4.5 | 16.05 | 2.523 | 6.547 | 6.5 |

S21 and NF in dB. The design of a9a5af7 is the one of commit 86c6719 (24 and 12 units, the design note "Benches", section The extracted core at the six corners), and the design now is that of section The chosen design, from `signoff run signoff/lna.toml --only spec` on the tree of this change. The re-sized core draws 24 to 25% less current for 0.07 to 0.12 dB more NF and 0.6 to 0.7 dB more S21, and its figure of merit is 43 to 51% higher at every corner.

## Prediction check

`bin/cirfet check prediction schematic|extracted` (`make check-prediction`, run by `make check`) holds build/wlan5g_lna/prediction.tsv to ngspice at the six corners of the specification, without reading the tables. The schematic form runs a copy of build/wlan5g_lna/lna.sp in which lna_unit_bulk is the extracted strapped unit, M1's gates and sources sit behind the gate's and the source's spread, and each side carries the pair's wiring and the input and output fixtures' figures as the sizer reads them, Cc and C1 behind their series resistance. The sized netlist itself keeps bare devices, because it is the LVS schematic. The extracted form runs the same copy with lna_core replaced by build/wlan5g_lna/extracted/lna_core.spice, as signoff extracts it with parasitics "rc". Both place the core in the benches' own fixture, with its 0 V probe in each source lead, its Lg, bond wires and Ld and the reference current from VDD, and drive the input through ideal baluns and a 50 ohm port on each side into 50 ohm loads. The models and the stated passives follow the corner.

For each corner the check reads the operating point (VGS of M1 and of Mb, M1's current), then finds the input resonance as the point where Im(Zin) of the port rises through zero nearest the band centre, in an AC sweep of 301 points from 0.75 to 1.35 times the centre of the design's band (3.94 to 7.09 GHz for the proof band; at commit 86c6719 it was 4 to 7 GHz whatever the band), and reads Re(Zin) of one side there and the effective Cin that resonates there. Zin is the differential voltage over the differential current, as the sparam bench's Sdd11 reads it. Until this change the check took the P side's current alone, which on the proof design's extracted core read Re(Zin) 0.26 to 0.37 ohm and the resonance 0.15 to 0.20% under the sparam bench, because the core's two sides are not equal. It now reads the bench's figures (47.339 and 46.722 ohm at ff_0c and ff_85c, `bin/cirfet check prediction extracted` on the tree of this change), and test prediction-9.23 holds sides of 40 and 60 ohm to the hand figure of 98.00 ohm. From the same sweep it reads S21 between the 100 ohm differential ports, twice the differential output voltage over the source's, at the band centre, and the frequency of its peak, the output resonance, found as the sparam bench finds it. gm, Cgs and Cgd come from a Y-parameter run of one extracted unit at M1's measured VGS, VDS and VSB, with the characterisation's definitions, scaled by N1, and fT is gm / (2 pi Cgg). Last, it runs the sparam bench itself on the same netlist and reads mu from its 1 to 20 GHz sweep, which it holds to the node model's mu in build/wlan5g_lna/stability.tsv at each 100 MHz point where either lies under 1.5 (section Stability). A band wider than the sweep fails with a message rather than reading a resonance outside it. It prints one line per corner and quantity, a FAIL line for each miss and the worst difference of each quantity as a share of its limit.

| quantity | limit |
|---|---|
| VGS of M1, VGS of Mb | 20 mV |
| gm, Cgs, Cgd | 10% |
| fT | 15% |
| input resonance, output resonance | 2% |
| S21 at the band centre | 0.5 dB |
| mu, at each point from 1 to 20 GHz where the node model's or the bench's is under 1.5 | 0.1 |
| M1's current, M1's drain voltage (VX against VDS1), Cin, Re(Zin) of the formula and of the node model | printed, no limit |

Predicted, schematic and extracted, one side (VGS in V, gm in mS, Cgd and Cin in fF, ID in mA):

| corner | VGS pred. | VGS sch. | VGS ext. | gm pred. | gm sch. | gm ext. | Cgd pred. | Cgd sch. | Cgd ext. | Cin pred. | Cin sch. | Cin ext. | ID pred. | ID sch. | ID ext. |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0c | 0.7140 | 0.7135 | 0.7158 | 32.63 | 33.66 | 33.77 | 53.62 | 53.65 | 53.83 | 238.9 | 239.0 | 243.1 | 4.153 | 4.110 | 4.165 |
| tt_85c | 0.6804 | 0.6796 | 0.6821 | 29.64 | 30.38 | 30.45 | 52.84 | 52.91 | 53.08 | 240.4 | 240.4 | 244.2 | 4.184 | 4.137 | 4.185 |
| ss_0c | 0.7712 | 0.7704 | 0.7728 | 31.94 | 32.87 | 32.89 | 53.24 | 53.27 | 53.50 | 233.3 | 235.7 | 239.8 | 4.135 | 4.089 | 4.140 |
| ss_85c | 0.7425 | 0.7419 | 0.7444 | 28.62 | 29.39 | 29.38 | 52.61 | 52.61 | 52.83 | 234.8 | 237.0 | 240.7 | 4.140 | 4.101 | 4.145 |
| ff_0c | 0.6527 | 0.6519 | 0.6543 | 33.54 | 34.57 | 34.73 | 54.06 | 54.12 | 54.26 | 245.9 | 243.3 | 246.9 | 4.194 | 4.143 | 4.202 |
| ff_85c | 0.6185 | 0.6175 | 0.6200 | 30.52 | 31.36 | 31.48 | 53.31 | 53.35 | 53.49 | 247.9 | 245.1 | 248.5 | 4.254 | 4.198 | 4.252 |

S21 in dB, the resonances in GHz and Re(Zin) in ohm:

| corner | S21 pred. | S21 sch. | S21 ext. | f_res pred. | f_res sch. | f_res ext. | f_peak pred. | f_peak sch. | f_peak ext. | Re(Zin) model | Re(Zin) sch. | Re(Zin) ext. | Re(Zin) formula |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0c | 15.99 | 15.81 | 15.81 | 5.261 | 5.260 | 5.220 | 5.018 | 5.010 | 5.004 | 52.2 | 52.6 | 50.2 | 103.8 |
| tt_85c | 15.26 | 15.04 | 15.04 | 5.246 | 5.246 | 5.210 | 5.007 | 4.997 | 4.992 | 51.5 | 51.8 | 49.4 | 95.8 |
| ss_0c | 15.44 | 15.27 | 15.26 | 5.291 | 5.293 | 5.252 | 4.889 | 4.882 | 4.878 | 52.6 | 53.2 | 50.8 | 104.0 |
| ss_85c | 14.61 | 14.44 | 14.42 | 5.276 | 5.280 | 5.243 | 4.882 | 4.874 | 4.870 | 51.5 | 52.1 | 49.7 | 95.0 |
| ff_0c | 16.34 | 16.15 | 16.16 | 5.225 | 5.219 | 5.184 | 5.165 | 5.154 | 5.147 | 50.9 | 50.6 | 48.3 | 103.7 |
| ff_85c | 15.61 | 15.41 | 15.41 | 5.206 | 5.201 | 5.170 | 5.150 | 5.138 | 5.131 | 50.2 | 49.8 | 47.5 | 95.7 |

Made by `bin/cirfet check prediction schematic` and `bin/cirfet check prediction extracted` at commit 86c6719. Every quantity with a limit passes at every corner in both forms. The worst differences are, on the schematic, 1.0 mV on VGS (ff_85c), 3.2% on gm (tt_0c), 0.1% on Cgd, -0.11% on the input resonance (ff_0c), -0.24% on the output resonance (ff_85c) and -0.22 dB on S21 (tt_85c, 0.44 of its limit), and on the extracted core 2.8 mV on VGS of Mb (ss_85c), 3.6% on gm (ff_0c), 0.4% on Cgd, -0.77% on the input resonance (ff_0c), -0.41% on the output resonance (ff_85c) and -0.22 dB on S21 (tt_85c). gm reads 3% high because the check measures one unit at the gate-to-port voltage, without the 6 mV that the source's spread takes (section Operating point), while M1's current, which flows through it, lies within 1.3% of the prediction on both forms. The node model's Re(Zin) lies within 1.4% of the schematic form's and 3.5 to 5.7% above the extracted core's.

Note what this agreement does and does not show. gm, Cgs and Cgd are measured on one extracted unit with the same definitions as the tables, so they hold the sizer's bias (the mirror and the cascode solved on the tables) and its interpolation, not the tables themselves, which `bin/cirfet check tables` holds to a second simulation. The resonance, Cin and Re(Zin) come from the whole circuit and are the independent part.

### Where the extracted core resonates

The extracted core resonates within 0.77% of the prediction at its input in the check's own sweep, at 5.17 to 5.25 GHz inside the band at every corner, and within 0.38% at its output. Test prediction-7.1, which holds the extracted input resonance inside the band at every corner, passes.

The history of the input resonance is the project's premise in numbers. The first core, sized without Cc's and Rb's parasitics, resonated 4.3 to 4.6% below its prediction and below the band, as the premise expects of a match set without the layout: Cc's bottom plate at INP (14.2 fF) and the strap, top plate and Rb at the gate (6.6 fF) were the pieces of the layout that moved it. With those read from the input fixture, the sizer's prediction landed within 1.8% of the extracted core (commit 3185a74), with the leaf arrays' gate buses drawn as the pair's within 0.7% (commit f45bd73), and with every net of the pair read from the pair fixtures within 0.45% (commit c5ccff3). The output resonance and S21 followed once the sizer read the output fixture and the source's DC drop (section Predicted against extracted).

### Planted faults

Three [[fault]] entries of signoff/lna.toml plant a patch into the sizer or its inputs in a copy of the project, rebuild the sizing with `make size`, and run the schematic check there. A third plants the tt-tables patch and rebuilds the layout, and signoff's spec check must then fail S21.

| fault | patch | caught by |
|---|---|---|
| cgs_doubled | the table reader returns twice Cgs | FAIL Cgs at every corner in `bin/cirfet check prediction schematic` |
| tt_tables_in_ss_sizing | the sizer's table lookup loads tt tables for an ss corner | FAIL VGS_M1 and VGS_Mb at the ss corners in the same check |
| s22_as_s11 | the node model takes the output's reflection S22 as the input's S11, so its mu reads high | FAIL mu at every corner in the same check |
| tt_tables_in_ss_sizing_s21 | the same | not caught on the proof design or the 4.4 to 4.6 GHz design; caught on the 5.725 to 5.875 GHz input (below) |

Made by `signoff run signoff/lna.toml` at commit 86c6719. At commit c5ccff3 the sizer refused twice the Cgs outright, because no candidate then met NF within the budget, and cgs_doubled ran the sizer as its command for that commit. With the source's DC drop and the output fixture in the node model a candidate meets every row again, and the entry is back on the prediction check. The prediction check's own catch of a Cgs off by a factor of two is held on written figures by tests prediction-1.3 (10% just past and just inside) and prediction-2.2 (a measured Cgs twice the predicted).

### The tt tables in ss sizing, against S21

Design review R3 is the analysis: the mirror holds M1's current density at every corner, and at a fixed density the tt and ss tables differ by about 2% in gm, worth 0.16 to 0.24 dB of S21, inside the sizer's 0.5 dB margin. A design sized from tt tables at the ss corners therefore still meets 14 dB there unless S21 binds its sizing. The fault list is the same on every design, so the entry runs on the proof design and the 4.4 to 4.6 GHz design, and three attempts were recorded. None weakens a design or moves a margin.

| attempt | design | sized clean | sized with the patch | S21 at ss_0c, ss_85c with the patch (dB) | S21 clean (dB) | result |
|---|---|---|---|---|---|---|
| 1 | the proof design | 16 and 16 units at 7 S/A | 16 and 16 units at 8 S/A | 16.26, 15.24 | 15.95, 15.13 | not caught |
| 2 | the 4.4 to 4.6 GHz design | 20 and 10 units at 8 S/A | the same units and density | 16.09, 15.22 | 16.09, 15.23 | not caught |
| 3 | 5.725 to 5.875 GHz (designs/unii3_lna.tcl) | 14 and 14 units at 7 S/A | 14 and 8 units at 7 S/A | 14.89, 13.99 | 15.14, 14.31 | caught at ss_85c |
| 1, again | the proof design sized with the margins | 18 and 18 units at 7 S/A | 16 and 8 units at 7 S/A | 15.51, 14.61 | 15.84, 15.04 | not caught |
| 2, again | the 4.4 to 4.6 GHz design sized with the margins | 24 and 24 units at 7 S/A | 22 and 6 units at 8 S/A | 15.21, 14.24 | 16.91, 16.13 | not caught |

Attempts 1 and 2 are the fault runs of `signoff run signoff/lna.toml` and `signoff run signoff/n79_lna.toml` in the 2-core run of commit 5b2a044, and again once both designs were sized with the margins of section Margins, in the CI run that the README's CI section names. Sized from tt tables, both designs now take fewer cascode units, and the 4.4 to 4.6 GHz design comes within 0.24 dB of the row at ss_85c. For attempt 3 the sizer was run on inputs of four bands beside the proof design's, otherwise the proof design's input, to find the one whose sizing holds S21 nearest its limit: 5.725 to 5.875 GHz sized with 14.58 dB predicted at ss_85c, 0.08 dB above the sizing limit of 14.5 dB, against 14.84 to 14.88 dB for 5.47 to 5.725 and 5.5 to 5.7 GHz, and 5.8 to 6.0 GHz was refused. It has a limits file and a configuration of its own (signoff/unii3_lna.limits.toml, signoff/unii3_lna.toml), and `make DESIGN=designs/unii3_lna.tcl size layout layout-pex` then `signoff run signoff/unii3_lna.toml --only spec,faults` at the tree of this change met every row and caught 9 of 9 faults. Sized from tt tables, its ss corners read a cascode of half the units as enough (14.53 dB predicted at ss_85c), and the extracted core gives 13.99 dB there.

The entry therefore stays on every design. It is caught where S21 binds the sizing, as on the 5.725 to 5.875 GHz input, whose configuration keeps the entry, and it goes uncaught where S21 has more than the tables' 0.2 dB of room, as on the proof and the 4.4 to 4.6 GHz designs. There it stands in signoff/pending with these figures, and the prediction check's entry tt_tables_in_ss_sizing catches the same patch through VGS on every design. The 5.725 to 5.875 GHz input is not built by `make check`.

## A design of another band

The sizer must size more than its proof design. designs/wman35_lna.tcl is the proof design's input with the band moved to 3.4 to 3.6 GHz. At commit a9a5af7 the sizer chose 26 input and 6 cascode units a side at 9 S/A with one bond wire, Lg 6.36 nH, Ld 9.57 nH and a loading of 1, and predicted every row met, while the sparam bench on its extracted core read S11 up to +8.5 dB, S12 up to -12.9 dB and mu down to -0.33 (design review, finding R37). Its extracted core had negative input resistance, and the prediction check could not run on it, because its sweep was fixed at 4 to 7 GHz.

### What the model missed

The node model, the schematic form of the prediction check and the extracted core of that design, at tt 0 C. The model's column is the sizer of a9a5af7. The schematic form and the extracted core run twice, once with build/wlan5g_lna/bench.sp as that sizer wrote it and once with its two pi models solved for Q 10 at 3.5 GHz.

| quantity | node model | schematic form, bench as written | extracted core, bench as written | schematic form, pi models at 3.5 GHz | extracted core, pi models at 3.5 GHz |
|---|---|---|---|---|---|
| Rseries of Lg (ohm) | 9.26 | 0.77 | 0.77 | 9.26 | 9.26 |
| Rseries of Ld (ohm) | 5.01 | -38.35 | -38.35 | 5.01 | 5.01 |
| VGS of M1 (V) | 0.6358 | 0.6357 | 0.6387 | 0.6357 | 0.6387 |
| M1's drain, VX (V) | 0.3718 | 0.3640 | 0.3530 | 0.3604 | 0.3493 |
| Cgd (fF) | 57.16 | 57.22 | 57.33 | 57.24 | 57.35 |
| input resonance (GHz) | 3.486 | 3.711 | 3.675 | 3.496 | 3.464 |
| output resonance (GHz) | 3.373 | 3.362 | 3.386 | 3.371 | 3.395 |
| S21 at 3.5 GHz (dB) | 18.13 | 26.16 | 27.98 | 18.09 | 18.30 |
| least mu, 1 to 20 GHz at 100 MHz | 1.0004 | -0.099 | -0.102 | 1.0004 | 1.0004 |

The schematic form is as unstable as the extracted core, so the fault is not in the layout. It is in the bench's spirals. The node model took Q 10 at its own band centre. The bench's pi models solved their Rseries inside ngspice for Q 10 at 5.25 GHz, a frequency written into cirfet::passives and never passed from the design. An Ld of 9.57 nH is beyond the 6.48 nH that can hold Q 10 at 5.25 GHz with the model's substrate branch (section Passive models), so the closed form there gave Rseries = -38.35 ohm, a negative resistor in the drain tank, and Lg got 0.77 ohm against the node model's 9.26 ohm. The cascode and Cgd return the tank's negative resistance to the gate. The node model with the bench's two Rseries in place of its own reproduces what the benches saw:

| corner | least mu, node model with the bench's Rseries | extracted | S11 max, node model | extracted | S21, node model | extracted | input resonance, node model | extracted |
|---|---|---|---|---|---|---|---|---|
| tt_0c | -0.14 | -0.19 | +0.2 | +3.38 | 25.84 | 27.98 | 3.700 | 3.680 |
| ss_85c | -0.08 | -0.14 | -8.1 | -6.74 | 21.51 | 22.84 | 3.700 | 3.685 |
| ff_85c | -0.35 | -0.33 | +6.3 | +8.52 | 30.55 | 35.04 | 3.736 | 3.711 |

With the pi models solved at 3.5 GHz the same extracted core was stable at every corner (mu 1.0003 to 1.0005, least at 1 GHz), with S11 of -15.1 to -22.2 dB, S21 within 0.24 dB of the prediction and both resonances within 0.9%. The device side of the model held throughout: VGS within 3 mV and Cgd within 0.3% in both forms. One device error did show, in VX. The schematic form's M1 drain sat 11.4 mV under the prediction, because the operating point was solved for a cascode of 6.5 units where 6 are drawn (section Operating point). Solved at the drawn ratio the prediction moves to 0.3609 V, and the schematic form of the design below reads 0.3601 V. The extracted core sits about 11 mV lower again, in both the old and the new design, which the node model does not yet hold and the prediction check prints without a limit.

Note that the stability row alone would not have refused this design. The node model was stable with its own elements, mu 1.0004, and a stability criterion is only as good as the agreement between the model and the bench. That agreement is what mends the design: one band centre, (low + high) / 2, for the sizer, the bench models, the prediction check and the sparam post step, and the sizer refuses a spiral that cannot hold the design's Q there (tests netlist-3.3 to 3.6). For the proof band the centre is 5.25 GHz, so its bench models are as before, and the sizer's own centre moved from the geometric 5.249 GHz to it. The prediction check then holds the node model's mu to the sparam bench's wherever either is under 1.5, so a model and a bench that part show as a FAIL line.

Made by `bin/cirfet size` with the sizer of commit a9a5af7, `make layout layout-pex`, `bin/cirfet check prediction schematic|extracted` and `signoff sim signoff/lna.toml sparam`, all in a copy of the tree of commit 59cfcd4 with designs/wman35_lna.tcl in place of the proof design's input, and the node model's figures by `cirfet::lna::sparams` of commit 59cfcd4 on the values of that sizing.

### The design sized again

With the mended model the sizer chose 26 input and 6 cascode units a side at 9 S/A with one bond wire again, now with a loading of 2, Lg 6.74 nH, Ld 7.13 nH and C1 of 12.35 um square, drawing 4.68 to 4.97 mA predicted. Predicted against the sparam bench on its extracted core (S11 and S12 the worst from 3.4 to 3.6 GHz, S21 at 3.5 GHz, in dB, the resonances in GHz):

| corner | S11 pred. | S11 ext. | S21 pred. | S21 ext. | difference | S12 pred. | S12 ext. | f_res pred. | f_res ext. | difference | f_peak pred. | f_peak ext. | difference | mu pred. | mu ext. |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0c | -20.7 | -20.0 | 16.85 | 16.81 | -0.04 | -35.3 | -35.1 | 3.495 | 3.471 | -0.70% | 3.373 | 3.380 | +0.20% | 1.0024 | 1.0024 |
| tt_85c | -19.6 | -19.4 | 15.97 | 15.92 | -0.05 | -34.2 | -33.9 | 3.513 | 3.490 | -0.67% | 3.371 | 3.378 | +0.20% | 1.0024 | 1.0024 |
| ss_0c | -21.6 | -20.8 | 16.28 | 16.26 | -0.02 | -36.5 | -36.2 | 3.503 | 3.478 | -0.72% | 3.281 | 3.289 | +0.24% | 1.0029 | 1.0029 |
| ss_85c | -20.2 | -20.4 | 15.29 | 15.28 | -0.01 | -35.4 | -35.1 | 3.522 | 3.499 | -0.64% | 3.281 | 3.289 | +0.24% | 1.0029 | 1.0029 |
| ff_0c | -19.4 | -18.2 | 17.20 | 17.09 | -0.12 | -34.6 | -34.4 | 3.480 | 3.460 | -0.59% | 3.475 | 3.481 | +0.17% | 1.0019 | 1.0019 |
| ff_85c | -18.6 | -18.0 | 16.39 | 16.28 | -0.11 | -33.4 | -33.1 | 3.492 | 3.472 | -0.59% | 3.470 | 3.476 | +0.15% | 1.0019 | 1.0019 |

The extracted core meets the S11, S21 and S12 rows at its band at every corner, S11 by 8.0 dB, S21 by 1.28 dB and S12 by 3.1 dB at their worst, and its mu is 1 or more from 1 to 20 GHz at every corner, least at 1 GHz. S21 lies within 0.12 dB of the prediction, the input resonance within 0.72% and the output resonance within 0.24%, and all 40 mismatch samples at tt 0 C meet S11. The prediction check passes in both forms at every corner, mu included (0.10 of its limit on the schematic form and 0.24 on the extracted core at the worst corner). Re(Zin) of the extracted core is 42.3 to 46.4 ohm against the node model's 45.2 to 48.8 ohm, which puts four corners under the 45 ohm of the invariant. The noise, two-tone and PSRR benches were not run on this design then, because their bands were still the proof band's. The sizer now refuses this input (section What bounds the search).

Made by `bin/cirfet size designs/wlan5g_lna.tcl`, `make layout layout-pex`, `signoff sim signoff/lna.toml sparam` and `bin/cirfet check prediction schematic|extracted` in a copy of the tree of commit 59cfcd4 with designs/wman35_lna.tcl in place of the proof design's input.

## A second design in CI

`make check` builds a second input, designs/n79_lna.tcl, beside the proof design, sizes, tiles, extracts and holds it by the prediction check in a make of its own (the target `second`), and signs it off after the proof design and the mixer. It is the proof design's input with the band moved to 4.4 to 4.6 GHz, in the 5G NR band n79. Every design builds in a folder of its own, build/NAME/ after the input's file, which holds the sizer's files, the tiled .mag, GDS and LEF and the extracted pair and core. The leaf cells, pair fixtures and tables under build/ serve every design. The design's rows are the specification's at its own band, in signoff/n79_lna.limits.toml, a limits file of the project's own that says so, and signoff/n79_lna.toml runs the proof design's benches and all nine of its faults on it. tt_tables_in_ss_sizing_s21 goes uncaught there as on the proof design and stands in signoff/pending (section The tt tables in ss sizing, against S21).

Until this change the second input was the 3.4 to 3.6 GHz one, designs/wman35_lna.tcl. With the node model mended (section The node model held to the benches) the sizer refuses it: its Re(Zin) at the ff corners, which the extracted core of its old sizing read at 42.4 and 42.9 ohm against the model's 45.1 and 45.6 ohm of then, now reads under 45 ohm on the model too, and its IIP3 and M1's margin at 1.14 V miss as well (section What bounds the search). The 4.4 to 4.6 GHz band is the lowest of the bands tried that sizes: 3.7 to 3.9 GHz is refused too, its nearest candidate (24 and 24 units at 7 S/A) missing only IIP3 at ff 85 C, and 4.4 to 4.6, 4.9 to 5.1 and 5.725 to 5.875 GHz size (`cirfet::sizer::run` on copies of the input, on the tree of this change).

No bench or check holds the proof band in its code any more. The sizer writes the band into bench.sp as params and as vectors for the .control blocks (`cirfet::netlist::band_text`): its edges and centre, the sparam bench's fine sweep (`cirfet::design::sweep`, steps of at most 0.2% of the centre that divide the band evenly, from 0.57 to 1.53 times the centre) and the two tones (`cirfet::design::tones`, 20 MHz apart on a 20 MHz grid nearest the centre). The noise and PSRR benches sweep the band in 21 points. The sparam bench's fine sweep is an analysis line with params, because the control language rounds a substituted value to six digits, and the netlister refuses a band edge of more than six significant digits for the same reason. The post step takes the S21 peak over the fine sweep of the design's band and fails when the sweep has no point at either band edge or either end of the fine sweep, so a bench of one design is never read with another's band (test bench-9.2). The signoff configuration gives each design's bench.sp through `[spice] include`, so one fixture serves all. The spirals' Q and their substrate branch are taken at the band's centre. The tables read Rg at 5.25 GHz for every design; Re(1/Y11) of the unit read 31.713 ohm at 2.4 GHz and 31.712 ohm at 3.5, 5.25 and 8 GHz at VGS 0.55 V, VDS 0.6 V and tt 27 C (one Y-parameter run at each, on the tree of this change), so `cirfet size` holds the tables' Rg to one run of the unit at the design's centre and stops if the two differ by more than 1%.

The design chosen is 20 input and 10 cascode units a side at 8 S/A, one bond wire, loading 2, two mirror units, Lg 5.33 nH, Ld 4.94 nH and C1 of 11.3 um square, drawing 5.51 to 5.71 mA predicted. Its extracted core at its band, from `signoff run signoff/n79_lna.toml` on the tree of this change:

| row | limit | worst | corner | best |
|---|---|---|---|---|
| S11 from 4.4 to 4.6 GHz | at most -10 dB | -19.88 dB | ff_0c | -24.00 dB |
| S21 at 4.5 GHz | at least 14 dB | 15.23 dB | ss_85c | 16.91 dB |
| S12 from 4.4 to 4.6 GHz | at most -30 dB | -32.75 dB | ff_85c | -35.69 dB |
| NF from 4.4 to 4.6 GHz | at most 3.5 dB | 2.62 dB | ss_85c | 2.02 dB |
| IIP3, tones at 4.50 and 4.52 GHz | at least -12 dBm | -7.03 dBm | ff_85c | -2.82 dBm |
| supply current | at most 10 mA | 5.68 mA | ff_85c | 5.49 mA |
| mu from 1 to 20 GHz | at least 1 | 1.0011 | ff_0c | 1.0016 |

Every row is met at the six corners, and the drc, lvs, pex, lef and faults checks pass (8 of 8 faults caught). The prediction check passes in both forms at every corner. The model check holds NF within 0.03 to 0.06 dB of the bench and M1's margin within 2.0 to 3.0 mV, and IIP3 lies 0.9 to 1.3 dB above the bench at the ff corners and 0.6 to 6.5 dB below it elsewhere. The invariant check reads the input resonance at 4.44 to 4.51 GHz and M1's margin at 147 mV at ss 0 C, but Re(Zin) at 44.3 and 44.0 ohm at the two ff corners, under 45 ohm, where the node model gave 46.0 and 45.5 ohm. Those two stand as listed misses in tests/invariant_misses_n79_lna, as the same corners of the 3.4 to 3.6 GHz design did before.

## What bounds the search

The pair fixtures now reach 256 input units at each cascode ratio (8, 16, 32, 64, 128 and 256), as many as the 10 mA budget can use at 18 S/A, where a unit carries 22 uA at ff 0 C. Each is tiled at a side's current of n1 times 0.14 mA but no more than 5 mA, half the proof design's budget. The couplings are read on the straight line through the two fixtures around n1, and the gate's and the source's spread from a fit through the three neighbouring fixtures of least reach that reach n1, so the proof design's wiring is read from the same three fixtures as before. The leaf build takes 83 s and their extraction 50 s on four cores.

Where no candidate meets the specification, the message gives each row's best figure, then the candidate within the budget that missed the fewest rows solved at every corner, and the least spread of the input resonance over the corners against the band's width. Three more inputs are refused:

| input | what bounds it |
|---|---|
| 2.4 to 2.4835 GHz, 10 mA | Re(Zin) of the node model. The nearest candidate, 44 and 12 units at 9 S/A with one wire, reads 39.2 to 43.4 ohm, and its IIP3 -11.6 dBm at ss 85 C. The resonance moves 18.2 MHz over the corners against the band's 83.5 MHz, so the narrow band is not what bounds it. |
| 3.4 to 3.6 GHz, 10 mA (designs/wman35_lna.tcl, the second design in CI until this change) | IIP3, Re(Zin) and the headroom at 1.14 V. The nearest candidate, 28 and 14 units at 8 S/A with one wire, reads IIP3 -11.3 dBm at ss 0 C against -11 dBm with the margin and Re(Zin) 44.2 and 43.7 ohm at the ff corners. Every row's best lies within 0.05 dB, 0.04 mA or 0.4 ohm of its limit with the margins, except M1's margin at 1.14 V, 34 mV at best. |
| 5.15 to 5.35 GHz, 6 mA | The resonance, IIP3 and Re(Zin). The nearest candidate, 14 and 8 units at 8 S/A, leaves ss 85 C at 5.366 GHz and reads IIP3 -12.7 dBm at ss 0 C and Re(Zin) 44.5 ohm at ff 0 C. NF, which bound it at commit 97fd615 (3.31 dB at ss 85 C), no longer does: its best is 3.06 dB against 3.0 dB with the margin, and the least current of any candidate 6.01 mA against 6 mA. |

Made by `bin/cirfet size` of each input on the tree of this change. None was tiled or extracted here, because none sized.

## The 5.15 to 5.825 GHz input

designs/wlan5g_wide_lna.tcl is the proof design's input with the band of the whole 5 GHz WLAN front end, 5.15 to 5.825 GHz. Its rows are the specification's at that band in signoff/wlan5g_wide_lna.limits.toml, a limits file of the project's own made as the 4.4 to 4.6 GHz design's, and signoff/wlan5g_wide_lna.toml runs the proof design's benches on it. It is not in `make check`. The tones of its two-tone bench are 5.48 and 5.50 GHz.

### What the sizer of commit 14bab9f chose

The sizer of commit 14bab9f sized it to 16 and 16 units at 8 S/A, one bond wire, loading 1, Lg 4.32 nH, Ld 4.37 nH and C1 of 8.25 um square, drawing 4.67 to 4.84 mA on its extracted core. The figures that issue 40 quotes are confirmed: IIP3 fails its row at both ff corners and Re(Zin) falls under 45 ohm there.

| corner | IIP3 sizer | IIP3 bench | Re(Zin) model | Re(Zin) ext. | f_res model | f_res ext. | S21 model | S21 bench | NF sizer | NF bench | M1 sizer | M1 bench |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0c | -7.22 | -8.52 | 49.15 | 47.51 | 5.4770 | 5.4426 | 16.49 | 16.27 | 2.201 | 2.139 | 263.3 | 263.7 |
| tt_85c | -7.33 | -8.53 | 49.69 | 48.86 | 5.4935 | 5.4617 | 15.51 | 15.27 | 2.787 | 2.750 | 274.3 | 275.2 |
| ss_0c | -6.29 | -6.01 | 50.42 | 51.11 | 5.5797 | 5.5382 | 16.05 | 15.91 | 2.195 | 2.135 | 223.5 | 223.4 |
| ss_85c | -5.06 | -5.91 | 50.48 | 51.68 | 5.6099 | 5.5758 | 15.06 | 14.89 | 2.791 | 2.760 | 231.5 | 232.2 |
| ff_0c | -9.71 | -12.04 | 45.59 | 42.39 | 5.4329 | 5.4063 | 16.79 | 16.49 | 2.201 | 2.136 | 312.9 | 313.1 |
| ff_85c | -10.13 | -12.11 | 46.40 | 43.06 | 5.4299 | 5.4038 | 15.87 | 15.55 | 2.776 | 2.733 | 321.9 | 322.3 |

IIP3 in dBm, Re(Zin) in ohm, the resonance in GHz, S21 and NF in dB, M1's margin in mV. Made by `make DESIGN=designs/wlan5g_wide_lna.tcl size layout layout-pex`, `signoff run signoff/wlan5g_wide_lna.toml --only spec` and `bin/cirfet check invariants|accuracy` on the tree of commit 14bab9f with this input and its two signoff files added. The model's Re(Zin) is its reading at the band centre, as that sizer read it. S11 was -11.57 dB at ff 0 C, S12 -30.92 dB at ff 85 C and mu 1.0003 at its least.

### Why IIP3 read optimistic at the fast corners

Neither candidate of the notes was the cause. M1's Taylor series at the device's VDS after the drops, 12 mV under the tables', moved the sizer's IIP3 by 0.02 dB at every corner. A fit to an ngspice grid of the extracted unit at the cascode's bias in the core put its VSB third derivative at -1.55e-4 A/V^3 a unit, but along the cascode's source, where VGS falls as VSB rises, it adds 1% to the third derivative of the others, 0.1 dB. The tables' first and second derivatives agreed with the fit within 4%, their third derivatives in VDS alone read 16% (the cascode) and 29% (M1) high over the tables' 0.1 V steps, and the fit's coefficients of both devices in place of the tables' moved the intercept by 0.13 dB.

The cause was the level of the bench's tones. The same deck at other powers read this core's intercept at ff 0 C as follows:

| tone power (dBm) | -50 | -44 | -38 | -32 | -26 |
|---|---|---|---|---|---|
| IIP3 of the bench (dBm) | -9.42 | -9.50 | -10.01 | -12.04 | -15.18 |

The sizer's third-order series gave -9.71 dBm, within 0.3 dB of the bench's small-signal figure. At -44 dBm the bench read -7.22, -7.28, -5.38, -5.26, -9.50 and -9.93 dBm at the six corners against the series' -7.22, -7.33, -6.29, -5.06, -9.71 and -10.13 dBm. At a loading of 1 the drain node's resistance is twice that of a loading of 2, and at -32 dBm the cascode's drain swings 0.21 V for each tone, 0.41 V at the envelope's peaks, where at ff 0 C it sits 0.44 V above its saturation edge. The ff corners have the least room there, because the cascode's VDS over VDSsat is least. The fifth and higher products of the cascode's current then add to the third-order one in phase. For one extracted unit at the cascode's bias, the component at 2 f1 - f2 of its DC current along the bench's own waveform, taken over a grid of both tones' phases, is 2.62e-7 A against 1.48e-7 A from the third-order series, 1.78 times as much, and the bench's IM3 at -32 dBm was 1.80 times its small-signal level. At -38 dBm the ratio is 1.07. A 0 V probe in one finger's drain gave the same answer: at -44 dBm the cascode finger's current at 2 f1 - f2 lay within 8% of its linear response plus the Taylor series applied to its own terminal voltages, and at -32 dBm it lay 73% off, while M1's finger held within 1% at both. The proof design, at a loading of 2, sees the same effect more mildly.

The sizer now reads the intercept at the bench's tone power (section The node model held to the benches, Intercept, attempt 5). For the design above it reads -12.74 and -12.79 dBm at the ff corners, under the row, and the search goes on to another candidate. That reading is 0.7 dB under the bench, because the node model's drain swing at the tones is 4.6% above the extracted core's (21.4 against 20.5 V per volt of EMF at ff 0 C, from the finger averages of the twotone deck), and the fifth-order part grows as the swing's square. The node model's S21 lay 0.18 dB above the core's there. That error is left in, and it errs on the side of refusal.

### Why Re(Zin) read optimistic at the fast corners

The node model's input impedance across the band agreed with the extracted core's within 0.3 ohm in its real part at every frequency of the sparam bench's fine sweep at ff 0 C. The sizer read Re(Zin) at the band centre, 5.4875 GHz, and the bench reads it at the input resonance, 5.406 GHz there, and near there Re(Zin) rises by 38 ohm/GHz. That accounts for 3.2 of the 3.3 ohm. The resonance sat below the centre at the ff corners because the sizer trims Lg for the mean of the corners, and the wider band makes the distance larger. The sizer now reads Re(Zin) at its own resonance.

The model's resonance also lay 0.5 to 0.75% above the core's on all three designs. A 0 V probe between Lg and INP gave the core's input impedance behind Lg. Its real part matched the model's within 0.3 ohm and its reactance was 1.7 ohm less capacitive, about 2 fF more at the gate. The finger averages of the twotone deck showed M1's drains swinging 3.3% more than the cascode's sources, across the cascode node's wiring, which the model had joined into one node. That raises the Miller multiplication of Cgd. The model now holds the cascode node's drop of the pair fixtures (3.15 ohm at 16 units) between M1's drains and the cascode's sources, with the pair's wiring capacitance of that net at the cascode's sources, where the extraction lumps it on this core. With it the model's phasors at M1's drains and the cascode's sources agree with the core's within 0.5% at ff 0 C, the resonance lies 0.07 to 0.25% above the core's, and S21 0.03 to 0.21 dB above. Test lna-6.13c holds the new node's equation by hand.

A series-like offset is left. At the same frequency the model's real part lies 0.2 to 0.8 ohm above the core's, constant across the band, most on the 4.4 to 4.6 GHz design. Section Re(Zin) of the node model against the extracted core splits it into the elements that carry it.

### The designs sized again

With the mended model the sizer refuses the 8 S/A, loading 1 candidate and sizes this input to 16 and 16 units at 7 S/A, one bond wire, loading 2, Lg 4.49 nH, Ld 3.39 nH and C1 of 10.75 um square, the proof design's operating point at this band. Its extracted core meets every row at the six corners: S11 -13.8 dB, S21 14.76 dB, S12 -32.4 dB, NF 2.65 dB, IIP3 -5.53 dBm, 6.55 mA and mu 1.0010 at their worst. The invariant check passes with Re(Zin) 46.4 to 49.4 ohm, the resonance 5.440 to 5.525 GHz and M1's margin 162 mV at ss 0 C, and the model check passes.

| design | corner | IIP3 sizer | IIP3 bench | Re(Zin) model | Re(Zin) ext. | f_res model | f_res ext. | S21 model | S21 bench | NF sizer | NF bench | M1 sizer | M1 bench |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 5.15 to 5.825 GHz | tt_0c | -2.39 | -2.80 | 49.25 | 48.81 | 5.4857 | 5.4766 | 16.18 | 16.05 | 2.112 | 2.044 | 202.0 | 202.3 |
| 5.15 to 5.825 GHz | tt_85c | -2.87 | -3.15 | 48.55 | 48.26 | 5.4897 | 5.4822 | 15.45 | 15.28 | 2.669 | 2.621 | 209.6 | 210.5 |
| 5.15 to 5.825 GHz | ss_0c | -1.49 | -1.66 | 49.99 | 49.43 | 5.5246 | 5.5169 | 15.72 | 15.58 | 2.111 | 2.054 | 161.7 | 162.1 |
| 5.15 to 5.825 GHz | ss_85c | -1.44 | -1.75 | 48.96 | 48.59 | 5.5305 | 5.5246 | 14.92 | 14.76 | 2.682 | 2.646 | 166.3 | 166.8 |
| 5.15 to 5.825 GHz | ff_0c | -4.55 | -4.89 | 47.43 | 46.95 | 5.4522 | 5.4401 | 16.53 | 16.40 | 2.111 | 2.040 | 252.0 | 252.7 |
| 5.15 to 5.825 GHz | ff_85c | -5.25 | -5.53 | 46.66 | 46.39 | 5.4510 | 5.4396 | 15.82 | 15.67 | 2.663 | 2.607 | 258.5 | 259.6 |
| proof | tt_0c | -2.82 | -3.23 | 48.84 | 48.40 | 5.2476 | 5.2377 | 16.55 | 16.43 | 2.034 | 1.973 | 202.0 | 202.3 |
| proof | tt_85c | -3.30 | -3.58 | 48.16 | 47.86 | 5.2526 | 5.2441 | 15.81 | 15.65 | 2.577 | 2.534 | 209.6 | 210.5 |
| proof | ss_0c | -1.86 | -2.04 | 49.63 | 49.07 | 5.2848 | 5.2763 | 16.09 | 15.95 | 2.032 | 1.980 | 161.7 | 162.1 |
| proof | ss_85c | -1.81 | -2.12 | 48.62 | 48.25 | 5.2920 | 5.2850 | 15.28 | 15.13 | 2.587 | 2.556 | 166.3 | 166.8 |
| proof | ff_0c | -5.08 | -5.40 | 46.94 | 46.45 | 5.2157 | 5.2034 | 16.91 | 16.78 | 2.034 | 1.970 | 252.0 | 252.7 |
| proof | ff_85c | -5.78 | -6.05 | 46.18 | 45.89 | 5.2157 | 5.2039 | 16.20 | 16.05 | 2.571 | 2.522 | 258.5 | 259.6 |
| 4.4 to 4.6 GHz | tt_0c | -3.86 | -4.04 | 47.96 | 47.04 | 4.4943 | 4.4891 | 16.66 | 16.59 | 2.094 | 2.023 | 185.5 | 187.8 |
| 4.4 to 4.6 GHz | tt_85c | -4.09 | -4.36 | 47.58 | 46.79 | 4.5094 | 4.5037 | 15.85 | 15.78 | 2.660 | 2.603 | 189.6 | 192.4 |
| 4.4 to 4.6 GHz | ss_0c | -2.19 | -2.82 | 49.04 | 48.24 | 4.5204 | 4.5157 | 16.12 | 16.09 | 2.095 | 2.028 | 144.9 | 146.9 |
| 4.4 to 4.6 GHz | ss_85c | -2.39 | -2.86 | 48.46 | 47.73 | 4.5373 | 4.5325 | 15.28 | 15.22 | 2.669 | 2.622 | 145.6 | 148.3 |
| 4.4 to 4.6 GHz | ff_0c | -6.23 | -6.47 | 45.67 | 44.75 | 4.4689 | 4.4634 | 16.99 | 16.91 | 2.093 | 2.019 | 235.2 | 237.7 |
| 4.4 to 4.6 GHz | ff_85c | -6.89 | -7.03 | 45.33 | 44.48 | 4.4771 | 4.4714 | 16.26 | 16.16 | 2.648 | 2.588 | 236.9 | 239.9 |

Units as in the first table. Made by `make size layout layout-pex` for each design (`make DESIGN=...` for the two others), `signoff run CONFIG --only spec` and `bin/cirfet check invariants|accuracy DESIGN CONFIG` on the tree of this change. The proof design and the 4.4 to 4.6 GHz design keep their operating points, and only Lg moves, by 0.7 and 0.8%, because the node model's input is now more capacitive. Their layouts and LEFs are unchanged. The sizer lies 0.13 to 0.63 dB above the bench on IIP3, 0.27 to 0.92 ohm above it on Re(Zin), 0.10 to 0.24% above it on the resonance and 0.03 to 0.17 dB above it on S21. Before, on the same three designs, these were -6.51 to +2.32 dB, -1.19 to +3.34 ohm, +0.48 to +0.75% and +0.14 to +0.31 dB.

The 4.4 to 4.6 GHz design still read Re(Zin) at 44.75 and 44.48 ohm at the ff corners against the model's 45.67 and 45.33 ohm, because the sizer then held Re(Zin) and the resonance with no margin of their own. Section Margins gives them margins that cover these errors, and the design sized with them meets the invariant.

Current and figure of merit (G / ((F - 1) P), P in mW) on the extracted cores, least and greatest over the six corners:

| design | IDD before (mA) | FoM before | IDD after (mA) | FoM after |
|---|---|---|---|---|
| 5.15 to 5.825 GHz | 4.67 to 4.84 | 6.2 to 12.3 | 6.41 to 6.55 | 4.6 to 9.4 |
| proof | 6.41 to 6.55 | 5.3 to 10.7 | 6.41 to 6.55 | 5.3 to 10.7 |
| 4.4 to 4.6 GHz | 5.49 to 5.68 | 6.1 to 12.4 | 5.49 to 5.68 | 6.1 to 12.4 |

The design of commit 14bab9f for the wide input had the better figure of merit, but it missed the IIP3 row at both ff corners and Re(Zin) there. Meeting them costs 1.7 mA. The sizer now takes 81 s for the proof design against the 53 s of section The sizer, most of it in the tones' waveform.

## Re(Zin) of the node model against the extracted core

The sizer holds Re(Zin) of the node model, read at the model's own input resonance, 1.25 ohm inside 45 to 55 ohm (zin_margin), because the model reads up to 0.92 ohm above the sparam bench's zin_re_ohm on the extracted core. The margin costs the proof design 0.75 mA (18 and 18 units against 16 and 16) and the 4.4 to 4.6 GHz design 3.8 mA (24 and 24 units at 7 S/A against 20 and 10 at 8 S/A). We looked for the element that carries the offset, to mend the model rather than keep the margin. No single element carries it. Two elements at the gate raise the model's reading by 0.6 to 0.95 ohm each, the devices' capacitances taken as reciprocal lower it by about 1.1 ohm, and the gate's series resistance and the pair's wiring as the fixtures interpolate it add 0.14 to 0.74 ohm more, depending on the design. A rest of 0.2 to 0.6 ohm the other way was not placed. Three attempts to mend the model are recorded below. None is merged.

### The designs and the bench

Five extracted cores were compared at the six corners: the three designs as this branch sizes them, and the proof and 4.4 to 4.6 GHz inputs sized with zin_margin at 0, which gives the designs that the issue quotes. The last two are copies of the inputs under other names, sized by `cirfet::sizer::run` with the variable set, then tiled and extracted by `make layout layout-pex` with configurations of their own. None of the copies is committed.

| design | units | density | Re(Zin) model less bench, tt_0c tt_85c ss_0c ss_85c ff_0c ff_85c (ohm) | resonance, model over bench |
|---|---|---|---|---|
| proof | 18, 18 | 7 S/A | +0.36 +0.22 +0.52 +0.31 +0.39 +0.17 | +0.05 to +0.19% |
| proof, zin_margin 0 | 16, 16 | 7 S/A | +0.45 +0.31 +0.56 +0.37 +0.49 +0.29 | +0.13 to +0.24% |
| 4.4 to 4.6 GHz | 24, 24 | 7 S/A | +0.01 -0.13 +0.21 +0.03 +0.04 -0.17 | +0.02 to +0.24% |
| 4.4 to 4.6 GHz, zin_margin 0 | 20, 10 | 8 S/A | +0.92 +0.79 +0.80 +0.73 +0.92 +0.85 | +0.10 to +0.13% |
| 5.15 to 5.825 GHz | 16, 16 | 7 S/A | +0.44 +0.29 +0.56 +0.36 +0.48 +0.27 | +0.11 to +0.22% |

The bench of these runs is the sparam bench's fixture around the extracted core, driven through ideal baluns and a 50 ohm port on each side, with 0 V probes at Cc's inner plates and between Lg and INP. Zin is the differential voltage over the differential current, as Sdd11 reads it. On the proof and the 4.4 to 4.6 GHz designs it gives signoff's zin_re_ohm and f_res_ghz to four digits. Note that the P side's current alone reads Re(Zin) 0.26 to 0.40 ohm lower and the resonance 0.14 to 0.21% lower, because the extracted core's two sides are not equal. The prediction check read it that way until this change (section Prediction check), and so did our first probes here. The model's figures come from `cirfet::lna::network` on the sizer's own candidate, rebuilt from the design's sizing.

### The elements

Each element was isolated by changing the same thing in the node model and in a copy of the extracted core, or in the schematic form of the prediction check with the node model's topology at the gate (every gate capacitance at Cc's plate, the input series resistance joined to the pair's gate spread, and the mirror's sources behind VSS's spread, which the schematic form leaves out and which moves M1's current by 3.8%).

| element | what it adds to the model's Re(Zin) | evidence |
|---|---|---|
| the unit's own gate wiring, 1.01 fF a unit (0.73 fF to the substrate, 0.21 fF to the drain, 0.07 fF to the source) | +0.81 to +0.95 ohm | The strapped unit's extraction puts it on the fingers' side of the unit's 13.3 ohm gate strap, so the tables hold it in Cgg behind Rg. The core's extraction lumps every capacitance of the gate net at Cc's terminal, in front of the strap, the bus and the input series resistance. With the core's gate network replaced by one resistor behind all of that capacitance and Rb held open at AC, Re(Zin) at Cc's inner plate moves 0.50 ohm per ohm of the resistor on the core, 0.66 on the model, and 0.49 on the model with the unit's own gate wiring at the line's head (proof design, ff_0c, 5.2 GHz). Moving M1's share of it to the head of the schematic form lowers its Re(Zin) by 0.71 to 0.88 ohm. |
| Rb's own capacitance, 1.65 fF at the gate end in the kit's rppd model with postsim=1, as extracted | +0.59 to +0.87 ohm | The model's Rb is a plain resistor. The core with its two rppd replaced by plain 17.36 kohm resistors reads Re(Zin) 0.785 ohm higher and resonates 0.32% higher, and the model with 1.65 fF added at the gate reads 0.790 ohm lower (proof design, ff_0c). It is most of the 2 fF that section Why Re(Zin) read optimistic at the fast corners found missing at the gate. |
| the devices' capacitance matrices | -1.15 ohm on the proof design at ff_0c | The node model builds M1 and M2 from Cgs, Cgd, Cgg, Cdb and Csd as if they were reciprocal, and puts Cdb at each source. The unit's matrix from ngspice with each terminal driven in turn at 100 MHz, at M1's bias at ff_0c, holds Cdg (gate drive, drain current) 3.00 fF against Cgd 2.23 fF, Csg 2.41 fF against Cgs 3.21 fF, Cds 0.24 fF against Csd 1.05 fF and Csb 1.88 fF against Cdb 0.70 fF, and the cascode's source node 5.10 fF against the model's 4.85 fF. The matrices are the same at 5.2 GHz. With them in the node equations and the cascode node's drop at zero, as the schematic form has none, M1's source and drain and the cascode's drain agree with the schematic form's phasors within 1%, where the reduced model's drain was 5% off, and Re(Zin) rises by 0.08 (Csg), 0.43 (Cdg), 0.17 (M1's source) and 0.46 ohm (the cascode's source) on the proof design at ff_0c. |
| the gate's series resistance | +0.14 to +0.17 ohm | The input fixture's series resistance, the pair's gate spread and the unit's own strap over N1 sum to 6.88 ohm on the proof design. In the core the DC spread from Cc's terminal to M1P's fingers is 6.54 ohm, and the network dissipates as 6.39 ohm at 5.2 GHz. The core with its gate network lumped into 6.39 ohm reads as the core itself, and with 6.88 ohm 0.16 ohm higher. |
| the pair's wiring as the fixtures give it | +0.20 to +0.74 ohm, by design | The sizer interpolates the pair's wiring linearly between the pair fixtures of 16 and 32 units. The design's own extracted pair holds same x 1.33 fF under it at 20 and 10 units, and same d and same s 1.0 fF over it at 24 and 24. With every net pair's capacitance taken from the extracted core instead, the unchanged model moves by -0.74 (20 and 10 units), -0.20 (24 and 24) and -0.39 ohm (16 and 16, 18 and 18) at ff_0c. |

The other resistive networks carry little. The source's network lumped into one resistor of its DC spread moves the core by 0.05 ohm. Shorting the cascode node's network raises the core's Re(Zin) by 0.15 to 0.22 ohm, where the model's rises 0.06 to 0.12 ohm with its drop at zero, and shorting the drain's network lowers it by 0.10 to 0.14 ohm, for which the model holds no resistance. The elements add nearly linearly (attempt 3 below moves the proof design by -0.38 ohm at ff_0c against -0.35 from the sum of its parts), but they do not close the sum. With the first three mended as in attempt 3 and every net pair's capacitance taken from the extracted core, the model reads 0.21 to 0.60 ohm under the bench at tt_0c and ff_0c on the five designs, most at the most units, and its resonance lies within -0.08 to +0.14% of the core's. That rest, which includes the gate's series resistance, sits in the devices or the networks at the gate and was not placed by these runs.

### Three attempts

Each attempt changed the node model in a copy and was read against the same benches. Re(Zin) of the model less the bench's, in ohm, at tt_0c, tt_85c, ss_0c, ss_85c, ff_0c and ff_85c:

| design | 1: the unit's own gate wiring at the line's head | 2: as 1, and Rg's intrinsic part behind the devices' own capacitance | 3: as 2, with Rb's capacitance and the full capacitance matrices |
|---|---|---|---|
| proof | -0.50 -0.65 -0.36 -0.56 -0.47 -0.69 | -0.36 -0.50 -0.23 -0.42 -0.32 -0.53 | -0.01 +0.04 +0.07 +0.05 +0.01 -0.00 |
| proof, zin_margin 0 | -0.37 -0.50 -0.26 -0.45 -0.32 -0.52 | -0.21 -0.35 -0.11 -0.30 -0.16 -0.36 | +0.06 +0.09 +0.12 +0.10 +0.08 +0.07 |
| 4.4 to 4.6 GHz | -0.93 -1.06 -0.74 -0.92 -0.89 -1.09 | -0.81 -0.94 -0.63 -0.81 -0.76 -0.96 | -0.35 -0.29 -0.26 -0.25 -0.32 -0.31 |
| 4.4 to 4.6 GHz, zin_margin 0 | +0.08 -0.06 -0.06 -0.13 +0.08 +0.01 | +0.22 +0.08 +0.07 +0.00 +0.22 +0.15 | +0.55 +0.53 +0.40 +0.43 +0.54 +0.58 |
| 5.15 to 5.825 GHz | -0.40 -0.54 -0.29 -0.48 -0.36 -0.56 | -0.24 -0.38 -0.14 -0.33 -0.20 -0.40 | +0.05 +0.09 +0.11 +0.09 +0.07 +0.06 |

Attempt 1 moves the unit's own gate wiring (N1 times the strapped unit's, from `cirfet::wiring::unit_own`) out of Cgs, Cgd and Cgb and into the wiring at the line's head, and reads -1.09 to +0.08 ohm. Attempt 2 also raises Rg's part behind the unit's strap by (Cgg / (Cgg - own))^2, since the tables' Rg = Re(1/Y11) sees that part through the unit's own wiring, and reads -0.96 to +0.22 ohm. Attempt 3 adds Rb's 1.65 fF at the gate and takes each device's full capacitance matrix from an ngspice run of the unit at its bias at each corner, and reads -0.35 to +0.58 ohm. That is the best figure: within 0.12 ohm on the three 5 GHz cores, but 0.25 to 0.35 ohm low on the 4.4 to 4.6 GHz design and 0.40 to 0.58 ohm high at 20 and 10 units, where the interpolated pair wiring errs most. Its resonance lies 0.11 to 0.31% above the core's, against 0.02 to 0.24% today.

Attempt 3 is not merged. It needs four more columns in the tables (Cdg, Csg, Cds and Csb, from the gate and source drives that the characterisation deck already makes) and a run of Rb in the sizer, it reads up to 0.36 ohm further from the bench than today on the 4.4 to 4.6 GHz design as sized, and its error still swings by 0.9 ohm between designs through the pair's wiring, which a margin must then cover. To mend the model, the pair's wiring would have to come from a fixture tiled at the candidate's own counts, or from fixtures close enough that the interpolation errs by well under a femtofarad, together with the three elements above.

### What the margin buys

With today's model the error to cover is +0.56 ohm on the three designs as sized, a zin_margin of 0.70 ohm at 80%, and +0.92 ohm on the 20 and 10 unit design, 1.15 ohm. The sizer of this tree then chooses:

| zin_margin | proof | 4.4 to 4.6 GHz | 5.15 to 5.825 GHz |
|---|---|---|---|
| 1.25 (this tree) | 18, 18 at 7 S/A, 7.31 mA | 24, 24 at 7 S/A, 9.51 mA | 16, 16 at 7 S/A, 6.56 mA |
| 1.15 | 16, 16 at 7 S/A, 6.56 mA | 24, 24 at 7 S/A, 9.51 mA | 16, 16 at 7 S/A, 6.56 mA |
| 0.70 | 16, 16 at 7 S/A, 6.56 mA | 26, 14 at 8 S/A, 7.31 mA | 16, 16 at 7 S/A, 6.56 mA |

The current is the sizer's worst over the six corners. At 0.70 ohm the 4.4 to 4.6 GHz design moves to another candidate at half the cascode ratio, the kind whose error was +0.92 ohm, so that margin does not cover it. At 1.15 ohm, the error of the worst design measured, the proof design saves the 0.75 mA and the 4.4 to 4.6 GHz design nothing. The sizer keeps 1.25 ohm, so that the worst error measured, 0.92 ohm, lies at 74% of the margin and not on the 80% bound itself. Its 26 and 14 unit candidate was not tiled or extracted.

Made by ngspice runs of each extracted core in the bench described above and `cirfet::lna::network` on the sizer's candidates, on the tree of this change, and by `cirfet::sizer::search` with zin_margin set for the last table. The margins are unchanged.

## The extracted pair against the tables

The sizer works from the strapped unit's tables and adds the pair's wiring that the fixtures show. The check of how far the tiled device moves from that is M1P of the extracted lna_pair (`make layout-pex`, which runs `signoff extract signoff/lna.toml lna_pair`), measured by `tclsh cirfet/lna/pair_report.tcl` with the characterisation's Y-parameter definitions at the sized bias at mos_tt 27 C. The cascodes are held off for the measurement, because M2P's source would otherwise take part of M1P's drain current, and the drain net is joined into one node, because the extraction hangs its reference node off the bus through some 40 ohm at a place that no circuit drives. The gate and source networks are as extracted. Every other port is at AC ground, so each of the gate's couplings counts once in Cgg, and the expected Rg per unit is the table's plus N1 times the gate's spread.

| figure, per unit | unit table | table plus the pair's wiring | extracted lna_pair | pair against table plus wiring |
|---|---|---|---|---|
| gm (mS) | 1.143 | 1.143 | 1.036 | -9.3% |
| Cgg (fF) | 6.07 | 6.96 | 6.82 | -2.1% |
| Cgd (fF) | 2.19 | 2.26 | 2.25 | -0.5% |
| Rg (ohm) | 32.1 | 129.3 | 134.9 | +4.3% |

Bias: VGS 0.6605 V, VDS 0.4276 V, VSB 0. Made by `tclsh cirfet/pair_report.tcl` (now cirfet/lna/pair_report.tcl) at commit c5ccff3, on the pair of 30 and 16 units.

The capacitances and the gate's resistance land where the sizer now puts them: Cgg 2.1% under, Cgd 0.5% under and Rg 4.3% over the tables plus the pair's wiring. At commit f45bd73, with the gate's wiring from the leaf arrays and no bus resistance, Rg per unit was 111.1 ohm extracted against the tables' 32.1 ohm, +246%. gm is 9.3% low because the source's spread degenerates M1 at a fixed gate voltage and lowers its current. The node model carries the spread as AC degeneration, but the bias that it reads from the tables does not (section Prediction check).
