# made by cirfet size designs/wlan5g_lna.tcl
name            wlan5g_lna
density         7
units           {m1 24 m2 12 mb 1 mbc 1}
bond_wires      1
bond            {L 6e-10 R 0.2 k 0.25}
ibias           0.000188351
cc              {c 2.00421e-12 side 36.5}
c1              {c 1.81606e-13 side 10.95}
rb              {r 19665.7 w 0.5 l 38}
lg              3.68634e-09
lg_formula      4.30188e-09
ld              3.78486e-09
q               10
loading         2
current         0.00425448
pair_wiring     {rail {d 3.63315e-15 g -2.82215e-15 s 9.838e-17 x 3.55677e-15} same {d 5.22912e-15 g 1.44541e-14 s 3.27057e-14 x 2.5511e-14} own {{g s} 2.80795e-15 {g x} 1.70423e-15 {s x} 1.2457e-15 {x d} 4.4625e-16} cross {{g s} 2.93575e-15 {g x} 2.43578e-15 {s x} 2.24237e-16 {x d} 2.60703e-16} gate 2.75135 source 1.54182}
input_wiring    {input 1.42622e-14 gate 6.97014e-15 bridge 3.35526e-15 series 3.85039}
output_wiring   {drain 2.81072e-15 same 1.30928e-15 out 3.13162e-15 bridge 9.585e-16 series 0.60587}
