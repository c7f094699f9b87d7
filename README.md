# Cirfet

Cirfet sizes inductively degenerated CMOS LNAs and current-bleeding Gilbert mixers on IHP SG13G2 from the layout that it will draw. A hand-drawn unit finger is extracted with its parasitics and characterised, so the sizing tables already carry the finger's Cgd, gate resistance and wiring. The proof design is a differential 5.25 GHz LNA for a WLAN receiver (5.15 to 5.35 GHz), and the second proof a current-bleeding Gilbert mixer, sized by the same tool and simulated at schematic level.

This release holds the leaf cells, their test arrays, the sign-off path, the characterisation of the unit finger, the sizer's inputs (the wiring of every net of the pair, read from pair fixtures, the design input and the passive models), the sizer with its netlister, the core tiler, the sparam, noise, dc, headroom, two-tone and PSRR benches on the extracted core, and the mixer's sizer, netlist and benches at schematic level. Each part that is missing or unmet has a row in signoff/pending.

## Set-up

```
make          # draws the leaves and their test arrays, extracts the unit, builds its tables and charts, sizes the LNA, tiles lna_pair and lna_core
make check    # builds both LNA designs and the mixer, and runs the unit tests, the second simulation of the tables, the prediction and guard-ring checks, all side by side on every core; then signoff run signoff/lna.toml and the invariant and accuracy checks on its bench figures, signoff run signoff/mixer.toml and the mixer's check, and signoff run signoff/n79_lna.toml with its own checks
```

The project needs `signoff`, the sign-off command of this machine, besides Magic, ngspice and KLayout with the IHP SG13G2 kit under PDK_ROOT. Only SIGNOFF PASS, the last line of `signoff run`, is signed off. Until every row of signoff/pending is met, the run ends SIGNOFF OPEN. `.ci/run` installs the Debian packages that a fresh machine lacks and runs `make check` with an empty HOME.

## Leaf cells

The leaves are drawn in Magic with box and paint by the scripts in cells/, with no device generator.

| leaf | contents | ports |
|---|---|---|
| lna_unit | two fingers of sg13_lv_nmos, W = 2 um each, L = 0.13 um, S G D G S with one shared drain, poly gate bars contacted at both ends, source and drain up to Metal2 strips | D, G (both bars), S (both strips) |
| lna_dummy | the same device with gate, source and drain joined on Metal1 | VSS |
| lna_tie | a 0.8 um square ptap segment (Activ, pSD, Cont, Metal1) that abuts into a ring | VSS |
| lna_leaf_array | A B B A units between two dummies in one row, the sides on Metal3 buses, every gate strapped at both ends, inside a closed ring of 48 tie segments | SA, DA, DB, SB, GA, GB, VSS |
| lna_leaf_array4 | the same with four units per side, extracted only, for the gate wiring per unit | SA, DA, DB, SB, GA, GB, VSS |
| lna_unit_strap | characterisation fixture: one lna_unit with both gate bars driven from G through a Via2 and Metal3 each | D, G, S |

Only lna_leaf_array is listed for sign-off. A unit or a dummy alone has no substrate tie, so the kit's latch-up rule LU.b fails on it, and a lone tie holds no device, which signoff's LVS refuses. Each leaf is therefore signed off inside the array, where DRC, LVS and extraction must pass. For the characterisation the unit is extracted alone inside lna_unit_strap (`make leaf-pex`, through `signoff extract` with the vars leaf and leaf_joined of signoff/lna.toml), and the characterisation brings the substrate node out as the body terminal. Magic's resistance extraction takes one drive point per net, so the lone unit would be reached through one of its two gate bars, while the array drives both. `make leaf-pex` also extracts both leaf arrays, the input and output fixtures lna_input and lna_output (Cc, Rb and C1 with their straps, drawn by the core's own code) and the pair fixtures lna_pair_N1_N2, which cirfet/layout/pair.tcl tiles at six sizes for each cascode ratio, each in a Magic run of its own (cells/fixture.tcl), so that make can draw and extract them side by side. `bin/cirfet wiring` prints what the sizer reads from them: the capacitance of every net of the pair and between the two sides per unit and fixed, and the spread resistance of the gate and the source (doc/sizing.md).

The tiler in cirfet/layout/tiler.tcl sets the interdigitation order and closes the ring, and checks both before it places anything. The planted fault leaf_poly_contact_spacing moves one contact of lna_unit 0.02 um toward the gate, which the kit's rule Cnt.f must catch.

## Characterisation

`make tables` sweeps the extracted unit and the bare kit device of the same size at the five MOS corners and at 0, 27 and 85 C, one ngspice deck per corner, temperature and device, into build/tables/. `bin/cirfet check tables` compares gm, Cgg and Cgd at one point of each table with a single-point simulation of the bare device with the unit's parasitics added by hand (tests/cases/lna_unit_by_hand.spice), within 5%. The definitions, the comparison of the two devices and what it shows are in doc/characterisation.md, and `make charts` draws fT and Cgd/Cgg against gm/ID under build/charts/ with gnuplot.

## Sizing

`bin/cirfet size designs/wlan5g_lna.tcl` (`make size`) sizes the proof LNA from the tables of each corner and writes build/wlan5g_lna/sizing.tcl, the netlist build/wlan5g_lna/lna.sp (lna_pair and lna_core, the LVS schematics), build/wlan5g_lna/bench.sp (the bench models of Lg, Ld and the bond wires, which follow each corner's stated passives at the band's centre, and the reference current), build/wlan5g_lna/prediction.tsv and build/wlan5g_lna/stability.tsv (the node model's mu from 1 to 20 GHz at each corner, which the search holds at 1 or more). The committed copy designs/wlan5g_lna.sized.tcl is held equal to the built one by signoff's rebuilt check. `bin/cirfet check prediction schematic` holds the prediction to ngspice runs of the sized netlist at every corner of the specification: the bias, gm and the capacitances, both resonances, S21 and mu. The method, the chosen design, its predicted figures and the check are in doc/sizing.md.

## Layout

Every design builds in a folder of its own, build/NAME/ after its input's file: `make` builds the proof design into build/wlan5g_lna/, and `make DESIGN=designs/NAME.tcl size layout layout-pex check-prediction` builds another, whose signoff configuration is signoff/NAME.toml. `make check` also builds the 4.4 to 4.6 GHz design (designs/n79_lna.tcl) beside the proof design, sized, tiled, extracted and held by the prediction check, and signs it off by signoff/n79_lna.toml against the specification's rows at its band (signoff/n79_lna.limits.toml, the project's own). Every bench takes its band, fine sweep and tones from the sized design's bench.sp (doc/sizing.md, section A second design in CI).

`make layout` tiles lna_pair and lna_core in Magic (cells/tile.tcl with cirfet/layout/pair.tcl and cirfet/layout/core.tcl) from the leaf cells and the sized values: the input pair interleaved A B B A, the cascodes above it and the replica mirror at the left end inside one ptap ring, and around it Cc, Rb and C1 of each side. Both are listed for sign-off with the schematics from build/wlan5g_lna/lna.sp, and Magic writes the core's LEF, of which lef/lna_core.lef is the committed copy. `bin/cirfet check prediction extracted` holds the prediction to the extracted core. `bin/cirfet check guard-ring CELL` checks a built GDS for a closed ring of full width around every nMOS device, which no simulation can see. doc/layout.md describes the floorplan, the routing and the current density rule that set the wire widths. `make retile` tiles the two cells again from what is built and remakes nothing else, which is the build of the layout faults.

## Benches

The benches under benches/ are plain ngspice decks around one fixture, benches/lna_fixture.inc, which holds the supply, the reference current, Lg, the bond wires, Ld and lna_core. signoff runs them on the extracted core at the six corners of the specification: sparam (S11, S21, S12, mu, the input resonance and Re(Zin) there, the S21 peak and M1's current, through the post step `bin/cirfet post sparam`), noise (NF with a 100 ohm source at 290 K), dc (the supply current), headroom (VDS over VDSsat of M1 and M2 on named replicas), twotone (IIP3 from tones at 5.24 and 5.26 GHz) and psrr (the supply's ripple against the outputs). `make test` runs each deck on circuits with known answers in place of the fixture, and `bin/cirfet check invariants`, after `signoff run`, holds the input resonance, Re(Zin) and the margins of every corner to the sizer's invariants, and `bin/cirfet check accuracy` holds every figure that the sizer keeps against a limit (each row, Re(Zin), the input resonance and both margins) to its bench, the sizer optimistic by at most 80% of the margin that it keeps on the figure (doc/sizing.md, section The node model held to the benches). doc/benches.md gives the definitions, the known answers and the figures of every row.

## Mixer

`bin/cirfet size designs/wlan5g_mixer.tcl` (`make mixer`) sizes the mixer from the nMOS unit tables and bare sg13_lv_pmos tables and writes build/mixer/sizing.tcl, build/mixer/mixer.sp (mixer_core, kit devices only), build/mixer/bench.sp and build/mixer/prediction.tsv, of which designs/wlan5g_mixer.sized.tcl is the committed copy. signoff/mixer.toml runs the conversion and dc benches (benches/mixer_*.sp) on the schematic at the six corners, and `bin/cirfet check mixer` then holds the bleed ratio and the margins at every corner. doc/mixer.md gives the circuit, the sizing, the hand check and the figures.

## CI

`.ci/run` must end within 60 minutes on a machine of 2 cores. Before sign-off, `make check` runs its builds and checks in one `make -j` over every core: the leaf cells, the 18 pair fixtures (each drawn and extracted on its own), the 45 tables, both LNA designs and the mixer, the unit tests (tests/all.tcl runs each test file in a tclsh of its own, as many at once as there are cores) and the prediction and guard-ring checks. Each sizer, prediction check and characterisation deck runs ngspice in a folder of its own under build/runs/, so that two designs can be sized side by side. The three `signoff run`s then follow one another, because each one takes every core itself. The sparam bench solves with KLU, which takes half of Sparse's time on the extracted core and gives the same figures, and the twotone bench settles for 10 ns and steps at 6.25 ps (doc/benches.md, section Run time).

The table below is from a clean clone run by `.ci/run` under `taskset -c 0,1` with an empty HOME. Make ran every recipe line through tests/timing/steptime (`MAKEFLAGS='SHELL=tests/timing/steptime'` in the environment, with STEPTIME_LOG naming the log), which logs its wall and CPU seconds, and `tclsh tests/timing/table.tcl LOG OUTPUT ROOT` made the tables from that log, the run's output and signoff's run folders. Wall seconds of steps that ran side by side add up to more than the time they took. A make under make holds the steps listed after it.

The run of commit 5b2a044, which brought CI within its budget, took 21 min 40 s (2395 s of user and 131 s of system CPU), against 46 min 30 s (4174 s and 132 s) for the same run of 14bab9f. Its steps:

| where | make step | runs | wall s, summed | CPU s |
|---|---|---|---|---|
| project | other recipe lines | 74 | 0 | 1 |
| project | make -j2 all test ... | 1 | 574 | 1120 |
| project | pair fixtures' schematics | 1 | 0 | 0 |
| project | leaf cells drawn in Magic | 1 | 1 | 1 |
| project | EXTBlock over Rb | 3 | 0 | 0 |
| project | lna_leaf_array of lna extracted | 1 | 1 | 1 |
| project | lna_unit_strap extracted | 1 | 1 | 1 |
| project | lna_input extracted | 1 | 2 | 1 |
| project | lna_leaf_array4 extracted | 1 | 1 | 1 |
| project | lna_output extracted | 1 | 1 | 1 |
| project | pair fixtures drawn in Magic | 18 | 89 | 88 |
| project | make build/tables/tt_0.tsv build/tables/tt_27.tsv ... | 1 | 229 | 264 |
| project | characterise, extracted tables | 15 | 106 | 106 |
| project | pair fixtures extracted | 18 | 182 | 180 |
| project | characterise, bare tables | 15 | 84 | 84 |
| project | characterise, pmos tables | 15 | 73 | 73 |
| project | wlan5g_lna sized | 1 | 31 | 31 |
| project | charts | 1 | 1 | 1 |
| project | wlan5g_mixer sized | 1 | 140 | 140 |
| project | check-tables | 1 | 5 | 5 |
| project | wlan5g_lna tiled | 1 | 2 | 2 |
| project | lna_pair of lna extracted | 1 | 2 | 2 |
| project | lna_core of lna extracted | 1 | 2 | 2 |
| project | check-guard-ring | 2 | 1 | 1 |
| project | make DESIGN=designs/n79_lna.tcl size layout ... | 1 | 58 | 58 |
| project | n79_lna sized | 1 | 24 | 24 |
| project | n79_lna tiled | 1 | 2 | 2 |
| project | lna_pair of n79_lna extracted | 1 | 2 | 2 |
| project | lna_core of n79_lna extracted | 1 | 2 | 2 |
| project | check-prediction of n79_lna | 1 | 28 | 28 |
| project | check-prediction of wlan5g_lna | 1 | 31 | 31 |
| project | unit tests | 1 | 160 | 305 |
| project | signoff run lna | 1 | 325 | 630 |
| project | check-invariants of wlan5g_lna | 1 | 0 | 0 |
| project | check-accuracy of wlan5g_lna | 1 | 0 | 0 |
| project | signoff run mixer | 1 | 144 | 284 |
| project | check-mixer | 1 | 0 | 0 |
| project | signoff run n79_lna | 1 | 256 | 492 |
| project | make DESIGN=designs/n79_lna.tcl check-invariants ... | 1 | 0 | 0 |
| project | check-invariants of n79_lna | 1 | 0 | 0 |
| project | check-accuracy of n79_lna | 1 | 0 | 0 |
| fault copies | other recipe lines | 98 | 0 | 0 |
| fault copies | leaf cells drawn in Magic | 2 | 1 | 1 |
| fault copies | wlan5g_lna tiled | 5 | 8 | 8 |
| fault copies | EXTBlock over Rb | 13 | 1 | 2 |
| fault copies | wlan5g_lna sized | 6 | 178 | 177 |
| fault copies | n79_lna tiled | 6 | 9 | 9 |
| fault copies | n79_lna sized | 6 | 160 | 159 |

| signoff run | check | verdict | wall s |
|---|---|---|---|
| lna | rebuilt | PASS | 0 |
| lna | lock | PASS | 0 |
| lna | lef | PASS | 0 |
| lna | lvs | PASS | 5 |
| lna | pex | PASS | 7 |
| lna | drc | PASS | 11 |
| lna | spec | PASS | 175 |
| lna | faults | OPEN | 150 |
| mixer | rebuilt | PASS | 0 |
| mixer | lock | PASS | 0 |
| mixer | spec | OPEN | 144 |
| n79_lna | lock | PASS | 0 |
| n79_lna | rebuilt | PASS | 0 |
| n79_lna | lef | PASS | 0 |
| n79_lna | lvs | PASS | 1 |
| n79_lna | pex | PASS | 5 |
| n79_lna | drc | PASS | 10 |
| n79_lna | spec | PASS | 114 |
| n79_lna | faults | OPEN | 141 |

| signoff run | bench | runs | seconds |
|---|---|---|---|
| lna | dc | 6 | 5 |
| lna | headroom | 6 | 6 |
| lna | noise | 6 | 10 |
| lna | psrr | 6 | 8 |
| lna | sparam | 46 | 74 |
| lna | twotone | 6 | 222 |
| mixer | conversion | 6 | 202 |
| mixer | dc | 6 | 81 |
| n79_lna | dc | 6 | 4 |
| n79_lna | headroom | 6 | 5 |
| n79_lna | noise | 6 | 4 |
| n79_lna | psrr | 6 | 6 |
| n79_lna | sparam | 6 | 14 |
| n79_lna | twotone | 6 | 182 |

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf drawings, their schematics, the build and tile scripts run by Magic, and the EXTBlock step |
| lef/ | the committed LEF of lna_core, and of the other designs' cores in a folder each |
| cirfet/ | the Tcl package, a folder for each block over one shared layer, with a .test file beside each module |
| cirfet/common/ | what every block reads: the design input and limits readers, the ngspice runner, complex arithmetic, the reader of what signoff leaves and the passive models |
| cirfet/unit/ | the unit finger: its characterisation, tables and Y-parameters, the tables' second simulation, the reports of the tables and of the leaf, and the wiring that the sizers read from the leaf arrays and the pair fixtures |
| cirfet/lna/ | the LNA: the node model and its intercept, the sizer, the netlister, the sparam figures, the bench runner, and the prediction, invariant and accuracy checks |
| cirfet/mixer/ | the mixer's sizer, netlister and check, and the tests of its benches |
| cirfet/layout/ | the tiler, the pair and core drawing, and the guard-ring check |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the tcltest harness, the listed misses of the tests and of the invariant check, test cases, fault patches, and the CI timing wrapper, its table maker and their test under tests/timing/ |
| bin/ | the cirfet command |
| designs/ | the design inputs of the proof LNA and the mixer with their sized values, a 4.4 to 4.6 GHz LNA input that `make check` sizes, tiles, extracts and signs off, the 5.15 to 5.825 GHz and 5.725 to 5.875 GHz inputs that were sized, extracted and run once outside it (doc/sizing.md, sections The 5.15 to 5.825 GHz input and The tt tables in ss sizing, against S21), and inputs that the sizer refuses (section What bounds the search) |
| benches/ | the bench decks and their fixture |
| doc/ | the leaf note, the characterisation report, the sizing note, the layout note, the bench note and the design review table |
