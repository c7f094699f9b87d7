# Characterisation

The sizer reads gm/ID tables of the unit finger pair lna_unit rather than the kit's model. We make one table for the extracted unit and one for the bare kit device of the same size at each corner and temperature, so that the difference the layout makes can be read at any bias.

## Tables

`make tables` runs `bin/cirfet characterise CORNER TEMP DEVICE` for the five MOS corners of cornerMOSlv.lib (mos_tt, mos_ss, mos_ff, mos_sf, mos_fs), at 0, 27 and 85 C, and for two devices. The extracted device is build/extracted/lna_unit_strap.spice with its substrate node brought out as the body. lna_unit_strap is a fixture that holds one lna_unit and drives both of its gate bars from one port, through a Via2 and a Metal3 strap each, as the array's buses drive them. The lone unit can't be extracted that way, because Magic's resistance extraction takes one drive point per net and the two bars are one net through the poly, so a second label on the unit reaches only a dead end. The strap's own wiring is in the tables, and the gate wiring that the sizer adds for the core is counted from the same strap (see the design note "Sizing", section Gate wiring). The bare device is two instances of sg13_lv_nmos with w=2u l=0.13u ng=1, as the schematic of the unit has it. That makes 30 ngspice decks, run one per core, each in its own folder under build/runs/characterise with the kit's .spiceinit beside it. They write build/tables/CORNER_TEMP.tsv for the extracted unit and build/tables/bare/CORNER_TEMP.tsv for the bare device, each with a cascode table beside it (CORNER_TEMP.cascode.tsv).

Each deck sweeps VGS from 0.25 to 1.2 V in 25 mV steps, VDS at 0.05 V and from 0.1 to 0.9 V in 0.1 V steps and VSB at 0, 0.25, 0.5 and 0.75 V, with the source on ground and the bulk at -VSB. It holds four copies of the device at the same bias. Each copy is driven at one terminal by a 1 V AC source with the other three terminals on AC ground, so one AC run gives Y(j, k), the current into terminal j for a drive at terminal k. Port currents are taken into the device, which is minus the ngspice current of each series source.

| column | definition |
|---|---|
| ID | drain current at the operating point |
| gm | Re Y(d, g) at 100 MHz |
| gds | Re Y(d, d) at 100 MHz |
| gmb | Re Y(d, b) at 100 MHz |
| Cgg | Im Y(g, g) / w at 100 MHz |
| Cgd | -Im Y(g, d) / w at 100 MHz, the gate current for a drain drive |
| Cgs | -Im Y(g, s) / w at 100 MHz |
| Cdb | -Im Y(b, d) / w at 100 MHz |
| Csd | -Im Y(s, d) / w at 100 MHz, the source current for a drain drive |
| Rg | Re(1 / Y(g, g)) at 5.25 GHz |
| VDSsat | vdss of the first transistor of the device, from the operating point |
| fT | gm / (2 pi Cgg) |

Every figure is for one lna_unit (two fingers of W = 2 um) in SI units. The header lines of a table name the command that made it, the corner, the temperature, the device and the git revision of the leaf drawing. `::cirfet::tables::lookup` reads one figure against another, for example `lookup $table fT gm/ID 10 0.5 0` at VDS = 0.5 V and VSB = 0. Against gm/ID it uses the strong-inversion side of the peak, and it fails for a value outside the table's range.

## Extracted unit against the bare device

The comparison is made at VDS = 0.5 V and VSB = 0, mos_tt and 27 C, because the VDS of M1 runs from 0.42 to 0.53 V in the headroom budget (Cirfet architecture, section Budgets).

| gm/ID (S/A) | figure | bare | extracted | change |
|---|---|---|---|---|
| 8 | fT (GHz) | 30.67 | 33.46 | +9.1% |
| 8 | Cgg (fF) | 6.71 | 6.08 | -9.4% |
| 8 | Cgd (fF) | 2.50 | 2.18 | -12.7% |
| 8 | Cgd/Cgg | 0.372 | 0.359 | -3.7% |
| 8 | Rg (ohm) | 25.0 | 32.1 | +28.2% |
| 8 | ID (uA) | 161.9 | 159.9 | -1.2% |
| 10 | fT (GHz) | 21.44 | 23.25 | +8.5% |
| 10 | Cgg (fF) | 6.50 | 5.94 | -8.6% |
| 10 | Cgd (fF) | 2.47 | 2.16 | -12.4% |
| 10 | Cgd/Cgg | 0.379 | 0.363 | -4.2% |
| 10 | Rg (ohm) | 25.0 | 31.9 | +27.5% |
| 10 | ID (uA) | 88.0 | 87.3 | -0.9% |
| 12 | fT (GHz) | 14.94 | 16.09 | +7.7% |
| 12 | Cgg (fF) | 6.30 | 5.81 | -7.8% |
| 12 | Cgd (fF) | 2.44 | 2.15 | -12.3% |
| 12 | Cgd/Cgg | 0.388 | 0.369 | -4.9% |
| 12 | Rg (ohm) | 25.0 | 31.8 | +26.8% |
| 12 | ID (uA) | 49.6 | 49.2 | -0.7% |

Made by `bin/cirfet report` at commit 91e4de8.

## What the numbers show

The plan's premise is that tables of the bare device leave out Cgd, gate resistance and wiring, so that a match set from them lands below the band after extraction. The tables differ, but in the unit itself only Rg moves the way the premise expects. At a fixed gm/ID of 8 to 12 S/A the extracted unit has 8 to 9% more fT, 8 to 9% less Cgg, about 12% less Cgd and 27 to 28% more Rg than the bare device, and it carries 0.7 to 1.2% less current for the same gm/ID. Taken at face value, a match set from the bare tables would resonate with about 8% less capacitance than it was sized for and land above the band, not below it, and the input real part, about 2 pi fT Ls, would come out about 8% high. The extra 7 ohm of Rg per unit, divided among the units in parallel, adds to the input loss and noise. The capacitance that the premise is about sits outside the unit, in the buses and straps that the array adds at each gate net. The leaf arrays add about 1 fF of gate-to-gate coupling per unit, which counts twice in differential drive, against a unit Cgg near 6 fF (the design note "Sizing", section Gate wiring).

The capacitances of the unit move the other way from what we expected. The note "Leaf cell lna_unit" found the cause at one bias. Magic writes every extracted finger with pre_layout=0, which shortens the overlap and charge lengths in the model card and takes more Cgg and Cgd away than the extracted wiring adds back. The extraction rules also hold no coupling from the gate poly to the source and drain contacts, so the extracted Cgg and Cgd are likely low and the fT gain likely high, by an amount that these runs can't show. Rg is the one figure that rises as expected, because the extracted unit adds the gate wiring and contacts in series with the kit's interface resistance. The tables before commit 91e4de8 came from the lone unit, which reached the gate through one bar, and held 37.6 ohm. With both bars driven the unit holds 32.1 ohm, and its gate wiring is 13.3 ohm rather than 16.6 ohm, because each bar's path now also holds the Via2 that the array needs. The comparison of sizing from the two kinds of table after extraction (the open item cirfet:study:layout_aware) is what will tell which of these numbers matters.

Cgd/Cgg, the share of the input capacitance that carries Miller current, is 3.7 to 4.9% lower in the extracted unit at 8 to 12 S/A, because the strap's capacitance goes mostly to the substrate and adds to Cgg alone.

## Corners and temperature

The difference holds at every corner and temperature. The table gives the extracted/bare ratio at gm/ID = 10 S/A, VDS = 0.5 V and VSB = 0.

| corner | fT, 0 C | fT, 27 C | fT, 85 C | Cgg, 27 C | Cgd, 27 C | Rg, 27 C |
|---|---|---|---|---|---|---|
| mos_tt | 1.088 | 1.085 | 1.076 | 0.914 | 0.876 | 1.275 |
| mos_ss | 1.085 | 1.082 | 1.074 | 0.917 | 0.879 | 1.272 |
| mos_ff | 1.094 | 1.090 | 1.082 | 0.909 | 0.872 | 1.280 |
| mos_sf | 1.087 | 1.083 | 1.075 | 0.916 | 0.877 | 1.274 |
| mos_fs | 1.091 | 1.087 | 1.079 | 0.912 | 0.874 | 1.277 |

Made by `bin/cirfet report corners` at commit 91e4de8.

The fT ratio spans 1.074 to 1.094 over the fifteen points, and the Cgg, Cgd and Rg ratios at 27 C vary by less than 0.01 between corners. The difference therefore belongs to the layout and to the pre_layout switch, not to a process corner, and it is slightly larger in fast and cold silicon.

## Charts

`make charts` runs `bin/cirfet charts` after the tables. For each corner at 27 C it writes into build/charts/ the data (CORNER_27.tsv), a gnuplot script (CORNER_27.gp) and two charts against gm/ID from 5 to 20 S/A at VDS = 0.5 V and VSB = 0, with the bare and extracted curves on each. CORNER_27_fT.png shows fT and CORNER_27_cgd_cgg.png shows Cgd/Cgg. The step needs gnuplot (Debian package gnuplot-nox) and fails if gnuplot is missing, exits non-zero or leaves a chart unwritten. The charts are build output and are not committed.

In the data that `bin/cirfet charts` wrote at commit 91e4de8, the fT ratio at mos_tt falls from 1.103 at 5 S/A to 1.045 at 20 S/A. The extracted unit's Cgd/Cgg lies below the bare device's at every corner, by 3% at 5 S/A and 8% at 20 S/A, because the strap adds to Cgg and hardly to Cgd.

## pMOS tables for the mixer's bleed sources

The mixer's bleed current sources are sg13_lv_pmos from VDD, so `make tables` also runs `bin/cirfet characterise CORNER TEMP pmos` for the same five corners at 0, 27 and 85 C, 15 more decks, and writes build/tables/pmos/CORNER_TEMP.tsv. `make` and `make check` build only the seven that the mixer reads, at its design's corners and at tt 27 C, to save CI time, and `make tables` builds them all. `::cirfet::tables::pmos_path` gives the path and `::cirfet::tables::load_pmos` reads a table that must be of the pMOS. The device is pmos_unit, two instances of sg13_lv_pmos with w=2u l=0.13u ng=1 and the bulk as a terminal of its own, the nMOS unit's size. There is no cascode table.

The deck is the nMOS deck with the source on ground, the gate at -VGS, the drain at -VDS and the bulk at +VSB. Every column holds a magnitude in the pMOS's own sense: VGS is VSG, VDS is VSD, VSB is VBS, and ID is the current out of the drain. A pMOS's Y-parameters have the signs of an nMOS's, so gm, gmb, gds, the capacitances and Rg are read as in the nMOS table and come out positive. VDSsat is the magnitude of the kit model's vdss. The header line `sense` says this in each table. `load` checks a table whose device is pmos: a bias below zero, or an ID, gm or Cgg at or below zero, means a table in the nMOS's sense and fails.

The grid has VGS from 0.25 to 1.3 V in 25 mV steps (43 values), VDS at 0.05 V and from 0.1 to 1.2 V in 0.1 V steps (13 values), and VSB at 0, 0.25, 0.5 and 0.75 V, 2236 rows. VDS goes to 1.2 V because the bleed source sits at 0.9 V or more. VGS goes past the nMOS's 1.2 V, because the kit pMOS is weak. Its threshold (the model's vth) is 0.416 V at mos_tt, 27 C, |VDS| 0.6 V and VBS 0. The |VGS| that carries 50 and 500 uA, read from the tables with `lookup VGS ID`:

| bias | 50 uA | 500 uA |
|---|---|---|
| \|VDS\| 0.9 V, VBS 0 | 0.476 V (ff, 85 C) to 0.661 V (ss, 0 C) | 0.917 V (ff, 85 C) to 1.119 V (ss, 85 C); 1.020 V at tt, 27 C |
| \|VDS\| 0.6 V, VBS 0.75 V | 0.597 V (ff, 85 C) to 0.770 V (ss, 0 C) | 1.074 V (ff, 0 C) to 1.275 V (ss, 85 C) |
| \|VDS\| 0.3 V, VBS 0 | 0.513 V (ff, 85 C) to 0.701 V (ss, 0 C) | not reached at ss (430 to 470 uA at 1.3 V) nor at fs, 27 and 85 C |

So the grid holds 50 to 500 uA at every corner and temperature for |VDS| of 0.6 V or more at any VBS of the grid, and for the bleed source (VBS 0, |VDS| 0.9 V or more) with 0.18 V to spare. At |VDS| of 0.3 V and below it runs out before 500 uA. With VDD at 1.2 V and the gate no lower than ground, |VGS| above 1.2 V can't be reached anyway.

The kit gives the pMOS an interface resistance rint of 1e-12 ohm m2 against the nMOS's 1.3025e-11, so Rg is 1.24 ohm per unit against the nMOS's 25 ohm. There is no gate wiring in it.

### Check against the kit device

Test characterise-8.5 builds the table at mos_tt, 27 C, and compares its row at |VGS| 0.8 V, |VDS| 0.6 V and VBS 0 with a second simulation: one operating point of two sg13_lv_pmos w=2u l=0.13u ng=1, source and bulk on a 1.2 V VDD, gate at 0.4 V and drain at 0.6 V, with ID the current from the drain into the drain source and gm the sum of the model's own gm of the two instances. Test characterise-8.7 does the same with the table that `make tables` built. The limit is 2% in ID and gm.

| figure | table | second simulation | difference |
|---|---|---|---|
| ID (uA) | 197.79 | 197.79 | 0.000% |
| gm (mS) | 0.9605 | 0.9605 | 0.000% |

The same deck with the corner, temperature and bias changed (a one-off run, not in the repository) agreed to the table's six digits at ss 85 C (144.54 uA, 0.7476 mS), ff 0 C (278.78 uA, 1.2397 mS), sf 27 C, fs 27 C, and at tt 27 C at |VGS| 1.0 V, |VDS| 0.9 V (470.55 uA, 1.4261 mS) and at |VGS| 0.65 V, |VDS| 1.2 V (101.82 uA, 0.7147 mS). At the tt 27 C point, gmb (0.1566 mS), gds (84.1 uS) and VDSsat (0.3375 V) also match the model's operating-point figures of the two instances. The check catches a table in the wrong sense: with ID and gm negated it misses by 200%, and the bare nMOS table at the same bias (379.0 uA, 2.088 mS) misses by 92% and 117% (test characterise-8.6). Both simulations use the same kit model, so the check is of the deck's signs and polarity, not of the model.

Made by `tclsh cirfet/characterise.test` (now cirfet/unit/characterise.test) and `make tables` on the working tree after commit 8f999af. The nMOS decks and tables did not change: the deck text of `::cirfet::characterise::deck` at three corners and both probes and `bare_subckt` are byte-identical before and after, and all 30 nMOS tables and 30 cascode tables that `make tables` wrote afterwards are byte-identical to those made before the change.
