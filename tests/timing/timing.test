package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases timing]
set runs [file join $root build tests timing]

# the step log with ROOT put in place of the project's folder
proc table {log} {
    file mkdir $::runs
    set handle [open [file join $::cases $log]]
    set text [string map [list ROOT $::runs] [read $handle]]
    close $handle
    set file [file join $::runs $log]
    set handle [open $file w]
    puts -nonewline $handle $text
    close $handle
    exec tclsh [file join $::root tests timing table.tcl] $file [file join $::cases ci.out] $::runs
}

test timing-1.1 {a step's runs, wall and CPU seconds are summed, and fault copies kept apart} -body {
    set text [table steps.tsv]
    list [string match "*| project | one sized | 2 | 15 | 24 |*" $text] \
        [string match "*| fault copies | one sized | 1 | 2 | 2 |*" $text] \
        [string match "*| project | other recipe lines | 1 | 0 | 0 |*" $text]
} -result {1 1 1}

test timing-1.2 {each check of a signoff run with its verdict and seconds} -body {
    set text [table steps.tsv]
    list [string match "*| one | drc | PASS | 12 |*" $text] [string match "*| one | faults | OPEN | 183 |*" $text]
} -result {1 1}

test timing-1.3 {a garbled step log fails} -body {
    table garbled.tsv
} -returnCodes error -match glob -result {*has 2 fields*}

test timing-1.4 {a missing step log fails} -body {
    exec tclsh [file join $root tests timing table.tcl] [file join $cases none.log] [file join $cases ci.out] $runs
} -returnCodes error -match glob -result {*no file*}

cleanupTests
