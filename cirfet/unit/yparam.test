package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root cirfet]
package require cirfet::yparam

set cases [file join $root tests cases]
set runs [file join $root build tests yparam]
set bias {vgs 0.7 vds 0.6 vsb 0.5 corner mos_tt temp 27}

proc near {value expected {tolerance 1e-3}} {
    expr {abs($value / $expected - 1) <= $tolerance}
}

# known-answer network

# Rg 20 ohm into Cgd 10 fF and Cgs 50 fF, gm 5 mS, 5 fF more in Y21 only,
# gds 1 mS, gmb 1 mS. ID = 5m VGS + VDS / 1k + 1m VSB = 4.6 mA. At 100 MHz
# w Rg Cgg is 7.5e-4, so the RC terms are below 1e-6 of each figure.
set network [cirfet::yparam::subckt [file join $cases yparam_network.spice] yparam_network]
set known {}

test yparam-1.0 {network runs} -body {
    set ::known [cirfet::yparam::measure [file join $runs network] $network $bias]
    dict keys $::known
} -result {ID gm Cgg Cgd Cgs Cgd_y21 Rg}

test yparam-1.1 {ID with VDS and VSB applied in their own sense} -body {
    near [dict get $known ID] 4.6e-3
} -result 1

test yparam-1.2 {gm from Re(Y21)} -body {
    near [dict get $known gm] 5e-3
} -result 1

test yparam-1.3 {Cgg with the drain on AC ground} -body {
    near [dict get $known Cgg] 60e-15
} -result 1

test yparam-1.4 {Cgd from Y12, not Y21} -body {
    near [dict get $known Cgd] 10e-15
} -result 1

test yparam-1.4b {Cgs from the gate current for a source drive} -body {
    near [dict get $known Cgs] 50e-15
} -result 1

test yparam-1.5 {Cgd_y21 holds the transcapacitance} -body {
    near [dict get $known Cgd_y21] 15e-15
} -result 1

test yparam-1.6 {Rg from Re(1/Y11) at 5.25 GHz} -body {
    near [dict get $known Rg] 20.0
} -result 1

# kit device

test yparam-2.1 {bare pair runs at tt, with Cgd below Cgd_y21 below Cgg} -body {
    set figures [cirfet::yparam::measure [file join $runs bare] [cirfet::yparam::bare] \
        {vgs 0.7 vds 0.6 vsb 0 corner mos_tt temp 27}]
    dict with figures {
        list [expr {$ID > 0 && $gm > 0 && $Rg > 0}] [expr {0 < $Cgd && $Cgd < $Cgd_y21 && $Cgd_y21 < $Cgg}]
    }
} -result {1 1}

test yparam-2.2 {two instances per finger in the deck} -body {
    regexp -all -line {^X1_[12] d1 g1 0 b1 sg13_lv_nmos w=2u l=0.13u ng=1$} \
        [cirfet::yparam::deck [cirfet::yparam::bare] $bias]
} -result 2

# bad inputs

test yparam-3.1 {no run folder} -body {
    cirfet::yparam::measure "" $network $bias
} -returnCodes error -match glob -result {*no run folder*}

test yparam-3.2 {bias without VGS} -body {
    cirfet::yparam::deck $network [dict remove $bias vgs]
} -returnCodes error -match glob -result {*bias has no vgs*}

test yparam-3.3 {garbled VDS} -body {
    cirfet::yparam::deck $network [dict replace $bias vds 0.6V]
} -returnCodes error -match glob -result {*vds is not a number: '0.6V'*}

test yparam-3.4 {unknown corner} -body {
    cirfet::yparam::deck $network [dict replace $bias corner nokit]
} -returnCodes error -match glob -result {*unknown corner 'nokit'*}

test yparam-3.5 {missing extracted netlist} -body {
    cirfet::yparam::measure [file join $runs missing] \
        [cirfet::yparam::extracted [file join $cases yparam_none.spice]] $bias
} -returnCodes error -match glob -result {*not found*yparam_none.spice*}

test yparam-3.6 {subckt missing from the included file} -body {
    cirfet::yparam::measure [file join $runs nosubckt] \
        [cirfet::yparam::subckt [file join $cases yparam_network.spice] nokit_cell] $bias
} -returnCodes error -match glob -result {*exit status*}

# AC point

test yparam-4.1 {AC point 2e-9 off fails} -body {
    cirfet::yparam::check_frequency {f_cap 100.0000002e6} f_cap 100e6 here
} -returnCodes error -match glob -result {*AC point f_cap*}

test yparam-4.2 {AC point 5e-10 off passes} -body {
    cirfet::yparam::check_frequency {f_cap 100.00000005e6} f_cap 100e6 here
} -result {}

cleanupTests
