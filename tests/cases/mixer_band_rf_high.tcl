# The proof mixer's input with RF at 24 GHz and the LO at 22 GHz, so the
# IF is 2 GHz (12 and 11 IF periods)
name            mixer_rf_high
kind            mixer
specification   signoff/mixer.limits.toml
rf              24e9
lo              22e9
vdd             1.2
current_budget  10e-3
lo_amplitude    0.3
bleed           0.75
corners         {tt 0 tt 85 ss 0 ss 85 ff 0 ff 85}
