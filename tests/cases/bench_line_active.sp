* Known answer of the sparam bench: the same line with -50 kohm across it
* at both ends, a small negative resistance, so mu falls just below 1
* (least 0.97056 at 20 GHz by hand).
racrossin rfp rfn -50k
lp rfp outp 1n
ln rfn outn 1n
racrossout outp outn -50k
iprobe 0 probe dc 1m
vprobep probe 0 0
