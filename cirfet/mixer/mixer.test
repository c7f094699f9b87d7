package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root cirfet]
package require cirfet::mixer

set runs [file join $root build tests mixer]
file mkdir $runs
set design_file [file join $root designs wlan5g_mixer.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# a copy of the design input with lines replaced, or a line added, for
# each pair of from and to
proc design_with {name args} {
    set channel [open $::design_file]
    set text [read $channel]
    close $channel
    foreach {from to} $args {
        if {$from eq ""} {
            append text $to\n
        } else {
            set count [regsub -line "^$from\\s.*$" $text $to text]
            if {$count != 1} {
                error "no line $from in $::design_file"
            }
        }
    }
    set file [file join $::runs $name.tcl]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

# design input

test mixer-1.1 {the design input reads} -body {
    set design [cirfet::mixer::load $design_file $root]
    list [dict get $design kind] [dict get $design bleed] [dict get $design lo_amplitude]
} -result {mixer 0.75 0.3}

test mixer-1.2 {a missing key is named} -body {
    cirfet::mixer::load [design_with missing lo_amplitude ""] $root
} -returnCodes error -match glob -result {*missing key lo_amplitude*}

test mixer-1.3 {an unknown key is named} -body {
    cirfet::mixer::load [design_with unknown "" "inductor_q 10"] $root
} -returnCodes error -match glob -result {*unknown key 'inductor_q'*}

test mixer-1.4 {a bleed share of 1 is outside its open range, and 0.99 inside} -body {
    list [catch {cirfet::mixer::load [design_with whole bleed "bleed 1"] $root} message] \
        [string match "*bleed 1 is outside 0 to below 1*" $message] \
        [dict get [cirfet::mixer::load [design_with most bleed "bleed 0.99"] $root] bleed]
} -result {1 1 0.99}

test mixer-1.5 {an LO amplitude written in mV fails} -body {
    cirfet::mixer::load [design_with millivolts lo_amplitude "lo_amplitude 600"] $root
} -returnCodes error -match glob -result {*lo_amplitude 600 is outside 0.05 to 2 V*}

test mixer-1.6 {RF and LO at one frequency leave no IF} -body {
    cirfet::mixer::load [design_with same_lo lo "lo 5.25e9"] $root
} -returnCodes error -match glob -result {*no IF*}

test mixer-1.7 {a corner with no table and a kit corner named nokit fail} -body {
    list [catch {cirfet::mixer::load [design_with warm corners "corners {tt 50}"] $root} first] \
        [catch {cirfet::mixer::load [design_with nokit corners "corners {nokit 0}"] $root} second] \
        [string match "*temperature '50'*" $first] [string match "*unknown process 'nokit'*" $second]
} -result {1 1 1 1}

test mixer-1.8 {a kind other than mixer fails, and an LNA input reads as lna} -body {
    list [catch {cirfet::mixer::load [design_with other kind "kind lna"] $root} message] \
        [string match "*kind 'lna' is not mixer*" $message] \
        [cirfet::mixer::kind [file join $root designs wlan5g_lna.tcl]] [cirfet::mixer::kind $design_file]
} -result {1 1 lna mixer}

test mixer-1.9 {a garbled design writes nothing} -body {
    set folder [file join $runs garbled_out]
    file delete -force $folder
    set bad [design_with garbled_design vdd {vdd "1.2}]
    list [catch {cirfet::mixer::run $root [string range $bad [string length $root/] end] $folder}] \
        [file exists $folder]
} -result {1 0}

# pieces of the sizing

test mixer-2.1 {rppd length for a resistance, and one too short fails} -body {
    set length [cirfet::mixer::rppd_length 10000 1.0]
    list [near [cirfet::sizer::rppd 1.0 $length] 10000 0.002] \
        [catch {cirfet::mixer::rppd_length 50 1.0}]
} -result {1 1}

set inputs [cirfet::mixer::inputs $root $design_file]
set nominal [dict get $inputs nominal]

test mixer-2.2 {solve finds the VGS at which the units carry the current, nMOS and pMOS} -body {
    set vgs [cirfet::mixer::solve $nominal n 4 200e-6 0.4 0.2]
    set vsg [cirfet::mixer::solve $nominal p 2 150e-6 0.9 0]
    list [near [expr {4 * [cirfet::mixer::n $nominal ID $vgs 0.4 0.2]}] 200e-6 1e-4] \
        [near [expr {2 * [cirfet::mixer::p $nominal ID $vsg 0.9]}] 150e-6 1e-4]
} -result {1 1}

test mixer-2.3 {a diode's VGS equals its VDS} -body {
    set vgs [cirfet::mixer::solve $nominal n 1 100e-6 diode 0]
    near [cirfet::mixer::n $nominal ID $vgs $vgs 0] 100e-6 1e-4
} -result 1

# the sizing's own misses, one corner's figures changed at a time
proc figures {args} {
    dict merge {gain_db 12.0 ratio 0.75 ratio_lo 0.74 m1_margin 0.1 quad_margin 0.1 bleed_margin 0.4 idd 1e-3} $args
}
proc missed {tt {ss {}}} {
    set sizing [dict create corners [dict create tt_0c [figures {*}$tt] ss_85c [figures {*}$ss]]]
    lmap miss [cirfet::mixer::misses $::inputs $sizing] {list [lindex $miss 0] [lindex $miss 3]}
}

test mixer-3.1 {gain of 10.51 dB holds and 10.49 dB misses with the 0.5 dB margin, each corner} -body {
    list [missed {gain_db 10.51}] [missed {gain_db 10.49}] [missed {} {gain_db 10.49}]
} -result {{} {{gain_db tt_0c}} {{gain_db ss_85c}}}

test mixer-3.2 {the sizing keeps both ratios within 0.71 to 0.79} -body {
    list [missed {ratio 0.71}] [missed {ratio 0.79}] [missed {ratio 0.709}] [missed {} {ratio 0.791}] \
        [missed {ratio_lo 0.709}] [missed {} {ratio_lo 0.791}]
} -result {{} {} {{ratio tt_0c}} {{ratio ss_85c}} {{ratio_lo tt_0c}} {{ratio_lo ss_85c}}}

test mixer-3.3 {margins of 51 mV hold and 49 mV miss, for each device} -body {
    set result {}
    foreach margin {m1_margin quad_margin bleed_margin} {
        lappend result [missed [list $margin 0.051]] [missed [list $margin 0.049]]
    }
    set result
} -result {{} {{m1_margin tt_0c}} {} {{quad_margin tt_0c}} {} {{bleed_margin tt_0c}}}

test mixer-3.4 {a supply current past the budget misses} -body {
    list [missed {idd 10e-3}] [missed {idd 10.01e-3}]
} -result {{} {{idd tt_0c}}}

# the built prediction

proc prediction {} {
    set channel [open [file join $::root build mixer prediction.tsv]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header {}
    set rows [dict create]
    foreach line $lines {
        set fields [split $line \t]
        if {[lindex $fields 0] eq "corner"} {
            set header $fields
        } elseif {[string index $line 0] ne "#"} {
            foreach name $header value $fields {
                dict set rows [lindex $fields 0] $name $value
            }
        }
    }
    return $rows
}

# The gain by hand from the printed figures: (2 / pi) gm1 RL times the share
# Gq / |Gq + gds1 + gds_bleed + j w C_X| of M1's current that reaches the
# quad at the LO peak, and times Cc's divider against M1's gate, since the
# bench drives the RF ahead of Cc (share_db); the prediction then takes the
# LO's fundamental of the quad's split over the period, switching times
# the square switch's
test mixer-4.1 {the share formula by hand from the figures, within 0.01 dB, at every corner} -body {
    set w [expr {2 * acos(-1) * 5.25e9}]
    set result {}
    dict for {corner row} [prediction] {
        dict with row {}
        set share [expr {$Gq / hypot($Gq + $gds1 + $gds_bleed, $w * $C_X)}]
        set hand [expr {20 * log10(2 / acos(-1) * $gm1 * $RL * $share * $divider)}]
        lappend result [expr {abs($hand - $share_db) <= 0.01}] \
            [expr {abs($share_db + 20 * log10($switching) - $gain_db) <= 0.01}]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test mixer-4.2 {the plain (2 / pi) gm1 RL reads several dB above the prediction at every corner} -body {
    set result {}
    dict for {corner row} [prediction] {
        lappend result [expr {[dict get $row plain_db] - [dict get $row gain_db] > 2}]
    }
    set result
} -result {1 1 1 1 1 1}

test mixer-4.3 {the built prediction holds the ratio and the margins at every corner} -body {
    set found {}
    dict for {corner row} [prediction] {
        if {[dict get $row ratio] < 0.70 || [dict get $row ratio] > 0.80} {
            lappend found "$corner ratio"
        }
        foreach margin {M1_margin quad_margin bleed_margin} {
            if {[dict get $row $margin] < 0.05} {
                lappend found "$corner $margin"
            }
        }
    }
    set found
} -result {}

# the band that bench.sp gives the benches

set proof_band [list {.param mixer_rf = 5250000000} {.param mixer_lo = 5260000000} {.param mixer_if = 10000000} \
    {.csparam mixer_rf = {mixer_rf}} {.csparam mixer_lo = {mixer_lo}} {.csparam mixer_if = {mixer_if}}]

proc band_error {values} {
    if {![catch {cirfet::mixer::band_lines $values} message]} {
        return "no error"
    }
    return $message
}

test mixer-5.1 {the band lines of the proof input} -body {
    cirfet::mixer::band_lines [cirfet::mixer::load $design_file $root]
} -result $proof_band

test mixer-5.2 {the band lines of an input at 2.44 and 2.45 GHz, and of one with the LO below the RF} -body {
    lmap name {mixer_band_2g4 mixer_band_if_2m5} {
        lrange [cirfet::mixer::band_lines [cirfet::mixer::load [file join $root tests cases $name.tcl] $root]] 0 2
    }
} -result [list {{.param mixer_rf = 2440000000} {.param mixer_lo = 2450000000} {.param mixer_if = 10000000}} \
    {{.param mixer_rf = 2445000000} {.param mixer_lo = 2442500000} {.param mixer_if = 2500000}}]

# 525.0000005 and 525.0000015 IF periods of RF, with the LO above and below
test mixer-5.3 {RF 5e-7 of a period off a whole multiple of the IF holds and 1.5e-6 fails, LO above and below} -body {
    list [llength [cirfet::mixer::band_lines {rf 5250000005 lo 5260000005}]] \
        [llength [cirfet::mixer::band_lines {rf 5260000005 lo 5250000005}]] \
        [band_error {rf 5250000015 lo 5260000015}] [band_error {rf 5260000015 lo 5250000015}]
} -result {6 6 {mixer: rf 5250000015 Hz is 525.0000015 times the IF of 10000000 Hz, not a whole multiple, so the benches' window of one IF period can't hold whole periods of the RF and LO} {mixer: rf 5260000015 Hz is 526.0000015 times the IF of 10000000 Hz, not a whole multiple, so the benches' window of one IF period can't hold whole periods of the RF and LO}}

test mixer-5.4 {a design input whose RF is no whole multiple of the IF fails} -body {
    cirfet::mixer::band_lines [cirfet::mixer::load [design_with off_if rf "rf 5.2512e9"] $root]
} -returnCodes error -result {mixer: rf 5251200000 Hz is 596.7272727 times the IF of 8800000 Hz, not a whole multiple, so the benches' window of one IF period can't hold whole periods of the RF and LO}

test mixer-5.5 {RF and LO at one frequency, however written, leave no IF} -body {
    list [band_error {rf 5.25e9 lo 5.25e9}] [band_error {rf 5.25e9 lo 5250000000.0}]
} -result {{mixer: rf and lo are both 5250000000 Hz, so there is no IF} {mixer: rf and lo are both 5250000000 Hz, so there is no IF}}

test mixer-5.6 {a missing, garbled, zero, negative or infinite RF or LO fails} -body {
    lmap values {{lo 5.26e9} {rf 5.25e9} {rf {5.25 GHz} lo 5.26e9} {rf 5.25e9 lo {}} {rf nan lo 5.26e9}
            {rf -5.25e9 lo 5.26e9} {rf 5.25e9 lo 0} {rf 1e999 lo 5.26e9} {rf 0x10 lo 5.26e9}} {
        band_error $values
    }
} -result {{mixer: no rf for the benches} {mixer: no lo for the benches}\
    {mixer: rf '5.25 GHz' is not a positive frequency in Hz} {mixer: lo '' is not a positive frequency in Hz}\
    {mixer: rf 'nan' is not a positive frequency in Hz} {mixer: rf '-5.25e9' is not a positive frequency in Hz}\
    {mixer: lo '0' is not a positive frequency in Hz} {mixer: rf '1e999' is not a positive frequency in Hz}\
    {mixer: rf '0x10' is not a positive frequency in Hz}}

# The sizing holds the replica's Rf under replica rf, a resistor, and the
# design's RF under rf
test mixer-5.7 {bench.sp of a sized candidate ends with the design's band, not the replica's Rf} -body {
    set sizing [cirfet::mixer::candidate $inputs 10 2]
    set lines [split [string trimright [cirfet::mixer::bench_text $sizing test] \n] \n]
    list [dict keys [dict get $sizing replica rf]] [expr {[lrange $lines end-5 end] eq $proof_band}] \
        [lrange $lines 2 4]
} -match glob -result {{w l} 1 {{.param mixer_ibias = *} {.param mixer_ibleed = *} {.param lo_amplitude = 0.3}}}

# The search could not meet a budget of 1 uA, so the band's error shows that
# it came first
test mixer-5.8 {a design input whose band the benches can't read fails before the search and writes nothing} -body {
    set folder [file join $runs off_if_out]
    file delete -force $folder
    set bad [design_with off_if_budget rf "rf 5.2512e9" current_budget "current_budget 1e-6"]
    list [catch {cirfet::mixer::run $root [string range $bad [string length $root/] end] $folder} message] \
        [string match "mixer: rf 5251200000 Hz is *" $message] [file exists $folder]
} -result {1 1 0}

cleanupTests
