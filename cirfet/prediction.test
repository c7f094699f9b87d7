package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root cirfet]
package require cirfet::prediction

set cases [file join $root tests cases]
set runs [file join $root build tests prediction]
file mkdir $runs

set predicted {VGS_M1 0.6 VGS_Mb 0.6 gm 0.015 Cgs 50e-15 Cgd 35e-15 fT 25e9 f_res 5.25e9 ID 1.5e-3
    ReZin 47 ReZin_model 38}

proc verdicts {measured} {
    set result {}
    foreach row [cirfet::prediction::compare $::predicted [dict merge $::predicted $measured]] {
        if {[lindex $row end] ne "shown"} {
            lappend result [lindex $row 0] [lindex $row end]
        }
    }
    return $result
}

proc verdict {quantity value} {
    dict get [verdicts [dict create $quantity $value]] $quantity
}

# a case just past each limit, in both directions

test prediction-1.1 {VGS of M1 at 19.9 mV holds and at 20.1 mV fails, both ways} -body {
    list [verdict VGS_M1 0.6199] [verdict VGS_M1 0.5801] [verdict VGS_M1 0.6201] [verdict VGS_M1 0.5799]
} -result {1 1 0 0}

test prediction-1.2 {VGS of Mb the same} -body {
    list [verdict VGS_Mb 0.6199] [verdict VGS_Mb 0.5801] [verdict VGS_Mb 0.6201] [verdict VGS_Mb 0.5799]
} -result {1 1 0 0}

test prediction-1.3 {gm, Cgs and Cgd at 9.9% hold and at 10.1% fail, both ways} -body {
    set result {}
    foreach quantity {gm Cgs Cgd} {
        set p [dict get $predicted $quantity]
        foreach factor {1.099 0.901 1.101 0.899} {
            lappend result [verdict $quantity [expr {$factor * $p}]]
        }
    }
    set result
} -result {1 1 0 0 1 1 0 0 1 1 0 0}

test prediction-1.4 {fT at 14.9% holds and at 15.1% fails, both ways} -body {
    lmap factor {1.149 0.851 1.151 0.849} {verdict fT [expr {$factor * 25e9}]}
} -result {1 1 0 0}

test prediction-1.5 {resonance at 1.9% holds and at 2.1% fails, both ways} -body {
    lmap factor {1.019 0.981 1.021 0.979} {verdict f_res [expr {$factor * 5.25e9}]}
} -result {1 1 0 0}

test prediction-1.6 {the current and Re(Zin) are shown with no limit} -body {
    lmap row [cirfet::prediction::compare $predicted [dict merge $predicted {ID 3e-3 ReZin 10}]] {
        if {[lindex $row end] ne "shown"} continue
        lindex $row 0
    }
} -result {ID ReZin ReZin_model}

test prediction-1.7 {a measurement without a quantity fails} -body {
    cirfet::prediction::compare $predicted [dict remove $predicted Cgd]
} -returnCodes error -match glob -result {*measurement has no Cgd*}

# the worst corner, with unequal values in both orders

test prediction-2.1 {the worst corner of a quantity, in either order} -body {
    set a [cirfet::prediction::compare $predicted [dict merge $predicted {gm 0.0153}]]
    set b [cirfet::prediction::compare $predicted [dict merge $predicted {gm 0.0141}]]
    list [lrange [dict get [cirfet::prediction::worst [dict create tt_0c $a ss_85c $b]] gm] 1 1] \
        [lrange [dict get [cirfet::prediction::worst [dict create ss_85c $b tt_0c $a]] gm] 1 1]
} -result {ss_85c ss_85c}

test prediction-2.2 {a failing row is named with its corner} -body {
    set rows [cirfet::prediction::compare $predicted [dict merge $predicted {Cgs 100e-15}]]
    lassign [cirfet::prediction::report [dict create tt_0c $rows]] lines failed
    list $failed [expr {"FAIL Cgs tt_0c" in $lines}]
} -result {1 1}

# prediction.tsv

test prediction-3.1 {missing prediction} -body {
    cirfet::prediction::load [file join $cases none.tsv]
} -returnCodes error -match glob -result {*prediction not found*none.tsv}

test prediction-3.2 {garbled prediction} -body {
    cirfet::prediction::load [file join $cases prediction_garbled.tsv]
} -returnCodes error -match glob -result {*prediction_garbled.tsv line 4: gm '1.5e-2x' is not a number}

test prediction-3.3 {short row} -body {
    cirfet::prediction::load [file join $cases prediction_short.tsv]
} -returnCodes error -match glob -result {*prediction_short.tsv line 3: 2 fields, expected 3}

test prediction-3.4 {a corner of the specification absent from the prediction} -body {
    cirfet::prediction::check $root schematic [dict create \
        prediction [file join $cases prediction_one_corner.tsv] runs [file join $runs absent]]
} -returnCodes error -match glob -result {*corner tt_85c is not in*prediction_one_corner.tsv}

test prediction-3.5 {a form that is not built} -body {
    cirfet::prediction::check $root nokit
} -returnCodes error -match glob -result {*no form 'nokit'*}

# the AC output

proc ac {name lines} {
    set file [file join $::runs $name.txt]
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
    return $file
}

test prediction-4.1 {resonance where Im(Zin) rises through zero, and Re(Zin) of one side} -body {
    lassign [cirfet::prediction::resonance [ac rising {{5.0e9 80 -10} {5.2e9 90 10} {5.4e9 100 30}}]] f r
    list [expr {abs($f - 5.1e9) < 1}] [expr {abs($r - 42.5) < 1e-9}]
} -result {1 1}

test prediction-4.2 {a falling crossing is no series resonance} -body {
    cirfet::prediction::resonance [ac falling {{5.0e9 80 10} {5.2e9 90 -10}}]
} -returnCodes error -match glob -result {*does not rise through zero*}

test prediction-4.3 {garbled AC output} -body {
    cirfet::prediction::resonance [ac garbled {{5.0e9 80 -10} {5.2e9 nan 10}}]
} -returnCodes error -match glob -result {*'nan' is not a number*}

test prediction-4.4 {AC output with one point} -body {
    cirfet::prediction::resonance [ac short {{5.0e9 80 -10}}]
} -returnCodes error -match glob -result {*holds 1 points*}

# ngspice that fails or prints nothing

proc stand_in {name script} {
    set file [file join $::runs $name]
    set channel [open $file w]
    puts $channel "#!/bin/sh\n$script"
    close $channel
    file attributes $file -permissions 0755
    return $file
}

test prediction-5.1 {an ngspice run that prints nothing fails} -setup {
    set saved $::cirfet::ngspice::program
    set ::cirfet::ngspice::program [stand_in silent "exit 0"]
} -body {
    cirfet::prediction::check $root schematic [dict create runs [file join $runs silent_run]]
} -cleanup {
    set ::cirfet::ngspice::program $saved
} -returnCodes error -match glob -result {*figure vgs_m1 not printed*}

test prediction-5.2 {an ngspice run that exits with an error fails} -setup {
    set saved $::cirfet::ngspice::program
    set ::cirfet::ngspice::program [stand_in failing "echo 'Error: singular matrix'; exit 1"]
} -body {
    cirfet::prediction::check $root schematic [dict create runs [file join $runs failing_run]]
} -cleanup {
    set ::cirfet::ngspice::program $saved
} -returnCodes error -match glob -result {*exit status 1*}

# Finding R1: with Cc shorted the M1 gate is tied through Lg and the 50 ohm
# port to ground, and the check must see it in the VGS of M1.
test prediction-6.1 {a netlist with Cc shorted fails on the VGS of M1} -setup {
    set source [file join $root build lna lna.sp]
    set channel [open $source]
    set text [read $channel]
    close $channel
    set shorted [file join $runs shorted.sp]
    set channel [open $shorted w]
    puts -nonewline $channel [string map {"XCCP GP INP cap_cmim" "RCCP GP INP 1m\n*" "XCCN GN INN cap_cmim" "RCCN GN INN 1m\n*"} $text]
    close $channel
} -body {
    set results [cirfet::prediction::check $root schematic [dict create netlist $shorted \
        runs [file join $runs shorted]]]
    lassign [cirfet::prediction::report $results] lines failed
    expr {"FAIL VGS_M1 tt_0c" in $lines && "FAIL VGS_M1 ss_85c" in $lines}
} -result 1

# The invariant of the plan holds the resonance inside the band at every
# corner, and the extracted core is where it counts.
test prediction-7.1 {the extracted core resonates inside 5.15 to 5.35 GHz at every corner} -body {
    set results [cirfet::prediction::check $root extracted [dict create runs [file join $runs extracted]]]
    set outside {}
    dict for {corner rows} $results {
        foreach row $rows {
            lassign $row quantity predicted measured
            if {$quantity eq "f_res" && ($measured < 5.15e9 || $measured > 5.35e9)} {
                lappend outside $corner
            }
        }
    }
    set outside
} -result {}

# the pair's wiring in the schematic form

set pair {rail {g 1e-15 d 2e-15} same {s 3e-15} own {{g x} 4e-15} cross {{s d} 5e-15} gate 6.5 source 0.75}

test prediction-8.1 {the pair's wiring on both sides: own on its side, cross to the far side} -body {
    cirfet::prediction::pair_wiring $pair
} -result {{* the pair's wiring, as the sizer reads it from the pair fixtures} {RWGP GP GPW 6.5} {RWGN GN GNW 6.5} {RWSP SP SPW 0.75} {RWSN SN SNW 0.75} {CW1 GPW VSS 1e-15} {CW2 GNW VSS 1e-15} {CW3 DP VSS 2e-15} {CW4 DN VSS 2e-15} {CW5 SPW SNW 3e-15} {CW6 GPW XP 4e-15} {CW7 GNW XN 4e-15} {CW8 SPW DN 5e-15} {CW9 SNW DP 5e-15}}

test prediction-8.2 {a pair_wiring without a key fails} -body {
    set result {}
    foreach key {rail same own cross gate source} {
        lappend result [catch {cirfet::prediction::pair_wiring [dict remove $pair $key]} message] \
            [string match "*pair_wiring has no $key" $message]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test prediction-8.3 {a pair_wiring with a node that is not g, s, x or d fails} -body {
    cirfet::prediction::pair_wiring [dict replace $pair own {{g q} 1e-15}]
} -returnCodes error -match glob -result {*q*}

set pair_paths [dict create netlist [file join $cases pair_schematic.sp] \
    unit [file join $root build extracted lna_unit_strap.spice]]
set pair_sizing [dict create pair_wiring $pair \
    input_wiring {input 1e-15 gate 2e-15 bridge 0.5e-15 series 3.5}]

proc schematic_lines {paths} {
    set folder [file join $::runs pair_schematic]
    file mkdir $folder
    split [cirfet::prediction::schematic $paths $::pair_sizing $folder] \n
}

test prediction-8.4 {the schematic form puts M1's gate and source behind the spread, Cc behind RWCC} -body {
    set lines [schematic_lines $pair_paths]
    set pair_end [lsearch -exact $lines ".ends lna_pair"]
    set core_end [lsearch -exact $lines ".ends lna_core"]
    list [lsearch -all -inline -regexp $lines {^XM[12][PN]_}] \
        [lsearch -all -inline -regexp $lines {^XCC[PN] }] \
        [expr {[lsearch -exact $lines "RWGP GP GPW 6.5"] < $pair_end}] \
        [expr {[lsearch -exact $lines "CW9 SNW DP 5e-15"] == $pair_end - 1}] \
        [expr {[lsearch -exact $lines "RWCCP GPC GP 3.5"] > $pair_end}] \
        [expr {[lsearch -exact $lines "RWCCN GNC GN 3.5"] < $core_end}] \
        [lsearch -all -inline -regexp $lines {^Xpair }]
} -result {{{XM1P_1 XP GPW SPW VSS lna_unit_bulk} {XM1P_2 XP GPW SPW VSS lna_unit_bulk} {XM1N_1 XN GNW SNW VSS lna_unit_bulk} {XM1N_2 XN GNW SNW VSS lna_unit_bulk} {XM2P_1 DP VDD XP VSS lna_unit_bulk} {XM2N_1 DN VDD XN VSS lna_unit_bulk}} {{XCCP GPC INP cap_cmim w=36.5u l=36.5u} {XCCN GNC INN cap_cmim w=36.5u l=36.5u}} 1 1 1 1 {{Xpair GP GN SP SN DP DN IBIAS VDD VSS lna_pair}}}

proc pair_netlist {name map} {
    set channel [open [file join $::cases pair_schematic.sp]]
    set text [read $channel]
    close $channel
    set file [file join $::runs $name.sp]
    set channel [open $file w]
    puts -nonewline $channel [string map $map $text]
    close $channel
    return [dict replace $::pair_paths netlist $file]
}

test prediction-8.5 {a netlist without a unit of M1N fails} -body {
    schematic_lines [pair_netlist pair_no_m1n {"XM1N_1 XN GN SN" "XM1N_1 XN GN SX" "XM1N_2 XN GN SN" "XM1N_2 XN GN SX"}]
} -returnCodes error -match glob -result {*no unit of M1N in*pair_no_m1n.sp}

test prediction-8.6 {a netlist with two Cc on one side fails} -body {
    schematic_lines [pair_netlist pair_two_cc {"XCCP GP INP" "XCCP GP INP cap_cmim w=1u l=1u\nXCCQP GP INP"}]
} -returnCodes error -match glob -result {*no single Cc from GP to INP*}

test prediction-8.7 {a netlist with no Cc on one side fails} -body {
    schematic_lines [pair_netlist pair_no_cc {"XCCN GN INN" "XCCN GN INX"}]
} -returnCodes error -match glob -result {*no single Cc from GN to INN*}

test prediction-8.8 {an input_wiring without the series resistance fails} -body {
    set saved $pair_sizing
    dict unset pair_sizing input_wiring series
    schematic_lines $pair_paths
} -cleanup {
    set pair_sizing $saved
} -returnCodes error -match glob -result {*series*}

cleanupTests
