# Gate wiring that the core adds to a unit, read from extracted netlists.
# Two leaf arrays that differ only in units per side give the wiring per
# unit as the slope of the gate net's capacitance, and the strapped unit that
# the tables were made from gives what the tables already hold.

package provide cirfet::wiring 0.1
package require cirfet::ngspice

namespace eval ::cirfet::wiring {
    variable kinds {ground drain gate}
}

# The net of an extracted node: with rc extraction a net's pieces are NET__*
proc ::cirfet::wiring::net_of {node} {
    set at [string first __ $node]
    if {$at > 0} {
        return [string range $node 0 $at-1]
    }
    return $node
}

proc ::cirfet::wiring::subckt_lines {file subckt} {
    if {![file isfile $file]} {
        error "wiring: extracted netlist not found: $file"
    }
    set channel [open $file]
    set lines [::cirfet::ngspice::logical_lines [read $channel]]
    close $channel
    set inside 0
    set body {}
    foreach line $lines {
        set words [::cirfet::ngspice::words $line]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside && $keyword eq ".subckt" && [string equal -nocase [lindex $words 1] $subckt]} {
            set inside 1
            set ports [lrange $words 2 end]
        } elseif {$inside && $keyword eq ".ends"} {
            return [list $ports $body]
        } elseif {$inside} {
            lappend body $line
        }
    }
    error "wiring: subckt $subckt not found or not closed in $file"
}

proc ::cirfet::wiring::add {name key value} {
    upvar 1 $name sums
    if {[dict exists $sums $key]} {
        set value [expr {[dict get $sums $key] + $value}]
    }
    dict set sums $key $value
}

# The capacitors of the subckt as {a b value}, each end named by its net.
# Only plain numbers are read, as Magic writes them.
proc ::cirfet::wiring::capacitors {file subckt} {
    lassign [subckt_lines $file $subckt] ports body
    set result {}
    set number 0
    foreach line $body {
        incr number
        set words [::cirfet::ngspice::words $line]
        if {![llength $words] || [string index [lindex $words 0] 0] ni {C c}} {
            continue
        }
        if {[llength $words] != 4 || ![::cirfet::ngspice::finite [lindex $words 3]]} {
            error "wiring: capacitor line $number of $subckt in $file is not 'C a b value': $line"
        }
        lassign $words - a b value
        if {$value < 0} {
            error "wiring: negative capacitor on line $number of $subckt in $file: $line"
        }
        lappend result [list [net_of $a] [net_of $b] $value]
    }
    return [list $ports $result]
}

# Capacitance from NET to each other net, in farads
proc ::cirfet::wiring::capacitance {file subckt net} {
    lassign [capacitors $file $subckt] ports capacitors
    if {[lsearch -exact $ports $net] < 0} {
        error "wiring: $net is not a port of $subckt in $file"
    }
    set result [dict create]
    foreach capacitor $capacitors {
        lassign $capacitor first second value
        if {$first eq $net && $second ne $net} {
            add result $second $value
        } elseif {$second eq $net && $first ne $net} {
            add result $first $value
        }
    }
    if {![dict size $result]} {
        error "wiring: no capacitor on $net of $subckt in $file"
    }
    return $result
}

# Gate load in three parts: to the own drain (Miller), to the other side's
# gate (doubled in differential drive), and to every other net.
# cell is a dict: file subckt gate drain, and opposite where there is one.
proc ::cirfet::wiring::gate_load {cell} {
    foreach key {file subckt gate drain} {
        if {![dict exists $cell $key]} {
            error "wiring: cell description has no $key"
        }
    }
    set opposite [expr {[dict exists $cell opposite] ? [dict get $cell opposite] : ""}]
    set load [dict create ground 0.0 drain 0.0 gate 0.0]
    dict for {other value} [capacitance [dict get $cell file] [dict get $cell subckt] [dict get $cell gate]] {
        if {[string equal -nocase $other [dict get $cell drain]]} {
            set kind drain
        } elseif {$opposite ne "" && [string equal -nocase $other $opposite]} {
            set kind gate
        } else {
            set kind ground
        }
        add load $kind $value
    }
    return $load
}

# Wiring per unit that the array adds to the tabled unit, and the fixed part
# at the array's ends. small and large are the two arrays with their units
# per side (keys units), unit is the strapped unit of the tables.
proc ::cirfet::wiring::per_unit {small large unit} {
    variable kinds
    foreach {name cell} [list small $small large $large] {
        if {![dict exists $cell units] || ![string is integer -strict [dict get $cell units]]
                || [dict get $cell units] < 1} {
            error "wiring: the $name array has no whole count of units per side"
        }
    }
    set count_small [dict get $small units]
    set count_large [dict get $large units]
    if {$count_large <= $count_small} {
        error "wiring: the large array holds $count_large units per side, not more than\
            the $count_small of the small one"
    }
    set load_small [gate_load $small]
    set load_large [gate_load $large]
    set own [gate_load $unit]
    set result [dict create]
    foreach kind $kinds {
        set slope [expr {([dict get $load_large $kind] - [dict get $load_small $kind])
            / double($count_large - $count_small)}]
        dict set result slope $kind $slope
        dict set result fixed $kind [expr {[dict get $load_small $kind] - $count_small * $slope}]
        dict set result own $kind [dict get $own $kind]
        dict set result added $kind [expr {$slope - [dict get $own $kind]}]
    }
    return $result
}

# The effective capacitance of a wiring load at one gate in differential
# drive, with the Miller gain from gate to drain of the input device
proc ::cirfet::wiring::effective {load miller} {
    if {![string is double -strict $miller] || $miller < 0} {
        error "wiring: Miller gain '$miller' is not a number of 0 or more"
    }
    return [expr {[dict get $load ground] + (1 + $miller) * [dict get $load drain]
        + 2 * [dict get $load gate]}]
}

# The project's cells, as make leaf-pex extracts them
proc ::cirfet::wiring::leaf {root} {
    set folder [file join $root build extracted]
    set small [dict create file [file join $folder lna_leaf_array.spice] subckt lna_leaf_array \
        gate GA drain DA opposite GB units 2]
    set large [dict create file [file join $folder lna_leaf_array4.spice] subckt lna_leaf_array4 \
        gate GA drain DA opposite GB units 4]
    set unit [dict create file [file join $folder lna_unit_strap.spice] subckt lna_unit_strap \
        gate G drain D]
    return [per_unit $small $large $unit]
}

# The table of the design note: each part per unit, in fF
proc ::cirfet::wiring::table {result} {
    set lines {
        "| part | to the substrate and other nets | to the own drain | to the other side's gate |"
        "|---|---|---|---|"
    }
    foreach {key label} {slope {array, per unit} fixed {array, fixed part at the ends}
            own {strapped unit of the tables} added {added to the tables, per unit}} {
        set cells [list $label]
        foreach kind {ground drain gate} {
            lappend cells [format %.3f [expr {[dict get $result $key $kind] * 1e15}]]
        }
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

# What the core's input adds, from the extracted input fixture: the
# capacitance at INP to everything but the gate (Cc's bottom plate), at the
# gate to everything but INP (Cc's strap and top plate, Rb's head, the gate
# line), and across Cc outside its device
proc ::cirfet::wiring::input {file {subckt lna_input}} {
    set at_input [capacitance $file $subckt INP]
    set at_gate [capacitance $file $subckt GP]
    set bridge [expr {[dict exists $at_gate INP] ? [dict get $at_gate INP] : 0.0}]
    set input 0.0
    dict for {net value} $at_input {
        if {$net ne "GP"} {
            set input [expr {$input + $value}]
        }
    }
    set gate 0.0
    dict for {net value} $at_gate {
        if {$net ne "INP"} {
            set gate [expr {$gate + $value}]
        }
    }
    return [dict create input $input gate $gate bridge $bridge]
}

# the signal nets of the core

namespace eval ::cirfet::wiring {
    # each kind of net of the pair, P side then N side, as the extracted
    # core names them in lower case
    variable core_nets {
        gate {gp gn}
        cascode {xpair_xp xpair_xn}
        source {sp sn}
        drain {dp dn}
    }
    variable sides {
        P {gp xpair_xp sp dp inp outp}
        N {gn xpair_xn sn dn inn outn}
    }
}

# The wiring load of each signal net of the core, in farads, split by
# where it goes: to the rails and the shared bias nets, to the other side's
# net of the same kind, to its own side's other nets and to the other
# side's other nets. In differential drive the coupling to the other side's
# same net counts twice, so the differential capacitance is rails + 2 same.
proc ::cirfet::wiring::core_loads {file {subckt lna_core}} {
    variable core_nets
    variable sides
    lassign [capacitors $file $subckt] ports capacitors
    set result [dict create]
    dict for {kind pair} $core_nets {
        foreach net $pair other [lreverse $pair] side {P N} {
            set own [dict get $sides $side]
            set far [dict get $sides [expr {$side eq "P" ? "N" : "P"}]]
            set load [dict create rails 0.0 same 0.0 own 0.0 other 0.0]
            set found 0
            foreach capacitor $capacitors {
                lassign $capacitor first second value
                set first [string tolower $first]
                set second [string tolower $second]
                if {$first eq $net && $second ne $net} {
                    set end $second
                } elseif {$second eq $net && $first ne $net} {
                    set end $first
                } else {
                    continue
                }
                set found 1
                if {$end eq $other} {
                    add load same $value
                } elseif {$end in $own} {
                    add load own $value
                } elseif {$end in $far} {
                    add load other $value
                } else {
                    add load rails $value
                }
            }
            if {!$found} {
                error "wiring: no capacitor on $net of $subckt in $file"
            }
            dict set load differential [expr {[dict get $load rails] + 2 * [dict get $load same]}]
            dict set result $net $load
        }
    }
    return $result
}

# The layout note's table of the core's signal nets, in fF
proc ::cirfet::wiring::core_table {loads} {
    set lines {
        "| net | to the rails and bias | to the other side's same net | to its own side's other nets | to the other side's other nets | differential |"
        "|---|---|---|---|---|---|"
    }
    dict for {net load} $loads {
        set cells [list $net]
        foreach part {rails same own other differential} {
            lappend cells [format %.2f [expr {[dict get $load $part] * 1e15}]]
        }
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}
