# One segment of the ptap guard ring. Segments abut on a 0.8 um pitch into
# a closed ring of Activ, pSD, Cont and Metal1.
namespace import -force ::cirfet::draw::*

start lna_tie

rect ptap 0 0 0.80 0.80
rect ptapc 0.32 0.32 0.48 0.48
rect m1 0 0 0.80 0.80

port_label VSS m1 0.30 0.30 0.50 0.50 1

finish lna_tie $magdir
