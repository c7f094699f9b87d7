# Reader for a design input: comment lines starting with #, then one Tcl
# dict that is read as a list and never evaluated. Every value is checked
# against its physical range in SI units, so a value written in GHz, mA or
# nH fails instead of sizing a different circuit.

package require cirfet::limits
package require cirfet::characterise

namespace eval ::cirfet::design {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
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

    # the benches' fine sweep: its step as a share of the centre at most, and
    # its span as shares of the centre
    variable fine_step 0.002
    variable span {0.57 1.53}

    # the two-tone bench's spacing in Hz
    variable tone_spacing 20e6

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

# The benches' fine sweep {low high count} around a band: steps of at most
# fine_step of the centre that divide the band into an even count, from
# span's low to its high share of the centre, so that the band's edges and
# centre lie on the grid
proc ::cirfet::design::sweep {band} {
    variable fine_step
    variable span
    lassign $band low high
    set centre [centre $band]
    set steps [expr {max(2, int(ceil(($high - $low) / ($fine_step * $centre) - 1e-9)))}]
    if {$steps % 2} {
        incr steps
    }
    set step [expr {($high - $low) / $steps}]
    lassign $span below above
    set before [expr {max(0, int(ceil(($low - $below * $centre) / $step - 1e-9)))}]
    set after [expr {max(0, int(ceil(($above * $centre - $high) / $step - 1e-9)))}]
    return [list [expr {$low - $before * $step}] [expr {$high + $after * $step}] \
        [expr {$before + $steps + $after + 1}]]
}

# The two-tone bench's tones {low high}: tone_spacing apart on a grid of
# the spacing, as near the centre as the grid allows, so that one period of
# their beat holds whole periods of each tone and product. Both must lie
# in the band.
proc ::cirfet::design::tones {band} {
    variable tone_spacing
    lassign $band low high
    set first [expr {$tone_spacing * round(([centre $band] - $tone_spacing / 2.0) / $tone_spacing)}]
    set second [expr {$first + $tone_spacing}]
    if {$first < $low || $second > $high} {
        error "design: no two tones $tone_spacing Hz apart on their grid lie in the band $low to $high Hz"
    }
    return [list $first $second]
}

# The power of each tone in dBm of the two-tone bench deck, its one line
# '.param tone_dbm = N': the sizer reads the intercept at the bench's own
# tones, where a large swing adds products above the third order
proc ::cirfet::design::tone_power {deck} {
    if {![file isfile $deck]} {
        error "design: no two-tone bench $deck"
    }
    set channel [open $deck]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\.param\s+tone_dbm\s*=\s*(\S+)\s*$} $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "design: $deck sets tone_dbm [llength $found] times, not once"
    }
    set value [lindex $found 0]
    if {![finite $value]} {
        error "design: $deck sets tone_dbm to '$value', not a number of dBm"
    }
    return [expr {double($value)}]
}

# The build folder of a design input, which make names after its file, so
# the name inside must be the file's
proc ::cirfet::design::folder {root file design} {
    set stem [file rootname [file tail $file]]
    if {[dict get $design name] ne $stem} {
        error "design: $file is named [dict get $design name], not $stem, so make and cirfet\
            would build it in different folders"
    }
    return [file join $root build $stem]
}

# The files of a design's build: what the sizer writes, the extracted
# pair and core, and the specification that the design names
proc ::cirfet::design::paths {root file} {
    set design [load $file $root]
    set folder [folder $root $file $design]
    return [dict create folder $folder \
        sizing [file join $folder sizing.tcl] \
        netlist [file join $folder lna.sp] \
        bench [file join $folder bench.sp] \
        prediction [file join $folder prediction.tsv] \
        stability [file join $folder stability.tsv] \
        core [file join $folder extracted lna_core.spice] \
        gds [file join $folder gds] \
        limits [file join $root [dict get $design specification]] \
        design $file]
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
