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

# The units per side of a small and a large cell (key units), whole and
# rising, for the slope between them; what names the cells in a message and
# units what is counted
proc ::cirfet::wiring::unit_counts {small large what units} {
    foreach {name cell} [list small $small large $large] {
        if {![dict exists $cell units] || ![string is integer -strict [dict get $cell units]]
                || [dict get $cell units] < 1} {
            error "wiring: the $name $what has no whole count of $units per side"
        }
    }
    set count_small [dict get $small units]
    set count_large [dict get $large units]
    if {$count_large <= $count_small} {
        error "wiring: the large $what holds $count_large units per side, not more than\
            the $count_small of the small one"
    }
    return [list $count_small $count_large]
}

# Wiring per unit that the array adds to the tabled unit, and the fixed part
# at the array's ends. small and large are the two arrays with their units
# per side (keys units), unit is the strapped unit of the tables.
proc ::cirfet::wiring::per_unit {small large unit} {
    variable kinds
    lassign [unit_counts $small $large array units] count_small count_large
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
# line), across Cc outside its device, and, where folder is given, the
# series resistance from Cc's top plate to the gate line's end (the strap,
# the via stack and the line), which ngspice solves there
proc ::cirfet::wiring::input {file {subckt lna_input} {folder {}}} {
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
    set result [dict create input $input gate $gate bridge $bridge]
    if {$folder ne ""} {
        lassign [capacitor_terminals $file $subckt cap_cmim GP] terminal
        dict set result series [spread $folder $file $subckt GP [list $terminal]]
    }
    return $result
}

# The terminals on net of the devices of a model in the subckt
proc ::cirfet::wiring::capacitor_terminals {file subckt model net} {
    lassign [subckt_lines $file $subckt] ports body
    set result {}
    foreach line $body {
        set words [::cirfet::ngspice::words $line]
        if {[string index [lindex $words 0] 0] in {X x} && [string equal -nocase [lindex $words 3] $model]} {
            foreach node [lrange $words 1 2] {
                if {[net_of $node] eq $net} {
                    lappend result $node
                }
            }
        }
    }
    if {![llength $result]} {
        error "wiring: no $model on $net in $subckt of $file"
    }
    return $result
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

# the pair fixtures

namespace eval ::cirfet::wiring {
    # the node model's nodes of one side, and each one's net on both sides
    # of a pair fixture
    variable pair_nodes {g {GP GN} s {SP SN} x {xp xn} d {DP DN}}
}

proc ::cirfet::wiring::node_pair {a b} {
    variable pair_nodes
    set order [dict keys $pair_nodes]
    return [lsort -command [list apply {{order a b} {
        expr {[lsearch $order $a] - [lsearch $order $b]}}} $order] [list $a $b]]
}

# The wiring of one pair fixture between the node model's nodes, in farads,
# each the mean of the two sides' mirror images: rail (to VDD, VSS and the
# mirror's nets), same (to the other side's same net), own (between two nets
# of one side) and cross (from a net of one side to another of the other)
proc ::cirfet::wiring::pair_couplings {file subckt} {
    variable pair_nodes
    lassign [capacitors $file $subckt] ports capacitors
    set where [dict create]
    dict for {node nets} $pair_nodes {
        foreach net $nets side {0 1} {
            dict set where [string tolower $net] [list $node $side]
        }
    }
    set result [dict create rail {} same {} own {} cross {}]
    set found [dict create]
    foreach capacitor $capacitors {
        lassign $capacitor a b value
        set a [string tolower $a]
        set b [string tolower $b]
        if {$a eq $b} {
            continue
        }
        set on_a [dict exists $where $a]
        set on_b [dict exists $where $b]
        if {!$on_a && !$on_b} {
            continue
        }
        if {$on_a && $on_b} {
            lassign [dict get $where $a] node_a side_a
            lassign [dict get $where $b] node_b side_b
            dict set found $a 1
            dict set found $b 1
            if {$side_a == $side_b} {
                add_part result own [node_pair $node_a $node_b] [expr {$value / 2}]
            } elseif {$node_a eq $node_b} {
                add_part result same $node_a $value
            } else {
                add_part result cross [node_pair $node_a $node_b] [expr {$value / 2}]
            }
        } else {
            set net [expr {$on_a ? $a : $b}]
            dict set found $net 1
            add_part result rail [lindex [dict get $where $net] 0] [expr {$value / 2}]
        }
    }
    dict for {net place} $where {
        if {![dict exists $found $net]} {
            error "wiring: no capacitor on $net of $subckt in $file"
        }
    }
    return $result
}

proc ::cirfet::wiring::add_part {name part key value} {
    upvar 1 $name result
    set sums [dict get $result $part]
    add sums $key $value
    dict set result $part $sums
}

# The wiring of the strapped unit that the tables already hold: between its
# drain, gate and source, and from each to the substrate
proc ::cirfet::wiring::unit_own {file {subckt lna_unit_strap}} {
    lassign [capacitors $file $subckt] ports capacitors
    set own [dict create ds 0.0 gd 0.0 gs 0.0 g 0.0 d 0.0 s 0.0]
    set names {D d G g S s}
    foreach capacitor $capacitors {
        lassign $capacitor a b value
        set a [expr {[dict exists $names $a] ? [dict get $names $a] : "b"}]
        set b [expr {[dict exists $names $b] ? [dict get $names $b] : "b"}]
        if {$a eq $b} {
            continue
        }
        set key [join [lsort [list $a $b]] ""]
        switch -- $key {
            ds - dg - gs {
                add own [dict get {ds ds dg gd gs gs} $key] $value
            }
            bd - bg - bs {
                add own [string index $key 1] $value
            }
        }
    }
    return $own
}

# The wiring that a pair of n1 input and r n1 cascode units adds to the
# tables, per input unit (slope) and for the whole (fixed), from a small and
# a large fixture of one cascode ratio r. Each M1 unit's own drain, gate and
# source wiring, and each M2 unit's, is in the tables and comes off the slope.
proc ::cirfet::wiring::pair_per_unit {small large own ratio} {
    lassign [unit_counts $small $large fixture "input units"] count_small count_large
    set at_small [pair_couplings [dict get $small file] [dict get $small subckt]]
    set at_large [pair_couplings [dict get $large file] [dict get $large subckt]]
    dict with own {}
    set tabled [dict create \
        rail [dict create g $g s $s x [expr {$d + $ratio * ($s + $gs)}] d [expr {$ratio * ($d + $gd)}]] \
        own [dict create {g s} $gs {g x} $gd {s x} $ds {x d} [expr {$ratio * $ds}]]]
    # every coupling that the node model reads, zero where no fixture has it
    set standard [dict create rail {g s x d} same {g s x d} own {{g s} {g x} {s x} {x d}} \
        cross {{g s} {g x} {s x} {x d}}]
    set result [dict create slope {} fixed {}]
    foreach part {rail same own cross} {
        set keys [lsort -unique [concat [dict keys [dict get $at_small $part]] \
            [dict keys [dict get $at_large $part]] [dict get $standard $part]]]
        foreach key $keys {
            set low [expr {[dict exists $at_small $part $key] ? [dict get $at_small $part $key] : 0.0}]
            set high [expr {[dict exists $at_large $part $key] ? [dict get $at_large $part $key] : 0.0}]
            set slope [expr {($high - $low) / double($count_large - $count_small)}]
            set fixed [expr {$low - $count_small * $slope}]
            if {[dict exists $tabled $part $key]} {
                set slope [expr {$slope - [dict get $tabled $part $key]}]
            }
            dict set result slope $part $key $slope
            dict set result fixed $part $key $fixed
        }
    }
    return $result
}

# resistance of a net's spread to its devices

# A SPICE number with an optional scale suffix, or "" when it is none
proc ::cirfet::wiring::si {text} {
    set scales {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set lower [string tolower $text]
    foreach {suffix factor} $scales {
        if {[string match *$suffix $lower] && [::cirfet::ngspice::finite [string range $lower 0 end-[string length $suffix]]]} {
            return [expr {[string range $lower 0 end-[string length $suffix]] * $factor}]
        }
    }
    if {[::cirfet::ngspice::finite $text]} {
        return [expr {double($text)}]
    }
    return ""
}

# The lines of a subckt that are resistors, as {a b value}, and the device
# lines as {d g s b}
proc ::cirfet::wiring::network {file subckt} {
    lassign [subckt_lines $file $subckt] ports body
    set resistors {}
    set devices {}
    set number 0
    foreach line $body {
        incr number
        set words [::cirfet::ngspice::words $line]
        set first [string index [lindex $words 0] 0]
        if {$first in {R r}} {
            set value [expr {[llength $words] == 4 ? [si [lindex $words 3]] : ""}]
            if {$value eq "" || $value <= 0} {
                error "wiring: resistor line $number of $subckt in $file is not 'R a b value': $line"
            }
            lappend resistors [list {*}[lrange $words 1 2] $value]
        } elseif {$first in {X x} && [string match -nocase sg13_lv_nmos [lindex $words 5]]} {
            lappend devices [lrange $words 1 4]
        }
    }
    return [list $ports $resistors $devices]
}

# The fingers on net of the devices whose gate is on gate, as {gate end}
# with the gate's node and the channel terminal's
proc ::cirfet::wiring::fingers {devices gate net} {
    set result {}
    foreach device $devices {
        lassign $device d g s b
        if {[net_of $g] ne $gate} {
            continue
        }
        foreach end [list $d $s] {
            if {[net_of $end] eq $net} {
                lappend result [list $g $end]
            }
        }
    }
    return $result
}

# The resistor lines of a net, and a failure for any of nodes that they do
# not reach, which would float at 0 V; reached names a node given as
# reached, the port that holds the net
proc ::cirfet::wiring::net_lines {resistors net nodes where {reached {}}} {
    set lines {}
    set index 0
    set seen [dict create]
    if {$reached ne ""} {
        dict set seen $reached 1
    }
    foreach resistor $resistors {
        lassign $resistor a b value
        if {[net_of $a] eq $net && [net_of $b] eq $net} {
            lappend lines "r[incr index] $a $b $value"
            dict set seen $a 1
            dict set seen $b 1
        }
    }
    foreach node $nodes {
        if {![dict exists $seen $node]} {
            error "wiring: $node is not reached by the resistors of $net in $where"
        }
    }
    return $lines
}

# A sum of terms as let lines of 32 terms each, named after prefix, since
# ngspice's let takes no more than some hundred words: {lines expression}
proc ::cirfet::wiring::sum_lets {prefix terms} {
    set lines {}
    set parts {}
    for {set first 0} {$first < [llength $terms]} {incr first 32} {
        lappend parts $prefix[llength $parts]
        lappend lines "let [lindex $parts end] = [join [lrange $terms $first [expr {$first + 31}]] { + }]"
    }
    return [list $lines "([join $parts { + }])"]
}

# The mean DC resistance from the port of net to the nodes given, with an
# equal share of 1 A drawn at each, from the subckt's resistors on that net:
# the series resistance that a net spread over many devices puts in front
# of them, as one lumped element. ngspice solves it in folder.
proc ::cirfet::wiring::spread {folder file subckt net nodes} {
    lassign [network $file $subckt] ports resistors devices
    if {[lsearch -exact $ports $net] < 0} {
        error "wiring: $net is not a port of $subckt in $file"
    }
    if {![llength $nodes]} {
        error "wiring: no device of $net in $subckt of $file"
    }
    set lines [concat [list "spread of $net in $subckt" "vport $net 0 0"] \
        [net_lines $resistors $net $nodes "$subckt of $file" $net]]
    set share [expr {1.0 / [llength $nodes]}]
    set index 0
    set sum {}
    foreach node [lsort -unique $nodes] {
        set count [llength [lsearch -all -exact $nodes $node]]
        lappend lines "i[incr index] 0 $node [expr {$share * $count}]"
        lappend sum "$count * v($node)"
    }
    lappend lines ".control" "op"
    lassign [sum_lets part $sum] lets total
    lappend lines {*}$lets "let spread = $total / [llength $nodes]" "print spread" ".endc" ".end"
    return [dict get [::cirfet::ngspice::run $folder [join $lines \n] spread] spread]
}

# The gate's and the source's spread in front of the fingers of M1P (the
# devices whose gate is on gate and one terminal on source), and, where
# mirror names the reference's gate net, VSS's spread in front of the
# mirror's sources, which lifts the mirror's gate as the reference flows
proc ::cirfet::wiring::input_spread {folder file subckt {gate GP} {source SP} {mirror IBIAS}} {
    lassign [network $file $subckt] ports resistors devices
    set fingers [fingers $devices $gate $source]
    set gates [lmap finger $fingers {lindex $finger 0}]
    set sources [lmap finger $fingers {lindex $finger 1}]
    set result [dict create \
        gate [spread [file join $folder gate] $file $subckt $gate $gates] \
        source [spread [file join $folder source] $file $subckt $source $sources]]
    if {$mirror ne ""} {
        dict set result mirror [spread [file join $folder mirror] $file $subckt VSS \
            [lmap finger [fingers $devices $mirror VSS] {lindex $finger 1}]]
    }
    return $result
}

# The DC resistance of the cascode node between the cascode's sources and
# M1's drains, with an equal share of 1 A leaving each cascode finger and
# entering each of M1's: the drop that M1's drain sees below the cascode's
# source, which a cascode of many fingers hides from the tables. The net
# carries no current out, so one of its nodes is held at 0 V.
proc ::cirfet::wiring::cascode_drop {folder file subckt {node xp} {gate GP} {supply VDD}} {
    lassign [network $file $subckt] ports resistors devices
    set upper [lmap finger [fingers $devices $supply $node] {lindex $finger 1}]
    set lower [lmap finger [fingers $devices $gate $node] {lindex $finger 1}]
    if {![llength $upper] || ![llength $lower]} {
        error "wiring: $subckt of $file has [llength $upper] cascode and [llength $lower] input\
            fingers on $node, not one or more of each"
    }
    set lines [concat [list "cascode drop of $node in $subckt"] \
        [net_lines $resistors $node [concat $upper $lower] "$subckt of $file"]]
    lappend lines "vhold [lindex $lower 0] 0 0"
    set index 0
    foreach {ends sense} [list $upper 1 $lower -1] {
        set share [expr {$sense / double([llength $ends])}]
        foreach end $ends {
            lappend lines "i[incr index] 0 $end $share"
        }
    }
    lappend lines ".control" "op"
    set parts {}
    foreach {name terminals} [list upper $upper lower $lower] {
        lassign [sum_lets $name [lmap end $terminals {string cat "v($end)"}]] lets total
        lappend lines {*}$lets
        lappend parts "$total / [llength $terminals]"
    }
    lappend lines "let drop = [lindex $parts 0] - [lindex $parts 1]" "print drop" ".endc" ".end"
    set drop [dict get [::cirfet::ngspice::run $folder [join $lines \n] drop] drop]
    if {$drop < 0} {
        error "wiring: the cascode node of $subckt in $file drops [format %.4g $drop] ohm, below zero"
    }
    return $drop
}

# The pair fixtures of the project, as make leaf-pex extracts them: for
# each cascode ratio the wiring per input unit and the fixed part, from its
# two largest fixtures and for each span between neighbours (segments), and the gate's and the source's spread in front of
# M1P as a / n + b + c n, less what the strapped unit of the tables holds,
# and the largest input count that every ratio's fixtures reach (largest).
# folder holds the ngspice runs.
proc ::cirfet::wiring::pair_fixtures {root folder} {
    source [file join $root cirfet layout pair.tcl]
    set extracted [file join $root build extracted]
    set unit_file [file join $extracted lna_unit_strap.spice]
    set own [unit_own $unit_file]
    set unit_spread [input_spread [file join $folder lna_unit_strap] $unit_file lna_unit_strap G S ""]
    set shapes [dict create]
    foreach fixture [::cirfet::pair::fixture_list] {
        lassign $fixture name n1 n2
        set ratio [format %g [expr {double($n2) / $n1}]]
        dict lappend shapes $ratio [dict create file [file join $extracted $name.spice] subckt $name units $n1]
    }
    set result [dict create]
    dict for {ratio cells} $shapes {
        if {[llength $cells] < 2} {
            error "wiring: cascode ratio $ratio has [llength $cells] fixture, not two or more"
        }
        set cells [lsort -command [list apply {{a b} {
            expr {[dict get $a units] - [dict get $b units]}}}] $cells]
        set values [pair_per_unit {*}[lrange $cells end-1 end] $own $ratio]
        # each span between neighbouring fixtures, which pair_at reads
        set segments {}
        foreach low [lrange $cells 0 end-1] high [lrange $cells 1 end] {
            lappend segments [list [dict get $low units] [dict get $high units] \
                [pair_per_unit $low $high $own $ratio]]
        }
        dict set values segments $segments
        # the cascode node's drop for each fixture of the ratio, read
        # between neighbours as the wiring is
        dict set values drops [lmap cell $cells {list [dict get $cell units] \
            [cascode_drop [file join $folder [dict get $cell subckt] cascode] \
                [dict get $cell file] [dict get $cell subckt]]}]
        dict set result ratios $ratio $values
        if {[llength $cells] >= 3 && ![dict exists $result spread]} {
            set points {}
            foreach cell $cells {
                set measured [input_spread [file join $folder [dict get $cell subckt]] \
                    [dict get $cell file] [dict get $cell subckt]]
                lappend points [dict get $cell units] $measured
            }
            # a fit through each three neighbouring fixtures, which pair_at
            # reads for the counts that they span; spread holds the first
            foreach part {gate source mirror} {
                set fits {}
                for {set i 0} {$i + 2 < [llength $cells]} {incr i} {
                    set three [lrange $points [expr {2 * $i}] [expr {2 * $i + 5}]]
                    set fit [spread_fit [lmap {n values} $three {list $n [dict get $values $part]}]]
                    # less the strapped unit's own spread, which the tables hold
                    if {$part ne "mirror"} {
                        lset fit 0 [expr {[lindex $fit 0] - [dict get $unit_spread $part]}]
                    }
                    lappend fits [list [lindex $three 0] [lindex $three 4] $fit]
                }
                dict set result spread $part [lindex $fits 0 2]
                dict set result spreads $part $fits
            }
        }
    }
    if {![dict exists $result spread]} {
        error "wiring: no cascode ratio has three pair fixtures for the spreads"
    }
    # the search stays inside what every ratio's fixtures span
    set largest {}
    dict for {ratio cells} $shapes {
        set most [tcl::mathfunc::max {*}[lmap cell $cells {dict get $cell units}]]
        if {$largest eq "" || $most < $largest} {
            set largest $most
        }
    }
    dict set result largest $largest
    return $result
}

# The spread of a net over n units as a / n + b + c n, through three
# points {n value}: its vias and straps in parallel, and a bus that grows
# with the row
proc ::cirfet::wiring::spread_fit {points} {
    if {[llength $points] != 3} {
        error "wiring: a spread fit takes three points, not [llength $points]"
    }
    set rows {}
    foreach point $points {
        lassign $point n value
        if {[llength $point] != 2 || ![::cirfet::ngspice::finite $n] || $n <= 0
                || ![::cirfet::ngspice::finite $value]} {
            error "wiring: spread point '$point' is not a count and a value"
        }
        lappend rows [list [expr {1.0 / $n}] 1.0 [expr {double($n)}] [expr {double($value)}]]
    }
    # Gauss-Jordan on the 3 x 4 system
    for {set k 0} {$k < 3} {incr k} {
        set pivot $k
        for {set i $k} {$i < 3} {incr i} {
            if {abs([lindex $rows $i $k]) > abs([lindex $rows $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $rows $pivot $k]) < 1e-12} {
            error "wiring: the spread points do not fix a / n + b + c n"
        }
        set swap [lindex $rows $k]
        lset rows $k [lindex $rows $pivot]
        lset rows $pivot $swap
        set scale [lindex $rows $k $k]
        lset rows $k [lmap value [lindex $rows $k] {expr {$value / $scale}}]
        for {set i 0} {$i < 3} {incr i} {
            if {$i != $k} {
                set factor [lindex $rows $i $k]
                lset rows $i [lmap value [lindex $rows $i] pivot_value [lindex $rows $k] {
                    expr {$value - $factor * $pivot_value}}]
            }
        }
    }
    return [lmap row $rows {lindex $row 3}]
}

# The wiring of a pair of n1 input units at a cascode ratio, from what
# pair_fixtures read, on the straight line through the two fixtures that
# hold n1 between them, or the nearest two: rail, same, own and cross in
# farads, gate and source in ohm
proc ::cirfet::wiring::pair_at {fixtures ratio n1} {
    set key [format %g $ratio]
    if {![dict exists $fixtures ratios $key]} {
        error "wiring: no pair fixture has the cascode ratio $ratio"
    }
    set values [dict get $fixtures ratios $key]
    # the span of fixtures that holds n1, or the nearest one
    if {[dict exists $values segments]} {
        set segments [dict get $values segments]
        set values [lindex $segments end 2]
        foreach segment [lreverse $segments] {
            lassign $segment low high span
            if {$n1 <= $high} {
                set values $span
            }
        }
    }
    set result [dict create]
    dict for {part sums} [dict get $values slope] {
        dict set result $part {}
        dict for {name slope} $sums {
            dict set result $part $name [expr {[dict get $values fixed $part $name] + $n1 * $slope}]
        }
    }
    foreach part {gate source mirror} {
        if {$part eq "mirror" && ![dict exists $fixtures spread mirror]} {
            continue
        }
        lassign [spread_at $fixtures $part $n1] a b c
        dict set result $part [expr {$a / double($n1) + $b + $c * $n1}]
    }
    if {[dict exists $fixtures ratios $key drops]} {
        dict set result cascode [drop_at [dict get $fixtures ratios $key drops] $n1]
    }
    return $result
}

# The cascode node's drop at n1 units from the fixtures' {units ohm}: as
# the conductance of the fingers in parallel, linear in n1 between the two
# neighbouring fixtures and from the nearest two beyond them
proc ::cirfet::wiring::drop_at {drops n1} {
    if {[llength $drops] < 2} {
        error "wiring: the cascode drop needs two fixtures, not [llength $drops]"
    }
    set drops [lsort -real -index 0 $drops]
    set i 1
    while {$i < [llength $drops] - 1 && [lindex $drops $i 0] < $n1} {
        incr i
    }
    lassign [lindex $drops $i-1] n_low r_low
    lassign [lindex $drops $i] n_high r_high
    if {$r_low <= 0 || $r_high <= 0} {
        error "wiring: a cascode drop at or below zero ohm: $drops"
    }
    set g [expr {1.0 / $r_low + (1.0 / $r_high - 1.0 / $r_low) * ($n1 - $n_low) / double($n_high - $n_low)}]
    if {$g <= 0} {
        error "wiring: the cascode drop at $n1 units lies beyond what the fixtures reach"
    }
    return [expr {1.0 / $g}]
}

# The spread fit of a part for n1 units: that of the three neighbouring
# fixtures of least reach that reach n1, or the farthest beyond them all,
# or the one fit where pair_fixtures gives no spans
proc ::cirfet::wiring::spread_at {fixtures part n1} {
    if {![dict exists $fixtures spreads $part]} {
        return [dict get $fixtures spread $part]
    }
    set fits [lsort -real -index 1 [dict get $fixtures spreads $part]]
    foreach span $fits {
        lassign $span low high fit
        if {$n1 <= $high} {
            return $fit
        }
    }
    return [lindex $fits end 2]
}

# The pair's wiring as pair_fixtures reads it, in fF per input unit of a
# side and fixed, for each cascode ratio, and the spreads in ohm
proc ::cirfet::wiring::pair_table {fixtures} {
    set names {g gate s source x cascode d drain}
    set lines {
        "| ratio | kind | between | per unit (fF) | fixed (fF) |"
        "|---|---|---|---|---|"
    }
    foreach ratio [lsort -real -decreasing [dict keys [dict get $fixtures ratios]]] {
        set values [dict get $fixtures ratios $ratio]
        foreach part {rail same own cross} {
            dict for {key slope} [dict get $values slope $part] {
                set between [join [lmap node $key {dict get $names $node}] " to "]
                lappend lines [format "| %s | %s | %s | %.3f | %.3f |" $ratio $part $between \
                    [expr {$slope * 1e15}] [expr {[dict get $values fixed $part $key] * 1e15}]]
            }
        }
    }
    lappend lines "" "| spread | a (ohm unit) | b (ohm) | c (ohm per unit) |" "|---|---|---|---|"
    foreach part [expr {[dict exists $fixtures spread mirror] ? {gate source mirror} : {gate source}}] {
        lassign [dict get $fixtures spread $part] a b c
        lappend lines [format "| %s | %.3f | %.3f | %.4f |" $part $a $b $c]
    }
    lappend lines "" "The search stops at [dict get $fixtures largest] input units a side, the largest that the fixtures of every ratio reach."
    return [join $lines \n]
}

# What the core's output adds, from the extracted output fixture, each the
# mean of the two sides in farads: at the drain to the rails (drain), between
# the two drains (same), at C1's bottom plate to the rails and, counted
# twice, to the other side's (out), across C1 outside its device (bridge),
# less the coupling from a drain to the other side's bottom plate, which in
# differential drive loads both nodes twice and couples them the other way
# once (cross), and, where folder is given, the series resistance from the
# drain's port to C1's top plate, which ngspice solves there
proc ::cirfet::wiring::output {file {subckt lna_output} {folder {}}} {
    set loads [dict create]
    foreach net {DP DN OUTP OUTN} {
        dict set loads $net [capacitance $file $subckt $net]
    }
    set part [dict create drain 0.0 same 0.0 out 0.0 bridge 0.0 cross 0.0]
    foreach {drain out other_drain other_out} {DP OUTP DN OUTN DN OUTN DP OUTP} {
        dict for {net value} [dict get $loads $drain] {
            if {$net eq $other_drain} {
                dict set part same [expr {[dict get $part same] + $value / 2}]
            } elseif {$net eq $out} {
                dict set part bridge [expr {[dict get $part bridge] + $value / 2}]
            } elseif {$net eq $other_out} {
                dict set part cross [expr {[dict get $part cross] + $value / 2}]
            } else {
                dict set part drain [expr {[dict get $part drain] + $value / 2}]
            }
        }
        dict for {net value} [dict get $loads $out] {
            if {$net eq $other_out} {
                dict set part out [expr {[dict get $part out] + $value}]
            } elseif {$net ni [list $drain $other_drain]} {
                dict set part out [expr {[dict get $part out] + $value / 2}]
            }
        }
    }
    set cross [dict get $part cross]
    set result [dict create drain [expr {[dict get $part drain] + 2 * $cross}] same [dict get $part same] \
        out [expr {[dict get $part out] + 2 * $cross}] bridge [expr {[dict get $part bridge] - $cross}]]
    if {$folder ne ""} {
        set series {}
        foreach net {DP DN} {
            lassign [capacitor_terminals $file $subckt cap_cmim $net] terminal
            lappend series [spread [file join $folder $net] $file $subckt $net [list $terminal]]
        }
        dict set result series [expr {([lindex $series 0] + [lindex $series 1]) / 2}]
    }
    return $result
}
