# Prints the table of the sizing note that sets M1P of the extracted
# lna_pair against the unit tables plus the pair's wiring as the sizer reads
# it, per unit, at the sized bias at mos_tt 27 C.

set here [file dirname [file normalize [info script]]]
lappend auto_path [file dirname $here]
package require cirfet::yparam
package require cirfet::lna
package require cirfet::prediction

namespace eval ::cirfet::pair_report {
    variable root [file dirname [file dirname $::here]]
}

# A four-terminal view of M1P: the extracted pair with its internal node xp
# brought out as the drain, and every other port held at a DC bias. The
# cascodes are held off (gates at 0 V), because M2P's source would
# otherwise take part of M1P's drain current away from the measurement.
proc ::cirfet::pair_report::device {folder vgs} {
    variable root
    file mkdir $folder
    set exposed [file join $folder lna_pair_xp.spice]
    ::cirfet::ngspice::expose_substrate [file join $root build wlan5g_lna extracted lna_pair.spice] \
        $exposed lna_pair xp XD
    merge $exposed xp XD
    set wrapper [file join $folder m1p.spice]
    set channel [open $wrapper w]
    puts $channel [join [list \
        "* M1P of the extracted pair, the other ports at their DC bias" \
        ".include [file normalize $exposed]" \
        ".subckt m1p D G S B" \
        "Xpair G GN S SN DP DN IBIAS VDD B D lna_pair" \
        "VVDD VDD 0 0" "VDP DP 0 1.2" "VDN DN 0 1.2" \
        "VGN GN 0 $vgs" "VSN SN 0 0" "VIB IBIAS 0 0" \
        ".ends m1p"] \n]
    close $channel
    return [::cirfet::yparam::subckt $wrapper m1p]
}

# Joins every piece xp__* of the drain net into the port, and drops the
# resistors inside it. The extraction hangs the net's reference node off the
# bus through some 40 ohm, a place that no circuit drives, so the drain is
# taken as ideal here and only the gate and source networks are measured.
proc ::cirfet::pair_report::merge {file prefix port} {
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    set kept {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set renamed {}
        foreach word $words {
            if {[string match ${prefix}__* $word]} {
                set word $port
            }
            lappend renamed $word
        }
        if {[string match -nocase r* [lindex $renamed 0]] && [lindex $renamed 1] eq $port
                && [lindex $renamed 2] eq $port} {
            continue
        }
        if {[string match -nocase c* [lindex $renamed 0]] && [lindex $renamed 1] eq $port
                && [lindex $renamed 2] eq $port} {
            continue
        }
        lappend kept [expr {[llength $words] ? [join $renamed " "] : $line}]
    }
    set channel [open $file w]
    puts -nonewline $channel [join $kept \n]
    close $channel
}

proc ::cirfet::pair_report::measure {} {
    variable root
    set sizing [::cirfet::prediction::sizing [file join $root build wlan5g_lna sizing.tcl]]
    set n1 [dict get $sizing units m1]
    set n2 [dict get $sizing units m2]
    set tables [::cirfet::lna::corner_tables [file join $root build tables] tt 27]
    set vgs [::cirfet::lna::vgs_at_density $tables [dict get $sizing density]]
    set point [::cirfet::lna::point $tables $vgs [expr {double($n2) / $n1}]]
    set vds [dict get $point vds1]
    set bias [dict create vgs $vgs vds $vds vsb 0 corner mos_tt temp 27]

    set folder [file join $root build runs pair_report]
    set measured [::cirfet::yparam::measure [file join $folder yparam] [device $folder $vgs] $bias]
    # every other port is at AC ground here, so each of the gate's
    # couplings counts once in Cgg, and the one to M1's drain in Cgd too
    set wiring [dict get $sizing pair_wiring]
    set gate [expr {[dict get $wiring rail g] + [dict get $wiring same g]}]
    foreach kind {own cross} {
        foreach key {{g s} {g x}} {
            set gate [expr {$gate + [dict get $wiring $kind $key]}]
        }
    }
    set drain [dict get $wiring own {g x}]
    set expected [dict create \
        Cgg [expr {[dict get $point m1 Cgg] + $gate / $n1}] \
        Cgd [expr {[dict get $point m1 Cgd] + $drain / $n1}] \
        Rg [expr {[dict get $point m1 Rg] + $n1 * [dict get $wiring gate]}] \
        gm [dict get $point m1 gm]]
    set unit [dict create Cgg [dict get $point m1 Cgg] Cgd [dict get $point m1 Cgd] \
        Rg [dict get $point m1 Rg] gm [dict get $point m1 gm]]
    set pair [dict create \
        Cgg [expr {[dict get $measured Cgg] / $n1}] \
        Cgd [expr {[dict get $measured Cgd] / $n1}] \
        Rg [expr {[dict get $measured Rg] * $n1}] \
        gm [expr {[dict get $measured gm] / $n1}]]
    return [dict create bias $bias unit $unit expected $expected pair $pair]
}

proc ::cirfet::pair_report::table {results} {
    set lines {
        "| figure, per unit | unit table | table plus the pair's wiring | extracted lna_pair | pair against table plus wiring |"
        "|---|---|---|---|---|"
    }
    foreach {key label scale format} {
        gm {gm (mS)} 1e3 %.3f
        Cgg {Cgg (fF)} 1e15 %.2f
        Cgd {Cgd (fF)} 1e15 %.2f
        Rg {Rg (ohm)} 1 %.1f
    } {
        set cells [list $label]
        foreach column {unit expected pair} {
            lappend cells [format $format [expr {[dict get $results $column $key] * $scale}]]
        }
        lappend cells [format %+.1f%% [expr {100 * ([dict get $results pair $key] / [dict get $results expected $key] - 1)}]]
        lappend lines "| [join $cells { | }] |"
    }
    dict with results bias {
        lappend lines "" [format "Bias: VGS %.4f V, VDS %.4f V, VSB 0, mos_tt, 27 C." $vgs $vds]
    }
    return [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    puts [cirfet::pair_report::table [cirfet::pair_report::measure]]
}

package provide cirfet::pair_report 0.1
