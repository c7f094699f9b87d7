# The proof mixer's input with the LO 2.5 MHz below the RF: RF at 2.445 GHz
# (978 IF periods) and the LO at 2.4425 GHz (977)
name            wlan2g4_mixer_low_lo
kind            mixer
specification   signoff/mixer.limits.toml
rf              2.445e9
lo              2.4425e9
vdd             1.2
current_budget  10e-3
lo_amplitude    0.3
bleed           0.75
corners         {tt 0 tt 85 ss 0 ss 85 ff 0 ff 85}
