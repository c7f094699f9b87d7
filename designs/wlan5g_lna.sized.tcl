# made by cirfet size designs/wlan5g_lna.tcl
name            wlan5g_lna
density         7
units           {m1 16 m2 16 mb 2 mbc 2}
bond_wires      1
bond            {L 6e-10 R 0.2 k 0.25}
ibias           0.000376703
cc              {c 2.00421e-12 side 36.5}
c1              {c 1.81606e-13 side 10.95}
rb              {r 19665.7 w 0.5 l 38}
lg              4.82244e-09
lg_formula      6.32989e-09
ld              3.59485e-09
q               10
loading         2
current         0.00309127
pair_wiring     {rail {d 4.18617e-15 g -1.71747e-15 s -2.12325e-16 x -3.09334e-16} same {d 5.91048e-15 g 9.8416e-15 s 2.08673e-14 x 1.82457e-14} own {{g s} 1.93381e-15 {g x} 1.08898e-15 {s x} 9.9194e-16 {x d} 6.5478e-16} cross {{g s} 1.94979e-15 {g x} 1.51547e-15 {s x} 1.2655e-16 {x d} 3.60256e-16} gate 2.14146 source 1.63327 mirror 11.0102 cascode 3.14861}
input_wiring    {input 1.42622e-14 gate 6.97014e-15 bridge 3.35526e-15 series 3.85039}
output_wiring   {drain 2.81072e-15 same 1.30928e-15 out 3.13162e-15 bridge 9.585e-16 series 0.60587}
