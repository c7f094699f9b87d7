# Differential LNA for 4.4 to 4.6 GHz, in the 5G NR band n79, the proof design's input at another band
name            n79_lna
specification   signoff/n79_lna.limits.toml
band            {4.4e9 4.6e9}
source          50
vdd             1.2
current_budget  10e-3
inductor_q      10
bond_wire       {L 0.6e-9 R 0.2 k 0.25}
corners         {tt 0 tt 85 ss 0 ss 85 ff 0 ff 85}
