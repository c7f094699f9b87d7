# Characterisation

The sizer reads gm/ID tables of the unit finger pair lna_unit rather than the kit's model. We make one table for the extracted unit and one for the bare kit device of the same size at each corner and temperature, so that the difference the layout makes can be read at any bias.

## Tables

`make tables` runs `bin/cirfet characterise CORNER TEMP DEVICE` for the five MOS corners of cornerMOSlv.lib (mos_tt, mos_ss, mos_ff, mos_sf, mos_fs), at 0, 27 and 85 C, and for two devices. The extracted device is build/extracted/lna_unit.spice with its substrate node brought out as the body. The bare device is two instances of sg13_lv_nmos with w=2u l=0.13u ng=1, as the schematic of the unit has it. That makes 30 ngspice decks, run one per core, each in its own folder under build/runs/characterise with the kit's .spiceinit beside it. They write build/tables/CORNER_TEMP.tsv for the extracted unit and build/tables/bare/CORNER_TEMP.tsv for the bare device, each with a cascode table beside it (CORNER_TEMP.cascode.tsv).

Each deck sweeps VGS from 0.25 to 1.2 V in 25 mV steps, VDS from 0.2 to 0.9 V in 0.1 V steps and VSB at 0 and 0.5 V, with the source on ground and the bulk at -VSB. It holds four copies of the device at the same bias. Each copy is driven at one terminal by a 1 V AC source with the other three terminals on AC ground, so one AC run gives Y(j, k), the current into terminal j for a drive at terminal k. Port currents are taken into the device, which is minus the ngspice current of each series source.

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
| Rg | Re(1 / Y(g, g)) at 5.25 GHz |
| VDSsat | vdss of the first transistor of the device, from the operating point |
| fT | gm / (2 pi Cgg) |

Every figure is for one lna_unit (two fingers of W = 2 um) in SI units. The header lines of a table name the command that made it, the corner, the temperature, the device and the git revision of the leaf drawing. `::cirfet::tables::lookup` reads one figure against another, for example `lookup $table fT gm/ID 10 0.5 0` at VDS = 0.5 V and VSB = 0. Against gm/ID it uses the strong-inversion side of the peak, and it fails for a value outside the table's range.

## Extracted unit against the bare device

The comparison is made at VDS = 0.5 V and VSB = 0, mos_tt and 27 C, because the VDS of M1 runs from 0.42 to 0.53 V in the headroom budget (Cirfet architecture, section Budgets).

| gm/ID (S/A) | figure | bare | extracted | change |
|---|---|---|---|---|
| 8 | fT (GHz) | 30.67 | 35.43 | +15.5% |
| 8 | Cgg (fF) | 6.71 | 5.74 | -14.4% |
| 8 | Cgd (fF) | 2.50 | 2.16 | -13.5% |
| 8 | Cgd/Cgg | 0.372 | 0.376 | +1.1% |
| 8 | Rg (ohm) | 25.0 | 37.6 | +50.2% |
| 8 | ID (uA) | 161.9 | 159.9 | -1.2% |
| 10 | fT (GHz) | 21.44 | 24.66 | +15.0% |
| 10 | Cgg (fF) | 6.50 | 5.60 | -13.8% |
| 10 | Cgd (fF) | 2.47 | 2.14 | -13.2% |
| 10 | Cgd/Cgg | 0.379 | 0.382 | +0.7% |
| 10 | Rg (ohm) | 25.0 | 37.5 | +49.7% |
| 10 | ID (uA) | 88.0 | 87.3 | -0.9% |
| 12 | fT (GHz) | 14.94 | 17.08 | +14.4% |
| 12 | Cgg (fF) | 6.30 | 5.47 | -13.1% |
| 12 | Cgd (fF) | 2.44 | 2.13 | -13.1% |
| 12 | Cgd/Cgg | 0.388 | 0.389 | +0.1% |
| 12 | Rg (ohm) | 25.0 | 37.4 | +49.1% |
| 12 | ID (uA) | 49.6 | 49.2 | -0.7% |

Made by `bin/cirfet report` at commit 9a1c694.

## What the numbers show

The plan's premise is that tables of the bare device leave out Cgd, gate resistance and wiring, so that a match set from them lands below the band after extraction. The tables differ, but only Rg moves the way the premise expects. At a fixed gm/ID of 8 to 12 S/A the extracted unit has 14 to 16% more fT, 13 to 14% less Cgg, about 13% less Cgd and 49 to 50% more Rg than the bare device, and it carries 0.7 to 1.2% less current for the same gm/ID. Taken at face value, a match set from the bare tables would resonate with about 14% less capacitance than it was sized for and land above the band, not below it, and the input real part, about 2 pi fT Ls, would come out about 15% high. The extra 12.5 ohm of Rg per unit, divided among the units in parallel, adds to the input loss and noise.

The capacitances move the other way from what we expected. The note "Leaf cell lna_unit" found the cause at one bias. Magic writes every extracted finger with pre_layout=0, which shortens the overlap and charge lengths in the model card and takes more Cgg and Cgd away than the extracted wiring adds back. The extraction rules also hold no coupling from the gate poly to the source and drain contacts, so the extracted Cgg and Cgd are likely low and the fT gain likely high, by an amount that these runs can't show. Rg is the one figure that rises as expected, because the extracted unit adds the gate wiring and contacts in series with the kit's interface resistance. Note that the extraction of the lone unit reaches the gate through one of its two bars (one Via1 and two poly contacts), while the array and the core drive both bars, so the tabled Rg is about 4 ohm high for a unit in the core (the note "Leaf cell lna_unit" works it out). The comparison of sizing from the two kinds of table after extraction (the open item cirfet:study:layout_aware) is what will tell which of these numbers matters.

Cgd/Cgg, the share of the input capacitance that carries Miller current, barely changes. The extracted unit is 0.1 to 1.1% higher at 8 to 12 S/A, because Cgd and Cgg fall by nearly the same fraction.

## Corners and temperature

The difference holds at every corner and temperature. The table gives the extracted/bare ratio at gm/ID = 10 S/A, VDS = 0.5 V and VSB = 0.

| corner | fT, 0 C | fT, 27 C | fT, 85 C | Cgg, 27 C | Cgd, 27 C | Rg, 27 C |
|---|---|---|---|---|---|---|
| mos_tt | 1.153 | 1.150 | 1.143 | 0.862 | 0.868 | 1.497 |
| mos_ss | 1.151 | 1.148 | 1.141 | 0.864 | 0.871 | 1.494 |
| mos_ff | 1.158 | 1.154 | 1.148 | 0.858 | 0.864 | 1.500 |
| mos_sf | 1.152 | 1.149 | 1.142 | 0.863 | 0.869 | 1.495 |
| mos_fs | 1.155 | 1.152 | 1.145 | 0.860 | 0.866 | 1.498 |

Made by `bin/cirfet report corners` at commit 9a1c694.

The fT ratio spans 1.141 to 1.158 over the fifteen points, and the Cgg, Cgd and Rg ratios at 27 C vary by less than 0.01 between corners. The difference therefore belongs to the layout and to the pre_layout switch, not to a process corner, and it is slightly larger in fast and cold silicon.

## Charts

`make charts` runs `bin/cirfet charts` after the tables. For each corner at 27 C it writes into build/charts/ the data (CORNER_27.tsv), a gnuplot script (CORNER_27.gp) and two charts against gm/ID from 5 to 20 S/A at VDS = 0.5 V and VSB = 0, with the bare and extracted curves on each. CORNER_27_fT.png shows fT and CORNER_27_cgd_cgg.png shows Cgd/Cgg. The step needs gnuplot (Debian package gnuplot-nox) and fails if gnuplot is missing, exits non-zero or leaves a chart unwritten. The charts are build output and are not committed.

In the data that `bin/cirfet charts` wrote at commit 9a1c694, the fT ratio at mos_tt falls from 1.165 at 5 S/A to 1.116 at 20 S/A. The two Cgd/Cgg curves cross between 12.5 and 13.25 S/A at every corner, and at 20 S/A the extracted unit is 2.5% lower.
