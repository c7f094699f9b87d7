# made by hand: a sizing without output_wiring
name            wlan5g_lna
units           {m1 2 m2 1 mb 1 mbc 1}
ibias           0.0002
pair_wiring     {rail {g 1e-15 d 2e-15} same {s 3e-15} own {{g x} 4e-15} cross {{s d} 5e-15} gate 6.5 source 0.75}
input_wiring    {input 1e-15 gate 2e-15 bridge 0.5e-15 series 3.5}
