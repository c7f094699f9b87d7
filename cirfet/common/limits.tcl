# Reader for the specification's limits files, in the subset of TOML that
# they use: top-level keys, [[corner]] and [[spec]] rows, and values that are
# strings, numbers, booleans or one-line inline tables. Anything outside that
# subset fails with the file and line, so no row is ever dropped unread.

namespace eval ::cirfet::limits {
    variable sections {corner spec}

    # type of every key that each part of the file may hold
    variable keys {
        top {kind string kit string}
        corner {name string process string vdd number temp number
            res string cap string params table}
        spec {name string figure string min number max number unit string
            about string stretch boolean samples number statistic string}
    }
    variable required {
        top {kind kit}
        corner {name process vdd temp}
        spec {name figure}
    }
    variable passives {ind_q bond_l bond_r bond_k}

    # Stated values closer than this, relative to their size, are equal
    variable tolerance 1e-9
}

proc ::cirfet::limits::same {a b} {
    variable tolerance
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}
}

# values

proc ::cirfet::limits::blank {text index} {
    while {[string is space -strict [string index $text $index]]} {
        incr index
    }
    return $index
}

# Returns {type value next} for the value that starts at index
proc ::cirfet::limits::scan_value {text index {nested 0}} {
    set first [string index $text $index]
    if {$first eq "\""} {
        return [scan_string $text $index]
    }
    if {$first eq "\{"} {
        if {$nested} {
            error "inline table inside an inline table"
        }
        return [scan_table $text $index]
    }
    regexp -start $index {\A[^\s,\}#]*} $text word
    if {$word eq ""} {
        error "no value"
    }
    set next [expr {$index + [string length $word]}]
    if {$word in {true false}} {
        return [list boolean $word $next]
    }
    if {[regexp {^[-+]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $word]} {
        if {abs(double($word)) > 1.7976931348623157e308} {
            error "'$word' is not a finite number"
        }
        return [list number $word $next]
    }
    error "cannot read value '$word'"
}

proc ::cirfet::limits::scan_string {text index} {
    set value ""
    set length [string length $text]
    for {set i [expr {$index + 1}]} {$i < $length} {incr i} {
        set char [string index $text $i]
        if {$char eq "\""} {
            return [list string $value [expr {$i + 1}]]
        }
        if {$char eq "\\"} {
            incr i
            set escape [string index $text $i]
            if {![dict exists {\" \" \\ \\ n \n t \t r \r b \b f \f} $escape]} {
                error "unsupported escape '\\$escape' in a string"
            }
            append value [dict get {\" \" \\ \\ n \n t \t r \r b \b f \f} $escape]
            continue
        }
        append value $char
    }
    error "unterminated string"
}

proc ::cirfet::limits::scan_table {text index} {
    set table [dict create]
    set index [blank $text [expr {$index + 1}]]
    if {[string index $text $index] eq "\}"} {
        return [list table $table [expr {$index + 1}]]
    }
    while 1 {
        if {![regexp -start $index {\A([A-Za-z0-9_-]+)\s*=\s*} $text match key]} {
            if {$index >= [string length $text]} {
                error "unterminated inline table"
            }
            error "cannot read a key = value pair in an inline table"
        }
        if {[dict exists $table $key]} {
            error "key $key given twice in an inline table"
        }
        incr index [string length $match]
        if {$index >= [string length $text]} {
            error "unterminated inline table"
        }
        lassign [scan_value $text $index 1] type value index
        dict set table $key [list $type $value]
        set index [blank $text $index]
        set char [string index $text $index]
        if {$char eq "\}"} {
            return [list table $table [expr {$index + 1}]]
        }
        if {$char eq ""} {
            error "unterminated inline table"
        }
        if {$char ne ","} {
            error "expected , or \} in an inline table, found '$char'"
        }
        set index [blank $text [expr {$index + 1}]]
    }
}

# The whole of text after the =, a comment allowed after the value
proc ::cirfet::limits::value {text} {
    lassign [scan_value $text 0] type value next
    set rest [string trim [string range $text $next end]]
    if {$rest ne "" && [string index $rest 0] ne "#"} {
        error "unexpected text '$rest' after the value"
    }
    return [list $type $value]
}

# sections

# Checks the types of one section's keys and strips them
proc ::cirfet::limits::close_section {file section start entries} {
    variable keys
    variable required
    set part $section
    set where [expr {$part eq "top" ? "$file:" : "$file line $start: \[\[$part\]\]"}]
    set result [dict create]
    dict for {key entry} $entries {
        lassign $entry type value number
        if {![dict exists $keys $part $key]} {
            error "limits: $file line $number: unknown key '$key' in\
                [expr {$part eq "top" ? "the top level" : "a \[\[$part\]\] row"}]"
        }
        set expected [dict get $keys $part $key]
        if {$type ne $expected} {
            error "limits: $file line $number: $key is a $type, expected a $expected"
        }
        if {$type eq "table"} {
            set plain [dict create]
            dict for {name inner} $value {
                if {[lindex $inner 0] ne "number"} {
                    error "limits: $file line $number: $key $name is a [lindex $inner 0],\
                        expected a number"
                }
                dict set plain $name [lindex $inner 1]
            }
            set value $plain
        }
        dict set result $key $value
    }
    foreach key [dict get $required $part] {
        if {![dict exists $result $key]} {
            error "limits: $where lacks $key"
        }
    }
    if {$part eq "spec" && ![dict exists $result min] && ![dict exists $result max]} {
        error "limits: $where [dict get $result name] has neither min nor max"
    }
    return $result
}

proc ::cirfet::limits::read_lines {file} {
    if {![file isfile $file]} {
        error "limits: $file: no such file"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    return [split $text \n]
}

proc ::cirfet::limits::load {file} {
    variable sections
    set rows [dict create corner {} spec {}]
    set section top
    set start 0
    set entries [dict create]
    set top {}
    set number 0
    foreach line [read_lines $file] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        # array table
        if {[string index $line 0] eq "\["} {
            if {![regexp {^\[\[\s*([A-Za-z0-9_-]+)\s*\]\]\s*(#.*)?$} $line - name]} {
                error "limits: $file line $number: cannot read table header '$line'"
            }
            if {$name ni $sections} {
                error "limits: $file line $number: unsupported table \[\[$name\]\]"
            }
            set closed [close_section $file $section $start $entries]
            if {$section eq "top"} {
                set top $closed
            } else {
                dict lappend rows $section $closed
            }
            set section $name
            set start $number
            set entries [dict create]
            continue
        }

        # key = value
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line - key text]} {
            error "limits: $file line $number: cannot read '$line'"
        }
        if {[dict exists $entries $key]} {
            error "limits: $file line $number: key $key given twice"
        }
        if {[catch {value $text} entry]} {
            error "limits: $file line $number: $key: $entry"
        }
        dict set entries $key [linsert $entry end $number]
    }
    set closed [close_section $file $section $start $entries]
    if {$section eq "top"} {
        set top $closed
    } else {
        dict lappend rows $section $closed
    }

    foreach part $sections {
        if {![llength [dict get $rows $part]]} {
            error "limits: $file: no \[\[$part\]\] rows"
        }
        set names {}
        foreach row [dict get $rows $part] {
            if {[dict get $row name] in $names} {
                error "limits: $file: two \[\[$part\]\] rows named [dict get $row name]"
            }
            lappend names [dict get $row name]
        }
    }
    return [dict create kind [dict get $top kind] kit [dict get $top kit] \
        corners [dict get $rows corner] specs [dict get $rows spec]]
}

# stated passives

proc ::cirfet::limits::same_params {a b} {
    if {[lsort [dict keys $a]] ne [lsort [dict keys $b]]} {
        return 0
    }
    dict for {key value} $a {
        if {![same $value [dict get $b $key]]} {
            return 0
        }
    }
    return 1
}

# First param in which two corners differ, as {key value value}, with
# "none" for a param that one of them does not state
proc ::cirfet::limits::difference {a b} {
    foreach key [lsort -unique [concat [dict keys $a] [dict keys $b]]] {
        set left [expr {[dict exists $a $key] ? [dict get $a $key] : "none"}]
        set right [expr {[dict exists $b $key] ? [dict get $b $key] : "none"}]
        if {"none" in [list $left $right] || ![same $left $right]} {
            return [list $key $left $right]
        }
    }
}

# Every corner must state the same passives. The odd corner out is the one
# outside a strict majority, whichever place it has in the file; with no
# majority both corners of the first difference are named.
proc ::cirfet::limits::params {file} {
    variable passives
    set corners [dict get [load $file] corners]
    foreach corner $corners {
        set name [dict get $corner name]
        if {![dict exists $corner params]} {
            error "limits: $file: corner $name states no params"
        }
        foreach key $passives {
            if {![dict exists $corner params $key]} {
                error "limits: $file: corner $name params lack $key"
            }
        }
    }

    set best 0
    set reference {}
    foreach corner $corners {
        set count 0
        foreach other $corners {
            incr count [same_params [dict get $corner params] [dict get $other params]]
        }
        if {$count > $best} {
            set best $count
            set reference $corner
        }
    }
    set stated [dict get $reference params]
    foreach corner $corners {
        if {[same_params [dict get $corner params] $stated]} {
            continue
        }
        lassign [difference $stated [dict get $corner params]] key expected value
        set name [dict get $corner name]
        if {2 * $best > [llength $corners]} {
            error "limits: $file: corner $name states $key $value, where the other\
                $best corners state $expected"
        }
        error "limits: $file: corners [dict get $reference name] and $name differ in\
            $key, $expected and $value"
    }

    set result [dict create]
    foreach key $passives {
        dict set result $key [dict get $stated $key]
    }
    return $result
}

proc ::cirfet::limits::binding {file} {
    set rows {}
    foreach row [dict get [load $file] specs] {
        if {![dict exists $row stretch] || ![dict get $row stretch]} {
            lappend rows $row
        }
    }
    return $rows
}

package provide cirfet::limits 0.1
