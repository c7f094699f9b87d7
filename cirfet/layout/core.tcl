# Tiler of lna_core: lna_pair with the DC blocks Cc, the bias resistors Rb
# and the output capacitors C1 around it, each side's parts mirrored about
# the pair, and every port labelled on metal in the top cell. Cc and C1 are
# cap_cmim drawn as a Metal5 plate under a MiM region with its TopVia1 and
# TopMetal1 (Magic's mimcc), Rb an rppd drawn as poly heads and a pres body.

package provide cirfet::core 0.1

namespace eval ::cirfet::core {
    # kit rules that set the drawing, in um
    variable plate 0.6
    variable top_width 1.7
    variable via5 0.62
    variable rb_width 0.5
    variable head 0.8
    variable gap 0.5

    # the bias line above everything, and C1 above the drain buses, 1 um
    # clear of them at least
    variable ibias_line 44.5
    variable c1_base 20.0

    # C1 of the output fixture, near the sizes that the search gives
    variable c1_fixture 11.0
}

proc ::cirfet::core::rect {layer x0 y0 x1 y1} {
    ::cirfet::tiler::rect $layer $x0 $y0 $x1 $y1
}

# A cap_cmim of side s with its lower left MiM corner at x y: the Metal5
# plate around it is the bottom plate, TopMetal1 over it the top plate
proc ::cirfet::core::mim {x y side} {
    variable plate
    rect m5 [expr {$x - $plate}] [expr {$y - $plate}] [expr {$x + $side + $plate}] [expr {$y + $side + $plate}]
    rect mimcc $x $y [expr {$x + $side}] [expr {$y + $side}]
}

# A stack of vias from Metal1 (or a lower metal) to Metal5, centred at x
# y, with count by count vias on each level at 0.42 um pitch: one on 0.5 um
# pads, three on 1.2 um pads. A single Via3 or Via4 is 9 ohm in the kit's
# extraction rules, so a stack that carries signal takes three by three.
proc ::cirfet::core::stack {x y {from 1} {to 5} {count 1}} {
    set layers {m1 m2 m3 m4 m5}
    set vias {via1 via2 via3 via4}
    set half [expr {0.25 + 0.21 * ($count - 1) + ($count > 1 ? 0.14 : 0.0)}]
    for {set level $from} {$level <= $to} {incr level} {
        rect [lindex $layers $level-1] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        if {$level == $to} {
            continue
        }
        for {set i 0} {$i < $count} {incr i} {
            for {set j 0} {$j < $count} {incr j} {
                set vx [expr {$x + 0.42 * ($i - ($count - 1) / 2.0)}]
                set vy [expr {$y + 0.42 * ($j - ($count - 1) / 2.0)}]
                rect [lindex $vias $level-1] [expr {$vx - 0.1}] [expr {$vy - 0.1}] [expr {$vx + 0.1}] [expr {$vy + 0.1}]
            }
        }
    }
}

# TopVia1 from Metal5 to TopMetal1, centred at x y, count by count at
# 1.04 um pitch
proc ::cirfet::core::via5 {x y {count 1}} {
    variable via5
    variable top_width
    set half [expr {$via5 / 2}]
    set reach [expr {0.5 + ($count - 1) * 0.52}]
    rect m5 [expr {$x - $reach}] [expr {$y - $reach}] [expr {$x + $reach}] [expr {$y + $reach}]
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j < $count} {incr j} {
            set vx [expr {$x + 1.04 * ($i - ($count - 1) / 2.0)}]
            set vy [expr {$y + 1.04 * ($j - ($count - 1) / 2.0)}]
            rect via5 [expr {$vx - $half}] [expr {$vy - $half}] [expr {$vx + $half}] [expr {$vy + $half}]
        }
    }
}

# A vertical rppd: body of the given length above y, a contacted poly head
# at each end. Returns the centres of the two head contacts.
proc ::cirfet::core::rppd {x y length} {
    variable rb_width
    variable head
    set x1 [expr {$x + $rb_width}]
    set top [expr {$y + $length}]
    rect pres $x $y $x1 $top
    rect poly $x [expr {$y - $head}] $x1 $y
    rect poly $x $top $x1 [expr {$top + $head}]
    set middle [expr {$x + $rb_width / 2}]
    # SalBlock ends where the body does, and the kit wants each contact
    # exactly 0.2 um from it (Rppd.c)
    set low [expr {$y - 0.28}]
    set high [expr {$top + 0.28}]
    foreach c [list $low $high] {
        rect pc [expr {$middle - 0.08}] [expr {$c - 0.08}] [expr {$middle + 0.08}] [expr {$c + 0.08}]
    }
    return [list [list $middle $low] [list $middle $high]]
}

# One side: Cc beside the pair with its top plate strapped to the gate bus,
# Rb beside the ring from the gate to the bias line. sense is -1 on the
# left of the pair and +1 on the right; edge is the ring's outer edge on
# that side, gate {x y0 y1} the end of the gate's Metal3 bus, and line the
# length of the Metal3 from there out to Cc's strap, which both sides share.
proc ::cirfet::core::side {sense edge gate cc_side rb_length line} {
    variable plate
    variable top_width
    variable ibias_line
    variable rb_width
    variable gap
    lassign $gate gate_x gate_y0 gate_y1
    set gate_y [expr {($gate_y0 + $gate_y1) / 2}]

    # Rb 0.8 um outside the ring, where its EXTBlock keeps 0.31 um from the
    # ring's pSD (EXTB.c), and the stack where Cc's strap lands
    set rb_x [expr {$sense < 0 ? $edge - 1.3 : $edge + 0.8}]
    set stack_x [expr {$gate_x + $sense * ($line - 0.65)}]
    set cc_edge [expr {$stack_x + $sense * 2.0}]
    set cc_x [expr {$sense < 0 ? $cc_edge - $cc_side : $cc_edge}]
    set cc_y [expr {$gate_y - $cc_side / 2}]

    # gate: Metal3 from 0.4 um inside the pair's bus out to the stack
    set x0 [expr {min($gate_x - 0.4, $stack_x - 0.25)}]
    set x1 [expr {max($gate_x + 0.4, $stack_x + 0.25)}]
    rect m3 $x0 $gate_y0 $x1 $gate_y1

    # outside the pair the line is 0.8 um wider, below the bus's band
    set out0 [expr {$sense < 0 ? $x0 : $edge}]
    set out1 [expr {$sense < 0 ? $edge : $x1}]
    rect m3 $out0 [expr {$gate_y0 - 0.8}] $out1 $gate_y1

    # Cc, its top plate strapped on TopMetal1 to the stack
    mim $cc_x $cc_y $cc_side
    set strap0 [expr {$sense < 0 ? $cc_x + $cc_side : $stack_x - 1.27}]
    set strap1 [expr {$sense < 0 ? $stack_x + 1.27 : $cc_x}]
    rect m6 $strap0 [expr {$gate_y - 1.27}] $strap1 [expr {$gate_y + 1.27}]
    via5 $stack_x $gate_y 2
    stack $stack_x $gate_y 3 5 3

    # Rb from the gate up to the bias line
    set body0 [expr {$gate_y + 1.0}]
    set length $rb_length
    lassign [rppd $rb_x $body0 $length] low high
    lassign $low lx ly
    stack $lx $ly 1 3
    rect m3 [expr {$lx - 0.25}] $gate_y0 [expr {$lx + 0.25}] [expr {$ly + 0.25}]
    lassign $high hx hy
    stack $hx $hy 1 5
    rect m5 [expr {$hx - 0.5}] $hy [expr {$hx + 0.5}] [expr {$ibias_line + 1.0}]
    return [dict create cc [list $cc_x $cc_y] rb [list $rb_x $body0 $length] bias_x $hx]
}

# The gate line that both sides share: the longer of the two that put the
# strap 3 um outside the ring
proc ::cirfet::core::line {geometry} {
    lassign [dict get $geometry ring] rx0 ry0 rx1 ry1
    set left [expr {[lindex [dict get $geometry gp] 0] + 0.65 - ($rx0 - 3.0)}]
    set right [expr {($rx1 + 3.0) - [lindex [dict get $geometry gn] 0] + 0.65}]
    return [expr {max($left, $right)}]
}

# The input fixture: one side's Cc, strap, gate line and Rb, with no pair,
# whose extraction gives what the core adds at INP and at the gate. Its
# gate line is a nominal 10 um, because the core's depends on the mirror.
proc ::cirfet::core::fixture {cc_side rb_length} {
    set gate {10.0 -0.71 -0.2}
    set result [side -1 3.65 $gate $cc_side $rb_length 10.0]
    lassign [dict get $result cc] x y
    variable plate
    variable ibias_line
    ::cirfet::tiler::label_port INP m5 [expr {$x - $plate}] $y [expr {$x - $plate + 0.5}] [expr {$y + 0.5}] 1
    ::cirfet::tiler::label_port GP m3 9.6 -0.71 10.4 -0.2 2
    set bias [dict get $result bias_x]
    ::cirfet::tiler::label_port IBIAS m5 [expr {$bias - 0.5}] $ibias_line [expr {$bias + 0.5}] [expr {$ibias_line + 1.0}] 3
    return $result
}

# lna_core around a placed lna_pair whose geometry pair::draw returned
proc ::cirfet::core::draw {geometry sizing} {
    variable plate
    variable top_width
    variable ibias_line
    variable c1_base
    set cc_side [dict get $sizing cc side]
    set c1_side [dict get $sizing c1 side]
    lassign [dict get $geometry ring] rx0 ry0 rx1 ry1

    set rb_length [dict get $sizing rb l]
    set line [line $geometry]
    set left [side -1 $rx0 [dict get $geometry gp] $cc_side $rb_length $line]
    set right [side 1 $rx1 [dict get $geometry gn] $cc_side $rb_length $line]

    # the bias line joins both Rb and the pair's IBIAS bus
    lassign [dict get $geometry buses IBIAS] bx0 by0 bx1 by1
    set bias_x [expr {$bx0 + 0.5}]
    rect m5 [expr {[dict get $left bias_x] - 0.5}] $ibias_line [expr {[dict get $right bias_x] + 0.5}] [expr {$ibias_line + 1.0}]
    rect m5 [expr {$bias_x - 0.5}] $by0 [expr {$bias_x + 0.5}] [expr {$ibias_line + 1.0}]

    # C1 above the drain buses, clear of the bias lines
    set dp [dict get $geometry buses DP]
    set dn [dict get $geometry buses DN]
    set outputs [outputs $dp $dn $c1_side [expr {$bias_x + 1.5 + $plate}] [expr {[dict get $right bias_x] - 1.5}]]
    dict with outputs {}

    # ports, on metal of the top cell
    set port 0
    lassign [dict get $left cc] x y
    ::cirfet::tiler::label_port INP m5 [expr {$x - $plate}] $y [expr {$x - $plate + 0.5}] [expr {$y + 0.5}] [incr port]
    lassign [dict get $right cc] x y
    ::cirfet::tiler::label_port INN m5 [expr {$x + $cc_side + $plate - 0.5}] $y [expr {$x + $cc_side + $plate}] [expr {$y + 0.5}] [incr port]
    foreach net {SP SN} {
        lassign [dict get $geometry buses $net] x0 y0 x1 y1
        ::cirfet::tiler::label_port $net m5 $x0 $y0 [expr {$x0 + 0.5}] $y1 [incr port]
    }
    set port [output_ports $outputs $port]
    ::cirfet::tiler::label_port IBIAS m5 [expr {$bias_x - 0.5}] $ibias_line [expr {$bias_x + 0.5}] [expr {$ibias_line + 1.0}] [incr port]
    lassign [dict get $geometry vdd] x y0 y1
    ::cirfet::tiler::label_port VDD m3 $x $y0 [expr {$x + 0.4}] $y1 [incr port]
    ::cirfet::tiler::label_port VSS m1 $rx0 1.6 [expr {$rx0 + 0.4}] 2.0 [incr port]
    return [dict create left $left right $right c1 [list $c1p_x $c1n_x]]
}

# C1 of each side above the drain buses dp and dn ({x0 y0 x1 y1}), over the
# middle of DP and between x low and high, each top plate strapped down on
# TopMetal1 to two by two TopVia1 on its bus. A drain bus that a short
# cascode row leaves short of its strap is drawn on to it. Returns the
# places that output_ports labels.
proc ::cirfet::core::outputs {dp dn c1_side low high} {
    variable plate
    variable c1_base
    lassign $dp dpx0 dpy0 dpx1 dpy1
    lassign $dn dnx0 dny0 dnx1 dny1
    set c1_y [expr {max($c1_base, $dny1 + 1.0 + $plate)}]
    set middle [expr {($dpx0 + $dpx1) / 2}]
    set c1p_x [expr {max($middle - 1.5 - $c1_side, $low)}]
    set c1n_x [expr {$c1p_x + $c1_side + 3.0}]
    if {$c1n_x + $c1_side + $plate > $high} {
        error "core: C1 of [format %.2f $c1_side] um does not fit between the bias lines"
    }
    set landings {}
    foreach {x y0 y1 bx0 bx1} [list $c1p_x $dpy0 $dpy1 $dpx0 $dpx1 $c1n_x $dny0 $dny1 $dnx0 $dnx1] {
        mim $x $c1_y $c1_side
        set strap_x [expr {$x + $c1_side / 2}]
        set via_y [expr {($y0 + $y1) / 2}]
        if {$strap_x - 1.1 < $bx0 || $strap_x + 1.1 > $bx1} {
            rect m5 [expr {min($bx0, $strap_x - 1.1)}] $y0 [expr {max($bx1, $strap_x + 1.1)}] $y1
        }
        rect m6 [expr {$strap_x - 1.27}] [expr {$via_y - 1.27}] [expr {$strap_x + 1.27}] [expr {$c1_y + 1.0}]
        via5 $strap_x $via_y 2
        lappend landings [list $strap_x $via_y]
    }
    return [dict create c1p_x $c1p_x c1n_x $c1n_x c1_y $c1_y landings $landings]
}

# The ports of the output: DP and DN where C1's strap lands, which is where
# Ld joins the drain as well, and OUTP and OUTN on C1's bottom plates
proc ::cirfet::core::output_ports {outputs port} {
    variable plate
    foreach net {DP DN} landing [dict get $outputs landings] {
        lassign $landing x y
        ::cirfet::tiler::label_port $net m5 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] [incr port]
    }
    set c1_y [dict get $outputs c1_y]
    foreach {net x} [list OUTP [dict get $outputs c1p_x] OUTN [dict get $outputs c1n_x]] {
        ::cirfet::tiler::label_port $net m5 [expr {$x - $plate}] [expr {$c1_y - $plate}] \
            [expr {$x - $plate + 0.5}] [expr {$c1_y - $plate + 0.5}] [incr port]
    }
    return $port
}

# lna_output: both sides' C1 as the core draws them, over pieces of the
# drain buses as the pair's plan draws them for 32 units a side, just long
# enough for the straps' landings and DP's crossing of DN, so that the pair
# fixtures' buses are not counted again
proc ::cirfet::core::output_fixture {c1_side} {
    lassign [::cirfet::pair::plan 32 32 [expr {32 * $::cirfet::pair::fixture_unit_current}]] buses
    lassign [dict get $buses DP] dpy dpw
    lassign [dict get $buses DN] dny dnw
    set middle 20.0
    set strap_p [expr {$middle - 1.5 - $c1_side / 2}]
    set strap_n [expr {$middle + 1.5 + $c1_side / 2}]
    rect m5 [expr {$strap_p - 1.5}] $dpy [expr {$strap_p + 1.5}] [expr {$dpy + $dpw}]
    set dn [list [expr {$strap_p - 2.0}] $dny [expr {$strap_n + 2.0}] [expr {$dny + $dnw}]]
    rect m5 {*}$dn
    # a DP as long on each side of the middle, for C1's place only
    set dp [list [expr {$strap_p - 1.5}] $dpy [expr {2 * $middle - $strap_p + 1.5}] [expr {$dpy + $dpw}]]
    set outputs [outputs $dp $dn $c1_side 0.0 1e6]
    output_ports $outputs 0
    return $outputs
}
