# Tiler of lna_pair: the input devices M1P and M1N interdigitated A B B A
# in one row, the cascodes M2P and M2N in a second row above, the replica
# mirror Mb under Mbc at the left end of both rows, a dummy at each row end
# and a closed ring of lna_tie segments around all of them.
#
# Each source and drain strip reaches its net through its own Metal4 strap
# to a Metal5 bus outside the rows, so no wire carries more than one unit's
# current until the 1 um buses, which hold 2 mA (SG13G2 Process
# Specification, section 2.15: Metal2 to Metal5 carry 0.6 mA up to 0.3 um
# wide and 2 mA/um above, a via 0.4 mA). The gates stay on the Metal3 buses
# of the leaf array. The pure procs run in any tclsh; draw needs Magic.

package provide cirfet::pair 0.1

namespace eval ::cirfet::pair {
    variable pitch 1.60
    variable strips {0.185 0.695 1.205}
    variable width 0.21
    variable pad {0.695 0.905}
    variable top_pad 2.675
    variable bottom_pad 0.115

    # rows, buses and ring, in um; the ring's sides are whole 0.8 um steps.
    # Metal5 buses, bottom edge and width, as plan sets them for a design;
    # these are its values for 16 units on both rows and 1.63 mA a side.
    variable row2 6.6
    variable buses {SP {-4.1 2.0} SN {-8.1 2.0} XP {4.5 0.5} XN {6.0 0.5} XB {4.5 0.5}
        DP {12.0 1.0} DN {15.0 1.0} IBIAS {12.0 1.0}}

    # the space between the two sides' buses of one kind
    variable bus_gap 2.0
    variable node_gap 1.0

    # current density of Metal5 above 0.3 um, A/um, and the share to spare
    variable density 2e-3
    variable spare 1.2

    # The pair fixtures that the sizer reads its wiring from (n1 n2 ...):
    # three sizes for each cascode ratio that the search may choose, the
    # largest of which bounds the search, since the spreads are not straight
    # in n1. Each is tiled at a side's current of n1 units of the current
    # per unit given here, the chosen density's at ff 85 C, but no more than
    # half the proof design's supply budget.
    variable fixtures {8 8 16 16 32 32 64 64 128 128 256 256 8 4 16 8 32 16 64 32 128 64 256 128 8 2 16 4 32 8 64 16 128 32 256 64}
    variable fixture_unit_current 0.14e-3
    variable fixture_side_current 5e-3
    # the mirror's units in every fixture, the sizer's least reference
    variable fixture_mirror_units 2
    variable ring_margin 1.2
    variable strap_room 1.6

    # Metal5 beyond the outer straps, which encloses each Via4
    variable overhang 0.05

    # nets of each kind of cell in each row: source, drain, gate
    variable nets {
        1 {A {SP XP GP} B {SN XN GN} M {VSS XB IBIAS}}
        2 {A {XP DP VDD} B {XN DN VDD} M {XB IBIAS VDD}}
    }
}

# plan

# The cells of both rows, left to right: D for a dummy, M for the mirror
# device of the row (Mb, Mbc), and A or B for the two sides.
proc ::cirfet::pair::rows {n1 n2 nb nbc} {
    foreach {name value} [list N1 $n1 N2 $n2 Nb $nb Nbc $nbc] {
        if {![string is integer -strict $value] || $value < 1} {
            error "pair: $name is '$value', not a whole number of 1 or more"
        }
    }
    if {$nb != $nbc} {
        error "pair: Mb has $nb units and Mbc $nbc, which must stand one above the other"
    }
    # the ring and the buses follow the input row
    if {$n2 > $n1} {
        error "pair: the cascode row of $n2 units per side is longer than the input row of $n1"
    }
    set mirror [lrepeat $nb M]
    set first [::cirfet::tiler::check_order [::cirfet::tiler::order $n1]]
    set second [::cirfet::tiler::check_order [::cirfet::tiler::order $n2]]
    return [list [concat D $mirror $first D] [concat D $mirror $second D]]
}

# Metal4 straps of one row: {x net direction} for each source and drain
# strip, down to the buses below the row or up to those above it. Mb's
# sources are tied to VSS on Metal1 and have no strap.
proc ::cirfet::pair::straps {row cells} {
    variable pitch
    variable strips
    variable nets
    set result {}
    set index 0
    foreach cell $cells {
        set x [expr {$index * $pitch}]
        incr index
        if {$cell eq "D"} {
            continue
        }
        lassign [dict get $nets $row $cell] source drain
        lassign $strips left middle right
        if {$source ne "VSS"} {
            lappend result [list [expr {$x + $left}] $source down] [list [expr {$x + $right}] $source down]
        }
        lappend result [list [expr {$x + $middle}] $drain up]
    }
    return $result
}

# Horizontal extent of each bus: from the first to the last strap that
# lands on it
proc ::cirfet::pair::extents {straps} {
    variable width
    set result [dict create]
    foreach strap $straps {
        lassign $strap x net
        if {[dict exists $result $net]} {
            lassign [dict get $result $net] low high
            dict set result $net [list [expr {min($low, $x)}] [expr {max($high, $x + $width)}]]
        } else {
            dict set result $net [list $x [expr {$x + $width}]]
        }
    }
    return $result
}

# Fails unless buses that share a height keep 0.21 um apart
proc ::cirfet::pair::check_buses {extents} {
    variable buses
    variable overhang
    set nets [dict keys $extents]
    foreach a $nets {
        foreach b $nets {
            if {[string compare $a $b] >= 0 || [lindex [dict get $buses $a] 0] != [lindex [dict get $buses $b] 0]} {
                continue
            }
            lassign [dict get $extents $a] a0 a1
            lassign [dict get $extents $b] b0 b1
            if {$a0 - $overhang < $b1 + $overhang + 0.21 && $b0 - $overhang < $a1 + $overhang + 0.21} {
                error "pair: buses $a and $b overlap at one height"
            }
        }
    }
    return $extents
}

# Heights and widths of the Metal5 buses, and the height of the cascode
# row, for n1 and n2 units per side and the worst M1 current of a side. A
# bus that carries a side's current is wide enough for it with a fifth to
# spare, and the source buses are 2 um at least, because their resistance
# degenerates M1. Where every input unit has its cascode above it (n2 = n1)
# the cascode nodes carry one unit's current sideways at most, so those
# buses are 0.5 um. The two sides' buses of one kind lie bus_gap or
# node_gap apart, where the first layout had them 0.4 um apart.
proc ::cirfet::pair::plan {n1 n2 current} {
    variable buses
    variable row2
    variable bus_gap
    variable node_gap
    variable density
    variable spare
    if {![string is double -strict $current] || $current <= 0 || $current > 0.02} {
        error "pair: a side's current of '$current' A is not a number from 0 to 20 mA"
    }
    rows $n1 $n2 1 1
    set side [expr {max(1.0, ceil($spare * $current / $density * 10 - 1e-9) / 10.0)}]
    set source [expr {max(2.0, $side)}]
    set node [expr {$n2 == $n1 ? 0.5 : $side}]

    # SP under the ring, SN below it; XP above the far B gate bus, XN above it
    set sp [expr {-2.1 - $source}]
    set sn [expr {$sp - $bus_gap - $source}]
    set xp 4.5
    set xn [expr {$xp + $node + $node_gap}]

    # row 2 at the first height above XN that keeps the ring whole 0.8 um steps
    set row2 6.6
    while {$row2 < $xn + $node + 0.1 - 1e-9} {
        set row2 [expr {$row2 + 0.8}]
    }
    set dp [expr {$row2 + 5.4}]
    set dn [expr {$dp + $side + $bus_gap}]
    set buses [dict create SP [list $sp $source] SN [list $sn $source] XP [list $xp $node] \
        XN [list $xn $node] XB [list $xp 0.5] DP [list $dp $side] DN [list $dn $side] IBIAS [list $dp 1.0]]
    return [list $buses $row2]
}

# The fixtures as {name n1 n2 current}
proc ::cirfet::pair::fixture_list {} {
    variable fixtures
    variable fixture_unit_current
    variable fixture_side_current
    variable fixture_mirror_units
    set result {}
    foreach {n1 n2} $fixtures {
        lappend result [list lna_pair_${n1}_$n2 $n1 $n2 \
            [expr {min($n1 * $fixture_unit_current, $fixture_side_current)}] $fixture_mirror_units]
    }
    return $result
}

# drawing, in Magic

proc ::cirfet::pair::rect {layer x0 y0 x1 y1} {
    ::cirfet::tiler::rect $layer $x0 $y0 $x1 $y1
}

# a via of the kind given, 0.2 um square, on a 0.21 um wire at x
proc ::cirfet::pair::via {kind x y} {
    rect $kind [expr {$x + 0.005}] $y [expr {$x + 0.205}] [expr {$y + 0.2}]
}

# One strip's way to its bus: a Via2 on the strip, a Metal3 pad, a Via3,
# and a Metal4 strap to a Via4 on the bus, 0.4 um inside its near edge or
# in the middle of a narrower bus
proc ::cirfet::pair::strap {x y0 direction bus} {
    variable width
    lassign $bus bottom size
    set inset [expr {min(0.4, ($size - 0.2) / 2)}]
    set middle [expr {$direction eq "down" ? $bottom + $size - $inset - 0.2 : $bottom + $inset}]
    if {$direction eq "down"} {
        set pad0 [expr {$y0 + 0.77}]
        via via2 $x [expr {$pad0 + 0.45}]
        rect m3 $x $pad0 [expr {$x + $width}] [expr {$pad0 + 0.70}]
        via via3 $x [expr {$pad0 + 0.05}]
        rect m4 $x [expr {$middle - 0.05}] [expr {$x + $width}] [expr {$pad0 + 0.30}]
    } else {
        set pad0 [expr {$y0 + 1.53}]
        via via2 $x [expr {$pad0 + 0.05}]
        rect m3 $x $pad0 [expr {$x + $width}] [expr {$pad0 + 0.70}]
        via via3 $x [expr {$pad0 + 0.45}]
        rect m4 $x [expr {$pad0 + 0.40}] [expr {$x + $width}] [expr {$middle + 0.25}]
    }
    via via4 $x $middle
}

proc ::cirfet::pair::draw {n1 n2 nb nbc current} {
    variable pitch

    lassign [rows $n1 $n2 $nb $nbc] first second
    plan $n1 $n2 $current
    set length [expr {[llength $first] * $pitch}]
    set main0 [expr {(1 + $nb) * $pitch}]

    place_cells $first $second

    set extents [source_drain_buses $first $second]
    set gates [input_gates $first $length $main0]
    set ibias [mirror_gate $main0 $extents]
    set vdd_top [cascode_gates $second]

    set ring [vss_ties $first $second $nb $length]
    lassign $ring ring_x0 ring_y0 ring_x1 ring_y1
    ::cirfet::tiler::ring $ring_x0 $ring_y0 $ring_x1 $ring_y1

    label_ports $main0 $gates $vdd_top $extents $ibias $ring_x0
    return [geometry $first $second $main0 $gates $vdd_top $extents $ibias $ring]
}

# units and dummies of both rows
proc ::cirfet::pair::place_cells {first second} {
    variable pitch
    variable row2
    foreach row {1 2} cells [list $first $second] y [list 0 $row2] {
        set index 0
        foreach cell $cells {
            set x [expr {$index * $pitch}]
            if {$cell eq "D"} {
                ::cirfet::tiler::place lna_dummy dummy_${row}_$index $x $y
            } else {
                ::cirfet::tiler::place lna_unit unit_${row}_${cell}_$index $x $y
            }
            incr index
        }
    }
}

# Sources and drains: straps to the Metal5 buses, and each bus from its
# first strap to its last. Returns the buses' extents.
proc ::cirfet::pair::source_drain_buses {first second} {
    variable row2
    variable buses
    variable overhang
    set all {}
    foreach row {1 2} cells [list $first $second] y [list 0 $row2] {
        foreach strap [straps $row $cells] {
            lassign $strap x net direction
            strap $x $y $direction [dict get $buses $net]
            lappend all $strap
        }
    }
    set extents [check_buses [extents $all]]
    dict for {net extent} $extents {
        lassign $extent x0 x1
        lassign [dict get $buses $net] y size
        rect m5 [expr {$x0 - $overhang}] $y [expr {$x1 + $overhang}] [expr {$y + $size}]
    }
    return $extents
}

# Input gates: A on the top pads and a far bus below, B on the bottom
# pads and a far bus above, each pair of buses strapped at the right.
# The far buses are 0.51 um wide, because a 0.21 um bus along the row
# put some 20 ohm in series with the far units' gates. Returns {ga_far
# gb_far far_extra gb_strap}, where the ports and lna_core meet them.
proc ::cirfet::pair::input_gates {first length main0} {
    variable pitch
    variable pad
    variable top_pad
    variable bottom_pad
    lassign $pad px0 px1

    set ga_far $::cirfet::tiler::ga_far
    set gb_far $::cirfet::tiler::gb_far
    set far_extra 0.60
    set ga_strap [expr {$length + 0.30}]
    set gb_strap [expr {$length + 0.90}]
    set ga_left [expr {$main0 - 0.24}]
    rect m3 [expr {$ga_left - 0.05}] $top_pad [expr {$ga_strap + 0.26}] [expr {$top_pad + 0.21}]
    rect m3 $ga_left [expr {$ga_far - $far_extra}] [expr {$ga_strap + 0.26}] [expr {$ga_far + 0.21}]
    rect m3 [expr {$main0 + 0.40}] $bottom_pad [expr {$gb_strap + 0.26}] [expr {$bottom_pad + 0.21}]
    rect m3 [expr {$main0 + 0.40}] $gb_far [expr {$gb_strap + 0.26}] [expr {$gb_far + 0.21 + $far_extra}]
    set index 0
    foreach cell $first {
        set x [expr {$index * $pitch}]
        incr index
        switch $cell {
            A {
                ::cirfet::tiler::via2 [expr {$x + $px0}] $top_pad
                rect m2 [expr {$x + $px0}] [expr {$ga_far - 0.045}] [expr {$x + $px1}] [expr {$bottom_pad + 0.21}]
                ::cirfet::tiler::via2 [expr {$x + $px0}] $ga_far
            }
            B {
                ::cirfet::tiler::via2 [expr {$x + $px0}] $bottom_pad
                rect m2 [expr {$x + $px0}] $top_pad [expr {$x + $px1}] [expr {$gb_far + 0.255}]
                ::cirfet::tiler::via2 [expr {$x + $px0}] $gb_far
            }
            M {
                ::cirfet::tiler::via2 [expr {$x + $px0}] $top_pad
            }
        }
    }
    rect m2 $ga_strap [expr {$ga_far - 0.045}] [expr {$ga_strap + 0.21}] [expr {$top_pad + 0.255}]
    ::cirfet::tiler::via2 $ga_strap $ga_far
    ::cirfet::tiler::via2 $ga_strap $top_pad
    rect m2 $gb_strap [expr {$bottom_pad - 0.045}] [expr {$gb_strap + 0.21}] [expr {$gb_far + 0.255}]
    ::cirfet::tiler::via2 $gb_strap $bottom_pad
    ::cirfet::tiler::via2 $gb_strap $gb_far

    # A's buses joined at the end where the core feeds them too, so the top
    # pads are not reached through the whole far bus and back. Metal4 crosses
    # the row between Mb and the first unit, where no strap runs.
    rect m4 $ga_left [expr {$ga_far - 0.19}] [expr {$ga_left + 0.21}] [expr {$top_pad + 0.255}]
    via via3 $ga_left [expr {$ga_far - 0.145}]
    via via3 $ga_left [expr {$top_pad + 0.005}]
    return [list $ga_far $gb_far $far_extra $gb_strap]
}

# The mirror's gate, IBIAS: a Metal3 bus on Mb's top pads, reached from
# the IBIAS bus above through the first dummy's column. Returns {x bottom
# width} of that bus.
proc ::cirfet::pair::mirror_gate {main0 extents} {
    variable width
    variable pad
    variable top_pad
    variable buses
    variable overhang
    set ibias_x [lindex $pad 0]
    rect m3 [expr {$ibias_x - 0.05}] $top_pad [expr {$main0 - 0.60}] [expr {$top_pad + 0.21}]
    via via3 $ibias_x [expr {$top_pad + 0.005}]
    lassign [dict get $buses IBIAS] ibias_bus ibias_size
    rect m4 $ibias_x [expr {$top_pad - 0.045}] [expr {$ibias_x + $width}] [expr {$ibias_bus + 0.65}]
    via via4 $ibias_x [expr {$ibias_bus + 0.4}]
    lassign [dict get $extents IBIAS] x0 x1
    rect m5 [expr {$ibias_x - $overhang}] $ibias_bus [expr {$x1 + $overhang}] [expr {$ibias_bus + $ibias_size}]
    return [list $ibias_x $ibias_bus $ibias_size]
}

# Cascode gates on VDD: both pads of every unit on two Metal3 buses.
# Returns the top bus's height.
proc ::cirfet::pair::cascode_gates {second} {
    variable pitch
    variable pad
    variable top_pad
    variable bottom_pad
    variable row2
    set px0 [lindex $pad 0]
    set vdd_top [expr {$row2 + $top_pad}]
    set vdd_bottom [expr {$row2 + $bottom_pad}]
    set second_end [expr {([llength $second] - 1) * $pitch}]
    foreach y [list $vdd_top $vdd_bottom] {
        rect m3 [expr {$pitch + 0.40}] $y [expr {$second_end - 0.40}] [expr {$y + 0.21}]
    }
    set index 0
    foreach cell $second {
        set x [expr {$index * $pitch}]
        incr index
        if {$cell ne "D"} {
            ::cirfet::tiler::via2 [expr {$x + $px0}] $vdd_top
            ::cirfet::tiler::via2 [expr {$x + $px0}] $vdd_bottom
        }
    }
    return $vdd_top
}

# Mb's sources and the dummies on VSS: Metal1 from the ring to the first
# dummy and on to Mb, whose source strips share a Metal3 bus, and from
# the last dummy of each row to the ring. Returns the ring's inner box.
proc ::cirfet::pair::vss_ties {first second nb length} {
    variable pitch
    variable row2
    variable ring_margin
    variable strap_room
    set ring_x0 [expr {-$ring_margin}]
    set ring_y0 [expr {-$ring_margin}]
    set ring_x1 [expr {$length + $strap_room + $ring_margin}]
    set ring_y1 [expr {$row2 + 3.0 + $ring_margin}]
    foreach y [list 0 $row2] row {1 2} cells [list $first $second] {
        rect m1 $ring_x0 [expr {$y + 1.30}] 0.395 [expr {$y + 1.70}]
        set last [expr {([llength $cells] - 1) * $pitch}]
        rect m1 [expr {$last + 1.205}] [expr {$y + 1.30}] $ring_x1 [expr {$y + 1.70}]
    }
    rect m1 1.205 1.30 [expr {$pitch + 0.395}] 1.70
    rect m3 [expr {$pitch + 0.135}] 0.945 [expr {$nb * $pitch + 1.465}] 1.155
    for {set i 1} {$i <= $nb} {incr i} {
        set x [expr {$i * $pitch}]
        ::cirfet::tiler::via2 [expr {$x + 0.185}] 0.945
        ::cirfet::tiler::via2 [expr {$x + 1.205}] 0.945
    }
    return [list $ring_x0 $ring_y0 $ring_x1 $ring_y1]
}

# Ports; each gate's where lna_core feeds it, so that the pair fixtures
# read the gate's spread from the same point
proc ::cirfet::pair::label_ports {main0 gates vdd_top extents ibias ring_x0} {
    variable pitch
    variable buses
    variable overhang
    lassign $gates ga_far gb_far far_extra gb_strap
    set ibias_x [lindex $ibias 0]
    set port 0
    foreach {net layer x0 y0 x1 y1} [list \
            GP m3 [expr {$main0 + 0.40}] [expr {$ga_far - $far_extra}] [expr {$main0 + 0.80}] [expr {$ga_far + 0.21}] \
            GN m3 [expr {$gb_strap - 0.14}] $gb_far [expr {$gb_strap + 0.26}] [expr {$gb_far + 0.21 + $far_extra}] \
            VDD m3 [expr {$pitch + 0.40}] $vdd_top [expr {$pitch + 0.80}] [expr {$vdd_top + 0.21}]] {
        ::cirfet::tiler::label_port $net $layer $x0 $y0 $x1 $y1 [incr port]
    }
    foreach net {SP SN DP DN IBIAS} {
        lassign [dict get $buses $net] y size
        set x0 [expr {[lindex [dict get $extents $net] 0] - $overhang}]
        if {$net eq "IBIAS"} {
            set x0 [expr {$ibias_x - $overhang}]
        }
        ::cirfet::tiler::label_port $net m5 $x0 $y [expr {$x0 + 0.6}] [expr {$y + $size}] [incr port]
    }
    ::cirfet::tiler::label_port VSS m1 [expr {$ring_x0 - 0.60}] 1.60 [expr {$ring_x0 - 0.20}] 2.00 [incr port]
}

# where lna_core connects, in the pair's own coordinates
proc ::cirfet::pair::geometry {first second main0 gates vdd_top extents ibias ring} {
    variable pitch
    variable buses
    variable overhang
    lassign $gates ga_far gb_far far_extra gb_strap
    lassign $ibias ibias_x ibias_bus ibias_size
    lassign $ring ring_x0 ring_y0 ring_x1 ring_y1
    set geometry [dict create rows [list $first $second] \
        ring [list [expr {$ring_x0 - 0.8}] [expr {$ring_y0 - 0.8}] [expr {$ring_x1 + 0.8}] [expr {$ring_y1 + 0.8}]] \
        gp [list [expr {$main0 + 0.40}] [expr {$ga_far - $far_extra}] [expr {$ga_far + 0.21}]] \
        gn [list [expr {$gb_strap + 0.26}] $gb_far [expr {$gb_far + 0.21 + $far_extra}]] \
        vdd [list [expr {$pitch + 0.40}] $vdd_top [expr {$vdd_top + 0.21}]]]
    dict for {net extent} $extents {
        lassign $extent x0 x1
        lassign [dict get $buses $net] y size
        dict set geometry buses $net [list [expr {$x0 - $overhang}] $y [expr {$x1 + $overhang}] [expr {$y + $size}]]
    }
    dict set geometry buses IBIAS [list [expr {$ibias_x - $overhang}] $ibias_bus \
        [expr {[lindex [dict get $extents IBIAS] 1] + $overhang}] [expr {$ibias_bus + $ibias_size}]]
    return $geometry
}
