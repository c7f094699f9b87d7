# made by tclsh tests/cases/mixer_check_make.tcl
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "ss_0c"
process = "ss"
vdd = 1.2
temp = 0

[[corner]]
name = "ff_85c"
process = "ff"
vdd = 1.2
temp = 85

[[spec]]
name = "conversion_gain"
figure = "conversion.gain_db"
min = 10
stretch = true

[[spec]]
name = "bleed_ratio"
figure = "dc.bleed_ratio"
min = 0.7
