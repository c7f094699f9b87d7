package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root cirfet]
package require cirfet::bench
package require cirfet::mixer

set cases [file join $root tests cases]
set runs [file join $root build tests mixer_bench]
set benches [file join $root benches]
set limits [file join $root signoff mixer.limits.toml]
set fixture {.include $ROOT/benches/mixer_fixture.inc}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc case {name} {
    return [file join $::cases mixer_$name.sp]
}

proc write {name text} {
    file mkdir $::runs
    set file [file join $::runs $name]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

proc read_file {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# A mixer bench deck on a known circuit at tt 0 C, the circuit in place of
# the mixer's fixture line behind the band lines that bench.sp holds for a
# design input, the proof input's unless another is given
proc known {deck dut folder wanted {design {}}} {
    if {$design eq ""} {
        set design [file join $::root designs wlan5g_mixer.tcl]
    }
    set band [cirfet::mixer::band_lines [cirfet::mixer::load $design $::root]]
    set stand_in [write ${folder}_dut.sp [join [concat [list "* [file tail $dut] at the band of\
        [file tail $design]"] $band [list ".include [file normalize $dut]"]] \n]\n]
    return [cirfet::bench::run $::root $deck tt_0c [file join $::runs $folder] {} $wanted \
        [dict create dut $stand_in limits $::limits fixture $::fixture]]
}

# a design input of tests/cases
proc input {name} {
    return [file join $::cases mixer_band_$name.tcl]
}

# the conversion deck with the RF at another peak
proc conversion_at {peak} {
    set text [read_file [file join $::benches mixer_conversion.sp]]
    if {[regsub -line {^\.param rf_peak = \S+$} $text ".param rf_peak = $peak" text] != 1} {
        error "mixer_conversion.sp sets no rf_peak"
    }
    return [write conversion_$peak.sp $text]
}

set states {minus cm plus}
set groups {m1 {m1 m4} quad {m2 m3 m5 m6} bleed {mp1 mp4}}

# Each device of the dc stand-ins by its drain and source nets, its model
# instance and its polarity
set devices {
    m1 {xcore.m1d 0 xcore.xm1_1.xm1.nsg13_lv_nmos 1}
    m4 {xcore.m4d 0 xcore.xm4_1.xm1.nsg13_lv_nmos 1}
    m2 {xcore.q2d xcore.qs1 xcore.xm2_1.xm1.nsg13_lv_nmos 1}
    m3 {xcore.q3d xcore.qs1 xcore.xm3_1.xm1.nsg13_lv_nmos 1}
    m5 {xcore.q5d xcore.qs4 xcore.xm5_1.xm1.nsg13_lv_nmos 1}
    m6 {xcore.q6d xcore.qs4 xcore.xm6_1.xm1.nsg13_lv_nmos 1}
    mp1 {xcore.p1d xcore.ps xcore.xmp1.nsg13_lv_pmos -1}
    mp4 {xcore.p4d xcore.ps xcore.xmp4.nsg13_lv_pmos -1}
}

proc voltage {net} {
    expr {$net eq "0" ? "0" : "v($net)"}
}

# The margin of every device of a stand-in at each LO state, from an op of
# its own at that state: VDS from the node voltages, VDSsat from the device
proc direct {name} {
    set lines [list "Direct op of the devices of mixer_$name.sp" $::fixture \
        "vrfp rfp 0 0" "vrfn rfn 0 0" "vlo lo 0 dc 0" ".control"]
    foreach state $::states value {-0.6 0 0.6} {
        lappend lines "alter vlo dc = $value" op
        set names {}
        dict for {device entry} $::devices {
            lassign $entry drain source instance sign
            lappend lines "let ${device}_$state = 1e3 * ($sign * ([voltage $drain] - [voltage $source])\
                - @n.$instance\[vdss\])"
            lappend names ${device}_$state
        }
        lappend lines "print [join $names]"
    }
    lappend lines .endc .end
    set deck [write direct_$name.sp [join $lines \n]\n]
    set figures [known $deck [case $name] direct_$name {}]
    set result [dict create]
    dict for {device entry} $::devices {
        foreach state $::states {
            dict set result $device $state [dict get $figures ${device}_$state]
        }
    }
    return $result
}

# The bench's margins against the direct ones: for each group and state
# whether the bench reads the least of the group within 0.01 mV, and which
# device that is; then for each group whether the least over the states is
# the least of the three
proc margins {name} {
    set wanted {}
    foreach group [dict keys $::groups] {
        foreach state $::states {
            lappend wanted ${group}_margin_${state}_mv
        }
        lappend wanted ${group}_margin_mv
    }
    set figures [known [file join $::benches mixer_dc.sp] [case $name] dc_$name \
        [concat bleed_ratio bleed_ratio_lo $wanted]]
    set own [direct $name]
    set result {}
    dict for {group members} $::groups {
        set values {}
        foreach state $::states {
            set least {}
            foreach device $members {
                set value [dict get $own $device $state]
                if {$least eq "" || $value < [lindex $least 1]} {
                    set least [list $device $value]
                }
            }
            set read [dict get $figures ${group}_margin_${state}_mv]
            lappend result [near $read [lindex $least 1] 0.01] [lindex $least 0]
            lappend values $read
        }
        lappend result [expr {[dict get $figures ${group}_margin_mv] == [tcl::mathfunc::min {*}$values]}]
    }
    return [list $figures $result]
}

# the fixture

test mixer_bench-1.1 {the fixture holds the interface's lines} -body {
    set lines {}
    foreach line [split [read_file [file join $benches mixer_fixture.inc]] \n] {
        if {[string trim $line] ne "" && [string index $line 0] ne "*"} {
            lappend lines $line
        }
    }
    set lines
} -result [list {.include $ROOT/build/mixer/bench.sp} {vdd vdd 0 {vdd}} {vprobeb vdd vddb 0} \
    {vprobe1 vssrf 0 0} {iref vdd ibias {mixer_ibias}} {ibleed ibleed 0 {mixer_ibleed}} \
    {ecm lo_common 0 locm 0 1} {elop lop lo_common lo 0 0.5} {elon lon lo_common lo 0 -0.5} \
    {xcore rfp rfn ifp ifn lop lon locm ibias ibleed vdd vddb 0 vssrf mixer_core}]

test mixer_bench-1.2 {each bench includes the fixture once, and the known circuit takes its place} -body {
    set corner [cirfet::bench::corner $limits ss_0c]
    set result {}
    foreach bench {mixer_conversion mixer_dc} {
        set text [cirfet::bench::deck $root [file join $benches $bench.sp] $corner {} [case multiplier] \
            schematic $fixture]
        lappend result [regexp -all {mixer_fixture} $text] \
            [regexp -all -line "^\\.include [case multiplier]$" $text] \
            [regexp -line {^\.lib cornerRES\.lib res_wcs$} $text]
    }
    set result
} -result {0 1 1 0 1 1}

# conversion: an ideal multiplier, 20 log10(12.5 x 0.6 / 2) = 11.4806 dB

test mixer_bench-2.1 {the multiplier reads its gain by hand within 0.01 dB at 1 mV} -body {
    set figures [known [file join $benches mixer_conversion.sp] [case multiplier] conversion_multiplier \
        {rf_amplitude if_amplitude gain_db}]
    dict with figures {
        list [near $gain_db 11.4806 0.01] [near $if_amplitude 3.75e-3 3.75e-6] $rf_amplitude \
            [format %.4f $gain_db]
    }
} -match glob -result {1 1 0.001 *}

test mixer_bench-2.2 {half the RF amplitude gives the same gain within 0.01 dB} -body {
    set full [known [conversion_at 1e-3] [case multiplier] conversion_full {gain_db if_amplitude}]
    set half [known [conversion_at 0.5e-3] [case multiplier] conversion_half {gain_db if_amplitude}]
    list [near [dict get $half gain_db] [dict get $full gain_db] 0.01] \
        [near [dict get $half if_amplitude] [expr {[dict get $full if_amplitude] / 2}] 1e-7] \
        [near [dict get $half gain_db] 11.4806 0.01]
} -result {1 1 1}

# the multiplier with an offset of the IF and the LO and RF leaking to it
proc leaky {} {
    set text [read_file [case multiplier]]
    set leak {bifp ifp vss v = 0.1 + 0.05 * (v(lop) - v(lon)) + 2 * (v(rfp) - v(rfn)) + 6.25}
    if {[regsub -line {^bifp ifp vss v = 6\.25} $text $leak text] != 1} {
        error "the multiplier has no bifp line"
    }
    return [write multiplier_leaky.sp $text]
}

# The offset, the LO and the RF are whole periods of the window, so none of
# them reaches the IF's bin
test mixer_bench-2.3 {an IF offset and LO and RF feedthrough leave the gain unchanged} -body {
    set figures [known [file join $benches mixer_conversion.sp] [leaky] conversion_leaky {gain_db}]
    list [near [dict get $figures gain_db] 11.4806 0.01] [format %.4f [dict get $figures gain_db]]
} -match glob -result {1 *}

# the bench at the RF and LO of other design inputs

test mixer_bench-2.4 {the multiplier at 2.44 and 2.45 GHz reads its gain by hand within 0.01 dB} -body {
    set figures [known [file join $benches mixer_conversion.sp] [case multiplier] conversion_2g4 \
        {if_amplitude gain_db} [input 2g4]]
    dict with figures {
        list [near $gain_db 11.4806 0.01] [near $if_amplitude 3.75e-3 3.75e-6] [format %.4f $gain_db]
    }
} -match glob -result {1 1 *}

# The window is one period of the 2.5 MHz IF, 400 ns, with the LO below the RF
test mixer_bench-2.5 {with a 2.5 MHz IF, the leaky multiplier reads its gain by hand within 0.01 dB} -body {
    set figures [known [file join $benches mixer_conversion.sp] [leaky] conversion_if_2m5 {gain_db} \
        [input if_2m5]]
    list [near [dict get $figures gain_db] 11.4806 0.01] [format %.4f [dict get $figures gain_db]]
} -match glob -result {1 *}

# A planted bug: a copy of the deck whose window and bin are back at a fixed
# 100 ns and 10 MHz
test mixer_bench-2.6 {the deck with its bin fixed at 10 MHz misses the gain at a 2.5 MHz IF by over 1 dB} -body {
    set text [read_file [file join $benches mixer_conversion.sp]]
    set count [regsub -line {^let window = 1 / mixer_if$} $text {let window = 100e-9} text]
    incr count [regsub -line {^  let w = 2 \* pi \* mixer_if$} $text {  let w = 2 * pi * 10e6} text]
    if {$count != 2} {
        error "mixer_conversion.sp has no window or bin line to patch"
    }
    set figures [known [write conversion_fixed.sp $text] [case multiplier] conversion_fixed {gain_db} \
        [input if_2m5]]
    list [expr {abs([dict get $figures gain_db] - 11.4806) > 1}] [format %.4f [dict get $figures gain_db]]
} -match glob -result {1 *}

# The transient's rows after the settling in a run's log
proc rows {folder} {
    set found [regexp -all -inline {No\. of Data Rows : (\d+)} [read_file [file join $::runs $folder ngspice.log]]]
    return [lmap {- count} $found {set count}]
}

# The step is 95 to the period of the faster of RF and LO above 5.26 GHz:
# at 24 GHz 1140 steps to the 0.5 ns window, against 1045 at 22 GHz
test mixer_bench-2.7 {the step follows the faster of RF and LO, the LO above the RF and below it} -body {
    set result {}
    foreach name {lo_high rf_high} {
        set figures [known [file join $benches mixer_conversion.sp] [case multiplier] conversion_$name \
            {gain_db} [input $name]]
        lappend result [near [dict get $figures gain_db] 11.4806 0.01] [rows conversion_$name]
    }
    set result
} -result {1 1141 1 1141}

# A planted bug: a copy of the deck whose transient stops half an IF period
# early
test mixer_bench-2.8 {a transient shorter than one IF period after the settling fails} -body {
    set text [read_file [file join $benches mixer_conversion.sp]]
    if {[regsub -line {^let end_time = 100e-9 \+ window$} $text {let end_time = 100e-9 + window / 2} text] != 1} {
        error "mixer_conversion.sp has no end_time line to patch"
    }
    known [write conversion_short.sp $text] [case multiplier] conversion_short {gain_db}
} -returnCodes error -match glob -result {*Error: the transient holds less than one IF period after the settling*}

# dc: kit devices at set voltages, and set currents

# I0 and the M1 current are 0.3 and 0.4 mA parked, and their means under
# the LO 0.309 and 0.418 mA
test mixer_bench-3.1 {side P the lower: the ratios, and each margin the least of its group} -body {
    lassign [margins dc_p_low] figures result
    list [near [dict get $figures bleed_ratio] 0.75 1e-6] \
        [near [dict get $figures bleed_ratio_lo] [expr {0.309 / 0.418}] 1e-5] $result
} -result {1 1 {1 m1 1 m1 1 m1 1 1 m5 1 m2 1 m2 1 1 mp1 1 mp1 1 mp1 1}}

# 0.35 and 0.5 mA parked, 0.3536 and 0.5 mA under the LO
test mixer_bench-3.2 {side N the lower: the ratios, and each margin the least of its group} -body {
    lassign [margins dc_n_low] figures result
    list [near [dict get $figures bleed_ratio] 0.70 1e-6] \
        [near [dict get $figures bleed_ratio_lo] [expr {0.3536 / 0.5}] 1e-5] $result
} -result {1 1 {1 m4 1 m4 1 m4 1 1 m3 1 m6 1 m6 1 1 mp4 1 mp4 1 mp4 1}}

test mixer_bench-3.3 {a core without one of the devices fails} -body {
    set text [read_file [case dc_p_low]]
    if {[regsub -line {^XMP4 .*$} $text {} text] != 1} {
        error "the stand-in has no XMP4"
    }
    known [file join $benches mixer_dc.sp] [write dc_no_xmp4.sp $text] dc_no_xmp4 bleed_margin_mv
} -returnCodes error -match glob -result {ngspice: error in */dc_no_xmp4: Error: RHS "1e3 * (@n.xcore.xmp4.nsg13_lv_pmos*" invalid}

# The stand-in of side P with an odd term of the LO in the M1 current, 1 mA
# per V, whose mean is zero over whole LO periods only: at 2.45 GHz, 50 ns
# hold 122.5 of them
proc odd_input {} {
    set text [read_file [case dc_p_low]]
    set odd {binput vdd vssrf i = 0.4m + 100u * (v(lop) - v(lon))^2 + 1m * (v(lop) - v(lon))}
    if {[regsub -line {^binput vdd vssrf i = 0\.4m \+ 100u \* \(v\(lop\) - v\(lon\)\)\^2$} $text $odd text] != 1} {
        error "the stand-in has no binput line"
    }
    return [write dc_odd.sp $text]
}

test mixer_bench-3.4 {an odd LO term leaves both ratios at their hand values, at 5.26 and 2.45 GHz} -body {
    set result {}
    foreach {folder design} [list dc_odd_5g {} dc_odd_2g4 [input 2g4]] {
        set figures [known [file join $benches mixer_dc.sp] [odd_input] $folder {bleed_ratio bleed_ratio_lo} $design]
        lappend result [near [dict get $figures bleed_ratio] 0.75 1e-6] \
            [near [dict get $figures bleed_ratio_lo] [expr {0.309 / 0.418}] 1e-5]
    }
    set result
} -result {1 1 1 1}

# A planted bug: a copy of the deck whose window is back at a fixed 50 ns
test mixer_bench-3.5 {the dc deck with a fixed 50 ns window misses the ratio under the LO at 2.45 GHz} -body {
    set text [read_file [file join $benches mixer_dc.sp]]
    if {[regsub -line {^let window = periods / mixer_lo$} $text {let window = 50e-9} text] != 1} {
        error "mixer_dc.sp has no window line to patch"
    }
    set figures [known [write dc_fixed.sp $text] [odd_input] dc_fixed {bleed_ratio_lo} [input 2g4]]
    list [expr {abs([dict get $figures bleed_ratio_lo] - 0.309 / 0.418) > 1e-4}] \
        [format %.6f [dict get $figures bleed_ratio_lo]]
} -match glob -result {1 *}

# A planted bug: a copy of the deck whose LO transient stops half its
# window early
test mixer_bench-3.6 {an LO transient shorter than its window fails} -body {
    set text [read_file [file join $benches mixer_dc.sp]]
    if {[regsub -line {^let end_time = 150e-9 \+ window$} $text {let end_time = 150e-9 + window / 2} text] != 1} {
        error "mixer_dc.sp has no end_time line to patch"
    }
    known [write dc_short.sp $text] [case dc_p_low] dc_short {bleed_ratio_lo}
} -returnCodes error -match glob -result {*Error: the LO transient holds less than its window after the settling*}

# a figure that ngspice prints as nan or not at all

test mixer_bench-4.1 {a figure printed as nan, or not printed, fails} -setup {
    set saved $::cirfet::ngspice::program
    foreach {name line} {garbled "gain_db = nan" missing "if_amplitude = 0.003"} {
        set stand_in [write fake_$name "#!/bin/sh\necho '$line'\n"]
        file attributes $stand_in -permissions 0755
    }
} -body {
    set result {}
    foreach {bench wanted} {mixer_conversion {gain_db} mixer_dc {bleed_ratio bleed_ratio_lo}} {
        set ::cirfet::ngspice::program [file join $runs fake_garbled]
        lappend result [catch {known [file join $benches $bench.sp] [case multiplier] fake gain_db} message] \
            [string match "*gain_db*not a number*" $message]
        set ::cirfet::ngspice::program [file join $runs fake_missing]
        lappend result [catch {known [file join $benches $bench.sp] [case multiplier] fake $wanted} message] \
            [string match "*not printed*" $message]
    }
    set result
} -cleanup {
    set ::cirfet::ngspice::program $saved
} -result {1 1 1 1 1 1 1 1}

cleanupTests
