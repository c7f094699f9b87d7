# The proof mixer's input at another band: RF at 2.44 GHz and the LO at
# 2.45 GHz, so the IF is 10 MHz and 50 ns hold 122.5 LO periods
name            wlan2g4_mixer
kind            mixer
specification   signoff/mixer.limits.toml
rf              2.44e9
lo              2.45e9
vdd             1.2
current_budget  10e-3
lo_amplitude    0.3
bleed           0.75
corners         {tt 0 tt 85 ss 0 ss 85 ff 0 ff 85}
