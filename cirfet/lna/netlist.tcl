# Netlister of the sized LNA. lna_pair and lna_core are the LVS schematics
# of the layout, built from lna_unit_bulk instances repeated without m=, and
# a second file holds the bench models of Lg, Ld and the bond wires.

package provide cirfet::netlist 0.1
package require cirfet::passives
package require cirfet::design

namespace eval ::cirfet::netlist {
    # dummies of lna_pair: one at each end of its two rows
    variable dummies 4
    variable pair_ports {GP GN SP SN DP DN IBIAS VDD VSS}
    variable core_ports {INP INN SP SN DP DN OUTP OUTN IBIAS VDD VSS}
}

proc ::cirfet::netlist::number {value} {
    return [format %.6g $value]
}

proc ::cirfet::netlist::um {value} {
    return [format %gu $value]
}

proc ::cirfet::netlist::unit_subckt {} {
    return [join {
        "* one lna_unit, the body brought out"
        ".subckt lna_unit_bulk D G S B"
        "XM1 D G S B sg13_lv_nmos w=2u l=0.13u ng=1"
        "XM2 D G S B sg13_lv_nmos w=2u l=0.13u ng=1"
        ".ends lna_unit_bulk"
    } \n]
}

proc ::cirfet::netlist::units {name count drain gate source} {
    set lines {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend lines "X${name}_$i $drain $gate $source VSS lna_unit_bulk"
    }
    return $lines
}

proc ::cirfet::netlist::count {sizing key} {
    set value [dict get $sizing units $key]
    if {![string is integer -strict $value] || $value < 1} {
        error "netlist: unit count $key is '$value', not a whole number of 1 or more"
    }
    return $value
}

proc ::cirfet::netlist::pair {sizing {name lna_pair}} {
    variable dummies
    variable pair_ports
    set n1 [count $sizing m1]
    set n2 [count $sizing m2]
    if {$n1 % 2} {
        error "netlist: M1 holds $n1 units per side, not an even count for A B B A"
    }
    set lines [list "* input pair, cascodes and replica mirror" ".subckt $name $pair_ports"]
    lappend lines "* M1P, M1N" {*}[units M1P $n1 XP GP SP] {*}[units M1N $n1 XN GN SN]
    lappend lines "* M2P, M2N" {*}[units M2P $n2 DP VDD XP] {*}[units M2N $n2 DN VDD XN]
    lappend lines "* Mb under Mbc" {*}[units MB [count $sizing mb] XB IBIAS VSS] \
        {*}[units MBC [count $sizing mbc] IBIAS VDD XB]
    lappend lines "* dummies" {*}[units DUMMY $dummies VSS VSS VSS]
    lappend lines ".ends $name"
    return [join $lines \n]
}

# Cc and C1 are cap_cmim with the top plate first: Cc's on the gate, C1's on
# the drain, so each bottom plate's substrate capacitance sits on the side
# that a 50 ohm port drives
proc ::cirfet::netlist::core {sizing} {
    variable pair_ports
    variable core_ports
    set cc [um [dict get $sizing cc_side]]
    set c1 [um [dict get $sizing c1_side]]
    set rb [dict get $sizing rb_size]
    set rb "w=[um [dict get $rb w]] l=[um [dict get $rb l]]"
    return [join [list \
        ".subckt lna_core $core_ports" \
        "Xpair GP GN SP SN DP DN IBIAS VDD VSS lna_pair" \
        "* DC blocks, gate side on top" \
        "XCCP GP INP cap_cmim w=$cc l=$cc" \
        "XCCN GN INN cap_cmim w=$cc l=$cc" \
        "* gate bias" \
        "XRBP IBIAS GP VSS rppd $rb" \
        "XRBN IBIAS GN VSS rppd $rb" \
        "* output L-match capacitors" \
        "XC1P DP OUTP cap_cmim w=$c1 l=$c1" \
        "XC1N DN OUTN cap_cmim w=$c1 l=$c1" \
        ".ends lna_core"] \n]
}

# The bench models around the core and its reference current, which the
# benches and the prediction check include. The spirals' loss and the bond
# wires follow the params that each corner of the specification sets, and
# each spiral's Rseries is solved for its Q at the band's centre, where the
# sizer took it: solved at another frequency, an Ld beyond the largest that
# can hold the Q there gets a negative Rseries. A spiral that can't hold
# the design's Q at the centre fails here rather than in the bench.
proc ::cirfet::netlist::bench {sizing command} {
    foreach key {band centre q lg ld} {
        if {![dict exists $sizing $key]} {
            error "netlist: the sizing has no $key for the bench models"
        }
    }
    set centre [dict get $sizing centre]
    if {abs($centre - [::cirfet::design::centre [dict get $sizing band]]) > 1.0} {
        error "netlist: the sizing's centre $centre Hz is not that of its band [dict get $sizing band]"
    }
    foreach key {lg ld} {
        ::cirfet::passives::inductor_values [dict get $sizing $key] [dict get $sizing q] $centre
    }
    return [join [list "* made by $command" \
        "* [dict get $sizing name]: bench models of Lg, Ld and the bond wires, and the reference current." \
        "* Their Q, bond_l, bond_r and bond_k are the params ind_q, bond_l, bond_r and bond_k" \
        "* of the corner, which the deck must set." \
        "" \
        ".param lna_ibias = [number [dict get $sizing ibias]]" \
        "" \
        [band_text [dict get $sizing band]] \
        "" \
        [::cirfet::passives::stated_inductor lna_lg [dict get $sizing lg] ind_q $centre] \
        "" \
        [::cirfet::passives::stated_inductor lna_ld [dict get $sizing ld] ind_q $centre] \
        "" \
        [::cirfet::passives::stated_bond_wires lna_bond [dict get $sizing bond_wires]] \
        ""] \n]
}

# The design's band, the fine sweep and the two tones as params, and as
# vectors for the benches' .control blocks, which take no params
proc ::cirfet::netlist::band_text {band} {
    ::cirfet::design::check_band band $band
    lassign $band low high
    # the noise and PSRR benches sweep from the edges in .control, whose
    # substitution of a vector keeps six digits
    foreach edge $band {
        if {[format %.6g $edge] != $edge} {
            error "netlist: the band edge $edge Hz has more than six significant digits, which the benches' sweeps would round"
        }
    }
    lassign [::cirfet::design::sweep $band] sweep_low sweep_high sweep_points
    lassign [::cirfet::design::tones $band] tone_low tone_high
    set values [dict create band_low $low band_high $high band_centre [::cirfet::design::centre $band] \
        sweep_low $sweep_low sweep_high $sweep_high sweep_points $sweep_points \
        tone_low $tone_low tone_high $tone_high]
    set lines [list "* the design's band, and the fine sweep and two tones that the benches take from it"]
    dict for {name value} $values {
        lappend lines ".param $name = [format %.12g $value]"
    }
    dict for {name value} $values {
        lappend lines ".csparam $name = {$name}"
    }
    return [join $lines \n]
}

# The LVS schematic of one pair fixture, its unit subckt included
proc ::cirfet::netlist::fixture {name n1 n2 command {mirror 1}} {
    set sizing [dict create units [dict create m1 $n1 m2 $n2 mb $mirror mbc $mirror]]
    return "* made by $command\n* $name: the pair tiled at $n1 input and $n2 cascode units a side\n\n[unit_subckt]\n\n[pair $sizing $name]\n"
}

proc ::cirfet::netlist::text {sizing command} {
    return "* made by $command\n* [dict get $sizing name]: differential LNA, sized at\
        gm/ID [format %.1f [dict get $sizing density]] S/A\n\n[unit_subckt]\n\n[pair $sizing]\n\n[core $sizing]\n"
}
