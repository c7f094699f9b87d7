# Differential 5.25 GHz LNA, the proof design's band at a 6 mA supply budget
# The sizer refuses it (the design note "Sizing", section What bounds the search).
name            wlan5g_6ma_lna
specification   signoff/lna.limits.toml
band            {5.15e9 5.35e9}
source          50
vdd             1.2
current_budget  6e-3
inductor_q      10
bond_wire       {L 0.6e-9 R 0.2 k 0.25}
corners         {tt 0 tt 85 ss 0 ss 85 ff 0 ff 85}
