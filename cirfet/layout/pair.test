package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] tiler.tcl]
source [file join [file dirname [info script]] pair.tcl]

# rows

test pair-1.1 {rows: dummies at both ends, the mirror first, then A B B A} -body {
    ::cirfet::pair::rows 4 2 2 2
} -result {{D M M A B B A A B B A D} {D M M A B B A D}}

test pair-1.2 {Mb and Mbc of different counts can't stand one above the other} -body {
    ::cirfet::pair::rows 4 2 2 1
} -returnCodes error -match glob -result {*Mb has 2 units and Mbc 1*}

test pair-1.3 {an odd count of input units fails the interdigitation} -body {
    ::cirfet::pair::rows 3 2 2 2
} -returnCodes error -match glob -result {*even and at least 2*}

test pair-1.4 {a count of zero or a garbled count fails} -body {
    list [catch {::cirfet::pair::rows 4 0 2 2} one] [catch {::cirfet::pair::rows 4 2 x 2} two] \
        [string match {*N2 is '0'*} $one] [string match {*Nb is 'x'*} $two]
} -result {1 1 1 1}

test pair-1.5 {a cascode row as long as the input row is drawn, one of two more units fails} -body {
    list [llength [lindex [::cirfet::pair::rows 4 4 1 1] 1]] [catch {::cirfet::pair::rows 4 6 1 1} message] \
        [string match {*cascode row of 6 units per side is longer than the input row of 4*} $message]
} -result {11 1 1}

# straps

test pair-2.1 {row 1: two source straps down and one drain strap up per unit, none from Mb's sources} -body {
    set straps [::cirfet::pair::straps 1 {D M A B D}]
    list [llength $straps] [lsort -unique [lmap s $straps {lindex $s 1}]] \
        [llength [lsearch -all -index 2 $straps down]] [llength [lsearch -all -index 2 $straps up]]
} -result {7 {SN SP XB XN XP} 4 3}

test pair-2.2 {row 2: the cascodes' sources go down to XP and XN, the drains up to DP and DN} -body {
    set straps [::cirfet::pair::straps 2 {D M A B D}]
    lmap strap $straps {lrange $strap 1 2}
} -result {{XB down} {XB down} {IBIAS up} {XP down} {XP down} {DP up} {XN down} {XN down} {DN up}}

test pair-2.3 {straps of one unit keep 0.3 um apart} -body {
    set xs [lsort -real [lmap s [::cirfet::pair::straps 1 {A}] {lindex $s 0}]]
    list [format %.3f [expr {[lindex $xs 1] - [lindex $xs 0] - 0.21}]] \
        [format %.3f [expr {[lindex $xs 2] - [lindex $xs 1] - 0.21}]]
} -result {0.300 0.300}

# buses

test pair-3.1 {a bus spans from its first to its last strap} -body {
    dict get [::cirfet::pair::extents {{1.0 SP down} {5.0 SP down} {3.0 SP down}}] SP
} -result {1.0 5.21}

test pair-3.2 {two buses at one height that come too close fail, in either order} -body {
    list [catch {::cirfet::pair::check_buses [dict create XP {4.0 9.0} XB {1.0 3.7}]}] \
        [catch {::cirfet::pair::check_buses [dict create XB {1.0 3.7} XP {4.0 9.0}]}]
} -result {1 1}

test pair-3.3 {buses at one height 0.32 um apart, edge to edge, pass} -body {
    dict keys [::cirfet::pair::check_buses [dict create XB {1.0 3.6} XP {4.02 9.0}]]
} -result {XB XP}

test pair-3.4 {buses at different heights may overlap in x} -body {
    dict keys [::cirfet::pair::check_buses [dict create SP {1.0 9.0} SN {1.0 9.0}]]
} -result {SP SN}

# bus plan

proc widths {n1 n2 current} {
    lassign [::cirfet::pair::plan $n1 $n2 $current] buses row2
    list [lindex [dict get $buses DP] 1] [lindex [dict get $buses SP] 1] [lindex [dict get $buses XP] 1] $row2
}

test pair-4.1 {drain buses carry a side's current with a fifth to spare, 1 um at least} -body {
    list [widths 16 16 1.6e-3] [widths 16 16 1.7e-3] [widths 16 16 2.5e-3]
} -result {{1.0 2.0 0.5 6.6} {1.1 2.0 0.5 6.6} {1.5 2.0 0.5 6.6}}

test pair-4.2 {source buses 2 um until the current needs more} -body {
    lindex [widths 16 16 3.4e-3] 1
} -result 2.1

test pair-4.3 {cascode nodes carry a side's current where the rows differ, and row 2 moves up in 0.8 um steps} -body {
    list [widths 18 10 2.5e-3] [widths 18 18 2.5e-3]
} -result {{1.5 2.0 1.5 9.0} {1.5 2.0 0.5 6.6}}

test pair-4.4 {the two sides' buses of a kind keep their gaps, in either order of width} -body {
    set result {}
    foreach current {1.6e-3 2.5e-3} {
        lassign [::cirfet::pair::plan 18 10 $current] buses
        lassign [dict get $buses SP] sp source
        lassign [dict get $buses SN] sn
        lassign [dict get $buses DP] dp side
        lassign [dict get $buses DN] dn
        lassign [dict get $buses XP] xp node
        lassign [dict get $buses XN] xn
        lappend result [format %.2f [expr {$sp - ($sn + $source)}]] [format %.2f [expr {$dn - ($dp + $side)}]] \
            [format %.2f [expr {$xn - ($xp + $node)}]]
    }
    set result
} -result {2.00 2.00 1.00 2.00 2.00 1.00}

test pair-4.5 {a current of zero, past 20 mA or garbled fails} -body {
    list [catch {::cirfet::pair::plan 16 16 0} one] [catch {::cirfet::pair::plan 16 16 0.021} two] \
        [catch {::cirfet::pair::plan 16 16 2mA} three] [string match "*not a number from 0 to 20 mA*" $three]
} -result {1 1 1 1}

test pair-4.6 {the plan refuses rows that can't be drawn} -body {
    ::cirfet::pair::plan 16 18 1e-3
} -returnCodes error -match glob -result {*cascode row of 18 units*}

cleanupTests
