# made by cirfet size designs/n79_lna.tcl
name            n79_lna
density         7
units           {m1 24 m2 24 mb 2 mbc 2}
bond_wires      1
bond            {L 6e-10 R 0.2 k 0.25}
ibias           0.000376703
cc              {c 2.00421e-12 side 36.5}
c1              {c 2.3076e-13 side 12.35}
rb              {r 19665.7 w 0.5 l 38}
lg              4.95207e-09
lg_formula      6.04667e-09
ld              3.74028e-09
q               10
loading         2
current         0.00456864
pair_wiring     {rail {d 6.94841e-15 g -2.91936e-15 s -1.92485e-16 x -8.26757e-16} same {d 1.05969e-14 g 1.44541e-14 s 3.27057e-14 x 2.75334e-14} own {{g s} 2.80795e-15 {g x} 1.61605e-15 {s x} 1.4909e-15 {x d} 9.8337e-16} cross {{g s} 2.93575e-15 {g x} 2.27843e-15 {s x} 1.9039e-16 {x d} 5.54806e-16} gate 2.75135 source 1.54182 mirror 11.0102 cascode 2.09907}
input_wiring    {input 1.42622e-14 gate 6.97014e-15 bridge 3.35526e-15 series 3.85039}
output_wiring   {drain 2.81072e-15 same 1.30928e-15 out 3.13162e-15 bridge 9.585e-16 series 0.60587}
