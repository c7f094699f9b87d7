# made by cirfet size designs/wlan5g_lna.tcl
name            wlan5g_lna
density         8
units           {m1 18 m2 10 mb 1 mbc 1}
bond_wires      2
bond            {L 6e-10 R 0.2 k 0.25}
ibias           0.000136852
cc              {c 2.00421e-12 side 36.5}
c1              {c 1.59234e-13 side 10.25}
rb              {r 19665.7 w 0.5 l 38}
lg              4.31265e-09
lg_formula      5.42183e-09
ld              4.53379e-09
q               10
loading         2
current         0.00247604
gate_wiring     {ground 3.05461e-15 drain -2.6092e-16 gate 9.49636e-15}
input_wiring    {input 1.42908e-14 gate 6.59099e-15 bridge 3.09314e-15}
