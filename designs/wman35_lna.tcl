# Differential LNA for 3.4 to 3.6 GHz, the proof design's input at another band
name            wman35_lna
specification   signoff/wman35_lna.limits.toml
band            {3.4e9 3.6e9}
source          50
vdd             1.2
current_budget  10e-3
inductor_q      10
bond_wire       {L 0.6e-9 R 0.2 k 0.25}
corners         {tt 0 tt 85 ss 0 ss 85 ff 0 ff 85}
