# made by cirfet size designs/wlan5g_lna.tcl
name            wlan5g_lna
density         7
units           {m1 22 m2 22 mb 1 mbc 1}
bond_wires      1
bond            {L 6e-10 R 0.2 k 0.25}
ibias           0.000188351
cc              {c 2.00421e-12 side 36.5}
c1              {c 2.00215e-13 side 11.5}
rb              {r 19665.7 w 0.5 l 38}
lg              4.06265e-09
lg_formula      4.90999e-09
ld              3.13783e-09
q               10
loading         2
current         0.00409589
pair_wiring     {rail {d 6.2583e-15 g -2.61842e-15 s -1.969e-16 x -6.95589e-16} same {d 9.42529e-15 g 1.33009e-14 s 2.97461e-14 x 2.52115e-14} own {{g s} 2.58942e-15 {g x} 1.48428e-15 {s x} 1.36616e-15 {x d} 9.01223e-16} cross {{g s} 2.68926e-15 {g x} 2.08769e-15 {s x} 1.7443e-16 {x d} 5.06168e-16} gate 2.59275 source 1.55013}
input_wiring    {input 1.42622e-14 gate 6.97014e-15 bridge 3.35526e-15 series 3.85039}
output_wiring   {drain 2.81072e-15 same 1.30928e-15 out 3.13162e-15 bridge 9.585e-16 series 0.60587}
