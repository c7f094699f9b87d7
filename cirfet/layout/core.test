package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] tiler.tcl]
source [file join [file dirname [info script]] core.tcl]

# The gate line that both sides share is the longer of the two, whichever
# side that is.
test core-1.1 {the left side's line is the longer} -body {
    format %.2f [::cirfet::core::line {ring {-2.0 -2.0 61.2 11.6} gp {5.2 -0.71 -0.2} gn {58.76 3.2 3.71}}]
} -result 10.85

test core-1.2 {the right side's line is the longer} -body {
    format %.2f [::cirfet::core::line {ring {-2.0 -2.0 61.2 11.6} gp {-1.0 -0.71 -0.2} gn {50.0 3.2 3.71}}]
} -result 14.85

test core-1.3 {a geometry without the gate ends fails} -body {
    ::cirfet::core::line {ring {-2.0 -2.0 61.2 11.6}}
} -returnCodes error -match glob -result {*gp*}

cleanupTests
