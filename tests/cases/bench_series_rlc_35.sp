* Known answer of the sparam bench at another band: 10 ohm, 1 nH and
* 2.0677793 pF in series in each line, resonant at 3.5 GHz. Zin of one side
* is 60 ohm there, S21 peaks there at 20 log10(100 / 110) = -0.828 dB.
rp rfp p1 10
lp p1 p2 1n
cp p2 outp 2.0677793p
rn rfn n1 10
ln n1 n2 1n
cn n2 outn 2.0677793p
iprobe 0 probe dc 1m
vprobep probe 0 0
