* Known answer of the psrr bench: the supply reaches OUTP alone, through a
* divider that gives it a tenth of the ripple, and OUTN not at all. The
* differential output is 0.1 of the ripple (20.00 dB of rejection) and the
* common mode 0.05 (26.02 dB). The inputs and outputs end in the bench's
* own 50 ohm.
vdd vdd 0 {vdd}
rtop vdd tap 450
rbottom tap 0 50
eout outp 0 tap 0 1
rquiet outn 0 1k
