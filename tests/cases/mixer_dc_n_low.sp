* Known circuit of the mixer dc bench, side N the lower: the circuit of
* mixer_dc_p_low.sp with the two sides' voltages exchanged, and a ratio of
* 0.70 parked and 0.7072 under the LO (0.3536 over 0.5 mA).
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
bbleed vddb vss i = 0.35m + 20u * (v(lop) - v(lon))^2
binput vdd vssrf i = 0.5m

* M1 and M4
vg1 g1 vss 0.6
bm1d m1d vss v = 0.40 - 0.05 * (v(lop) - v(lon))
bm4d m4d vss v = 0.30 + 0.10 * (v(lop) - v(lon))
XM1_1 m1d g1 vss vss lna_unit_bulk
XM4_1 m4d g1 vss vss lna_unit_bulk

* quad, gates on the LO
vqs1 qs1 vss 0.32
vqs4 qs4 vss 0.30
vq2d q2d vss 0.90
vq3d q3d vss 0.80
vq5d q5d vss 0.85
vq6d q6d vss 0.75
XM2_1 q2d lop qs1 vss lna_unit_bulk
XM3_1 q3d lon qs1 vss lna_unit_bulk
XM5_1 q5d lon qs4 vss lna_unit_bulk
XM6_1 q6d lop qs4 vss lna_unit_bulk

* bleed sources
vps ps vss 1.2
vgp gp vss 0.7
bp1d p1d vss v = 0.50 - 0.05 * (v(lop) - v(lon))
bp4d p4d vss v = 0.60 + 0.10 * (v(lop) - v(lon))
XMP1 p1d gp ps ps sg13_lv_pmos w=4u l=0.13u ng=1
XMP4 p4d gp ps ps sg13_lv_pmos w=4u l=0.13u ng=1
.ends mixer_core
