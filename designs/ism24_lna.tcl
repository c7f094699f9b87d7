# Differential LNA for the 2.4 GHz ISM band, 2.4 to 2.4835 GHz, the proof design's input at another band
# The sizer refuses it (the design note "Sizing", section What bounds the search); its rows are read from the proof design's specification.
name            ism24_lna
specification   signoff/lna.limits.toml
band            {2.4e9 2.4835e9}
source          50
vdd             1.2
current_budget  10e-3
inductor_q      10
bond_wire       {L 0.6e-9 R 0.2 k 0.25}
corners         {tt 0 tt 85 ss 0 ss 85 ff 0 ff 85}
