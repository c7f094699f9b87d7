# Placement for the LNA input pair: interdigitation order, the guard ring of
# abutted tie segments, and the Magic calls that place and route the leaves.
# The pure procs run in any tclsh; the rest need Magic with the leaves loaded.

package provide cirfet::tiler 0.1

namespace eval ::cirfet::tiler {
    # Leaf geometry, in um, as the drawings in cells/ make it
    variable unit_width 1.60
    variable unit_height 3.00
    variable strips {source 0.185 drain 0.695 source2 1.205}
    variable strip_width 0.21
    variable pad_x {0.695 0.905}
    variable pad_top {2.675 2.885}
    variable pad_bottom {0.115 0.325}
    variable tie_pitch 0.80

    # The far gate buses lie 0.615 um from the other side's pad bus, where
    # the first layout had 0.315 um: the sides' gate buses run beside each
    # other along the whole row, and their coupling counts twice in
    # differential drive.
    variable ga_far -0.71
    variable gb_far 3.50
}

# interdigitation

# Side order of one row: ABBA by pairs, so both sides share a centroid.
proc ::cirfet::tiler::order {per_side} {
    if {![string is integer -strict $per_side]} {
        error "units per side must be a whole number, not '$per_side'"
    }
    if {$per_side < 2 || $per_side % 2} {
        error "units per side must be even and at least 2, not $per_side"
    }
    set row {}
    for {set i 0} {$i < $per_side / 2} {incr i} {
        lappend row A B B A
    }
    return $row
}

# Fails unless the row holds equal even counts of A and B with one centroid.
proc ::cirfet::tiler::check_order {row} {
    set sum(A) 0
    set sum(B) 0
    set count(A) 0
    set count(B) 0
    set index 0
    foreach side $row {
        if {$side ni {A B}} {
            error "row holds '$side' at position $index, not A or B"
        }
        incr sum($side) $index
        incr count($side)
        incr index
    }
    if {$count(A) != $count(B)} {
        error "row holds $count(A) A and $count(B) B units"
    }
    if {$count(A) < 2 || $count(A) % 2} {
        error "row holds $count(A) units per side, not an even count of 2 or more"
    }
    if {$sum(A) != $sum(B)} {
        error "row centroids differ: A at [expr {$sum(A) / double($count(A))}],\
            B at [expr {$sum(B) / double($count(B))}]"
    }
    return $row
}

# guard ring

proc ::cirfet::tiler::nm {um} {
    return [expr {round($um * 1000.0)}]
}

# Lower-left corners of the tie segments of a ring whose inner edge is the
# rectangle x0 y0 x1 y1; the sides must be whole multiples of the pitch.
proc ::cirfet::tiler::ring_tiles {x0 y0 x1 y1 pitch} {
    foreach value [list $x0 $y0 $x1 $y1 $pitch] {
        if {![string is double -strict $value]} {
            error "ring corner or pitch '$value' is not a number"
        }
    }
    if {$pitch <= 0} {
        error "ring pitch must be positive, not $pitch"
    }
    set p [nm $pitch]
    set columns [expr {([nm $x1] - [nm $x0]) / double($p)}]
    set rows [expr {([nm $y1] - [nm $y0]) / double($p)}]
    if {$columns < 1 || $rows < 1 || $columns != int($columns) || $rows != int($rows)} {
        error "ring inner edge $x0 $y0 $x1 $y1 is not a whole number of $pitch um segments"
    }
    set columns [expr {int($columns)}]
    set rows [expr {int($rows)}]
    set tiles {}
    for {set i -1} {$i <= $columns} {incr i} {
        lappend tiles [list [expr {$x0 + $i * $pitch}] [expr {$y0 - $pitch}]]
        lappend tiles [list [expr {$x0 + $i * $pitch}] $y1]
    }
    for {set j 0} {$j < $rows} {incr j} {
        lappend tiles [list [expr {$x0 - $pitch}] [expr {$y0 + $j * $pitch}]]
        lappend tiles [list $x1 [expr {$y0 + $j * $pitch}]]
    }
    return $tiles
}

# Fails unless the segments abut edge to edge into one closed loop: every
# segment has exactly two neighbours and all are reached from the first.
proc ::cirfet::tiler::check_ring {tiles pitch} {
    if {[llength $tiles] < 8} {
        error "ring has [llength $tiles] segments, fewer than the 8 of the smallest loop"
    }
    set p [nm $pitch]
    foreach tile $tiles {
        if {[llength $tile] != 2 || ![string is double -strict [lindex $tile 0]] \
                || ![string is double -strict [lindex $tile 1]]} {
            error "ring segment '$tile' is not an x y pair"
        }
        set key [nm [lindex $tile 0]],[nm [lindex $tile 1]]
        if {[info exists at($key)]} {
            error "two ring segments lie at $tile"
        }
        set at($key) $tile
    }
    foreach key [array names at] {
        lassign [split $key ,] x y
        set near {}
        foreach {dx dy} [list $p 0 -$p 0 0 $p 0 -$p] {
            set other [expr {$x + $dx}],[expr {$y + $dy}]
            if {[info exists at($other)]} {
                lappend near $other
            }
        }
        if {[llength $near] != 2} {
            error "ring is open: segment at $at($key) abuts [llength $near] others, not 2"
        }
        set neighbours($key) $near
    }
    set first [lindex [array names at] 0]
    set seen($first) 1
    set queue [list $first]
    while {[llength $queue]} {
        set queue [lassign $queue key]
        foreach other $neighbours($key) {
            if {![info exists seen($other)]} {
                set seen($other) 1
                lappend queue $other
            }
        }
    }
    if {[array size seen] != [array size at]} {
        error "ring falls into more than one loop"
    }
    return [llength $tiles]
}

# Magic placement and wiring

proc ::cirfet::tiler::rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc ::cirfet::tiler::place {cell name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

proc ::cirfet::tiler::label_port {name layer x0 y0 x1 y1 index} {
    rect $layer $x0 $y0 $x1 $y1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $index
}

# A Via2 at x0 y0 on a Metal2 strip under a Metal3 bus, both 0.21 um wide
proc ::cirfet::tiler::via2 {x y} {
    rect via2 [expr {$x + 0.005}] [expr {$y + 0.005}] [expr {$x + 0.205}] [expr {$y + 0.205}]
}

proc ::cirfet::tiler::ring {x0 y0 x1 y1} {
    variable tie_pitch
    set tiles [ring_tiles $x0 $y0 $x1 $y1 $tie_pitch]
    check_ring $tiles $tie_pitch
    set index 0
    foreach tile $tiles {
        place lna_tie ring_[incr index] {*}$tile
    }
    return $tiles
}

# The leaf test array: one row of A B B A units between two dummies, the
# sides routed on Metal3 buses, each gate strapped at both ends, and the row
# closed in a ring of tie segments.
proc ::cirfet::tiler::leaf_array {per_side} {
    variable unit_width
    variable strips
    variable pad_x
    variable pad_top
    variable pad_bottom

    set row [check_order [order $per_side]]
    set cells [concat D $row D]
    set right [expr {[llength $cells] * $unit_width}]
    set first [expr {$unit_width}]
    set last [expr {$right - $unit_width}]

    # row
    set index 0
    foreach side $cells {
        set x [expr {$index * $unit_width}]
        if {$side eq "D"} {
            place lna_dummy dummy_$index $x 0
        } else {
            place lna_unit unit_${side}_$index $x 0
        }
        incr index
    }

    # source and drain buses
    set track {SA 0.765 DA 1.185 DB 1.605 SB 2.025}
    dict for {net y} $track {
        rect m3 $first $y $last [expr {$y + 0.21}]
    }
    set index 0
    foreach side $cells {
        set x [expr {$index * $unit_width}]
        incr index
        if {$side eq "D"} {
            continue
        }
        foreach {strip offset} $strips {
            set net [expr {$strip eq "drain" ? "D$side" : "S$side"}]
            via2 [expr {$x + $offset}] [dict get $track $net]
        }
    }

    # gate buses: A on the top pads, B on the bottom pads, each with a
    # second bus at the far end of its gates and a Metal2 strap between them
    lassign $pad_x px0 px1
    set ga_top [lindex $pad_top 0]
    set gb_bottom [lindex $pad_bottom 0]
    variable ga_far
    variable gb_far
    set left_strap -0.70
    set right_strap [expr {$right + 0.49}]
    rect m3 [expr {$left_strap - 0.05}] $ga_top $last [expr {$ga_top + 0.21}]
    rect m3 [expr {$left_strap - 0.05}] $ga_far $last [expr {$ga_far + 0.21}]
    rect m3 $first $gb_bottom [expr {$right_strap + 0.26}] [expr {$gb_bottom + 0.21}]
    rect m3 $first $gb_far [expr {$right_strap + 0.26}] [expr {$gb_far + 0.21}]
    set index 0
    foreach side $cells {
        set x [expr {$index * $unit_width}]
        incr index
        switch $side {
            A {
                via2 [expr {$x + $px0}] $ga_top
                rect m2 [expr {$x + $px0}] [expr {$ga_far - 0.045}] [expr {$x + $px1}] [lindex $pad_bottom 1]
                via2 [expr {$x + $px0}] $ga_far
            }
            B {
                via2 [expr {$x + $px0}] $gb_bottom
                rect m2 [expr {$x + $px0}] [lindex $pad_top 0] [expr {$x + $px1}] [expr {$gb_far + 0.255}]
                via2 [expr {$x + $px0}] $gb_far
            }
        }
    }
    rect m2 $left_strap [expr {$ga_far - 0.045}] [expr {$left_strap + 0.21}] [expr {$ga_top + 0.255}]
    via2 $left_strap $ga_far
    via2 $left_strap $ga_top
    rect m2 $right_strap [expr {$gb_bottom - 0.045}] [expr {$right_strap + 0.21}] [expr {$gb_far + 0.255}]
    via2 $right_strap $gb_bottom
    via2 $right_strap $gb_far

    # guard ring and the dummies tied to it
    set ring_x0 -1.20
    set ring_y0 -1.20
    set ring_x1 [expr {$right + 1.20}]
    set ring_y1 4.40
    ring $ring_x0 $ring_y0 $ring_x1 $ring_y1
    rect m1 $ring_x0 1.30 [expr {[dict get $strips source] + 0.21}] 1.70
    rect m1 [expr {$right - $unit_width + [dict get $strips source2]}] 1.30 $ring_x1 1.70

    # ports
    set port 0
    dict for {net y} $track {
        label_port $net m3 $first $y [expr {$first + 0.40}] [expr {$y + 0.21}] [incr port]
    }
    label_port GA m3 $left_strap $ga_top [expr {$left_strap + 0.40}] [expr {$ga_top + 0.21}] [incr port]
    label_port GB m3 [expr {$right_strap - 0.19}] $gb_bottom [expr {$right_strap + 0.21}] \
        [expr {$gb_bottom + 0.21}] [incr port]
    label_port VSS m1 [expr {$ring_x0 - 0.60}] 1.60 [expr {$ring_x0 - 0.20}] 2.00 [incr port]
    return $cells
}
