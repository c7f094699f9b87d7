* Known circuit of the headroom bench: fixed voltages on the nets that the
* replicas read, in place of the core. Side N has the lower M1 drain and
* side P the lower M2 drain-source voltage, so the bench must take M1's
* margin from side N and M2's from side P.
vdd vdd 0 1.2
vgp xcore.gp 0 0.65
vgn xcore.gn 0 0.65
vsp sp 0 0
vsn sn 0 0
vxp xcore.xpair.xp 0 0.50
vxn xcore.xpair.xn 0 0.40
vdp dp 0 1.00
vdn dn 0 1.15
