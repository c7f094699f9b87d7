# made by cirfet size designs/wlan5g_lna.tcl
name            wlan5g_lna
density         7
units           {m1 18 m2 18 mb 2 mbc 2}
bond_wires      1
bond            {L 6e-10 R 0.2 k 0.25}
ibias           0.000376703
cc              {c 2.00421e-12 side 36.5}
c1              {c 1.88268e-13 side 11.15}
rb              {r 19665.7 w 0.5 l 38}
lg              4.51926e-09
lg_formula      5.73207e-09
ld              3.42532e-09
q               10
loading         2
current         0.00346548
pair_wiring     {rail {d 4.87673e-15 g -2.01795e-15 s -2.07365e-16 x -4.3869e-16} same {d 7.08209e-15 g 1.09947e-14 s 2.38269e-14 x 2.05676e-14} own {{g s} 2.15235e-15 {g x} 1.22075e-15 {s x} 1.11668e-15 {x d} 7.36928e-16} cross {{g s} 2.19628e-15 {g x} 1.70621e-15 {s x} 1.4251e-16 {x d} 4.08893e-16} gate 2.28644 source 1.59262 mirror 11.0102 cascode 2.79877}
input_wiring    {input 1.42622e-14 gate 6.97014e-15 bridge 3.35526e-15 series 3.85039}
output_wiring   {drain 2.81072e-15 same 1.30928e-15 out 3.13162e-15 bridge 9.585e-16 series 0.60587}
