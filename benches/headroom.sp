LNA headroom: VDS over VDSsat of M1 and M2, read on named replica units
.include $ROOT/benches/lna_fixture.inc

* port terminations
rportp rfp 0 50
rportn rfn 0 50
rloadp outp 0 50
rloadn outn 0 50

* The extracted core renumbers its devices, so each replica, one finger of
* the unit, sits at the gate, drain and source voltages of its device's
* nets, copied by controlled sources that load nothing in the core.
em1p_g m1p_g 0 xcore.gp 0 1
em1p_d m1p_d 0 xcore.xpair.xp 0 1
em1p_s m1p_s 0 sp 0 1
xm1p m1p_d m1p_g m1p_s 0 sg13_lv_nmos w=2u l=0.13u ng=1
em1n_g m1n_g 0 xcore.gn 0 1
em1n_d m1n_d 0 xcore.xpair.xn 0 1
em1n_s m1n_s 0 sn 0 1
xm1n m1n_d m1n_g m1n_s 0 sg13_lv_nmos w=2u l=0.13u ng=1
em2p_d m2p_d 0 dp 0 1
em2p_s m2p_s 0 xcore.xpair.xp 0 1
xm2p m2p_d vdd m2p_s 0 sg13_lv_nmos w=2u l=0.13u ng=1
em2n_d m2n_d 0 dn 0 1
em2n_s m2n_s 0 xcore.xpair.xn 0 1
xm2n m2n_d vdd m2n_s 0 sg13_lv_nmos w=2u l=0.13u ng=1

.control
op
let m1p_margin_mv = 1e3 * (v(m1p_d) - v(m1p_s) - @n.xm1p.nsg13_lv_nmos[vdss])
let m1n_margin_mv = 1e3 * (v(m1n_d) - v(m1n_s) - @n.xm1n.nsg13_lv_nmos[vdss])
let m2p_margin_mv = 1e3 * (v(m2p_d) - v(m2p_s) - @n.xm2p.nsg13_lv_nmos[vdss])
let m2n_margin_mv = 1e3 * (v(m2n_d) - v(m2n_s) - @n.xm2n.nsg13_lv_nmos[vdss])

* the lesser side
let m1_margin_mv = m1p_margin_mv
if m1n_margin_mv < m1p_margin_mv
  let m1_margin_mv = m1n_margin_mv
end
let m2_margin_mv = m2p_margin_mv
if m2n_margin_mv < m2p_margin_mv
  let m2_margin_mv = m2n_margin_mv
end
print m1p_margin_mv m1n_margin_mv m2p_margin_mv m2n_margin_mv m1_margin_mv m2_margin_mv
.endc
.end
