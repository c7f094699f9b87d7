package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root cirfet]
package require cirfet::design

set cases [file join $root tests cases]
set wlan [file join $root designs wlan5g_lna.tcl]

proc case {name} {
    return [file join $::cases design_$name.tcl]
}

proc loads {name} {
    cirfet::design::load [case $name] $::root
    return loaded
}

# the proof design

test design-1.1 {proof design loads} -body {
    cirfet::design::load $wlan $root
} -result {name wlan5g_lna specification signoff/lna.limits.toml band {5.15e9 5.35e9} source 50 vdd 1.2 current_budget 10e-3 inductor_q 10 bond_wire {L 0.6e-9 R 0.2 k 0.25} corners {tt 0 tt 85 ss 0 ss 85 ff 0 ff 85}}

test design-1.2 {proof design without a root reads the specification from the project} -body {
    dict get [cirfet::design::load $wlan] name
} -result wlan5g_lna

test design-1.3 {passives equal the specification's params} -body {
    cirfet::design::check_passives [cirfet::design::load $wlan $root] $root
} -result {ind_q 10 bond_l 0.6e-9 bond_r 0.2 bond_k 0.25}

test design-1.4 {corners are exactly those of the specification} -body {
    set design [cirfet::design::load $wlan $root]
    set limits [cirfet::limits::load [file join $root [dict get $design specification]]]
    set stated {}
    set names {}
    foreach corner [dict get $limits corners] {
        lappend stated [list [dict get $corner process] [dict get $corner temp]]
        lappend names [dict get $corner name]
    }
    set own {}
    foreach {process temp} [dict get $design corners] {
        lappend own [list $process $temp]
    }
    list [expr {[lsort $own] eq [lsort $stated]}] \
        [expr {[lsort [cirfet::design::corner_names $design]] eq [lsort $names]}]
} -result {1 1}

test design-1.5 {corner names} -body {
    cirfet::design::corner_names [cirfet::design::load $wlan $root]
} -result {tt_0c tt_85c ss_0c ss_85c ff_0c ff_85c}

# passives against the specification

test design-2.1 {inductor Q of 12 against the stated 10} -body {
    cirfet::design::check_passives [cirfet::design::load [case ind_q_12] $root] $root
} -returnCodes error \
    -result {design: wlan5g_lna: inductor_q is 12, where signoff/lna.limits.toml states ind_q 10}

test design-2.2 {bond wire L off by a sixth of a percent} -body {
    cirfet::design::check_passives [cirfet::design::load [case bond_l_off] $root] $root
} -returnCodes error -match glob -result {*bond_wire L is 0.601e-9, where * states bond_l 0.6e-9}

test design-2.3 {bond wire R} -body {
    cirfet::design::check_passives [cirfet::design::load [case bond_r_off] $root] $root
} -returnCodes error -match glob -result {*bond_wire R is 0.3, where * states bond_r 0.2}

test design-2.4 {bond wire k} -body {
    cirfet::design::check_passives [cirfet::design::load [case bond_k_off] $root] $root
} -returnCodes error -match glob -result {*bond_wire k is 0.3, where * states bond_k 0.25}

test design-2.5 {L written as 6e-10 is the same number} -body {
    dict get [cirfet::design::check_passives [cirfet::design::load [case bond_l_written] $root] $root] bond_l
} -result 0.6e-9

test design-2.6 {L a rounding error away is the same number} -body {
    dict get [cirfet::design::check_passives [cirfet::design::load [case bond_l_rounding] $root] $root] bond_l
} -result 0.6e-9

test design-2.7 {specification without params} -body {
    set design [dict replace [cirfet::design::load $wlan $root] specification signoff/mixer.limits.toml]
    cirfet::design::check_passives $design $root
} -returnCodes error -match glob -result {*mixer.limits.toml: corner tt_0c states no params}

# ranges, each limit and just past it

foreach {number name result} {
    1 band_low_edge loaded
    2 band_low_past {*band 0.99e8 is outside 1e8 to 1e11 Hz}
    3 band_high_edge loaded
    4 band_high_past {*band 1.01e11 is outside 1e8 to 1e11 Hz}
    5 source_low_edge loaded
    6 source_low_past {*source 0.99 is outside 1 to 1000 ohm}
    7 source_high_edge loaded
    8 source_high_past {*source 1001 is outside 1 to 1000 ohm}
    9 vdd_low_edge loaded
    10 vdd_low_past {*vdd 0.49 is outside 0.5 to 5 V}
    11 vdd_high_edge loaded
    12 vdd_high_past {*vdd 5.1 is outside 0.5 to 5 V}
    13 current_low_edge loaded
    14 current_low_past {*current_budget 0.99e-6 is outside 1e-6 to 0.1 A}
    15 current_high_edge loaded
    16 current_high_past {*current_budget 0.101 is outside 1e-6 to 0.1 A}
    17 q_low_edge loaded
    18 q_low_past {*inductor_q 0.99 is outside 1 to 100}
    19 q_high_edge loaded
    20 q_high_past {*inductor_q 100.5 is outside 1 to 100}
    21 l_low_edge loaded
    22 l_low_past {*bond_wire L 0.99e-11 is outside 1e-11 to 1e-8 H}
    23 l_high_edge loaded
    24 l_high_past {*bond_wire L 1.01e-8 is outside 1e-11 to 1e-8 H}
    25 r_low_edge loaded
    26 r_low_past {*bond_wire R -0.01 is outside 0 to 10 ohm}
    27 r_high_edge loaded
    28 r_high_past {*bond_wire R 10.1 is outside 0 to 10 ohm}
    29 k_low_edge loaded
    30 k_low_past {*bond_wire k -0.01 is outside 0 to below 1}
    31 k_high_edge loaded
    32 k_high_past {*bond_wire k 1 is outside 0 to below 1}
} {
    test design-3.$number "range case $name" -body [list loads $name] \
        -returnCodes [expr {$result eq "loaded" ? "ok" : "error"}] -match glob -result $result
}

# wrong units and values that are not numbers

test design-4.1 {band in GHz} -body {
    loads band_ghz
} -returnCodes error -match glob -result {*design_band_ghz.tcl: band 5.15 is outside 1e8 to 1e11 Hz}

test design-4.2 {current budget in mA} -body {
    loads current_ma
} -returnCodes error -match glob \
    -result {*design_current_ma.tcl: current_budget 10 is outside 1e-6 to 0.1 A}

test design-4.3 {bond wire L in nH} -body {
    loads l_nh
} -returnCodes error -match glob -result {*design_l_nh.tcl: bond_wire L 0.6 is outside 1e-11 to 1e-8 H}

test design-4.4 {vdd with its unit written} -body {
    loads vdd_unit
} -returnCodes error -match glob -result {*design_vdd_unit.tcl: vdd '1.2V' is not a finite number}

test design-4.5 {NaN} -body {
    loads q_nan
} -returnCodes error -match glob -result {*inductor_q 'NaN' is not a finite number}

test design-4.6 {leading zero, which expr would read as octal} -body {
    loads q_octal
} -returnCodes error -match glob -result {*inductor_q '010' is not a finite number}

test design-4.7 {a command is read as text, never run} -body {
    loads command
} -returnCodes error -match glob -result {*source '\[expr 50\]' is not a finite number}

test design-4.8 {falling band} -body {
    loads band_falling
} -returnCodes error -match glob -result {*band 5.35e9 to 5.15e9 does not rise}

test design-4.9 {band of one frequency} -body {
    loads band_one
} -returnCodes error -match glob -result {*band must be two frequencies in Hz, not '5.25e9'}

# bond wire sub-keys

test design-5.1 {bond wire without k} -body {
    loads bond_no_k
} -returnCodes error -match glob -result {*design_bond_no_k.tcl: bond_wire lacks k}

test design-5.2 {bond wire with an unknown sub-key} -body {
    loads bond_extra
} -returnCodes error -match glob -result {*bond_wire has unknown sub-key 'C', expected L R k}

test design-5.3 {bond wire with a sub-key and no value} -body {
    loads bond_odd
} -returnCodes error -match glob -result {*bond_wire has 5 words, expected pairs}

test design-5.4 {bond wire sub-key given twice} -body {
    loads bond_twice
} -returnCodes error -match glob -result {*bond_wire L given twice}

# corners

test design-6.1 {process not in the kit} -body {
    loads nokit
} -returnCodes error -match glob \
    -result {*design_nokit.tcl: corners: unknown process 'nokit', expected one of tt ss ff sf fs}

test design-6.2 {odd-length corners} -body {
    loads corners_odd
} -returnCodes error -match glob -result {*corners has 5 words, expected pairs}

test design-6.3 {repeated corner} -body {
    loads corners_twice
} -returnCodes error -match glob -result {*corners: tt 0 given twice}

test design-6.4 {temperature with no table} -body {
    loads corners_untabled
} -returnCodes error -match glob -result {*corners: temperature '25' of tt is not one of the tabled 0 27 85 C}

test design-6.5 {no corners} -body {
    loads corners_empty
} -returnCodes error -match glob -result {*corners is empty}

# keys and text

test design-7.1 {missing key} -body {
    loads no_vdd
} -returnCodes error -match glob -result {*design_no_vdd.tcl: missing key vdd}

test design-7.2 {unknown key} -body {
    loads gain
} -returnCodes error -match glob -result {*design_gain.tcl: unknown key 'gain'}

test design-7.3 {key given twice} -body {
    loads vdd_twice
} -returnCodes error -match glob -result {*design_vdd_twice.tcl: key vdd given twice}

test design-7.4 {unbalanced brace} -body {
    loads unbalanced
} -returnCodes error -match glob -result {*design_unbalanced.tcl: garbled dict: unmatched open brace in list}

test design-7.5 {odd word count} -body {
    loads odd
} -returnCodes error -match glob -result {*design_odd.tcl: garbled dict: 17 words, so a key lacks its value}

test design-7.6 {name with a space} -body {
    loads name_spaced
} -returnCodes error -match glob -result {*name 'wlan 5g' is not a plain identifier}

test design-7.7 {name that starts with a digit} -body {
    loads name_digit
} -returnCodes error -match glob -result {*name '5g_lna' is not a plain identifier}

test design-7.8 {specification that does not exist} -body {
    loads no_specification
} -returnCodes error -match glob -result {*specification signoff/nokit.limits.toml: no such file under *}

test design-7.9 {specification relative to another root} -body {
    cirfet::design::load $wlan [file join $root tests]
} -returnCodes error -match glob -result {*specification signoff/lna.limits.toml: no such file under *}

test design-7.10 {missing file} -body {
    loads absent
} -returnCodes error -match glob -result {*design_absent.tcl: no such file}

# the band's sweep, tones and build folder

test design-8.1 {the fine sweep of the proof band: 10 MHz steps from 2.99 to 8.04 GHz} -body {
    lmap value [cirfet::design::sweep {5.15e9 5.35e9}] {format %.6g $value}
} -result {2.99e+09 8.04e+09 506}

# 83.5 MHz over 0.2% of 2.44175 GHz is 17.1, so 18 steps of 4.639 MHz, and
# (2.4 - 0.57 * 2.44175) GHz / 4.639 MHz = 217.3, so 218 steps below the band
test design-8.2 {a narrow band takes an even count of steps of at most 0.2% of its centre} -body {
    lassign [cirfet::design::sweep {2.4e9 2.4835e9}] low high count
    set step [expr {($high - $low) / ($count - 1)}]
    list [format %.4g $step] [format %.4f [expr {(2.4e9 - $low) / $step}]] [format %.4f [expr {(2.4835e9 - $low) / $step}]] \
        [expr {$low <= 0.57 * 2.44175e9}] [expr {$high >= 1.53 * 2.44175e9}]
} -result {4.639e+06 218.0000 236.0000 1 1}

test design-8.3 {a wide band starts its sweep at its own low edge} -body {
    lmap value [cirfet::design::sweep {1e9 3e9}] {format %.6g $value}
} -result {1e+09 3.06e+09 516}

test design-8.4 {the tones nearest the centre on their 20 MHz grid, for three bands} -body {
    list [cirfet::design::tones {5.15e9 5.35e9}] [cirfet::design::tones {3.4e9 3.6e9}] \
        [cirfet::design::tones {2.4e9 2.4835e9}]
} -result {{5240000000.0 5260000000.0} {3500000000.0 3520000000.0} {2440000000.0 2460000000.0}}

test design-8.5 {no two tones in a band of 10 MHz, two in one of 20 MHz on the grid} -body {
    list [catch {cirfet::design::tones {5.245e9 5.255e9}}] [cirfet::design::tones {5.24e9 5.26e9}]
} -result {1 {5240000000.0 5260000000.0}}

test design-8.6 {each design builds in a folder named after its file} -body {
    set paths [cirfet::design::paths $root [file join $root designs wman35_lna.tcl]]
    list [string map [list $root ROOT] [dict get $paths folder]] [file tail [dict get $paths limits]] \
        [string map [list $root ROOT] [dict get $paths core]]
} -result {ROOT/build/wman35_lna wman35_lna.limits.toml ROOT/build/wman35_lna/extracted/lna_core.spice}

test design-8.7 {a design whose name is not its file's fails} -body {
    cirfet::design::folder $root [file join $root designs other.tcl] [cirfet::design::load $wlan $root]
} -returnCodes error -match glob -result {*other.tcl is named wlan5g_lna, not other*}

# the two-tone bench's tone power, which the sizer reads its intercept at

test design-9.1 {the tone power of the two-tone bench} -body {
    cirfet::design::tone_power [file join $root benches twotone.sp]
} -result -32.0

test design-9.2 {a deck that sets the tone power twice or not at all fails} -body {
    list [catch {cirfet::design::tone_power [file join $cases design_tones_twice.sp]} twice] $twice \
        [catch {cirfet::design::tone_power [file join $cases design_tones_none.sp]} none] $none
} -match glob -result {1 {*sets tone_dbm 2 times, not once} 1 {*sets tone_dbm 0 times, not once}}

test design-9.3 {a garbled tone power or a missing deck fails} -body {
    list [catch {cirfet::design::tone_power [file join $cases design_tones_garbled.sp]} garbled] $garbled \
        [catch {cirfet::design::tone_power [file join $cases no_such_deck.sp]} missing] $missing
} -match glob -result {1 {*sets tone_dbm to '-32dBm', not a number of dBm} 1 {design: no two-tone bench *no_such_deck.sp}}

cleanupTests
