package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root cirfet]
package require cirfet::prediction

set cases [file join $root tests cases]
set proof [file join $root designs wlan5g_lna.tcl]
set runs [file join $root build tests prediction]
file mkdir $runs

set predicted {VGS_M1 0.6 VGS_Mb 0.6 gm 0.015 Cgs 50e-15 Cgd 35e-15 fT 25e9 f_res 5.25e9 ID 1.5e-3
    ReZin 47 ReZin_model 38 f_peak 5.0e9 S21 15.0}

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
    cirfet::prediction::check $root schematic [dict create design $proof \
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
    cirfet::prediction::check $root schematic [dict create design $proof runs [file join $runs silent_run]]
} -cleanup {
    set ::cirfet::ngspice::program $saved
} -returnCodes error -match glob -result {*figure vgs_m1 not printed*}

test prediction-5.2 {an ngspice run that exits with an error fails} -setup {
    set saved $::cirfet::ngspice::program
    set ::cirfet::ngspice::program [stand_in failing "echo 'Error: singular matrix'; exit 1"]
} -body {
    cirfet::prediction::check $root schematic [dict create design $proof runs [file join $runs failing_run]]
} -cleanup {
    set ::cirfet::ngspice::program $saved
} -returnCodes error -match glob -result {*exit status 1*}

# Finding R1: with Cc shorted the M1 gate is tied through Lg and the 50 ohm
# port to ground, and the check must see it in the VGS of M1.
test prediction-6.1 {a netlist with Cc shorted fails on the VGS of M1} -setup {
    set source [file join $root build wlan5g_lna lna.sp]
    set channel [open $source]
    set text [read $channel]
    close $channel
    set shorted [file join $runs shorted.sp]
    set channel [open $shorted w]
    puts -nonewline $channel [string map {"XCCP GP INP cap_cmim" "RCCP GP INP 1m\n*" "XCCN GN INN cap_cmim" "RCCN GN INN 1m\n*"} $text]
    close $channel
} -body {
    set results [cirfet::prediction::check $root schematic [dict create design $proof netlist $shorted \
        runs [file join $runs shorted]]]
    lassign [cirfet::prediction::report $results] lines failed
    expr {"FAIL VGS_M1 tt_0c" in $lines && "FAIL VGS_M1 ss_85c" in $lines}
} -result 1

# The invariant of the plan holds the resonance inside the band at every
# corner, and the extracted core is where it counts.
test prediction-7.1 {the extracted core resonates inside 5.15 to 5.35 GHz at every corner} -body {
    set results [cirfet::prediction::check $root extracted [dict create design $proof runs [file join $runs extracted]]]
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
    input_wiring {input 1e-15 gate 2e-15 bridge 0.5e-15 series 3.5} \
    output_wiring {drain 2e-15 same 1e-15 out 3e-15 bridge 1e-15 series 0.6}]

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

# S21 at the band centre and the frequency of its peak

# (prediction-7.1 leaves predicted at a number, so the whole prediction anew)
set predicted_s21 {VGS_M1 0.6 VGS_Mb 0.6 gm 0.015 Cgs 50e-15 Cgd 35e-15 fT 25e9 f_res 5.25e9 ID 1.5e-3
    ReZin 47 ReZin_model 38 f_peak 5.4e9 S21 15.0}

proc s21_verdict {quantity value {base {}}} {
    if {$base eq ""} {
        set base $::predicted_s21
    }
    foreach row [cirfet::prediction::compare $base [dict merge $base [dict create $quantity $value]]] {
        if {[lindex $row 0] eq $quantity} {
            return [lindex $row end]
        }
    }
    error "no row $quantity"
}

test prediction-9.1 {S21 at 0.49 dB holds and at 0.51 dB fails, above and below} -body {
    lmap value {15.49 14.51 15.51 14.49} {s21_verdict S21 $value}
} -result {1 1 0 0}

test prediction-9.2 {the same about a prediction below 0 dB} -body {
    set base [dict replace $predicted_s21 S21 -3.0]
    lmap value {-2.51 -3.49 -2.49 -3.51} {s21_verdict S21 $value $base}
} -result {1 1 0 0}

test prediction-9.3 {f_peak at 1.9% holds and at 2.1% fails, both ways} -body {
    lmap factor {1.019 0.981 1.021 0.979} {s21_verdict f_peak [expr {$factor * 5.4e9}]}
} -result {1 1 0 0}

test prediction-9.4 {an S21 row prints its difference in dB against 0.5 dB} -body {
    set rows [cirfet::prediction::compare $predicted_s21 [dict merge $predicted_s21 {S21 15.12}]]
    set high [lsearch -inline -index 0 $rows S21]
    set rows [cirfet::prediction::compare $predicted_s21 [dict merge $predicted_s21 {S21 14.49}]]
    set low [lsearch -inline -index 0 $rows S21]
    list [lrange $high 4 5] [cirfet::prediction::line tt_0c $high] [cirfet::prediction::line ss_85c $low]
} -result [list {absolute_db 0.5} "tt_0c\tS21\t15\t15.12\t+0.12 dB\t0.5 dB\tpass" \
    "ss_85c\tS21\t15\t14.49\t-0.51 dB\t0.5 dB\tFAIL"]

test prediction-9.5 {the worst S21 and f_peak corners, in either order} -body {
    set a [cirfet::prediction::compare $predicted_s21 [dict merge $predicted_s21 {S21 15.2 f_peak 5.5e9}]]
    set b [cirfet::prediction::compare $predicted_s21 [dict merge $predicted_s21 {S21 14.7 f_peak 5.35e9}]]
    set result {}
    foreach order [list [dict create tt_0c $a ss_85c $b] [dict create ss_85c $b tt_0c $a]] {
        set worst [cirfet::prediction::worst $order]
        lappend result [lindex [dict get $worst S21] 1] [format %.2f [lindex [dict get $worst S21] 0]] \
            [lindex [dict get $worst f_peak] 1]
    }
    set result
} -result {ss_85c 0.60 tt_0c ss_85c 0.60 tt_0c}

test prediction-9.6 {a prediction without S21 or a measurement without f_peak fails} -body {
    list [catch {cirfet::prediction::compare [dict remove $predicted_s21 S21] $predicted_s21} message] $message \
        [catch {cirfet::prediction::compare $predicted_s21 [dict remove $predicted_s21 f_peak]} message] $message
} -result {1 {prediction: the prediction has no S21} 1 {prediction: the measurement has no f_peak}}

# tests/cases/prediction_s21_peak.txt: |S21| of 1, 5, 10, 8 and 1 from 5.0
# to 5.4 GHz in steps of 0.1 GHz, as 3-4-5 triangles in all four quadrants,
# so 0, 20 lg 5, 20, 20 lg 8 and 0 dB. At 5.25 GHz, halfway from 20 to
# 20 lg 8 = 18.0618 dB: 19.0309 dB. The peak through the three points about
# 5.2 GHz: 5.2 GHz + 0.05 GHz (y0 - y2) / (y0 - 2 y1 + y2) with y0 = 13.9794,
# y1 = 20 and y2 = 18.0618: 5.2 GHz + 0.05 GHz * 4.0824 / 7.9588 = 5.22565 GHz.

proc s21_case {name} {
    file join $::cases prediction_s21_$name.txt
}

test prediction-9.7 {S21 at the centre and the peak of a written sweep, by hand} -body {
    lassign [cirfet::prediction::gain [s21_case peak] 5.25e9] s21 f_peak
    list [expr {abs($s21 - 19.030899869919438) < 1e-9}] [expr {abs($f_peak - 5225647079.736603) < 1}]
} -result {1 1}

test prediction-9.8 {S21 at a point of the sweep and at either end of it} -body {
    lmap centre {5.2e9 5.0e9 5.4e9 5.1e9} {
        format %.6f [lindex [cirfet::prediction::gain [s21_case peak] $centre] 0]
    }
} -result {20.000000 0.000000 0.000000 13.979400}

test prediction-9.9 {a centre outside the sweep fails, below and above} -body {
    list [catch {cirfet::prediction::gain [s21_case peak] 4.99e9} message] \
        [string match {*4.99e9 Hz lies outside the sweep of*prediction_s21_peak.txt} $message] \
        [catch {cirfet::prediction::gain [s21_case peak] 5.41e9} message] \
        [string match {*5.41e9 Hz lies outside the sweep of*prediction_s21_peak.txt} $message]
} -result {1 1 1 1}

test prediction-9.10 {a garbled number in the S21 sweep fails} -body {
    cirfet::prediction::gain [s21_case garbled] 5.25e9
} -returnCodes error -match glob -result {*prediction_s21_garbled.txt line 3: '8.00000x+00' is not a number}

test prediction-9.11 {a line of the S21 sweep without three fields fails} -body {
    cirfet::prediction::gain [s21_case short_line] 5.25e9
} -returnCodes error -match glob -result {*prediction_s21_short_line.txt line 3 has 2 fields, not 3}

test prediction-9.12 {an S21 sweep of one point fails} -body {
    cirfet::prediction::gain [s21_case one_point] 5.2e9
} -returnCodes error -match glob -result {*prediction_s21_one_point.txt holds 1 points*}

test prediction-9.13 {S21 greatest at either end of the sweep has no peak and fails} -body {
    list [catch {cirfet::prediction::gain [s21_case rising] 5.15e9} message] \
        [string match {*greatest at 5.300000e+09 Hz, the end of*} $message] \
        [catch {cirfet::prediction::gain [s21_case falling] 5.15e9} message] \
        [string match {*greatest at 5.000000e+09 Hz, the end of*} $message]
} -result {1 1 1 1}

test prediction-9.14 {S21 of zero magnitude in the sweep fails} -body {
    cirfet::prediction::gain [s21_case zero] 5.25e9
} -returnCodes error -match glob -result {*S21 is zero at 5.300000e+09 Hz in*prediction_s21_zero.txt}

test prediction-9.15 {a missing S21 sweep fails} -body {
    cirfet::prediction::gain [s21_case none] 5.25e9
} -returnCodes error -match glob -result {*AC output not found*prediction_s21_none.txt}

test prediction-9.16 {the deck writes Sdd21 of the 100 ohm ports beside Zin} -body {
    set deck [split [cirfet::prediction::deck $root {name tt_0c process tt temp 0 vdd 1.2} {5.15e9 5.35e9} \
        [file join $root build wlan5g_lna bench.sp]] \n]
    list [expr {[lsearch -exact $deck {let s21 = 2 * (v(outp) - v(outn))}] >= 0}] \
        [expr {[lsearch -exact $deck {wrdata s21.txt s21re s21im}] > [lsearch -exact $deck {ac lin 301 3937500000.0 7087500000.0}]}]
} -result {1 1}

# Sides of 40 and 60 ohm in the 100 ohm differential drive: the differential
# current gives (40/90 + 60/110) / ((1/90 + 1/110) / 2) = 98.00 ohm, 49.00 a
# side as the sparam bench's Sdd11 reads it, where the P side's current alone
# would give 89.09 ohm. Lg, the bond wire and the core's series add 2 mohm.
test prediction-9.23 {Zin of unequal sides from the differential current} -setup {
    set folder [file join $runs unequal]
    file delete -force $folder
    file mkdir $folder
    file copy -force [file join $cases prediction_unequal_core.sp] [file join $folder lna.sp]
} -body {
    set deck [cirfet::prediction::deck $root {name tt_27c process tt temp 27 vdd 1.2} {5.15e9 5.35e9} \
        [file join $cases prediction_unequal_bench.sp]]
    cirfet::ngspice::run $folder $deck {vgs_m1} [list ROOT $root]
    lassign [lindex [cirfet::prediction::sweep_rows [file join $folder zin.txt]] 0] f re im
    list [expr {abs($re - 98.00) < 0.01}] [expr {abs($im) < 1e-6}]
} -result {1 1}

# C1 and the output fixture's wiring in the schematic form
# (tests/cases/prediction_output_schematic.sp: the pair case with Ld and C1)

set output_wiring {drain 1.1e-15 same 2.2e-15 out 3.3e-15 bridge 0.4e-15 series 0.6}
set output_paths [dict create netlist [file join $cases prediction_output_schematic.sp] \
    unit [file join $root build extracted lna_unit_strap.spice]]

proc output_lines {paths {wiring {}}} {
    if {$wiring eq ""} {
        set wiring $::output_wiring
    }
    set folder [file join $::runs output_schematic]
    file mkdir $folder
    split [cirfet::prediction::schematic $paths [dict replace $::pair_sizing output_wiring $wiring] $folder] \n
}

proc output_netlist {name map} {
    set channel [open [file join $::cases prediction_output_schematic.sp]]
    set text [read $channel]
    close $channel
    set file [file join $::runs $name.sp]
    set channel [open $file w]
    puts -nonewline $channel [string map $map $text]
    close $channel
    return [dict replace $::output_paths netlist $file]
}

test prediction-9.17 {C1's drain end moves behind RWC1, the output lines close lna_core} -body {
    set lines [output_lines $output_paths]
    set core_end [lsearch -exact $lines ".ends lna_core"]
    list [lsearch -all -inline -regexp $lines {^XC1[PN] }] [lsearch -all -inline -regexp $lines {^LD[PN] }] \
        [lrange $lines [expr {$core_end - 11}] $core_end]
} -result {{{XC1P DPC OUTP cap_cmim w=10.95u l=10.95u} {XC1N DNC OUTN cap_cmim w=10.95u l=10.95u}} {{LDP DP VDD 3.8n} {LDN DN VDD 3.8n}} {{CWBRN GN INN 0.5e-15} {* what C1's strap and plates add, from the output fixture} {RWC1P DP DPC 0.6} {RWC1N DN DNC 0.6} {CWDP DP VSS 1.1e-15} {CWDN DN VSS 1.1e-15} {CWDD DP DN 2.2e-15} {CWOUTP OUTP VSS 3.3e-15} {CWOUTN OUTN VSS 3.3e-15} {CWBOP DPC OUTP 0.4e-15} {CWBON DNC OUTN 0.4e-15} {.ends lna_core}}}

test prediction-9.18 {the input side stays as the pair case has it} -body {
    set lines [output_lines $output_paths]
    list [lsearch -all -inline -regexp $lines {^XCC[PN] }] [lsearch -all -inline -regexp $lines {^Xpair }]
} -result {{{XCCP GPC INP cap_cmim w=36.5u l=36.5u} {XCCN GNC INN cap_cmim w=36.5u l=36.5u}} {{Xpair GP GN SP SN DP DN IBIAS VDD VSS lna_pair}}}

test prediction-9.19 {two C1 on one side fail, on P and on N} -body {
    list [catch {output_lines [output_netlist output_two_c1p \
            {"XC1P DP OUTP" "XC1P DP OUTP cap_cmim w=1u l=1u\nXC1QP DP OUTP"}]} message] \
        [string match {*no single C1 from DP to OUTP in*output_two_c1p.sp} $message] \
        [catch {output_lines [output_netlist output_two_c1n \
            {"XC1N DN OUTN" "XC1N DN OUTN cap_cmim w=1u l=1u\nXXC1N DN OUTN"}]} message] \
        [string match {*no single C1 from DN to OUTN in*output_two_c1n.sp} $message]
} -result {1 1 1 1}

test prediction-9.20 {another element across C1, no C1, or C1 the other way round fails} -body {
    set result {}
    foreach {name map} {
        output_shunt {"LDN DN VDD" "RXN OUTN DN 1k\nLDN DN VDD"}
        output_no_c1 {"XC1N DN OUTN" "XC1N DN OUTX"}
        output_reversed {"XC1P DP OUTP" "XC1P OUTP DP"}
    } {
        lappend result [catch {output_lines [output_netlist $name $map]} message] \
            [string match "*no single C1 from D* to OUT* in*$name.sp" $message]
    }
    set result
} -result {1 1 1 1 1 1}

test prediction-9.21 {an output_wiring without a key fails, each key} -body {
    set result {}
    foreach key {drain same out bridge series} {
        lappend result [catch {output_lines $output_paths [dict remove $output_wiring $key]} message] \
            [string match "*output_wiring has no $key" $message]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1}

test prediction-9.22 {a sizing without output_wiring fails, and with it reads} -setup {
    set channel [open [file join $cases prediction_output_sizing.tcl]]
    set text [read $channel]
    close $channel
    set whole [file join $runs output_sizing.tcl]
    set channel [open $whole w]
    puts $channel "${text}output_wiring   {$output_wiring}"
    close $channel
} -body {
    list [catch {cirfet::prediction::sizing [file join $cases prediction_output_sizing.tcl]} message] \
        [string match {*prediction_output_sizing.tcl has no output_wiring} $message] \
        [dict get [cirfet::prediction::sizing $whole] output_wiring series]
} -result {1 1 0.6}

# stability: the node model's mu against the sparam bench's

proc mu_verdict {pairs} {
    set predicted {}
    set measured {}
    set f 1e9
    foreach {p m} $pairs {
        lappend predicted [list $f $p]
        lappend measured [list $f $m]
        set f [expr {$f + 1e8}]
    }
    return [cirfet::prediction::mu_row $predicted $measured]
}

test prediction-10.1 {mu 0.099 off holds and 0.101 off fails, above and below} -body {
    lmap pairs {{1.0 1.099} {1.1 1.001} {1.0 1.101} {1.2 1.099}} {lindex [mu_verdict $pairs] end}
} -result {1 1 0 0}

test prediction-10.2 {only points where either mu is under 1.5 are compared} -body {
    list [lindex [mu_verdict {1.5 1.8}] end] [lindex [mu_verdict {1.8 1.5}] end] \
        [lindex [mu_verdict {1.49 1.8}] end] [lindex [mu_verdict {1.8 1.49}] end]
} -result {1 1 0 0}

test prediction-10.3 {the worst point and both least mu, in either order} -body {
    set one [mu_verdict {1.0 1.05 1.2 1.12 1.3 1.31}]
    set two [mu_verdict {1.3 1.31 1.2 1.12 1.0 1.05}]
    lmap row [list $one $two] {list {*}[lrange $row 0 2] [format %.3f [lindex $row 3]]}
} -result {{mu 1.0 1.05 -0.080} {mu 1.0 1.05 -0.080}}

test prediction-10.4 {a bench frequency that the node model did not read fails} -body {
    cirfet::prediction::mu_row {{1e9 1.0} {1.1e9 1.1}} {{1e9 1.0} {1.15e9 1.1}}
} -returnCodes error -result {prediction: the node model's mu has no point at 1.15e9 Hz}

test prediction-10.5 {an empty bench sweep fails} -body {
    cirfet::prediction::mu_row {{1e9 1.0}} {}
} -returnCodes error -match glob -result {*has no point}

test prediction-10.6 {the stability prediction by corner} -body {
    set sweeps [cirfet::prediction::stability [file join $cases prediction_stability.tsv]]
    list [dict keys $sweeps] [dict get $sweeps ss_85c]
} -result {{tt_0c ss_85c} {{1000000000.0 1.002} {1100000000.0 1.3} {1200000000.0 1.7}}}

test prediction-10.7 {a missing, garbled, falling, short or headless stability prediction fails} -body {
    set result {}
    foreach {name pattern} {none {*stability prediction not found*} garbled {*line 3: '1.2x' is not a number}
            falling {*line 3: frequency 1000000000.0 does not rise} short {*line 3: 2 fields, expected 3}
            header {*line 1: the column line must be frequency*} one_point {*fewer than two frequencies}} {
        set file [file join $cases prediction_stability_$name.tsv]
        lappend result [catch {cirfet::prediction::stability $file} message] [string match $pattern $message]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test prediction-10.8 {a missing or garbled bench sweep fails} -setup {
    set header frequency
    foreach i {1 2 3 4} {
        foreach j {1 2 3 4} {
            append header " s_${i}_$j s_${i}_$j"
        }
    }
    set garbled [file join $runs sparam_garbled.txt]
    set channel [open $garbled w]
    puts $channel $header
    puts $channel "1e9 [lrepeat 32 0]"
    puts $channel "1.1e9 [lreplace [lrepeat 32 0] 4 4 nan]"
    close $channel
} -body {
    list [catch {cirfet::prediction::bench_mu [file join $runs none sparam_wide.txt]} one] \
        [string match "*sweep output not found*" $one] \
        [catch {cirfet::prediction::bench_mu $garbled} two] [string match "*'nan' is not a number*" $two]
} -result {1 1 1 1}

test prediction-10.9 {a corner of the specification absent from the stability prediction} -body {
    cirfet::prediction::check $root schematic [dict create design $proof \
        stability [file join $cases prediction_stability_one_corner.tsv] runs [file join $runs absent_mu]]
} -returnCodes error -match glob -result {*corner tt_85c is not in*prediction_stability_one_corner.tsv}

test prediction-10.10 {the mu row prints its difference against 0.10} -body {
    cirfet::prediction::line tt_0c [mu_verdict {1.0 1.15}]
} -result "tt_0c\tmu\t1\t1.15\t+0.150\t0.10\tFAIL"

# The band sets the check's sweep: a 3.4 to 3.6 GHz band sweeps 2.625 to
# 4.725 GHz, and a band wider than the sweep fails rather than reading a
# resonance outside it.
test prediction-10.11 {the AC sweep follows the band, and a band wider than it fails} -body {
    list [cirfet::prediction::ac_sweep {3.4e9 3.6e9}] [cirfet::prediction::ac_sweep {5.15e9 5.35e9}] \
        [catch {cirfet::prediction::ac_sweep {3e9 7e9}} message] [string match "*wider than the check's sweep*" $message]
} -result {{2625000000.0 4725000000.0 301} {3937500000.0 7087500000.0 301} 1 1}

test prediction-11.1 {a check that names no design input fails rather than taking the proof's} -body {
    cirfet::prediction::check $root schematic [dict create runs [file join $runs no_design]]
} -returnCodes error -result {prediction: no design input given}

cleanupTests
