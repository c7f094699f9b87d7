package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file dirname $here]
package require cirfet::crosscheck

proc verdicts {rows} {
    set result {}
    foreach row $rows {
        lappend result [lindex $row 0] [lindex $row 4]
    }
    return $result
}

test compare-1 {equal figures pass} {
    verdicts [::cirfet::crosscheck::compare {gm 1e-3 Cgg 6e-15 Cgd 2e-15} {gm 1e-3 Cgg 6e-15 Cgd 2e-15}]
} {gm 1 Cgg 1 Cgd 1}

test compare-2 {4.9% high passes, 5.1% high fails} {
    verdicts [::cirfet::crosscheck::compare {gm 1.049 Cgg 1.051 Cgd 1} {gm 1 Cgg 1 Cgd 1}]
} {gm 1 Cgg 0 Cgd 1}

test compare-3 {4.9% low passes, 5.1% low fails, in the other order} {
    verdicts [::cirfet::crosscheck::compare {gm 1 Cgg 1 Cgd 0.949} {gm 1 Cgg 1.0 Cgd 1}]
} {gm 1 Cgg 1 Cgd 0}

test compare-4 {a figure the table lacks fails} -body {
    ::cirfet::crosscheck::compare {gm 1 Cgg 1} {gm 1 Cgg 1 Cgd 1}
} -returnCodes error -match glob -result {*table has no Cgd*}

test compare-5 {a garbled simulation figure fails} -body {
    ::cirfet::crosscheck::compare {gm 1 Cgg 1 Cgd 1} {gm 1 Cgg nan Cgd 1}
} -returnCodes error -match glob -result {*Cgg of the simulation is not a number*}

test compare-6 {a zero simulation figure fails} -body {
    ::cirfet::crosscheck::compare {gm 1 Cgg 1 Cgd 1} {gm 0 Cgg 1 Cgd 1}
} -returnCodes error -match glob -result {*gm of the simulation is zero*}

test compare-7 {Cgd taken from Y21 instead of Y12 fails against the simulation} -body {
    set bias {vgs 0.7 vds 0.6 vsb 0 corner mos_tt temp 27}
    set folder [file join [file dirname [file dirname $here]] build tests crosscheck_y21]
    set measured [::cirfet::yparam::measure $folder [::cirfet::yparam::bare 2 2u 1] $bias]
    set tabled [dict replace $measured Cgd [dict get $measured Cgd_y21]]
    verdicts [::cirfet::crosscheck::compare $tabled $measured]
} -result {gm 1 Cgg 1 Cgd 0}

cleanupTests
