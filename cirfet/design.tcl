# Reader for a design input: comment lines starting with #, then one Tcl
# dict that is read as a list and never evaluated. Every value is checked
# against its physical range in SI units, so a value written in GHz, mA or
# nH fails instead of sizing a different circuit.

package require cirfet::limits
package require cirfet::characterise

namespace eval ::cirfet::design {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable keys {name specification band source vdd current_budget inductor_q bond_wire corners}

    # low, high and unit of each number, and whether high itself is allowed
    variable ranges {
        band {1e8 1e11 Hz closed}
        source {1 1000 ohm closed}
        vdd {0.5 5 V closed}
        current_budget {1e-6 0.1 A closed}
        inductor_q {1 100 {} closed}
    }
    variable bond_ranges {
        L {1e-11 1e-8 H closed}
        R {0 10 ohm closed}
        k {0 1 {} open}
    }

    # stated passive of the specification for each design value
    variable passives {
        ind_q {inductor_q}
        bond_l {bond_wire L}
        bond_r {bond_wire R}
        bond_k {bond_wire k}
    }
}

proc ::cirfet::design::fail {file message} {
    error "design: $file: $message"
}

# checks of one value

# A leading zero is refused because expr reads 010 as octal 8
proc ::cirfet::design::finite {text} {
    if {![regexp {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    expr {abs(double($text)) <= 1.7976931348623157e308}
}

proc ::cirfet::design::number {file key text range} {
    lassign $range low high unit bound
    if {![finite $text]} {
        fail $file "$key '$text' is not a finite number"
    }
    set inside [expr {$text >= $low && ($bound eq "open" ? $text < $high : $text <= $high)}]
    if {!$inside} {
        set span [expr {$bound eq "open" ? "$low to below $high" : "$low to $high"}]
        fail $file [string trimright "$key $text is outside $span $unit"]
    }
}

proc ::cirfet::design::pairs {file key value} {
    if {![string is list $value]} {
        fail $file "$key is not a list"
    }
    if {[llength $value] % 2} {
        fail $file "$key has [llength $value] words, expected pairs"
    }
}

proc ::cirfet::design::check_band {file band} {
    variable ranges
    if {![string is list $band] || [llength $band] != 2} {
        fail $file "band must be two frequencies in Hz, not '$band'"
    }
    foreach edge $band {
        number $file band $edge [dict get $ranges band]
    }
    lassign $band low high
    if {$low >= $high} {
        fail $file "band $low to $high does not rise"
    }
}

# The band's centre, where the specification reads S21, the spirals hold
# their stated Q and the checks centre their sweeps
proc ::cirfet::design::centre {band} {
    lassign $band low high
    return [expr {($low + $high) / 2.0}]
}

proc ::cirfet::design::check_bond_wire {file wire} {
    variable bond_ranges
    pairs $file bond_wire $wire
    set seen {}
    foreach {key value} $wire {
        if {![dict exists $bond_ranges $key]} {
            fail $file "bond_wire has unknown sub-key '$key', expected [dict keys $bond_ranges]"
        }
        if {$key in $seen} {
            fail $file "bond_wire $key given twice"
        }
        lappend seen $key
        number $file "bond_wire $key" $value [dict get $bond_ranges $key]
    }
    foreach key [dict keys $bond_ranges] {
        if {$key ni $seen} {
            fail $file "bond_wire lacks $key"
        }
    }
}

# Each corner must have a characterisation table, so process and
# temperature come from the characterisation grid.
proc ::cirfet::design::check_corners {file corners} {
    set processes $::cirfet::characterise::kit_corners
    set temperatures $::cirfet::characterise::temperatures
    pairs $file corners $corners
    if {![llength $corners]} {
        fail $file "corners is empty"
    }
    set seen {}
    foreach {process temp} $corners {
        if {$process ni $processes} {
            fail $file "corners: unknown process '$process', expected one of $processes"
        }
        if {$temp ni $temperatures} {
            fail $file "corners: temperature '$temp' of $process is not one of the tabled $temperatures C"
        }
        if {[list $process $temp] in $seen} {
            fail $file "corners: $process $temp given twice"
        }
        lappend seen [list $process $temp]
    }
}

# reading

proc ::cirfet::design::read_text {file} {
    if {![file isfile $file]} {
        fail $file "no such file"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] ne "#"} {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# The design input's dict with exactly the keys given, its name a plain
# identifier and its specification a file under root
proc ::cirfet::design::read_dict {file keys root} {
    set text [read_text $file]

    # dict shape
    if {[catch {llength $text} count]} {
        fail $file "garbled dict: $count"
    }
    if {$count % 2} {
        fail $file "garbled dict: $count words, so a key lacks its value"
    }
    set design [dict create]
    foreach {key value} $text {
        if {$key ni $keys} {
            fail $file "unknown key '$key'"
        }
        if {[dict exists $design $key]} {
            fail $file "key $key given twice"
        }
        dict set design $key $value
    }
    foreach key $keys {
        if {![dict exists $design $key]} {
            fail $file "missing key $key"
        }
    }

    set name [dict get $design name]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        fail $file "name '$name' is not a plain identifier"
    }
    set specification [dict get $design specification]
    if {![string is list $specification] || [llength $specification] != 1} {
        fail $file "specification '$specification' is not one file name"
    }
    if {![file isfile [file join $root $specification]]} {
        fail $file "specification $specification: no such file under $root"
    }
    return $design
}

proc ::cirfet::design::load {file {root ""}} {
    variable keys
    variable ranges
    if {$root eq ""} {
        set root $::cirfet::design::root
    }
    set design [read_dict $file $keys $root]
    check_band $file [dict get $design band]
    foreach key {source vdd current_budget inductor_q} {
        number $file $key [dict get $design $key] [dict get $ranges $key]
    }
    check_bond_wire $file [dict get $design bond_wire]
    check_corners $file [dict get $design corners]
    return $design
}

# against the specification

proc ::cirfet::design::check_passives {design root} {
    variable passives
    set specification [dict get $design specification]
    set stated [::cirfet::limits::params [file join $root $specification]]
    dict for {param path} $passives {
        set value [dict get $design {*}$path]
        set expected [dict get $stated $param]
        if {![::cirfet::limits::same $value $expected]} {
            error "design: [dict get $design name]: [join $path] is $value, where\
                $specification states $param $expected"
        }
    }
    return $stated
}

proc ::cirfet::design::corner_names {design} {
    set names {}
    foreach {process temp} [dict get $design corners] {
        lappend names ${process}_${temp}c
    }
    return $names
}

package provide cirfet::design 0.1
