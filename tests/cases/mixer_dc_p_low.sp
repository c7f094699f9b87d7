* Known circuit of the mixer dc bench, side P the lower: kit devices under
* the core's instance names at voltages that sources set, some following
* the LO difference v(lop) - v(lon), and I0 and the M1 current as sources.
* The ratio is 0.75 parked, and under the LO of peak 0.6 V the means over
* whole periods are 0.309 and 0.418 mA, a ratio of 0.739234. M1 and the
* bleed source of side P sit nearer triode than those of side N at every
* state, and the least of the quad moves between sides with the LO.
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

.subckt lna_unit_bulk D G S B
XM1 D G S B sg13_lv_nmos w=2u l=0.13u ng=1
XM2 D G S B sg13_lv_nmos w=2u l=0.13u ng=1
.ends lna_unit_bulk

.subckt mixer_core RFP RFN IFP IFN LOP LON LOCM IBIAS IBLEED VDD VDDB VSS VSSRF
vlocm locm vss 0.9
rbias ibias vss 1k
rbleed vdd ibleed 1k
rifp ifp vss 1k
rifn ifn vss 1k

* I0 and the M1 current
bbleed vddb vss i = 0.3m + 50u * (v(lop) - v(lon))^2
binput vdd vssrf i = 0.4m + 100u * (v(lop) - v(lon))^2

* M1 and M4
vg1 g1 vss 0.6
bm1d m1d vss v = 0.30 + 0.10 * (v(lop) - v(lon))
bm4d m4d vss v = 0.40 - 0.05 * (v(lop) - v(lon))
XM1_1 m1d g1 vss vss lna_unit_bulk
XM4_1 m4d g1 vss vss lna_unit_bulk

* quad, gates on the LO
vqs1 qs1 vss 0.30
vqs4 qs4 vss 0.32
vq2d q2d vss 0.75
vq3d q3d vss 0.85
vq5d q5d vss 0.80
vq6d q6d vss 0.90
XM2_1 q2d lop qs1 vss lna_unit_bulk
XM3_1 q3d lon qs1 vss lna_unit_bulk
XM5_1 q5d lon qs4 vss lna_unit_bulk
XM6_1 q6d lop qs4 vss lna_unit_bulk

* bleed sources
vps ps vss 1.2
vgp gp vss 0.7
bp1d p1d vss v = 0.60 + 0.10 * (v(lop) - v(lon))
bp4d p4d vss v = 0.50 - 0.05 * (v(lop) - v(lon))
XMP1 p1d gp ps ps sg13_lv_pmos w=4u l=0.13u ng=1
XMP4 p4d gp ps ps sg13_lv_pmos w=4u l=0.13u ng=1
.ends mixer_core
