package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root cirfet]
package require cirfet::wiring
package require cirfet::tiler
package require cirfet::pair

# The coupling between the two sides' same net of the input pair, per input
# unit of a side, as the sizer reads it from the pair fixtures (the slope of
# "same" at cascode ratio 1, between lna_pair_16_16 and lna_pair_32_32),
# against hand figures from the drawing (cirfet/layout/pair.tcl,
# cirfet/layout/tiler.tcl, cells/lna_unit.tcl) and Magic's rules for the kit
# (the first style of ihp-sg13g2-extract.tech). The ngspice runs of the
# spreads go to folder.

set folder [file join $root build tests pair_wiring]

proc extracted_fF {node} {
    if {![info exists ::pair_wiring_fixtures]} {
        file mkdir $::folder
        set ::pair_wiring_fixtures [cirfet::wiring::pair_fixtures $::root $::folder]
    }
    expr {[dict get $::pair_wiring_fixtures ratios 1 slope same $node] * 1e15}
}

# Magic's sidewall rule: c aF/um over (s + offset) for length um of two
# facing edges s um apart, in aF
proc sidewall {c offset s length} {
    expr {$c / ($s + $offset) * $length}
}

# Magic spreads the fringe of an edge over the side halo: a shape d0 to d1
# um from the edge takes (2/pi) (atan(k d1) - atan(k d0)) of it, where k is
# 0.02 /um per aF/um^2 of the two layers' overlap rule, 1.3445 /um for
# Metal4 and Metal5 (67.225 aF/um^2), and the fringe stops at the nearest
# shape on the edge's own layer. A Metal5 edge over Metal4 that runs 2 um
# past it gives 0.773 of 49.517 aF/um by this, and Magic 8.3.629 the same.
proc share {d0 d1} {
    set k [expr {0.02 * 67.225}]
    expr {0.6366 * (atan($k * $d1) - atan($k * $d0))}
}

# {hand figure in fF, whether the extraction is within 15% of it}
proc verdict {hand node} {
    set ratio [expr {[extracted_fF $node] / ($hand / 1000.0)}]
    list [format %.3f [expr {$hand / 1000.0}]] [expr {$ratio > 0.85 && $ratio < 1.15}]
}

# The buses of the two fixtures, as plan draws them for a side's current of
# 0.14 mA a unit: DP and DN 1.4 um wide in lna_pair_16_16 and 2.7 um in
# lna_pair_32_32, 2.0 um apart; SP and SN 2.0 and 2.7 um, 2.0 um apart; XP
# and XN 0.5 um, 1.0 um apart, and row 2 at 6.6 um. The hand figures below
# take these numbers, and this test fails when the drawing moves off them.
test pair_wiring-2.1 {the bus widths and gaps that the hand figures take} -body {
    lmap n {16 32} {
        lassign [cirfet::pair::plan $n $n [expr {$n * 0.14e-3}]] buses row2
        set values {}
        foreach {a b} {DP DN SP SN XP XN} {
            lassign [dict get $buses $a] a0 aw
            lassign [dict get $buses $b] b0 bw
            set gap [expr {$a eq "SP" ? $a0 - $b0 - $bw : $b0 - $a0 - $aw}]
            lappend values [format %g $aw] [format %g $bw] [format %.3g $gap]
        }
        concat $values [format %g $row2]
    }
} -result {{1.4 1.4 2 2 2 2 0.5 0.5 1 6.6} {2.7 2.7 2 2.7 2.7 2 0.5 0.5 1 6.6}}

# DP and DN are Metal5 buses 2.0 um apart, and each unit of a side adds
# 3.2 um to the facing edges: 53.129 aF/um / (2.0 + 0.021 um). The drain
# straps of row 2 (Metal4, 0.21 um wide, in the middle of each unit) run up
# from row 2 + 1.93 um, DP's to DP + 0.65 um and DN's on under DP to DN.
# Each B unit's strap crosses DP: 67.225 aF/um^2 over 0.21 um by the bus
# width W; DP's two edges fringe onto it, 49.517 aF/um over 0.21 um, across
# the 2.0 um gap above and along the 3.47 um of strap below; and the strap's
# two sides fringe up onto DP, 41.956 aF/um over W, the side by the other
# B unit 1.39 um from that unit's strap, the side by an A unit 1.39 um from
# the A unit's strap for the 0.65 um that it reaches into DP and 4.59 um
# from the next B unit's strap above that. The buses widen with the
# fixture, from 1.4 to 2.7 um, so the slope (C(32) - C(16)) / 16 takes the
# crossings at 2 c(2.7) - c(1.4). Where an A unit meets a B unit in row 2,
# once per unit of a side in A B B A, the two drain straps run side by side
# 1.39 um apart for 4.12 um, 49.526 aF/um / (1.39 + 0.004 um), and their
# Metal3 pads for 0.70 um, 37.679 aF/um / (1.39 - 0.045 um). Left out: the
# bus ends (fixed), and the fringe of DP onto the Metal3 pads under the
# straps, which the straps shield.
test pair_wiring-1.1 {drain-to-drain coupling per unit against the hand figure} -body {
    set crossing [lmap w {1.4 2.7} {
        expr {0.21 * $w * 67.225 + 0.21 * 49.517 * ([share 0 2.0] + [share 0 3.47])
            + 41.956 * ($w * [share 0 1.39] + 0.65 * [share 0 1.39] + ($w - 0.65) * [share 0 4.59])}
    }]
    lassign $crossing at16 at32
    set buses [sidewall 53.129 0.021 2.0 3.2]
    set crossings [expr {(32 * $at32 - 16 * $at16) / 16.0}]
    set straps [expr {[sidewall 49.526 0.004 1.39 4.12] + [sidewall 37.679 -0.045 1.39 0.70]}]
    verdict [expr {$buses + $crossings + $straps}] d
} -result {0.584 1}

# XP and XN are Metal5 buses 0.5 um wide and 1.0 um apart in both
# fixtures, and each unit of a side adds 3.2 um to the facing edges:
# 53.129 aF/um / (1.0 + 0.021 um). Where an A unit meets a B unit in row 2,
# once per unit of a side, the two sides' source strips face each other
# 0.37 um apart: Metal1 for 1.96 um (28.735 aF/um / (0.37 - 0.057 um)),
# Metal2 for 1.56 um (40.981 / (0.37 - 0.033)), the Metal3 pads for 0.70 um
# (37.679 / (0.37 - 0.045)), and the Metal4 straps for the 1.57 um from
# XN's landing at 6.10 um to their pads at 7.67 um (49.526 / (0.37 +
# 0.004)). At the same boundary in row 1 the two drain straps run 1.39 um
# apart from 1.93 um up to 4.60 um, where the A unit's row 2 strap comes
# down between them, and their pads for 0.70 um; and from 4.60 to 6.10 um
# the A unit's row 2 source strap runs 0.88 um from the B unit's row 1
# drain strap. Three straps cross the other side's bus, 0.21 um by 0.5 um
# of overlap (67.225 aF/um^2) each, with the fringe of the bus's edges
# (49.517 aF/um over 0.21 um) and of the strap's sides (41.956 aF/um over
# 0.5 um) as in pair_wiring-1.1: the B unit's row 1 drain strap under XP,
# 1.0 um of it in the gap above and 2.57 um below, its sides 1.39 um from
# the next drain straps but 0.88 um from the A unit's row 2 strap for 0.4
# um; and the A unit's two row 2 source straps under XN, 1.0 um in the gap
# below and 1.17 um above, their inner sides 0.81 um apart, the outer sides
# 0.37 um from the neighbour's source strap (0.1 um of it 0.88 um from the B
# unit's drain strap, below the B strap's end). Left out: the bus ends
# (fixed), and the fringe between the straps and the Metal3 gate buses.
test pair_wiring-1.2 {cascode node coupling per unit against the hand figure} -body {
    set buses [sidewall 53.129 0.021 1.0 3.2]
    set row2 [expr {[sidewall 28.735 -0.057 0.37 1.96] + [sidewall 40.981 -0.033 0.37 1.56]
        + [sidewall 37.679 -0.045 0.37 0.70] + [sidewall 49.526 0.004 0.37 1.57]}]
    set row1 [expr {[sidewall 49.526 0.004 1.39 2.67] + [sidewall 37.679 -0.045 1.39 0.70]
        + [sidewall 49.526 0.004 0.88 1.5]}]
    set under_xp [expr {0.21 * 0.5 * 67.225 + 0.21 * 49.517 * ([share 0 1.0] + [share 0 2.57])
        + 41.956 * (0.6 * [share 0 1.39] + 0.4 * [share 0 0.88])}]
    set under_xn [expr {2 * (0.21 * 0.5 * 67.225 + 0.21 * 49.517 * ([share 0 1.0] + [share 0 1.17]))
        + 41.956 * (1.0 * [share 0 0.81] + 0.9 * [share 0 0.37] + 0.1 * [share 0 0.88])}]
    verdict [expr {$buses + $row2 + $row1 + $under_xp + $under_xn}] x
} -result {1.147 1}

# SP and SN are Metal5 buses 2.0 um apart, and each unit of a side adds
# 3.2 um to the facing edges: 53.129 aF/um / (2.0 + 0.021 um). Where an A
# unit meets a B unit in row 1, once per unit of a side, the two source
# strips face each other 0.37 um apart on Metal1 (1.96 um), Metal2 (1.56
# um) and the Metal3 pads (0.70 um), and the Metal4 straps run side by side
# for the 3.82 um from their pads at 1.07 um down to the end of the A
# strap, 0.65 um inside SP (the rules as in pair_wiring-1.2). Each B unit's
# two source straps cross SP to SN: 0.21 um by the bus width W of overlap
# (67.225 aF/um^2) each, SP's edges fringing onto each across the 2.0 um
# gap and along the 3.17 um of strap above, and the straps' sides fringing
# up onto SP over W, the inner sides 0.81 um apart, the sides at the B B
# boundary 0.37 um apart, and the side by an A unit 0.37 um from the A
# strap for 0.65 um and 3.57 um from the next B strap beyond it. SP is 2.0
# um wide in lna_pair_16_16 and 2.7 um in lna_pair_32_32, so the slope
# takes the crossings at 2 c(2.7) - c(2.0). Left out: the bus ends (fixed),
# and the fringe of SP onto the Metal3 pads, which the straps shield.
test pair_wiring-1.3 {source-to-source coupling per unit against the hand figure} -body {
    set crossing [lmap w {2.0 2.7} {
        expr {2 * 0.21 * $w * 67.225 + 2 * 0.21 * 49.517 * ([share 0 2.0] + [share 0 3.17])
            + 41.956 * ($w * (2 * [share 0 0.81] + [share 0 0.37]) + 0.65 * [share 0 0.37]
            + ($w - 0.65) * [share 0 3.57])}
    }]
    lassign $crossing at16 at32
    set buses [sidewall 53.129 0.021 2.0 3.2]
    set boundary [expr {[sidewall 28.735 -0.057 0.37 1.96] + [sidewall 40.981 -0.033 0.37 1.56]
        + [sidewall 37.679 -0.045 0.37 0.70] + [sidewall 49.526 0.004 0.37 3.82]}]
    set crossings [expr {(32 * $at32 - 16 * $at16) / 16.0}]
    verdict [expr {$buses + $boundary + $crossings}] s
} -result {1.471 1}

# The output fixture's C1 strap: the drain's port sits on the Metal5 landing
# of two by two TopVia1, 2.2 ohm each in the kit's extraction rules, and the
# TopMetal1 strap, 2.54 um wide at 18 mohm per square, runs from the
# landing's centre up to C1's plate at y = 21.0 um: from DP's centre at
# 13.35 um and from DN's at 18.05 um, the buses of the 32 unit plan.
test pair_wiring-3.1 {C1's series resistance in the output fixture against the hand figure} -body {
    set output [cirfet::wiring::output [file join $root build extracted lna_output.spice] lna_output \
        [file join $folder output]]
    set vias [expr {2.2 / 4}]
    set hand [expr {$vias + 0.018 * ((21.0 - 13.35) + (21.0 - 18.05)) / 2 / 2.54}]
    set ratio [expr {[dict get $output series] / $hand}]
    list [format %.3f $hand] [expr {$ratio > 0.85 && $ratio < 1.15}]
} -result {0.588 1}

cleanupTests
