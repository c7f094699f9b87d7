# Differential LNA for 5.15 to 5.825 GHz, the WLAN front end's whole band, the proof design's input at another band
name            wlan5g_wide_lna
specification   signoff/wlan5g_wide_lna.limits.toml
band            {5.15e9 5.825e9}
source          50
vdd             1.2
current_budget  10e-3
inductor_q      10
bond_wire       {L 0.6e-9 R 0.2 k 0.25}
corners         {tt 0 tt 85 ss 0 ss 85 ff 0 ff 85}
