# Current-bleeding Gilbert mixer of a direct-conversion WLAN receiver
name            wlan5g_mixer
kind            mixer
specification   signoff/mixer.limits.toml
rf              5.25e9
lo              5.26e9
vdd             1.2
current_budget  10e-3
lo_amplitude    0.3
bleed           0.75
corners         {tt 0 tt 85 ss 0 ss 85 ff 0 ff 85}
