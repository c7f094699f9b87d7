# Dummy of the unit finger pair: the same device, with gate, source and
# drain joined on Metal1 to VSS.
namespace import -force ::cirfet::draw::*

start lna_dummy

# active and gates
rect ndiff 0.14 0.50 1.46 2.50
rect nmos  0.48 0.50 0.61 2.50
rect nmos  0.99 0.50 1.12 2.50

# source, drain, source strips
foreach x {0.185 0.695 1.205} {
    rect ndc [expr {$x + 0.025}] 0.57 [expr {$x + 0.185}] 2.43
    rect m1  $x 0.115 [expr {$x + 0.21}] 2.885
}

# gate bars, joined to the strips
foreach {y0 y1} {2.63 2.93 0.07 0.37} {
    rect poly 0.48 [expr {min($y0, 2.50)}] 0.61 [expr {max($y1, 0.50)}]
    rect poly 0.99 [expr {min($y0, 2.50)}] 1.12 [expr {max($y1, 0.50)}]
    rect poly 0.43 $y0 1.17 $y1
    rect pc 0.50 [expr {$y0 + 0.07}] 0.66 [expr {$y0 + 0.23}]
    rect pc 0.94 [expr {$y0 + 0.07}] 1.10 [expr {$y0 + 0.23}]
    rect m1 0.185 [expr {$y0 + 0.045}] 1.415 [expr {$y0 + 0.255}]
}

port_label VSS m1 0.185 1.40 0.395 1.60 1

finish lna_dummy $magdir
