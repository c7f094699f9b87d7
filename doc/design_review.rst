Design review findings
======================

This table holds the faults that the design review of the architecture found
in the plan ("Cirfet architecture") before any design work started, with the
fix that the plan now carries for each. The section of the plan that holds a
fix is given in parentheses. The leaf cells, their sign-off and the
characterisation, the sizer and its inputs, the prediction check, the core's layout and the sparam, noise, dc and headroom benches are built so far. The last column names
the test or run that will cover each finding and the part it comes with, by
that part's key in the open items of sign-off.

.. list-table::
   :header-rows: 1
   :widths: 5 9 32 32 22

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R1
     - serious
     - The input had no DC block. Lg and the 50 ohm port (or a 0 V
       controlled-source balun) tied the M1 gate to ground at DC. The gate
       settled at 3 to 17 mV and M1 drew nanoamps, and every row of the
       specification failed at every corner.
     - Cc (cap_cmim, 2 pF or more) is placed in series between INP and the M1
       gate. Rb feeds the gate side of Cc, and Cc is part of the resonance. At
       2 pF, Lg rises from 4.51 to 4.97 nH and S21 falls by 0.1 dB.
       (Circuit)
     - Test prediction-6.1, in which a copy of the sized netlist with Cc
       shorted fails the prediction check on the VGS of M1. The dc bench's
       supply current and the sparam bench's M1 current at every corner of
       ``signoff run`` (4.48 to 4.65 mA and 2.17 to 2.26 mA at commit
       b7ea39a, the design note "Benches").
   * - R2
     - serious
     - In ngspice 45 the temp parameter of a resistor gives a noise
       temperature of 300.15 K plus the value. With temp = 16.85 the source
       was at 317 K, NF read about 0.2 dB low, and a true 3.7 dB met the
       specification's 3.5 dB limit. The pad case expected 3.01 dB, which
       holds only for a pad at 290 K.
     - The source carries dtemp = 16.85 - T for the corner temperature T.
       Known answers are 0.00 dB for the source alone at 0, 27 and 85 C, and
       10 log10(1 + T / 290) for a matched 3 dB pad at T. (Benches)
     - Tests bench-3.1 (the source alone, 0.00 dB at 0, 27 and 85 C) and
       bench-3.2 (the 3 dB pad, 2.882, 3.086 and 3.493 dB), on circuits in
       tests/cases, and the second reading of NF by the device
       contributions, bench-3.3.
   * - R3
     - serious
     - Feeding tt tables into ss sizing cannot make S21 fail at ss. The mirror
       holds the current density, and at fixed density tt and ss differ by
       about 2% in gm. That is worth 0.16 to 0.24 dB of S21, which the 0.5 dB
       sizing margin absorbs.
     - No fix to the S21 row, because cutting the margin would weaken the
       design. The S21 fault entry stays in as a listed miss with this reason.
       A second entry with the same patch must fail the prediction check,
       which holds VGS of M1 and Mb to 20 mV at every corner. The patch moves
       VGS by about 55 mV. (Sign-off)
     - Fault entry tt_tables_in_ss_sizing, caught by the prediction check
       (VGS of M1 at ss_85c 60 mV off, three times the limit). The S21
       entry tt_tables_in_ss_sizing_s21 comes with the repair of S21,
       because s21_center already fails on the clean design, and stays open
       under cirfet:fault:tt_tables_in_ss_sizing.
   * - R4
     - serious
     - Cgd was read from Y21 (38 fF for 60 um), which is a transcapacitance.
       The Miller current flows through the Y12 capacitance (25.7 fF). Cin
       came out 16% high, the input resonated at 5.68 GHz and S11 at 5.15 GHz
       was -9.3 dB. The resonance invariant still passed because it used the
       same formula.
     - Cgd comes from Y12. Cin comes from a sweep of a biased cascode replica,
       with the Miller gain gm1 / (gm2 + gmb2 + gds1 + gds2) as a cross-check.
       The prediction check finds the resonance from an AC sweep of Im(Zin)
       and compares Cgd. (Characterisation, Prediction check)
     - Cgd from Y12 in the sweep deck, checked on a network with a one-way
       gate-to-drain term (cirfet/unit/characterise.test), and `bin/cirfet
       check tables`, which holds one point of every table to a second
       simulation and whose test compare-7 fails a Cgd read from Y21. The
       sizer reads Cin at 5.25 GHz from its node model, and prediction.tsv
       prints it beside the cascode table's value and the Y12 formula (test
       lna-4.4 holds the last two together). The prediction check comes with
       cirfet:prediction.
   * - R5
     - moderate
     - Re(Zin) = gm Ls / Cin left out the loss of Lg (w Lg / Q, near
       15 ohm). A design at 48 to 53 ohm by the formula simulated at 59 to
       60 ohm, and at ss 85 C its Im(Zin) = 0 point was at 5.43 GHz, above the
       band.
     - The sizer's Re(Zin) is the device term plus Rg, w Lg / Q and
       R_bond / n. Both invariants are also tested on the Re(Zin) and
       Im(Zin) = 0 point that the sparam bench reads at every corner.
       (Sizing)
     - Tests lna-3.2 (the formula with every loss), sizer-1.1 to 1.4 and
       sizer-5.1. The sparam bench's zin_re_ohm and f_res_ghz at every
       corner, held by ``bin/cirfet check invariants`` after ``signoff run``
       (R21). At commit f45bd73 the extracted core reads 46.5 to 47.9 ohm
       and resonates at 5.21 to 5.34 GHz, and every corner passes; at
       commit b7ea39a it read 43.2 to 44.9 ohm at five corners and
       resonated above the band at tt and ss 85 C. The sizer's node model
       reads 35 to 36 ohm where the formula reads 49 to 53 ohm (the design
       note "Sizing", section Invariants).
   * - R6
     - moderate
     - Taken literally with the intrinsic Cgs (Cgg - Cgd = 53 fF for 80 um),
       gm Ls / Cgs gives 134 ohm and a resonance at 8.7 GHz for a design that
       is matched in simulation.
     - In the invariants Cgs stands for the capacitance that resonates at the
       gate, the effective Cin, because Cgd is half of Cgg in this process.
       The design notes give both readings with their numbers. (Invariants)
     - Tests sizer-1.1 to 1.4 on the effective reading, and the intrinsic
       columns of build/lna/prediction.tsv.
   * - R7
     - moderate
     - The headroom invariant looked only at M2, whose margin is about VT
       (0.57 V at ss 0 C) and cannot fail. M1 sits at VDD - VGS2. With a
       cascode of N1/4 fingers M1 is in triode at ss 0 C (margin -0.01 V)
       while the M2 check passes by 0.65 V.
     - The invariant holds M1 and M2 at least 50 mV above VDSsat at the ss
       corners. The N1/4 cascode is the case just past the limit. The dc bench
       prints both margins at every corner. (Invariants, Benches)
     - Tests sizer-1.5 to 1.7 and sizer-5.1; the N1/4 case sizer-5.3 is a
       listed miss. The headroom bench's m1_margin_mv and m2_margin_mv at
       every corner (163 and 407 mV at their least at commit f45bd73), held at the ss corners
       by the invariant check (R18).
   * - R8
     - moderate
     - A plain diode-connected Mb sits at VDS = VGS (0.62 to 0.76 V) and M1
       at 0.42 to 0.53 V. M1 carried 4 to 13% less than the mirror ratio and
       its gm was 5.6 to 7.3% low. The cascode and the mirror also ran above
       the 0.7 V top of the VDS grid, which had no VSB axis for the cascode.
     - Mb is a replica mirror under a cascode Mbc with its gate on VDD. The
       sizer solves each device at its own VDS and VSB. The grid spans VDS
       from 0.2 to 0.9 V with VSB at 0 and 0.5 V. (Circuit,
       Characterisation)
     - The sizer solves the mirror and the cascode on the tables (tests
       lna-4.1 and lna-4.3). The grid now spans VDS from 0.05 V, because Mbc
       runs in triode at 0.06 to 0.2 V, and VSB to 0.75 V. The prediction
       check holds VGS of M1 and Mb to 0.4 mV and gm to 0.12% of the
       prediction at every corner.
   * - R9
     - moderate
     - ``make views`` wrote the datasheet and the measured Verilog-A values
       from sign-off figures that exist only after ``signoff run``, and that
       run reads the views. On a clean checkout it fails or picks up stale
       numbers.
     - The views taken from the layout (LEF, symbol, model skeleton) are
       built before sign-off. The datasheet and the measured values of the
       model are built after it, from spec/values.csv. (Flow)
     - The order of ``make check``, which comes with the views and datasheet
       parts (cirfet:views:lef, cirfet:views:symbol, cirfet:views:verilog_a
       and cirfet:views:datasheet).
   * - R10
     - moderate
     - Read from 0.1 GHz up, mu was 1.00002 to 1.0001. The DC blocks reflect
       almost fully down there and set that value, and a locked mu >= 1 row
       would flip on numerical noise.
     - The stability row reads mu from 1 to 20 GHz. (Benches, Sign-off)
     - The sparam bench's mu_min from 1 to 20 GHz, 1.0011 to 1.0017 and
       least at 1 GHz at every corner. Tests bench-2.4 hold the mu of a
       lossy and of a slightly active line on either side of 1.
   * - R11
     - moderate
     - ``meas`` on an .sp plot made ngspice 45 crash with exit code 139 in
       two separate decks.
     - Bench figures are taken with vector functions, or from wrdata output
       read by a post script that has its own tests. (Benches)
     - The sparam bench writes its sweeps with wrdata, and its post step
       (cirfet/lna/sparam.tcl) is held by tests bench-6.1 to 7.7.

Second round
------------

A second reading of the plan, after the unit tables had landed, looked at
the sizer, the prediction check and the core layout. Its findings carry on
the numbering. The rows below are those whose part is built.

.. list-table::
   :header-rows: 1
   :widths: 5 9 32 32 22

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R12
     - serious
     - The sized netlist holds bare devices, because it is the LVS
       schematic, while the prediction comes from the extracted-unit tables.
       They differ by about 15% in Cgg and fT, so a check on that netlist
       would fail a correct design.
     - The schematic form of the prediction check runs a copy of the netlist
       in which each unit is the extracted strapped unit and each gate net
       carries the sizer's wiring per side.
     - ``bin/cirfet check prediction schematic`` in ``make check``, which
       passes at every corner (the design note "Sizing", section Prediction
       check).
   * - R13
     - serious
     - The lone unit's Rg (37.6 ohm) came from one gate bar, and a check of
       Rg against the gate wiring alone (8.3 ohm) would compare part of the
       sum with all of Re(1/Y11), which also holds the kit's rint and the
       source and drain wiring.
     - The tables are made from lna_unit_strap, the unit with both bars
       driven from one port through a Via2 and Metal3 each, as the array
       drives them. Its Rg is held to the hand sum under Magic's rules:
       13.3 ohm of gate wiring, 17.4 ohm of rint shunted by the wiring
       capacitance and 1.5 ohm of source and drain wiring. The 4.5 ohm of
       gate poly that Magic's rules leave out is a known shortfall of the
       extraction. (Characterisation)
     - Test wiring-4.2 (cirfet/unit/wiring.test) on the tables that
       ``make`` builds.
   * - R14
     - serious
     - Invariant tests that held the intrinsic-Cgs reading of R6 to 45 to
       55 ohm and to the band would fail every matched design (134 ohm,
       8.7 GHz). The cascode of N1/4 units moves only M1, so M2's margin had
       no case just past its limit.
     - The limits apply to the effective-Cin reading only, and the
       intrinsic reading is printed with no limit (136 to 147 ohm and 10.3
       to 10.5 GHz for the chosen design). M2's margin has its own cases at 49
       and 51 mV, and so does M1's.
     - Tests sizer-1.1 to 1.8 on the invariant procedure and sizer-5.1 on
       the built prediction. The N1/4 case (sizer-5.3) is a listed miss: at
       the chosen 8 S/A that cascode lies beyond the tables' grid.
   * - R15
     - serious
     - A netlist with Cc shorted keeps its gate bias through Rb when the
       check's operating point has no DC path from the input to ground.
     - The check drives the input through 50 ohm ports and the Lg model, so
       a shorted Cc pulls the M1 gate to a few millivolts.
     - Test prediction-6.1, which shorts Cc in a copy of the sized netlist
       and must see FAIL on the VGS of M1.
   * - R16
     - serious
     - The work on the sizer and on the pair layout was each planned as one
       piece of days of work.
     - The work is split into the sizer's inputs, the search and netlister,
       the prediction check, the pair layout, the guard-ring check and the
       core layout, each with its own open item.
     - The order of work. The sizer's inputs (unit tables of the strapped
       unit, gate wiring per unit, design input, passive models), the
       sizer, the prediction check, the pair layout, the guard-ring check
       and the core layout are built.

Third round
-----------

After the first extracted core missed S21, a third reading looked at the
benches, the pair's wiring and the output prediction. Its findings carry
on the numbering, and the rows below are those whose part is built.

.. list-table::
   :header-rows: 1
   :widths: 5 9 32 32 22

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R17
     - serious
     - The sizer took cap_cmim at its typical 1.5 fF/um^2 at every corner,
       while ss runs with cap_wcs (x1.1) and ff with cap_bcs (x0.9). C1 is
       about two thirds of the drain tank's capacitance, so the output
       resonance would move about 3% at ss and ff, and a 2% check on it
       would fail a correct design at four corners.
     - The node model evaluates Cc, C1 and Rb at each corner's capacitor and
       resistor scale (typ 1.0, bcs 0.9, wcs 1.1, on the rppd sheet and not
       its heads), wherever it works at that corner. (Sizing, section
       Passives at their corner)
     - Test sizer-3.7 holds the sizer's C1 at cap_bcs, cap_typ and cap_wcs
       to an ngspice AC run of cap_cmim under each library within 1%, and
       sizer-3.8 and 3.9 the scale of a corner that names none, an unknown
       one, and Rb's heads. The output resonance's check comes with the S21
       prediction.
   * - R18
     - serious
     - A dc bench that printed the headroom margins would read each
       device's VDSsat by name, which the extracted netlist renumbers. The
       read is an error, the error voids the run, and idd_ma from the same
       run fails supply_current at all six corners.
     - The margins have a headroom bench of their own. It copies the gate,
       drain and source voltages of M1's and M2's nets onto a named replica
       finger through controlled sources and reads the replica's vdss.
     - The headroom bench at every corner of ``signoff run``, apart from the
       dc bench. Test bench-5.1 holds the replicas to the schematic
       devices' own margins at tt 0 C (273.06 and 487.03 mV, equal to
       0.01 mV), and bench-5.2 the choice of the lesser side in both orders.
   * - R19
     - serious
     - The pair fixtures that the sizer reads are drawn by the tiler that
       cascode_gate_drain_short and guard_ring_removed patch. A rebuilt
       fixture with a short or without its ring breaks its own extraction
       or the wiring reader first, so the fault would crash instead of
       being caught.
     - The two layout faults build with ``make retile``, which tiles
       lna_pair and lna_core again from the built leaf cells, fixtures and
       sizing and remakes nothing else.
     - ``signoff run signoff/lna.toml --only faults`` at commit c5ccff3:
       cascode_gate_drain_short fails lvs of lna_pair and lna_core ("the
       ports DP and VDD are shorted"), and guard_ring_removed fails the
       guard-ring check ("no ptap in the cell"), each after a build that
       re-tiled only the two cells.
   * - R20
     - serious
     - A grounded shield between the A and B buses of a differential pair
       leaves each net's differential capacitance unchanged, because the
       midplane is already at AC ground. A before-and-after table of
       couplings would show them cut while the drain tank stays where it
       was.
     - The layout cuts each net's differential capacitance, its
       capacitance to ground plus twice its coupling to the other side, by
       spacing the two sides' buses apart, by buses no wider than their
       current needs, and by moving the far gate buses off the other side's
       pad buses. The record is each net's differential capacitance and the
       extracted drain tank, before and after.
     - The layout note "Layout of the LNA core", section The differential
       load of each net: with the sizing of commit 8982a85 the drain's
       differential capacitance falls from 36.7 to 22.2 fF and the drain
       tank rises by 0.13 to 0.15 GHz at every corner, by ``bin/cirfet
       wiring core`` and the sparam bench on the extracted core.
   * - R21
     - serious
     - Unit tests that held the sparam bench's f_res_ghz and zin_re_ohm to
       the invariants would run before ``signoff run``, which writes the
       figures and empties its folder first. On a clean clone there is
       nothing to read.
     - The invariant check is a make step after ``signoff run`` in ``make
       check``. It reads report.json and the sparam and headroom logs of
       every corner, because report.json holds only each row's worst
       figure, fails on a missing file, figure or corner, and keeps its own
       listed misses.
     - ``bin/cirfet check invariants`` in ``make check``, with tests
       invariants-1.1 onward on committed fixtures (each limit just past
       and just inside, a missing figure, a garbled file, a missing
       corner). Its misses are listed in tests/invariant_misses.
   * - R22
     - moderate
     - A fault that must fail S21 says nothing while S21 already fails
       without it, and the tt-tables patch moves S21 by less than the
       sizer's margin.
     - m1_width_halved_s21 and tt_tables_in_ss_sizing_s21 come once
       s21_center passes on the clean design and the sizer predicts S21. The
       tt-tables entry is expected to stay uncaught and stands in
       signoff/pending with the S21 that it gives; the margin is not cut to
       catch it.
     - ``signoff run signoff/lna.toml`` at commit 86c6719: the clean core
       meets s21_center at every corner (14.42 dB at ss 85 C),
       m1_width_halved_s21 fails it (12.11 to 13.41 dB), and
       tt_tables_in_ss_sizing_s21 does not (15.56 and 14.79 dB at ss),
       listed as lna:faults:tt_tables_in_ss_sizing_s21.
   * - R23
     - moderate
     - At -30 dBm per tone the IM3 of a design with an IIP3 near 0 dBm sits
       60 to 90 dB under the tones, near the simulator's numerical floor.
     - The level is set where IM3 moves 3 dB for each dB of the tones, and
       the floor is shown on a linear stand-in. On this core IM3 reaches
       the 3:1 region only some 55 dB down, not at the 40 to 50 dB that the
       finding proposed, so the deck runs at -32 dBm, 58 dB down, with the
       floor 90 dB further. (Benches, section Two-tone level)
     - Tests bench-8.1 (a cubic VCCS reads its analytic IIP3 within
       0.5 dB), bench-8.2 (the linear stand-in's floor, 150 dB under the
       tones) and bench-8.3 (on the extracted core at tt 0 C, 6 dB lower
       tones move IM3 by 18 +- 1 dB, the IIP3 by 0.5 dB or less, and the
       floor lies 20 dB or more under the IM3 that is read).

The third round's reading of the mixer, R24 to R28, is answered by the mixer's first release at schematic level (the design note "Mixer").

.. list-table::
   :header-rows: 1
   :widths: 5 9 32 32 22

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R24
     - serious
     - A specification of stretch rows only leaves signoff's spec check
       with no binding row to measure, so the run fails.
     - signoff/mixer.limits.toml, copied again from the lock, holds the
       bleed ratio as a binding row (0.7 to 0.8). The bench that prints it
       is named dc, and the row stands in signoff/pending as
       mixer:spec:bleed_ratio until the mixer has a layout.
     - ``signoff run signoff/mixer.toml`` in ``make check`` at commit
       86c6719 ends SIGNOFF OPEN, with that row its only open item, met
       on the schematic at every corner (0.740 to 0.774).
   * - R25
     - serious
     - Tests in ``make test`` that hold the dc bench's ratio and margins
       would run before ``signoff run`` writes them.
     - ``bin/cirfet check mixer``, a make step after ``signoff run
       signoff/mixer.toml``, reads report.json and the dc logs, fails on a
       missing figure, file or corner, and keeps tests/mixer_misses.
     - cirfet/mixer/mixer_check.test on written trees: ratios of 0.69,
       0.70, 0.80 and 0.81 in both states, margins of 49 and 51 mV, unequal
       corners in both orders, a missing corner, a garbled log.
   * - R26
     - serious
     - A dc bench with the LO parked reads the crossing state, which hides
       the quad's margin at the LO peak and the ratio's fall under the LO.
     - The dc bench reads every margin with the LO parked and at plus and
       minus its peak, and the ratio parked and as the mean over 263 whole
       LO periods of the LO alone. The sizer solves the same states and
       holds both ratios and every margin at every corner.
     - The dc bench at every corner of ``signoff run signoff/mixer.toml``
       and ``bin/cirfet check mixer``: the ratio falls by 0.031 to 0.039
       under the LO, to 0.709 at its least (ff 85 C), and the quad's least
       margin is 85.5 mV at the LO peak at ff 85 C. Tests mixer_bench-3.x
       hold the bench's picks of the lesser side in both orders.
   * - R27
     - serious
     - One LO common-mode level for all corners moves the M1 drain by some
       100 mV, so the level that gives M1 its margin at ss drives the quad
       into triode at ff 85 C.
     - mixer_core carries a replica of one quad unit on a divider at the
       M1 drain's voltage, which sets LOCM at every corner; the bench's LO
       and the next release's buffer ride on it.
     - The sizer's prediction: the M1 drain within 0.251 to 0.289 V while
       LOCM moves from 0.706 to 0.815 V; the bench's margins above.
   * - R28
     - serious
     - At a quarter of the current the quad's source conductance competes
       with M1's and the bleed source's output conductance, so the plain
       (2 / pi) gm RL reads several dB high.
     - The sizer and the hand check use (2 / pi) gm1 RL Gq / abs(Gq + gds1
       + gds_bleed + j w C_X), with Cc's divider, and the sizer then the
       LO's fundamental of the quad's split over the period; the plain form
       is printed beside it.
     - Test mixer-4.1 holds the printed prediction to the formula by hand.
       Against the bench at tt 27 C the formula still reads 4.9 dB high
       and the sizer 4.0 dB high (18.33 and 17.48 against 13.44 dB), where
       the finding expected 0.6 dB; at 0.5 GHz the sizer is within 1.0 dB.
       This stays a miss (the design note "Mixer", section Conversion
       gain).
   * - R29
     - serious
     - M1's drain sits at VDD less the cascode's VGS, so its margin falls
       with the supply. At 1.14 V the headroom bench gave M1 21.6 mV at
       ss 85 C and 25.4 mV at ss 0 C on the core of a9a5af7, and the
       sizer's margin stood 20 mV above the bench even at 1.2 V.
     - The sizer reads M1's margin at its own drain and source, with the
       cascode node's drop from the pair fixtures, the source's DC rise,
       Ld's drop and the mirror's lift, and holds M1 and M2 to 50 mV at
       the ss corners at 1.14 V as well as at 1.2 V. The crossings are to
       run the headroom bench over the supply's range.
     - Tests sizer-1.9 to 1.13 and wiring-12.1 to 12.4; ``bin/cirfet check
       accuracy`` in ``make check`` holds M1's margin within 10 mV of the
       headroom bench at every corner of both designs (within 1.1 mV on
       the re-sized proof design). The headroom deck at 1.14 V, run by hand
       on the re-sized proof core, gives M1 105.2 and 110.0 mV and M2 541.1
       and 495.5 mV at ss 0 C and ss 85 C, against the sizer's 110.4 and
       115.4 mV (the design note "Sizing", section Headroom). The crossings
       stay open in signoff/pending (cirfet:crossings).
   * - R37
     - serious
     - A design input for 3.4 to 3.6 GHz, otherwise the proof design's,
       was sized at commit a9a5af7 to 26 input and 6 cascode units at
       9 S/A with every row predicted met, while the sparam bench on its
       extracted core read S11 up to +8.5 dB and mu down to -0.33. The
       sizer predicted no stability figure, and the prediction check's
       sweep was fixed at 4 to 7 GHz. The cause was in the bench, not the
       core: the bench's pi models solved Rseries for Q 10 at 5.25 GHz,
       where the sizer took Q 10 at the band centre, and Ld of 9.57 nH,
       beyond the 6.48 nH that holds Q 10 at 5.25 GHz, got -38.4 ohm.
     - The bench models take the Q at the centre of the design's band, the
       one centre that the sizer, the benches and the check use, and the
       sizer refuses a spiral that cannot hold the Q there. The node model
       gives the full two-port and mu from 1 to 20 GHz, and the search
       keeps only candidates with mu of 1 or more at every corner. The
       cascode's operating point is solved at the drawn N2 / N1. The
       prediction check's sweep follows the band, and it holds the node
       model's mu to the sparam bench's where either is under 1.5.
     - Tests netlist-3.3 to 3.6, lna-8.1 to 8.3, sizer-8.1 to 8.8 and
       prediction-10.1 to 10.11; the fault s22_as_s11; the prediction
       check in both forms on the proof design in ``make check``; the
       3.4 to 3.6 GHz design (designs/wman35_lna.tcl) sized, tiled and
       extracted at commit 59cfcd4, with the sparam bench at six corners on
       its extracted core (the design note "Sizing", section A design of
       another band). That design is not yet in ``make check``.
   * - R43
     - serious
     - A design input for 5.15 to 5.825 GHz (designs/wlan5g_wide_lna.tcl),
       otherwise the proof design's, was sized at commit 14bab9f to 16 and
       16 units at 8 S/A with loading 1. On its extracted core,
       ``signoff run signoff/wlan5g_wide_lna.toml --only spec`` read IIP3
       -12.04 and -12.11 dBm at the ff corners, under the row, where the
       sizer read -9.71 and -10.13 dBm, and Re(Zin) 42.39 and 43.06 ohm,
       where the node model read 45.6 and 46.4 ohm. The sizer kept 1 dB of
       margin on IIP3 while its check allowed 2 dB of optimism, and held
       Re(Zin), the resonance, S12, the supply current, mu and the margins
       with no margin at all.
     - The node model reads the intercept at the bench's own tone power,
       holds the cascode node's drop between M1's drains and the cascode's
       sources, and reads Re(Zin) at its own resonance (the design note
       "Sizing", section The 5.15 to 5.825 GHz input). Every figure that
       the sizer holds against a limit has a margin that covers its
       model's error, and the accuracy check lets the model be optimistic
       by at most 80% of it (section Margins). The three designs are sized
       again, and the 4.4 to 4.6 GHz design's two listed Re(Zin) misses
       are met.
     - ``bin/cirfet check accuracy`` with tests accuracy-1.1 to 2.14, on
       the proof design and the 4.4 to 4.6 GHz design in ``make check``;
       the wide input sized, tiled, extracted and run once with
       ``signoff run --only spec`` outside ``make check``.
