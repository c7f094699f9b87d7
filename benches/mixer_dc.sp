Mixer DC: bleed ratio and the margins of M1, the quad and the bleed sources at three LO states
.include $ROOT/benches/mixer_fixture.inc

* RF inputs grounded, as Cc blocks DC
vrfp rfp 0 0
vrfn rfn 0 0

vlo lo 0 dc 0 sin(0 {lo_amplitude} {mixer_lo})
.csparam lo_amplitude = {lo_amplitude}

.control
* The LO transient's window and step, made ahead of the first analysis so
* that the transient's plot sees them too. The window is the whole number
* of LO periods nearest 50 ns. Mean currents need no finer step than 38
* points to the LO period, and the step is 5 ps where that is finer.
let periods = nint(50e-9 * mixer_lo)
let window = periods / mixer_lo
let step_size = 5e-12
if 1 / (38 * mixer_lo) lt step_size
  let step_size = 1 / (38 * mixer_lo)
end
let points = nint(window / step_size)
let step_size = window / points
let end_time = 150e-9 + window

* Each margin is read on the first finger of the first unit of its device.
* PSP gives vds and vdss of a pMOS as magnitudes, so one form serves both.
save i(vprobeb) i(vprobe1)
save @n.xcore.xm1_1.xm1.nsg13_lv_nmos[vds] @n.xcore.xm1_1.xm1.nsg13_lv_nmos[vdss]
save @n.xcore.xm4_1.xm1.nsg13_lv_nmos[vds] @n.xcore.xm4_1.xm1.nsg13_lv_nmos[vdss]
save @n.xcore.xm2_1.xm1.nsg13_lv_nmos[vds] @n.xcore.xm2_1.xm1.nsg13_lv_nmos[vdss]
save @n.xcore.xm3_1.xm1.nsg13_lv_nmos[vds] @n.xcore.xm3_1.xm1.nsg13_lv_nmos[vdss]
save @n.xcore.xm5_1.xm1.nsg13_lv_nmos[vds] @n.xcore.xm5_1.xm1.nsg13_lv_nmos[vdss]
save @n.xcore.xm6_1.xm1.nsg13_lv_nmos[vds] @n.xcore.xm6_1.xm1.nsg13_lv_nmos[vdss]
save @n.xcore.xmp1.nsg13_lv_pmos[vds] @n.xcore.xmp1.nsg13_lv_pmos[vdss]
save @n.xcore.xmp4.nsg13_lv_pmos[vds] @n.xcore.xmp4.nsg13_lv_pmos[vdss]

* three DC states, the LO at minus its peak, parked and at plus its peak
let lo_low = -lo_amplitude
dc vlo $&lo_low $&lo_amplitude $&lo_amplitude
if length(i(vprobe1)) <> 3
  echo "Error: the LO sweep did not give three states"
else
  let m1 = 1e3 * (@n.xcore.xm1_1.xm1.nsg13_lv_nmos[vds] - @n.xcore.xm1_1.xm1.nsg13_lv_nmos[vdss])
  let m4 = 1e3 * (@n.xcore.xm4_1.xm1.nsg13_lv_nmos[vds] - @n.xcore.xm4_1.xm1.nsg13_lv_nmos[vdss])
  let m2 = 1e3 * (@n.xcore.xm2_1.xm1.nsg13_lv_nmos[vds] - @n.xcore.xm2_1.xm1.nsg13_lv_nmos[vdss])
  let m3 = 1e3 * (@n.xcore.xm3_1.xm1.nsg13_lv_nmos[vds] - @n.xcore.xm3_1.xm1.nsg13_lv_nmos[vdss])
  let m5 = 1e3 * (@n.xcore.xm5_1.xm1.nsg13_lv_nmos[vds] - @n.xcore.xm5_1.xm1.nsg13_lv_nmos[vdss])
  let m6 = 1e3 * (@n.xcore.xm6_1.xm1.nsg13_lv_nmos[vds] - @n.xcore.xm6_1.xm1.nsg13_lv_nmos[vdss])
  let mp1 = 1e3 * (@n.xcore.xmp1.nsg13_lv_pmos[vds] - @n.xcore.xmp1.nsg13_lv_pmos[vdss])
  let mp4 = 1e3 * (@n.xcore.xmp4.nsg13_lv_pmos[vds] - @n.xcore.xmp4.nsg13_lv_pmos[vdss])

  * The lesser of two at each state. The products keep a nan of either
  * side, which a plain comparison would drop.
  let side = m1 lt m4
  let m1_state = m1 * side + m4 * (1 - side)
  let side = mp1 lt mp4
  let bleed_state = mp1 * side + mp4 * (1 - side)
  let side = m2 lt m3
  let quad_p = m2 * side + m3 * (1 - side)
  let side = m5 lt m6
  let quad_n = m5 * side + m6 * (1 - side)
  let side = quad_p lt quad_n
  let quad_state = quad_p * side + quad_n * (1 - side)

  let m1_margin_minus_mv = m1_state[0]
  let m1_margin_cm_mv = m1_state[1]
  let m1_margin_plus_mv = m1_state[2]
  let quad_margin_minus_mv = quad_state[0]
  let quad_margin_cm_mv = quad_state[1]
  let quad_margin_plus_mv = quad_state[2]
  let bleed_margin_minus_mv = bleed_state[0]
  let bleed_margin_cm_mv = bleed_state[1]
  let bleed_margin_plus_mv = bleed_state[2]
  let m1_margin_mv = vecmin(m1_state)
  let quad_margin_mv = vecmin(quad_state)
  let bleed_margin_mv = vecmin(bleed_state)

  * I0 over the M1 current, parked
  let bleed_ratio = i(vprobeb)[1] / i(vprobe1)[1]

  print bleed_ratio
  print m1_margin_cm_mv m1_margin_plus_mv m1_margin_minus_mv m1_margin_mv
  print quad_margin_cm_mv quad_margin_plus_mv quad_margin_minus_mv quad_margin_mv
  print bleed_margin_cm_mv bleed_margin_plus_mv bleed_margin_minus_mv bleed_margin_mv
end

* The LO alone from the operating point. Its first periods move the mean
* of X1 and X4, which kicks the gate bias of M1 and M4 through Cgd, and Rb
* behind Cc brings it back with a time constant of tens of ns, so the first
* 150 ns are left out, and the mean currents are read over the window.
tran $&step_size $&end_time 150e-9 $&step_size
linearize i(vprobeb) i(vprobe1)

* the window from 150 ns; the point after it is the first of the next period
let bleed = i(vprobeb)
let input = i(vprobe1)
if length(bleed) lt points
  echo "Error: the LO transient holds less than its window after the settling"
else
  let bleed_ratio_lo = mean(bleed[0,points-1]) / mean(input[0,points-1])
  print bleed_ratio_lo
end
.endc
.end
