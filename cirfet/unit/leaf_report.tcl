# Prints the markdown table of doc/leaf.md: the extracted unit, both gate bars
# driven, against the bare kit device

set here [file dirname [file normalize [info script]]]
lappend auto_path [file dirname $here]
package require cirfet::yparam

namespace eval ::cirfet::leaf_report {
    variable root [file dirname [file dirname $::here]]
    variable bias {vgs 0.7 vds 0.6 vsb 0 corner mos_tt temp 27}
    variable rows {
        ID      {ID (uA)}           1e6  %.1f
        gm      {gm (mS)}           1e3  %.3f
        Cgg     {Cgg (fF)}          1e15 %.2f
        Cgd     {Cgd from Y12 (fF)} 1e15 %.2f
        Cgd_y21 {Cgd from Y21 (fF)} 1e15 %.2f
        Rg      {Rg (ohm)}          1    %.1f
    }
}

proc ::cirfet::leaf_report::measure {} {
    variable root
    variable bias
    set runs [file join $root build leaf_report]
    set netlist [file join $root build extracted lna_unit_strap.spice]
    return [list \
        pair [cirfet::yparam::measure [file join $runs pair] [cirfet::yparam::bare 2 2u 1] $bias] \
        fingers [cirfet::yparam::measure [file join $runs fingers] [cirfet::yparam::bare 1 4u 2] $bias] \
        post [cirfet::yparam::measure [file join $runs post] [cirfet::yparam::bare 2 2u 1 pre_layout=0] $bias] \
        extracted [cirfet::yparam::measure [file join $runs extracted] [cirfet::yparam::extracted $netlist lna_unit_strap] $bias]]
}

proc ::cirfet::leaf_report::table {results} {
    variable rows
    set lines {
        "| figure | two instances w=2u ng=1 | one instance w=4u ng=2 | two instances, pre_layout=0 | extracted lna_unit | extracted against two instances |"
        "|---|---|---|---|---|---|"
    }
    foreach {key label scale format} $rows {
        set cells [list $label]
        foreach device {pair fingers post extracted} {
            lappend cells [format $format [expr {[dict get $results $device $key] * $scale}]]
        }
        set change [expr {100.0 * ([dict get $results extracted $key] / [dict get $results pair $key] - 1)}]
        lappend cells [format %+.1f%% $change]
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    puts [cirfet::leaf_report::table [cirfet::leaf_report::measure]]
}

package provide cirfet::leaf_report 0.1
