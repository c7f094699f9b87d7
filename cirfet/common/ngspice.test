package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root cirfet]
package require cirfet::ngspice

set cases [file join $root tests cases]
set runs [file join $root build tests ngspice]

proc deck {body} {
    return "test deck\n$body\n.end\n"
}

# ngspice -b exits 1 on a deck that runs no analysis
proc control {lines} {
    return [deck "V1 1 0 1\nR1 1 0 1k\n.control\nop\n[join $lines \n]\n.endc"]
}

# runs

test ngspice-1.1 {deck file read and run} -body {
    dict get [cirfet::ngspice::run_file [file join $runs divider] \
        [file join $cases ngspice_divider.sp] vmid] vmid
} -result 0.75

test ngspice-1.2 {folder holds deck, log and kit .spiceinit} -body {
    cirfet::ngspice::run [file join $runs files] [control {{echo "a = 1"}}] a
    set folder [file join $runs files]
    lsort [concat [glob -tails -directory $folder -types {f hidden} *] \
        [glob -tails -directory $folder -types f *]]
} -result {.spiceinit deck.sp ngspice.log}

test ngspice-1.3 {kit model loads, so the child saw PDK} -body {
    set text [deck [join {
        .lib\ cornerMOSlv.lib\ mos_tt
        {Vd d 0 dc 0.6}
        {Vg g 0 dc 0.7}
        {X1 d g 0 0 sg13_lv_nmos w=2u l=0.13u}
        .control op {let id = -i(vd)} {print id} .endc
    } \n]]
    expr {[dict get [cirfet::ngspice::run [file join $runs kit] $text id] id] > 0}
} -result 1

test ngspice-1.4 {environment of this process left as it was} -body {
    set before [list [array get ::env PDK] [array get ::env OMP_NUM_THREADS] [pwd]]
    cirfet::ngspice::run [file join $runs environment] [control {{echo "a = 1"}}] a
    expr {$before eq [list [array get ::env PDK] [array get ::env OMP_NUM_THREADS] [pwd]]}
} -result 1

# missing inputs

test ngspice-2.1 {no folder} -body {
    cirfet::ngspice::run "" [control {{echo "a = 1"}}] a
} -returnCodes error -match glob -result {*no run folder*}

test ngspice-2.2 {empty deck} -body {
    cirfet::ngspice::run [file join $runs empty] "  \n" a
} -returnCodes error -match glob -result {*empty deck*}

test ngspice-2.3 {missing deck file} -body {
    cirfet::ngspice::run_file [file join $runs missing] [file join $cases ngspice_none.sp] a
} -returnCodes error -match glob -result {*deck file not found*ngspice_none.sp*}

test ngspice-2.4 {missing ngspice} -setup {
    set saved $cirfet::ngspice::program
    set cirfet::ngspice::program [file join $runs no_such_ngspice]
} -body {
    cirfet::ngspice::run [file join $runs tool] [control {{echo "a = 1"}}] a
} -cleanup {
    set cirfet::ngspice::program $saved
} -returnCodes error -match glob -result {*not found on PATH*}

test ngspice-2.5 {missing kit .spiceinit} -setup {
    set saved $cirfet::ngspice::kit
    set cirfet::ngspice::kit nokit
} -body {
    cirfet::ngspice::run [file join $runs nokit] [control {{echo "a = 1"}}] a
} -cleanup {
    set cirfet::ngspice::kit $saved
} -returnCodes error -match glob -result {*.spiceinit not found*nokit*}

# failed runs

test ngspice-3.1 {non-zero exit} -body {
    cirfet::ngspice::run [file join $runs exit] \
        [deck "X1 a b c nosuch_cell\nV1 a 0 1\n.control\nop\n.endc"] {}
} -returnCodes error -match glob -result {*exit status 1*}

test ngspice-3.2 {error line with exit status 0} -body {
    cirfet::ngspice::run [file join $runs error] \
        [control {{let x = 0/0} {print x} {echo "a = 1"}}] a
} -returnCodes error -match glob -result {*error in*divide*}

test ngspice-3.3 {figure asked for and not printed} -body {
    cirfet::ngspice::run [file join $runs unprinted] [control {{echo "a = 1"}}] {a b}
} -returnCodes error -match glob -result {*figure b not printed*}

test ngspice-3.4a {a number too large for a double} -body {
    ::cirfet::ngspice::figures "a = 1e999" a
} -returnCodes error -match glob -result {*figure a*not a number: '1e999'*}

test ngspice-3.4b {a leading zero, which Tcl would read as octal} -body {
    ::cirfet::ngspice::figures "a = 010" a
} -returnCodes error -match glob -result {*figure a*not a number: '010'*}

test ngspice-3.4c {zero and a decimal fraction are still numbers} -body {
    dict values [::cirfet::ngspice::figures "a = 0\nb = 0.25\nc = -0e0" {a b c}]
} -result {0.0 0.25 -0.0}

test ngspice-3.4 {garbled number} -body {
    cirfet::ngspice::run [file join $runs garbled] [control {{echo "a = 1.5x"}}] a
} -returnCodes error -match glob -result {*figure a*not a number: '1.5x'*}

test ngspice-3.5 {infinite figure printed by ngspice} -body {
    cirfet::ngspice::run [file join $runs infinite] [control {{let a = ln(0)} {print a}}] a
} -returnCodes error -match glob -result {*figure a*not a number: '-inf'*}

# figure parsing

test ngspice-4.1 {nan rejected} -body {
    cirfet::ngspice::figures "gm = nan\n" gm
} -returnCodes error -match glob -result {*not a number: 'nan'*}

test ngspice-4.2 {inf rejected} -body {
    cirfet::ngspice::figures "gm = inf\n" gm
} -returnCodes error -match glob -result {*not a number: 'inf'*}

test ngspice-4.3 {two decimal points rejected} -body {
    cirfet::ngspice::figures "gm = 1.2.3\n" gm
} -returnCodes error -match glob -result {*not a number*}

test ngspice-4.4 {figure printed twice} -body {
    cirfet::ngspice::figures "gm = 1\ngm = 2\n" gm
} -returnCodes error -match glob -result {*printed twice*}

test ngspice-4.5 {names in lower case, exponents read} -body {
    cirfet::ngspice::figures "Doing analysis at TEMP = 27.0 and TNOM = 27.0\nCgg = -5.92e-15\n" cgg
} -result {cgg -5.92e-15}

# substrate port

test ngspice-5.1 {substrate node becomes port B} -body {
    set copy [file join $runs substrate cell_4port.spice]
    cirfet::ngspice::expose_substrate [file join $cases ngspice_extracted.spice] $copy cell
    set channel [open $copy r]
    set lines [split [read $channel] \n]
    close $channel
    list [lsearch -inline -glob $lines .subckt*] [lsearch -all -inline -regexp $lines {^[^*].*vss}] \
        [lsearch -inline -glob $lines X0*] [lsearch -inline -glob $lines {.subckt other*}]
} -result {{.subckt cell D G S B} {} {X0 S G D B sg13_lv_nmos w=2u l=0.13u} {.subckt other D G S}}

test ngspice-5.2 {missing netlist} -body {
    cirfet::ngspice::expose_substrate [file join $cases ngspice_none.spice] \
        [file join $runs substrate none.spice] cell
} -returnCodes error -match glob -result {*not found*ngspice_none.spice*}

test ngspice-5.3 {missing subckt} -body {
    cirfet::ngspice::expose_substrate [file join $cases ngspice_extracted.spice] \
        [file join $runs substrate none.spice] lna_unit
} -returnCodes error -match glob -result {*subckt lna_unit not found*ngspice_extracted.spice*}

test ngspice-5.4 {missing node} -body {
    cirfet::ngspice::expose_substrate [file join $cases ngspice_extracted.spice] \
        [file join $runs substrate none.spice] other
} -returnCodes error -match glob -result {*node vss not found*other*ngspice_extracted.spice*}

test ngspice-5.5 {node already a port} -body {
    cirfet::ngspice::expose_substrate [file join $cases ngspice_extracted.spice] \
        [file join $runs substrate none.spice] cell G
} -returnCodes error -match glob -result {*G is already a port of cell*}

test ngspice-5.6 {port name taken by a node} -body {
    cirfet::ngspice::expose_substrate [file join $cases ngspice_extracted.spice] \
        [file join $runs substrate none.spice] cell vss Dx
} -returnCodes error -match glob -result {*node Dx already used in cell*}

cleanupTests
