# Mixer

The second proof of the tool is the receive mixer of "5-GHz CMOS Radio Transceiver Front-End Chipset" (section III-B), a Gilbert cell with current bleeding, sized by `cirfet size designs/wlan5g_mixer.tcl` from the same extracted nMOS unit tables as the LNA and simulated at schematic level. Its layout belongs to the next release.

## Circuit

M1 and M4 take the RF on their gates through Cc, with their sources on a ground pin of their own (VSSRF) and their gate bias from a diode-connected mirror (Mb) through Rb. The quad M2, M3, M5 and M6 commutates their drain currents into the loads RL. Two pMOS sources from a mirror bleed I0, three quarters of each M1's current, into the M1 drains X1 and X4, so the quad and the loads carry a quarter, which lets RL be four times larger for the same drop. The bleed sources have a supply pin of their own (VDDB), so that a bench reads I0 as that pin's current.

The LO common mode comes from a replica inside mixer_core: one quad unit, diode-connected and fed from VDD through Rf, whose source sits on a divider of rppd set to the M1 drain voltage that the sizer chooses. It carries a quad device's parked current per unit, so its gate sits one quad VGS above that voltage at every corner, and the LO rides on it (LOCM). The sizer thus gives no level per corner for the next release's LO buffer to supply: the buffer must follow LOCM. One fixed level would have moved the M1 drain by some 100 mV over the corners (design review, finding R27); with the replica the predicted M1 drain stays within 0.251 to 0.289 V while LOCM moves from 0.706 to 0.815 V.

| port | net |
|---|---|
| RFP, RFN | RF inputs, ahead of Cc |
| IFP, IFN | IF outputs, RL to VDD |
| LOP, LON | quad gates |
| LOCM | the LO common mode, set by the replica; the LO buffer follows it and draws nothing from it |
| IBIAS, IBLEED | reference currents into the nMOS mirror and out of the pMOS mirror |
| VDD, VDDB | supply, and the bleed sources' supply |
| VSS, VSSRF | ground, and M1's and M4's sources |

mixer_core holds only kit devices (sg13_lv_nmos in the lna_unit of two 2 um fingers, sg13_lv_pmos, cap_cmim and rppd). The pMOS sources are sized from bare sg13_lv_pmos tables at the nMOS tables' corners and temperatures (the design note "Characterisation of the unit finger"), because no pMOS leaf is drawn in this release.

## Design input

designs/wlan5g_mixer.tcl is a design input of kind mixer, read like the LNA's: each value is checked against its physical range in SI units, and bad input gets a message that names the key, with nothing written.

| key | value |
|---|---|
| rf, lo | 5.25 and 5.26 GHz |
| vdd | 1.2 V |
| current_budget | 10 mA |
| lo_amplitude | 0.3 V, the LO's differential peak (ideal in this release) |
| bleed | 0.75 |
| corners | tt, ss and ff at 0 and 85 C |

## Sizing

The search runs over the density of M1 (6 to 14 S/A at tt 27 C) and its units a side, and keeps the least supply current that meets, at every corner, the conversion gain's stretch row with 0.5 dB of margin, both bleed ratios within 0.71 to 0.79, every margin at 50 mV or more, and the budget.

- The M1 drain is set to the highest VDSsat of M1 over the corners plus the 50 mV margin and 30 mV of reserve, and the replica's divider holds it there.
- I0 is three quarters of the M1 current. The bleed reference is scaled once so that the middle of every corner's parked and LO-averaged ratio is the design's 0.75.
- The quad is sized for full switching at the stated LO amplitude: its gm/ID at least 2 sqrt(2) over the amplitude, the square law's bound, at half the quad current a device.
- RL is the largest that leaves the quad's on device 50 mV above VDSsat, plus the reserve, at the LO peak at tt 27 C. At the peak the M1 drain follows the higher gate up, so M1 carries more and the bleed source less, and the quad takes all of the difference (1.3 to 1.4 times its parked current).
- Cc is ten times M1's gate capacitance, and each passive is taken at its corner's scale.

Each corner is solved at five DC states of the LO over a quarter of its period: the M1 drain where the two quad devices of a side carry what M1 leaves after the bleed source, with the outputs at VDD less RL times that. Their mean currents give the ratio under the LO, and the last is the peak.

| value | chosen |
|---|---|
| gm/ID of M1 at tt 27 C | 10 S/A |
| M1, M4 | 2 units each |
| Mb | 1 unit, 75.7 uA |
| quad devices | 1 unit each |
| bleed sources and their diode | sg13_lv_pmos, 4 um and 2 fingers each, 80.6 uA into the diode |
| RL | rppd 1 um by 59.3 um, 15.4 kohm |
| Cc | cap_cmim 8.9 um square |
| Rb | rppd 0.5 um by 38 um |
| replica | Rf, the divider's upper and lower rppd of 0.5 um by 56.7, 66.3 and 12.05 um |
| supply current | 0.42 to 0.46 mA, references and replica included |

Made by `bin/cirfet size designs/wlan5g_mixer.tcl` at commit 86c6719, which also wrote build/mixer/mixer.sp, build/mixer/bench.sp and build/mixer/prediction.tsv; designs/wlan5g_mixer.sized.tcl is the committed copy that signoff's rebuilt check holds. The search takes about two minutes.

The specification has no row for noise or linearity, so nothing asks for more current than the gain needs, and the least current is a mixer of 0.12 mA a side with 15.4 kohm loads. The reference mixer gives 13.7 dB of voltage gain at 12 mA from 3 V. This one gives 11.8 to 14.9 dB on the bench at 0.4 to 0.5 mA from 1.2 V, with an IF bandwidth, noise and IIP3 that no row measures.

## Conversion gain

The gain is predicted, as design review R28 asks, with the share of M1's signal current that reaches the quad, (2 / pi) gm1 RL Gq / |Gq + gds1 + gds_bleed + j w C_X|, with Gq the quad's source conductance at the LO peak from the tables and C_X the capacitance of the M1 drain node. The RF drives the bench ahead of Cc, so Cc's divider against M1's gate multiplies both. The sizer then takes the LO's fundamental of how the two quad devices of a side split M1's current over the period (switching, 0.89 to 0.92 of a square switch at the peak's share).

At tt 27 C, against `signoff sim signoff/mixer.toml conversion --corner tt_0c --at temp=27`:

| figure | dB |
|---|---|
| (2 / pi) gm1 RL, plain | 22.36 |
| with the share and Cc's divider, by hand: 0.6366 x 1.338 mS x 15.40 kohm x 0.692 x 0.910 | 18.33 |
| with the switching over the LO's period, the sizer's prediction | 17.48 |
| bench | 13.44 |

The hand figure is not within 1.5 dB of the bench: it reads 4.9 dB high, and the sizer's prediction 4.0 dB high. This is a miss, and it is listed in the closing note. What we found:

- The same circuit with RF at 0.51 GHz and LO at 0.50 GHz, 10 MHz apart, gives 16.82 dB at tt 0 C against 17.82 dB predicted, so the quasi-static model holds within 1.0 dB at a low frequency, and the 3 dB more at 5.25 GHz is dynamic.
- An AC run at 5.25 GHz with the LO held at its peak finds the M1 drain's voltage 5% and Cc's divider 0.5 dB under the model's, so the share reaching the quad is within 1 dB of the formula; the rest is lost in the commutation at 5.26 GHz, which tables taken at 100 MHz do not see.
- A rule that held the quad's fT to four times the LO chose 14 units of M1 at 2.1 mA, and its bench still read 3.1 dB under the prediction (10.06 against 13.14 dB at tt 0 C), so a quad near its fT is not the cause. The rule was taken out again.

These were runs of our own benches through `cirfet::bench::run` on the sized netlist. The gain's stretch row is met at every corner all the same.

## The mixer at the six corners

| corner | conversion gain, bench (dB) | predicted (dB) | bleed ratio, parked | under the LO | M1 margin (mV) | quad margin (mV) | bleed margin (mV) |
|---|---|---|---|---|---|---|---|
| tt_0c | 13.93 | 17.82 | 0.768 | 0.732 | 92.0 | 151.9 | 633.2 |
| tt_85c | 12.19 | 16.60 | 0.756 | 0.724 | 77.7 | 99.4 | 598.4 |
| ss_0c | 14.89 | 18.73 | 0.774 | 0.735 | 83.6 | 143.2 | 651.4 |
| ss_85c | 13.02 | 17.36 | 0.767 | 0.733 | 70.9 | 105.5 | 615.4 |
| ff_0c | 13.50 | 17.33 | 0.755 | 0.719 | 102.8 | 145.2 | 617.0 |
| ff_85c | 11.83 | 16.19 | 0.740 | 0.709 | 87.0 | 85.5 | 583.9 |

Made by `signoff run signoff/mixer.toml` and `bin/cirfet check mixer` at commit 86c6719, on the schematic. The run ends SIGNOFF OPEN with mixer:spec:bleed_ratio as its only open item, since the row can be met on the schematic only until the mixer has a layout. The margins are the least of the three DC states. The sizer's ratios lie within 0.004 of the bench's parked ratio and 0.001 to 0.004 above its ratio under the LO, and its margins within 4 mV of the bench's (tt 0 C: M1 92.3 and quad 148.6 mV predicted). The spec run took 46 s on this machine.

## Benches

Both benches include benches/mixer_fixture.inc: the supply, 0 V probes in VDDB and VSSRF, the two reference currents from build/mixer/bench.sp, and the ideal LO about LOCM through an ideal copy of it, so that the quad's gate current does not load the replica.

| bench | what it does | figures |
|---|---|---|
| conversion (benches/mixer_conversion.sp) | 1 mV of differential RF and the LO at the design input's rf and lo (5.25 and 5.26 GHz for the proof design), which the sizer writes into bench.sp as mixer_rf, mixer_lo and mixer_if; a .tran at a step of 2 ps or finer, the first 100 ns left to settle; the IF of v(ifp) - v(ifn) by a single-bin DFT over the next IF period (100 ns at 10 MHz) | gain_db, if_amplitude, rf_amplitude |
| dc (benches/mixer_dc.sp) | the LO parked and at plus and minus its peak, by a DC sweep; then the LO alone at mixer_lo, the ratio as the mean currents over the whole LO periods nearest 50 ns (263 at 5.26 GHz) | bleed_ratio (parked), bleed_ratio_lo, and VDS over VDSsat of M1, the quad and the bleed sources at each state and the least of the three |

`make test` holds them to known answers (cirfet/mixer/mixer_bench.test, stand-ins in tests/cases/mixer_*.sp, each in place of the mixer's fixture line, which the bench runner takes as its option fixture): an ideal multiplier of two tones, whose 10 MHz product has a known amplitude, reads its gain by hand within 0.01 dB at 1 mV and 0.5 mV of RF and with offsets and leakage added (11.4801 against 11.4806 dB), and two DC stand-ins of kit devices read their ratios exactly and each margin within 0.01 mV of a direct operating point, with the lesser side P in one and N in the other.

## The check after sign-off

The ratio and the margins exist only after `signoff run signoff/mixer.toml`, so `make check` runs `bin/cirfet check mixer` after it (design review, finding R25). It reads report.json and the dc run log of every corner, holds both ratios within the specification's 0.70 to 0.80 and each margin at 50 mV or more at every corner, fails on a missing file, figure or corner, and keeps its own listed misses in tests/mixer_misses, which holds none. cirfet/mixer/mixer_check.test runs it on trees written by tests/cases/mixer_check_make.tcl: ratios of 0.69, 0.70, 0.80 and 0.81 in both states, margins of 49 and 51 mV at each state of each device, unequal corners in both orders, a missing corner and a garbled log.
