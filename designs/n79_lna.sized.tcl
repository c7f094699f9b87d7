# made by cirfet size designs/n79_lna.tcl
name            n79_lna
density         8
units           {m1 20 m2 10 mb 2 mbc 2}
bond_wires      1
bond            {L 6e-10 R 0.2 k 0.25}
ibias           0.000273704
cc              {c 2.00421e-12 side 36.5}
c1              {c 1.93343e-13 side 11.3}
rb              {r 19665.7 w 0.5 l 38}
lg              5.28106e-09
lg_formula      6.64101e-09
ld              4.93644e-09
q               10
loading         2
current         0.00271738
pair_wiring     {rail {d 2.92465e-15 g -2.24967e-15 s 1.5815e-17 x 2.77835e-15} same {d 4.05978e-15 g 1.21478e-14 s 2.67865e-14 x 2.03221e-14} own {{g s} 2.37088e-15 {g x} 1.41677e-15 {s x} 1.0532e-15 {x d} 3.73885e-16} cross {{g s} 2.44277e-15 {g x} 1.99181e-15 {s x} 1.82864e-16 {x d} 2.12704e-16} gate 2.43742 source 1.5662 mirror 11.0102 cascode 3.71152}
input_wiring    {input 1.42622e-14 gate 6.97014e-15 bridge 3.35526e-15 series 3.85039}
output_wiring   {drain 2.81072e-15 same 1.30928e-15 out 3.13162e-15 bridge 9.585e-16 series 0.60587}
