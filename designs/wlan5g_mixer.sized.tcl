# made by cirfet size designs/wlan5g_mixer.tcl
name            wlan5g_mixer
density         10
units           {m1 2 mb 1 quad 1 bleed 1 bleed_diode 1}
ibias           7.56564e-05
ibleed          8.0604e-05
x               0.266325
cc              {side 8.9}
rl              {w 1.0 l 59.3}
rb              {w 0.5 l 38.0}
replica         {rf {w 0.5 l 56.7} top {w 0.5 l 66.3} bottom {w 0.5 l 12.05}}
lo_amplitude    0.3
