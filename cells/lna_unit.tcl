# Unit finger pair of sg13_lv_nmos: S G D G S, W = 2 um per finger,
# L = 0.13 um, one shared drain, gates contacted on poly bars at both ends.
# Source and drain come up to Metal2 strips, the gate bars to Metal2 pads.
namespace import -force ::cirfet::draw::*

start lna_unit

# active and gates
rect ndiff 0.14 0.50 1.46 2.50
rect nmos  0.48 0.50 0.61 2.50
rect nmos  0.99 0.50 1.12 2.50

# source, drain, source strips
foreach x {0.185 0.695 1.205} {
    rect ndc [expr {$x + 0.025}] 0.57 [expr {$x + 0.185}] 2.43
    rect m1  $x 0.52 [expr {$x + 0.21}] 2.48
    rect via1 [expr {$x + 0.005}] 0.77 [expr {$x + 0.205}] 2.23
    rect m2  $x 0.72 [expr {$x + 0.21}] 2.28
}

# gate bars, top and bottom
foreach {y0 y1} {2.63 2.93 0.07 0.37} {
    rect poly 0.48 [expr {min($y0, 2.50)}] 0.61 [expr {max($y1, 0.50)}]
    rect poly 0.99 [expr {min($y0, 2.50)}] 1.12 [expr {max($y1, 0.50)}]
    rect poly 0.43 $y0 1.17 $y1
    rect pc 0.50 [expr {$y0 + 0.07}] 0.66 [expr {$y0 + 0.23}]
    rect pc 0.94 [expr {$y0 + 0.07}] 1.10 [expr {$y0 + 0.23}]
    rect m1 0.45 [expr {$y0 + 0.045}] 1.15 [expr {$y0 + 0.255}]
    rect via1 0.70 [expr {$y0 + 0.05}] 0.90 [expr {$y0 + 0.25}]
    rect m2 0.44 [expr {$y0 + 0.045}] 1.16 [expr {$y0 + 0.255}]
}

# ports
port_label D m2 0.695 1.40 0.905 1.60 1
port_label G m2 0.70 2.675 0.90 2.885 2
port_label G m2 0.70 0.115 0.90 0.325 2
port_label S m2 0.185 1.40 0.395 1.60 3
port_label S m2 1.205 1.40 1.415 1.60 3

finish lna_unit $magdir
