# made by cirfet size designs/wman35_lna.tcl
name            wman35_lna
density         8
units           {m1 30 m2 16 mb 1 mbc 1}
bond_wires      1
bond            {L 6e-10 R 0.2 k 0.25}
ibias           0.000136852
cc              {c 2.00421e-12 side 36.5}
c1              {c 2.63472e-13 side 13.2}
rb              {r 19665.7 w 0.5 l 38}
lg              6.37685e-09
lg_formula      7.72784e-09
ld              5.92076e-09
q               10
loading         2
current         0.00395019
pair_wiring     {rail {d 4.69523e-15 g -3.68156e-15 s 2.2141e-16 x 4.71996e-15} same {d 6.98313e-15 g 1.79134e-14 s 4.15844e-14 x 3.32944e-14} own {{g s} 3.46356e-15 {g x} 2.13541e-15 {s x} 1.53445e-15 {x d} 5.54798e-16} cross {{g s} 3.67521e-15 {g x} 3.10173e-15 {s x} 2.86298e-16 {x d} 3.32701e-16} gate 3.24021 source 1.54792}
input_wiring    {input 1.42622e-14 gate 6.97014e-15 bridge 3.35526e-15 series 3.85039}
output_wiring   {drain 2.81072e-15 same 1.30928e-15 out 3.13162e-15 bridge 9.585e-16 series 0.60587}
