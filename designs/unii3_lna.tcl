# Differential LNA for 5.725 to 5.875 GHz, the WLAN band U-NII-3, the proof design's input at another band
# Of the bands tried, its sizing holds S21 nearest the sizer's limit, so it takes the tt-tables fault's third attempt (the design note "Sizing", section Planted faults); make check does not build it.
name            unii3_lna
specification   signoff/unii3_lna.limits.toml
band            {5.725e9 5.875e9}
source          50
vdd             1.2
current_budget  10e-3
inductor_q      10
bond_wire       {L 0.6e-9 R 0.2 k 0.25}
corners         {tt 0 tt 85 ss 0 ss 85 ff 0 ff 85}
