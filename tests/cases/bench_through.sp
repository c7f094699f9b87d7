* Known answer of the noise bench: the source alone, its balun straight
* into the noiseless loads, so NF reads 0.00 dB at any temperature.
vthroughp rfp outp 0
vthroughn rfn outn 0
