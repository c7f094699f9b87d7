# Layout of the LNA core

The core is tiled in Magic from the hand-drawn leaf cells (the note "Leaf cell lna_unit") by cells/tile.tcl, which reads the sized values from build/wlan5g_lna/sizing.tcl. `make layout` runs it and writes lna_pair and lna_core as .mag, GDS and the core's LEF under build/wlan5g_lna/mag, gds and lef (for another design input, `make DESIGN=designs/NAME.tcl layout` writes under build/NAME/), beside the leaf cells of build/mag.

## lna_pair

lna_pair holds both sides of the input pair, their cascodes and the replica mirror in two rows of units inside one ptap ring of lna_tie segments.

| row | cells, left to right |
|---|---|
| 1 (bottom) | dummy, Mb (1 unit), M1P and M1N interleaved A B B A by pairs (24 units per side), dummy |
| 2 (top) | dummy, Mbc (1 unit), M2P and M2N interleaved A B B A by pairs (12 units per side), dummy |

Mb stands under Mbc at the left end, so the mirror's devices see the same neighbours in both rows. Both sides of each row share one centroid, which `cirfet::tiler::check_order` holds before anything is placed. The dummies have gate, source and drain on VSS, and each ties to the ring on Metal1.

| port | layer | net |
|---|---|---|
| GP, GN | Metal3 | gates of M1P, M1N, labelled where lna_core feeds them (the left end of the far A bus, the right end of the far B bus) |
| SP, SN | Metal5 | sources of M1P, M1N |
| DP, DN | Metal5 | drains of M2P, M2N |
| IBIAS | Metal5 | Mb's gate and Mbc's drain |
| VDD | Metal3 | gates of M2P, M2N and Mbc |
| VSS | Metal1 | ring, substrate, Mb's sources, dummies |

### Routing and current

The input gates keep the bus scheme of the leaf array: each A unit is reached on its top pad from a Metal3 bus along the pad row and on its bottom pad from a far bus below the row, through a Metal2 strap, and each B unit the other way round, so both gate bars of every unit are driven. The far buses lie 0.615 um from the other side's pad bus and are 0.81 um wide, and the leaf arrays that the sizer reads draw them at the same spacing (`cirfet::tiler::ga_far` and `gb_far`). The A buses are joined at both ends: on Metal2 at the right, beyond the last dummy, and on Metal4 at the left, across the row between Mb and the first unit, where no strap runs, because the core feeds GP at the left and the top pads were otherwise reached through the whole far bus and back. The B buses are joined at the right, where the core feeds GN. The cascode gates are all on VDD and take both pads of every unit to two Metal3 buses.

Every source and drain strip reaches its net on its own: a Via2 onto a Metal3 pad, a Via3, and a Metal4 strap to a Via4 on a Metal5 bus. Row 1's sources go down to SP and SN below the ring, its drains up to XP and XN between the rows, where row 2's sources come down to meet them, and row 2's drains go up to DP and DN above the ring. Mb's sources share a Metal3 bus tied to the first dummy on Metal1.

The widths follow the SG13G2 Process Specification, section 2.15 (Maximum Current Densities, 11 years at 105 C): Metal2 to Metal5 carry 0.6 mA up to 0.3 um of width and 2 mA per um above it, each Via2 to Via4 carries 0.4 mA, and each contact 0.3 mA. A strap carries one strip's current, at most 0.1 mA, against 0.6 mA for a 0.21 um strap and 0.4 mA for its single vias. `cirfet::pair::plan` sets the Metal5 buses from the worst M1 current of a side, which the sizer writes into sizing.tcl as current (4.25 mA for the design below, at ff 85 C).

| bus | width | why |
|---|---|---|
| DP, DN | the side's current at 2 mA/um with a fifth to spare, 1 um at least (2.6 um) | the whole side's current |
| SP, SN | as DP, 2 um at least (2.6 um) | the whole side's current, and their resistance degenerates M1 |
| XP, XN | 0.5 um where both rows hold as many units, else as DP (2.6 um) | with a cascode above every input unit a node bus carries one unit's current sideways at most |
| XB | 0.5 um | the mirror's 0.14 mA |

The two sides' buses of one kind are 2 um apart (SP from SN, DP from DN) and 1 um (XP from XN), where the first layout had them 0.4 um apart. Row 2 stands at the first height above XN that keeps the ring's sides whole 0.8 um steps, and C1 stands at least 1 um above DN.

### The differential load of each net

In differential drive each net of one side moves against the same net of the other, so its load is its capacitance to ground plus twice its coupling to that net. A grounded shield between the two sides' buses would not lower it: the midplane between them is already at AC ground, and a shield turns the coupling into an equal capacitance to ground (design review, finding R20). The layout lowers it by spacing the two sides' buses apart, by buses no wider than their current needs (the first drain buses were 3 um wide, for resistance), and by moving the far gate buses away from the other side's pad buses.

The table gives each net of the extracted lna_core, split as `bin/cirfet wiring core` splits it: to the rails and the bias nets, to the other side's same net, to its own side's other nets (most of which is the units' own wiring between their strips, which the tables hold), and to the other side's other nets, in fF. The first layout is that of commit 8982a85, with its sizing (16 input and 16 cascode units a side). The present layout is shown with that same sizing, tiled by this layout's code, and with the sizing that `make size` now gives for it (18 and 10 units, section The sizing that follows).

| net | differential, 8982a85 | differential, this layout, 8982a85's sizing | differential, this layout and sizing | to the other side's same net, 8982a85 | same, this layout, 8982a85's sizing | same, this layout and sizing |
|---|---|---|---|---|---|---|
| GP | 50.63 | 36.66 | 40.19 | 17.35 | 9.84 | 10.99 |
| GN | 49.97 | 35.65 | 39.11 | 17.35 | 9.84 | 10.99 |
| XP | 54.72 | 43.10 | 42.53 | 23.86 | 18.25 | 18.12 |
| XN | 53.33 | 41.78 | 41.90 | 23.86 | 18.25 | 18.12 |
| SP | 56.06 | 45.73 | 51.51 | 25.94 | 20.87 | 23.49 |
| SN | 57.64 | 47.51 | 53.61 | 25.94 | 20.87 | 23.49 |
| DP | 36.66 | 22.17 | 15.46 | 13.91 | 6.89 | 4.77 |
| DN | 37.21 | 22.91 | 15.40 | 13.91 | 6.89 | 4.77 |

The couplings to the own side's other nets are mostly the units' own wiring between their strips, which the tables hold, and they follow the unit counts rather than the buses (P side, in fF; the N side is within 1 fF of it):

| coupling | 8982a85 | this layout, 8982a85's sizing | this layout and sizing |
|---|---|---|---|
| DP to XP | 15.8 | 15.85 | 9.87 |
| XP to SP | 16.7 | 16.49 | 18.40 |
| XP to GP | 4.0 | 4.06 | 4.59 |
| SP to GP | 3.1 | 4.18 | 4.63 |

SP to GP grows by about 1 fF, where the far A bus, now wider and lower, meets more of the source straps that cross it. Rg per side, from `tclsh cirfet/lna/pair_report.tcl` (M1P of the extracted lna_pair at the sized bias, tt 27 C):

| layout and sizing | Rg per unit (ohm) | units per side | Rg per side (ohm) | the tables' own (ohm) |
|---|---|---|---|---|
| 8982a85 | 126.4 | 16 | 7.90 | 2.01 |
| this layout, 8982a85's sizing | 106.0 | 16 | 6.63 | 2.01 |
| this layout and sizing | 111.1 | 18 | 6.17 | 1.78 |

The gate's resistance per side falls by 1.3 to 1.7 ohm, and most of what is left over the tables' figure is the 0.21 um Metal3 pad buses along the row, about 22 ohm end to end each. Their width is the unit's pad's, and a wider bus would need the far bus and the other side's pad bus moved further off.

Two couplings could not be cut to the level of the drain's. SP to SN and XP to XN sit mostly inside the rows: at each of the 16 boundaries where an A unit meets a B unit, the two sides' source strips face each other 0.37 um apart on Metal1 and Metal2, and their Metal3 pads and Metal4 straps run side by side to the buses. By Magic's sidewall rules for the kit that is 0.18 fF on Metal1, 0.19 fF on Metal2, 0.08 fF on the pads and 0.50 fF on the 3.8 um of parallel straps of row 1, about 0.95 fF a boundary and 15 fF of SP to SN, against 20.9 fF extracted with 8982a85's sizing. It follows from the A B B A order, which the plan keeps for matching, and it scales with the units of the row, which is why XP to XN fell to 18.1 fF with 10 cascode units where 16 gave 18.3 fF on wider buses. The sizer reads these couplings from the pair in the repair that follows.

The drain tank and S21 at 5.25 GHz of the extracted lna_core, by the sparam bench:

| corner | drain tank (GHz), 8982a85 | this layout, 8982a85's sizing | this layout and sizing | S21 (dB), 8982a85 | this layout, 8982a85's sizing | this layout and sizing |
|---|---|---|---|---|---|---|
| tt_0c | 4.739 | 4.877 | 4.880 | 13.94 | 14.81 | 15.09 |
| tt_85c | 4.728 | 4.865 | 4.872 | 13.03 | 13.89 | 14.19 |
| ss_0c | 4.645 | 4.777 | 4.763 | 13.47 | 14.31 | 14.48 |
| ss_85c | 4.636 | 4.768 | 4.758 | 12.52 | 13.35 | 13.53 |
| ff_0c | 4.848 | 4.992 | 5.012 | 14.62 | 15.47 | 15.72 |
| ff_85c | 4.834 | 4.978 | 5.001 | 13.74 | 14.59 | 14.86 |

The drain tank is the frequency of the S21 peak. The figures of 8982a85 are those of `signoff run signoff/lna.toml` at commit b7ea39a, whose layout and sizing are 8982a85's. Those of this layout with 8982a85's sizing come from our own runs of the sparam bench (cirfet::bench) on a core tiled by this layout's code from 8982a85's sizing.tcl, and those of this layout and sizing from `signoff run signoff/lna.toml` at commit f45bd73, as are the wiring tables above (`bin/cirfet wiring core` and `tclsh cirfet/pair_report.tcl`, now cirfet/lna/pair_report.tcl, on the cores of 8982a85, of this layout with 8982a85's sizing, and of f45bd73). The drain tank rises by 0.13 to 0.15 GHz and S21 by 0.8 to 0.9 dB with the layout alone, and S21 by 0.8 to 1.2 dB in all with the new sizing. The tank still lies 0.25 to 0.5 GHz below the band, because the sizer sets Ld and C1 without the drain's wiring, and S21 misses 14 dB at ss 85 C (13.53 dB). That is the repair that followed at commit c5ccff3: the sizer reads every net of the pair, and the re-sized core of 30 and 16 units gives 14.50 to 16.20 dB (the design note "Benches").

### The sizing that follows

The tables above are the record of this layout against 8982a85's, taken at commit f45bd73 with 18 input and 10 cascode units a side. The sizer now reads every net of the pair from pair fixtures that the same code tiles, and C1's surroundings from an output fixture (the design note "Sizing", sections Wiring of the pair and Output fixture). At commit c5ccff3 `make size` chose 30 input and 16 cascode units with three bond wires, and with Re(Zin) held on the node model it now chooses 24 input and 12 cascode units a side at 7 S/A with one bond wire (Lg 3.69 nH, Ld 3.79 nH, C1 181.6 fF). The tiler sizes the buses for 4.25 mA a side, so DP, DN, SP, SN, XP and XN are 2.6 um wide.

### Pair fixtures

`cells/build.tcl` tiles the pair fixtures lna_pair_N1_N2 with `cirfet::pair::draw` itself, at 8, 16 and 32 input units a side and cascodes of 1, 1/2 and 1/4 of that, each with the buses that `cirfet::pair::plan` gives for 0.14 mA a unit. `bin/cirfet fixtures` writes their LVS schematics under build/fixtures, and `make leaf-pex` extracts each with its own schematic (the [vars] leaf and leaf_schematic of signoff/lna.toml). The output fixture lna_output is drawn by `cirfet::core::outputs`, the same code that draws C1 in the core. Because the fixtures come from the tiler, a patch to the tiler reaches them too, so the two layout faults build with `make retile`, which tiles lna_pair and lna_core again from the built leaf cells, fixtures and sizing and remakes nothing else (design review, finding R19).

### Sign-off

lna_pair is listed in signoff/lna.toml with the schematic build/wlan5g_lna/lna.sp and parasitics "rc". With the present layout and sizing of 24 and 12 units `signoff run signoff/lna.toml` at commit 86c6719 passed it with no violation in the kit's deck, 156 devices and 9 ports matching, and 278.2 fF and 1310 resistors of wiring (347.4 fF and 196 devices with 30 and 16 units at commit c5ccff3, 207.3 fF and 124 devices with 18 and 10 units at commit f45bd73, 240.6 fF and 140 devices with 16 and 16 at commit 3185a74). Its area is 2906 um^2, including the buses outside the ring. Tiling both cells takes about 1.5 s, and the drc, lvs and pex of the three listed cells took 9 s.

The planted fault cascode_gate_drain_short adds Metal1 from the top gate bar of the first M2P unit to its drain strip, which joins VDD to DP, and must fail lvs of lna_pair. guard_ring_removed leaves the ring out and must fail the guard-ring check.

## lna_core

lna_core places lna_pair and, on each side, the DC block Cc (cap_cmim, 36.5 um square, 2.004 pF), the bias resistor Rb (rppd, 0.5 um by 38 um) and the output capacitor C1 (cap_cmim, 10.95 um square, 181.6 fF). Cc stands beside the pair, left for the P side and right for the N side, with its top plate on the gate side, as the plan asks, so that its bottom plate's capacitance to the substrate sits at INP. A TopMetal1 strap 2.54 um wide takes the top plate to two by two TopVia1 and a stack of three by three vias on each level down to Metal3, and a Metal3 line runs from there to the end of the pair's far gate bus, 0.8 um wider outside the ring than inside it: the GA bus at its left end for GP, the GB bus at its right end for GN. Both lines are as long as the longer of the two that the pair's ends give, so the two sides see the same wiring. Rb stands vertically 0.8 um outside the ring, its lower head tied to that gate line and its upper head to a Metal5 bias line across the top of the core, which also takes IBIAS from the pair's mirror. C1 stands above the drain buses, 1 um clear of DN at least, each top plate strapped down on TopMetal1, 2.54 um wide, to two by two TopVia1 on DP or DN, and its bottom plate is OUTP or OUTN. The DP and DN ports are labelled where the strap lands, which is where Ld joins the drain too, so that no stretch of the 2.5 um Metal5 bus (88 mohm per square in the kit's extraction rules) lies between Ld and C1. With the port at the bus's left end and a single TopVia1, the extracted core of commit c5ccff3 peaked 0.29 dB under its schematic form at tt 0 C (16.39 against 16.68 dB, by `cirfet::bench::run` of the sparam bench on both). The two stand over the middle of DP, the left one clear of the bias line, and a drain bus that a short cascode row leaves short of its C1's strap is drawn on to it.

| port | layer | where |
|---|---|---|
| INP, INN | Metal5 | Cc's bottom plates |
| SP, SN | Metal5 | the pair's buses |
| DP, DN | Metal5 | the pair's buses, where C1's strap lands |
| OUTP, OUTN | Metal5 | C1's bottom plates |
| IBIAS | Metal5 | the bias line |
| VDD | Metal3 | the cascode gate bus |
| VSS | Metal1 | the ring |

Magic writes Rb without EXTBlock (111/0), so the kit's rules would not see a resistor there. `make layout` adds it afterwards with cells/extblock.py, a KLayout script that covers each PolyRes shape and its heads' GatPoly with EXTBlock 0.18 um larger (Rppd.d). Rb's contacts lie exactly 0.2 um from the SalBlock that Magic ends at the body (Rppd.c), and the EXTBlock keeps more than 0.31 um from the ring's pSD (EXTB.c).

With the present layout and sizing signoff passed lna_core at commit 86c6719 in drc with no violation, in lvs with 162 devices and 11 ports matching, in pex with 356.3 fF and 1238 resistors of wiring, and in lef with 11 pins, no metal outside a pin or obstruction and a size of 174.56 by 65.255 um, 11391 um^2 (427.4 fF and 193.76 by 65.255 um at commit c5ccff3 with 30 and 16 units, 282.4 fF and 155.36 by 65.255 um at commit f45bd73 with 18 and 10 units, 316 fF and 148.96 by 64.805 um at commit 3185a74). The committed lef/lna_core.lef equals the built one, which signoff's rebuilt check holds. In the extraction that `make layout-pex` writes (build/wlan5g_lna/extracted/lna_core.spice), GP carries 68.2 fF of wiring and GN 65.8 fF by `bin/cirfet wiring core`: 17.9 fF between them, 25.8 and 24.3 fF to the rails and the bias nets, 18.5 and 16.1 fF to their own side's other nets, and 6.0 and 7.6 fF to the other side's (45.1 and 43.1 fF with 18 and 10 units at commit f45bd73).

## Guard-ring check

Simulation can't see a missing ring, so `bin/cirfet check guard-ring CELL` (cirfet/layout/guard_ring.py, run by $PYTHON_EXE with the klayout module) checks the built GDS. It takes the ptap as Activ under pSD outside NWell and GatPoly, as the kit's LVS derives it, and fails when the ptap does not close into a ring (naming each gap), when the ring is narrower than the 0.8 um that lna_tie draws anywhere, when an nMOS active shape (Activ outside pSD and NWell) lies outside the ring's hole, or when the ring's Metal1 does not close. A missing, garbled or unreadable GDS, a cell that is not in the file and a cell without a ring or a device all fail. `make check-guard-ring` runs it on every cell of GUARDED in the Makefile, lna_leaf_array, lna_pair and lna_core, in under a second. The tests write their own GDS fixtures: a clean ring, a gap of one 5 nm grid step, a ring one step narrow, a device one step outside, and the bad inputs.
