package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] tiler.tcl]

# interdigitation order

test order-1 {two units per side give A B B A} {
    ::cirfet::tiler::order 2
} {A B B A}

test order-2 {four units per side repeat the pair} {
    ::cirfet::tiler::order 4
} {A B B A A B B A}

test order-3 {one unit per side, just under the least, fails} -body {
    ::cirfet::tiler::order 1
} -returnCodes error -match glob -result {*even and at least 2*}

test order-4 {an odd count fails} -body {
    ::cirfet::tiler::order 3
} -returnCodes error -match glob -result {*even and at least 2*}

test order-5 {a garbled count fails} -body {
    ::cirfet::tiler::order 2x
} -returnCodes error -match glob -result {*whole number*}

test order-6 {a missing count fails} -body {
    ::cirfet::tiler::order {}
} -returnCodes error -match glob -result {*whole number*}

test check-order-1 {the tiler's own order passes its check} {
    ::cirfet::tiler::check_order [::cirfet::tiler::order 6]
} {A B B A A B B A A B B A}

test check-order-2 {A B A B has two centroids and fails} -body {
    ::cirfet::tiler::check_order {A B A B}
} -returnCodes error -match glob -result {*centroids differ*}

test check-order-3 {B A A B passes as well as A B B A} {
    ::cirfet::tiler::check_order {B A A B}
} {B A A B}

test check-order-4 {unequal counts fail, A heavy} -body {
    ::cirfet::tiler::check_order {A B B A A}
} -returnCodes error -match glob -result {*3 A and 2 B*}

test check-order-5 {unequal counts fail, B heavy} -body {
    ::cirfet::tiler::check_order {B A A B B}
} -returnCodes error -match glob -result {*2 A and 3 B*}

test check-order-6 {a side other than A or B fails} -body {
    ::cirfet::tiler::check_order {A B C A}
} -returnCodes error -match glob -result {*'C' at position 2*}

test check-order-7 {one unit per side fails} -body {
    ::cirfet::tiler::check_order {A B}
} -returnCodes error -match glob -result {*even count*}

# guard ring

test ring-1 {a ring of 2 by 1 segments inside has 10 segments and closes} {
    set tiles [::cirfet::tiler::ring_tiles 0 0 1.6 0.8 0.8]
    list [llength $tiles] [::cirfet::tiler::check_ring $tiles 0.8]
} {10 10}

test ring-2 {the leaf array's ring closes} {
    ::cirfet::tiler::check_ring [::cirfet::tiler::ring_tiles -1.2 -1.2 10.8 4.4 0.8] 0.8
} 48

test ring-3 {a missing segment opens the ring} -body {
    set tiles [::cirfet::tiler::ring_tiles 0 0 1.6 0.8 0.8]
    ::cirfet::tiler::check_ring [lreplace $tiles 3 3] 0.8
} -returnCodes error -match glob -result {*ring is open*}

test ring-4 {a segment moved by 5 nm, just past abutment, opens the ring} -body {
    set tiles [::cirfet::tiler::ring_tiles 0 0 1.6 0.8 0.8]
    lassign [lindex $tiles 0] x y
    ::cirfet::tiler::check_ring [lreplace $tiles 0 0 [list [expr {$x - 0.005}] $y]] 0.8
} -returnCodes error -match glob -result {*ring is open*}

test ring-5 {an inner edge off the pitch fails} -body {
    ::cirfet::tiler::ring_tiles 0 0 1.65 0.8 0.8
} -returnCodes error -match glob -result {*whole number*}

test ring-6 {two loops side by side fail} -body {
    set left [::cirfet::tiler::ring_tiles 0 0 0.8 0.8 0.8]
    set right {}
    foreach tile $left {
        lappend right [list [expr {[lindex $tile 0] + 4.0}] [lindex $tile 1]]
    }
    ::cirfet::tiler::check_ring [concat $left $right] 0.8
} -returnCodes error -match glob -result {*more than one loop*}

test ring-7 {a doubled segment fails} -body {
    set tiles [::cirfet::tiler::ring_tiles 0 0 1.6 0.8 0.8]
    ::cirfet::tiler::check_ring [concat $tiles [list [lindex $tiles 0]]] 0.8
} -returnCodes error -match glob -result {*two ring segments*}

test ring-8 {a garbled segment fails} -body {
    set tiles [::cirfet::tiler::ring_tiles 0 0 1.6 0.8 0.8]
    ::cirfet::tiler::check_ring [lreplace $tiles 0 0 {x 0}] 0.8
} -returnCodes error -match glob -result {*not an x y pair*}

test ring-9 {a garbled corner fails} -body {
    ::cirfet::tiler::ring_tiles 0 zero 1.6 0.8 0.8
} -returnCodes error -match glob -result {*not a number*}

test ring-10 {an empty ring fails} -body {
    ::cirfet::tiler::check_ring {} 0.8
} -returnCodes error -match glob -result {*fewer than the 8*}

cleanupTests
