* Known answer of the sparam and noise benches: a matched differential 3 dB
* pad at the circuit's temperature T. Its half circuit is a T of 8.5786 ohm,
* 141.42 ohm to the midplane and 8.5786 ohm, so S21 = -3.01 dB and
* F = 1 + T / 290 K.
rinp rfp midp 8.5786
rinn rfn midn 8.5786
racross midp midn 282.843
routp midp outp 8.5786
routn midn outn 8.5786
iprobe 0 probe dc 1m
vprobep probe 0 0
