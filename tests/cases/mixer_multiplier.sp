* Known circuit of the mixer conversion bench: an ideal multiplier in place
* of the core, so that the differential IF is 12.5 (RFP - RFN)(LOP - LON).
* The 10 MHz product of an RF of peak A and the LO of peak 0.6 V has the
* peak 12.5 A 0.6 / 2, a gain of 20 log10(3.75) = 11.4806 dB.
.param mixer_ibias = 100e-6
.param mixer_ibleed = 75e-6
.param lo_amplitude = 0.6

* the fixture's lines
vdd vdd 0 {vdd}
vprobeb vdd vddb 0
vprobe1 vssrf 0 0
iref vdd ibias {mixer_ibias}
ibleed ibleed 0 {mixer_ibleed}
elop lop locm lo 0 0.5
elon lon locm lo 0 -0.5
xcore rfp rfn ifp ifn lop lon locm ibias ibleed vdd vddb 0 vssrf mixer_core

.subckt mixer_core RFP RFN IFP IFN LOP LON LOCM IBIAS IBLEED VDD VDDB VSS VSSRF
vlocm locm vss 0.9
bifp ifp vss v = 6.25 * (v(rfp) - v(rfn)) * (v(lop) - v(lon))
bifn ifn vss v = -6.25 * (v(rfp) - v(rfn)) * (v(lop) - v(lon))
rbias ibias vss 1k
rbleed vdd ibleed 1k
.ends mixer_core
