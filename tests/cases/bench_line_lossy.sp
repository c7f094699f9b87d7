* Known answer of the sparam bench: 1 nH in each line and 50 kohm across
* the lines at both ends, passive and lossy, so mu stays above 1 (least
* 1.0000315 at 1 GHz by hand).
racrossin rfp rfn 50k
lp rfp outp 1n
ln rfn outn 1n
racrossout outp outn 50k
iprobe 0 probe dc 1m
vprobep probe 0 0
