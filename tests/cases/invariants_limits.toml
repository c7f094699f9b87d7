# Specification of the invariant check's cases: two corners of the proof specification
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt_0c"
process = "tt"
vdd = 1.2
temp = 0
params = {ind_q = 10, bond_l = 0.6e-9, bond_r = 0.2, bond_k = 0.25}

[[corner]]
name = "ss_0c"
process = "ss"
vdd = 1.2
temp = 0
res = "wcs"
cap = "wcs"
params = {ind_q = 10, bond_l = 0.6e-9, bond_r = 0.2, bond_k = 0.25}

[[spec]]
name = "s11_band"
figure = "sparam.s11_max_db"
max = -10
unit = "dB"
about = "worst differential S11 from 5.15 to 5.35 GHz"
