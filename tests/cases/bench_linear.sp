* Linear stand-in of the twotone bench: the circuit of bench_cubic.sp with
* no cubic term, so whatever it reads at the IM3 frequencies is the
* numerical floor of the deck.
rinp rfp 0 50
rinn rfn 0 50
gout outn outp rfp rfn 0.02
