# Leaf cell lna_unit

lna_unit is the unit finger pair of the LNA core. It holds two fingers of sg13_lv_nmos with W = 2 um and L = 0.13 um each, placed S G D G S around one shared drain. Each finger runs into a poly bar at both ends, and each bar is contacted by two Cont cuts and brought up to Metal2 through one Via1. The cell has no substrate tie of its own, because the guard ring is a separate leaf.

This note compares the extracted unit with the bare kit device of the same size at one bias, to see what the layout adds to Cgg, Cgd and Rg. The unit is extracted inside lna_unit_strap, a fixture that drives both gate bars from one port through a Via2 and a Metal3 strap each, as the array's buses drive them. Magic's resistance extraction takes one drive point per net, and the two bars of the lone unit are one net through the poly, so the lone unit's extraction reaches the gate through one bar only.

## Measurement

The extracted netlist (build/extracted/lna_unit_strap.spice, made by `make leaf-pex`, which runs `signoff extract -D leaf=lna_unit_strap -D leaf_joined=S signoff/lna.toml lna_unit_strap`) has the ports D G S and leaves the substrate as its internal node vss. `cirfet::ngspice::expose_substrate` writes a copy in which that node is a fourth port B. `cirfet::yparam::measure` then places two copies of the device in one deck at the same DC bias. The first is driven at the gate with the drain on AC ground, and the second at the drain with the gate on AC ground, so one AC run gives Y11, Y21 and Y12. Port currents are taken into the device, which is minus the ngspice current of each source.

| figure | definition |
|---|---|
| ID | drain current at the operating point |
| gm | Re(Y21) at 100 MHz |
| Cgg | Im(Y11) / w at 100 MHz, drain on AC ground |
| Cgd | -Im(Y12) / w at 100 MHz, gate on AC ground |
| Cgd from Y21 | -Im(Y21) / w at 100 MHz, drain on AC ground |
| Rg | Re(1 / Y11) at 5.25 GHz, drain on AC ground |

Note that Cgg carries no minus sign when Y11 is the current into the gate. The form -Im(Y11) / w holds only for the raw source current i(vg).

The bare device is sg13_lv_nmos as the schematic of the unit (cells/lna_unit.spice) has it, two instances of w=2u l=0.13u ng=1. We also show one instance of w=4u ng=2, because the kit divides the outer fringe capacitance by ng, so that form carries 0.8 fF less Cgg and 0.4 fF less Cgd at the same size. Magic writes every extracted finger with pre_layout=0, which shortens the overlap length in the kit's model card by 9 nm and the charge length by 20 nm. The third column is the bare pair with that switch alone, so that the effect of the switch and the effect of the wiring can be told apart.

## Results

The bias is VGS = 0.7 V, VDS = 0.6 V and VSB = 0 at mos_tt and 27 C.

| figure | two instances w=2u ng=1 | one instance w=4u ng=2 | two instances, pre_layout=0 | extracted lna_unit | extracted against two instances |
|---|---|---|---|---|---|
| ID (uA) | 200.2 | 200.2 | 200.2 | 199.3 | -0.5% |
| gm (mS) | 1.475 | 1.475 | 1.475 | 1.463 | -0.8% |
| Cgg (fF) | 6.72 | 5.92 | 5.08 | 6.09 | -9.4% |
| Cgd from Y12 (fF) | 2.48 | 2.08 | 1.96 | 2.17 | -12.5% |
| Cgd from Y21 (fF) | 3.33 | 2.90 | 2.54 | 2.91 | -12.7% |
| Rg (ohm) | 25.0 | 25.0 | 25.0 | 32.1 | +28.2% |

Made by `tclsh cirfet/leaf_report.tcl` at commit 91e4de8 (now cirfet/unit/leaf_report.tcl).

The table is the output of that script. The script reads whatever netlist is in build/extracted when it runs, so the table belongs with the drawings in cells/lna_unit.tcl and cells/lna_unit_strap.tcl at the same commit. At commit afa6888 the lone unit, driven through one bar, gave Cgg 5.75 fF, Cgd 2.15 fF and Rg 37.6 ohm with the other figures as above.

Cgd from Y21 is 30 to 40% above Cgd from Y12 in every column. Y21 is the drain current for a gate drive and includes the transcapacitance of the channel. The Miller current into the gate of M1 is the gate current for a drain swing, which is Y12, so Cgd must come from Y12.

## Hand checks

### Cgd

In saturation the intrinsic Cgd is small, so Cgd is the drain-side overlap and outer fringe of each finger plus the wiring capacitance from D to G. The overlap is eps_ox Lov W / toxov with toxov = 2.2404 nm and Lov = 29.4 nm from the kit's model card (20.4 nm with pre_layout=0), which gives 0.907 fF per finger (0.630 fF). The outer fringe is cfrw W with cfrw = 2e-16 F per um divided by ng, 0.400 fF per finger at ng=1. The extracted netlist holds 0.205 fF from D to G.

| device | hand | simulated |
|---|---|---|
| two instances | 2 (0.907 + 0.400) = 2.61 fF | 2.48 fF |
| one instance, ng=2 | 2 (0.907 + 0.200) = 2.21 fF | 2.08 fF |
| extracted | 2 (0.630 + 0.400) + 0.205 = 2.27 fF | 2.17 fF |

The hand figures are 4.6 to 6.3% high in every row. They take the overlap at its full oxide capacitance, while at VGD = 0.1 V the bias-dependent overlap of the model gives a little less. There is no factor of 2 and no missing term.

### Rg

The plain kit model (rfmode=0) has no gate sheet resistance, because rshg is set only in the rf model, but it does have the interface resistance rint = 1.3025e-11 ohm m2 between silicide and poly. That gives rint / (W L) = 50.1 ohm per finger and 25.05 ohm for the pair, and the bare device simulates 25.05 ohm.

The extracted netlist adds 13.30 ohm in series with the gate and 5.18 ohm in each source strip and in the drain strip. Each bar's path holds one Via2 (9 ohm), one Via1 (9 ohm) and two Cont cuts on poly in parallel (15 ohm each) under Magic's extraction rules for the kit, plus about 1 ohm of metal, so 26.6 ohm, and the two bars in parallel give 13.3 ohm. The lone unit, reached through one bar without the Via2, had 16.56 ohm. The 1.01 fF of wiring capacitance on the gate (0.73 fF to the substrate, 0.21 fF to the drain, 0.07 fF to the sources) sits in front of rint and shunts part of it.

| part | hand |
|---|---|
| gate wiring, two bars in parallel | 13.3 ohm |
| rint of the pair, shunted by the wiring capacitance, 25.05 (5.08 / 6.09)^2 | 17.4 ohm |
| source and drain wiring, each weighted by the square of its share of the gate current (about 0.54 and 0.37) | 1.5 ohm |
| total | 32.2 ohm |

The simulation gives 32.1 ohm, so the arithmetic of the extracted Rg holds. Test wiring-4.2 holds the tabled Rg at this bias to the same sum within 10% on every build. The work order's estimate of about 29 ohm took the gate wiring as half of the lone unit's 16.56 ohm and left out the Via2 of each path, which the array needs to reach the pads from its Metal3 buses.

Magic's rules give the gate poly no sheet resistance, and that is a known shortfall of the extraction. With Rsh = 7 ohm per square (the kit's salicided poly resistor rsil), a finger contacted at both ends adds Rsh W / (12 L) = 9.0 ohm, or 4.5 ohm for the pair, so the true Rg of a unit in the array is near 36.7 ohm rather than 32.1 ohm. We name this shortfall and do not add it to the tables. The short poly neck between the active edge and each bar is left out of both figures.

## What the numbers show

We expected the extracted unit to carry more Cgd, Cgg and Rg than the bare device. At this bias only Rg bears that out. Rg rises by 7.1 ohm (28%), while Cgg is 9% and Cgd 13% below the two bare instances. gm is 0.8% and ID 0.5% lower because of the source and drain wiring resistance, and pre_layout=0 leaves both unchanged.

The capacitances fall because pre_layout=0 takes 1.64 fF from Cgg and 0.52 fF from Cgd, while the extraction puts back only 1.01 fF and 0.21 fF. Magic's rules count the fringe of the metal strips onto the gate poly but hold no coupling between the gate poly and the Cont cuts of the source and drain, which is presumably part of what the kit takes out at pre_layout=0. The extracted Cgg and Cgd are therefore likely low, by an amount that these runs can't show. Against the ng=2 form, which carries the smaller fringe, the extracted unit is 3% higher in Cgg and 4% higher in Cgd.
