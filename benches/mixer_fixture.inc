* The mixer in its bench: the supply, the reference currents, the ideal LO
* around the core's own common mode, and 0 V probes that give I0 and the
* input devices' current. A bench defines vlo and drives RFP and RFN.
* bench.sp gives the RF, LO and IF of the design input as mixer_rf,
* mixer_lo and mixer_if, params and vectors both.
.include $ROOT/build/mixer/bench.sp

* supply and probes: I0 of both bleed sources is i(vprobeb), the current of
* M1 and M4 together is i(vprobe1)
vdd vdd 0 {vdd}
vprobeb vdd vddb 0
vprobe1 vssrf 0 0

* reference currents
iref vdd ibias {mixer_ibias}
ibleed ibleed 0 {mixer_ibleed}

* LO about LOCM, drawing nothing from it: the replica's node only sets the
* level, and the quad's gate current flows from an ideal copy of it, as it
* would from the LO buffer's output
ecm lo_common 0 locm 0 1
elop lop lo_common lo 0 0.5
elon lon lo_common lo 0 -0.5

xcore rfp rfn ifp ifn lop lon locm ibias ibleed vdd vddb 0 vssrf mixer_core
