# What the checks that run after `signoff run` share: signoff's report.json
# (the run finished with a verdict and its spec check ran with items), the
# listed misses file, and the verdict of each corner against it. Each
# message begins with the caller's name.

package provide cirfet::after_signoff 0.1
package require json
package require cirfet::ngspice

namespace eval ::cirfet::after_signoff {}

proc ::cirfet::after_signoff::read_text {prefix file what} {
    if {![file isfile $file]} {
        error "$prefix: $what $file: no such file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# whether the nested dict value holds the path of keys
proc ::cirfet::after_signoff::holds {value path} {
    foreach key $path {
        if {![string is list $value] || [llength $value] % 2 || ![dict exists $value $key]} {
            return 0
        }
        set value [dict get $value $key]
    }
    return 1
}

# tcllib's parser skips text that is no JSON token and stops after the first
# value, so the text is also held to the token grammar and to one value.
proc ::cirfet::after_signoff::read_report {prefix file} {
    set text [read_text $prefix $file report]
    if {![::json::validate $text] || [catch {::json::many-json2dict $text} values]} {
        error "$prefix: report $file is not JSON"
    }
    if {[llength $values] != 1} {
        error "$prefix: report $file holds [llength $values] JSON values, not one"
    }
    set report [lindex $values 0]
    if {[string index [string trim $text] 0] ne "\{"} {
        error "$prefix: report $file is not a JSON object"
    }
    if {![holds $report verdict] || [dict get $report verdict] in {"" null}} {
        error "$prefix: report $file has no verdict"
    }
    if {![holds $report {checks spec}]} {
        error "$prefix: report $file has no checks.spec, so the spec check did not run"
    }
    if {![holds $report {checks spec items}] || ![llength [dict get $report checks spec items]]} {
        error "$prefix: report $file has no items in checks.spec"
    }
    foreach item [dict get $report checks spec items] {
        if {![holds $item name] || ![holds $item status]} {
            error "$prefix: report $file has an item without name or status in checks.spec"
        }
    }
    return $report
}

# The listed misses: lines CORNER NAME reason, with NAME one of names (a
# word such as INVARIANT or FIGURE says which in the message), as a dict
# {corner name} -> reason
proc ::cirfet::after_signoff::read_misses {prefix file word names} {
    set listed [dict create]
    set number 0
    foreach line [split [read_text $prefix $file misses] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)\s+(\S+)\s+(\S.*)$} $line - corner name reason]} {
            error "$prefix: misses $file line $number: expected CORNER $word reason"
        }
        if {$name ni $names} {
            error "$prefix: misses $file line $number: no [string tolower $word] '$name', expected one of $names"
        }
        if {[dict exists $listed [list $corner $name]]} {
            error "$prefix: misses $file line $number: $corner $name listed twice"
        }
        dict set listed [list $corner $name] $reason
    }
    return $listed
}

# Each corner's misses against the listed ones. rows are {corner figures
# misses}, each miss a list whose first word names it, and describe is a
# command that takes a corner and a miss and returns its words. A miss that
# is not listed fails, and so does a listed miss that no longer misses or
# names no corner. Returns {verdicts notes failed}, verdicts a dict of
# corner -> pass, listed miss or FAIL.
proc ::cirfet::after_signoff::judge {rows listed misses_file describe} {
    set verdicts [dict create]
    set notes {}
    set failed 0
    set seen {}
    foreach row $rows {
        lassign $row corner figures misses
        set verdict pass
        foreach miss $misses {
            set key [list $corner [lindex $miss 0]]
            lappend seen $key
            if {[dict exists $listed $key]} {
                lappend notes "listed miss: [{*}$describe $corner $miss] ([dict get $listed $key])"
                if {$verdict eq "pass"} {
                    set verdict "listed miss"
                }
            } else {
                lappend notes "FAIL: [{*}$describe $corner $miss]"
                set verdict FAIL
                incr failed
            }
        }
        foreach key [dict keys $listed] {
            if {[lindex $key 0] eq $corner && $key ni $seen} {
                set verdict FAIL
            }
        }
        dict set verdicts $corner $verdict
    }
    set corners [lmap row $rows {lindex $row 0}]
    dict for {key reason} $listed {
        if {$key in $seen} {
            continue
        }
        incr failed
        if {[lindex $key 0] in $corners} {
            lappend notes "listed miss that no longer misses (take it off $misses_file): [join $key]"
        } else {
            lappend notes "listed miss at [lindex $key 0], which is no corner of the specification: [join $key]"
        }
    }
    return [list $verdicts $notes $failed]
}

# The wanted figures of a run log, each a plain finite number; a line that
# ngspice marks as an error fails the log. A figure printed twice takes its
# last value where twice is last, and fails where it is once.
proc ::cirfet::after_signoff::figures {prefix file wanted where twice} {
    set text [read_text $prefix $file "${where}log"]
    set result [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[::cirfet::ngspice::error_line $line]} {
            error "$prefix: ${where}$file line $number: [string trim $line]"
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(.*?)\s*$} $line - name value]} {
            continue
        }
        set name [string tolower $name]
        if {$name ni $wanted} {
            continue
        }
        if {![::cirfet::ngspice::finite $value]} {
            error "$prefix: ${where}$file line $number: $name '$value' is not a finite number"
        }
        if {$twice eq "once" && [dict exists $result $name]} {
            error "$prefix: ${where}$file line $number: $name printed twice"
        }
        dict set result $name [expr {double($value)}]
    }
    foreach name $wanted {
        if {![dict exists $result $name]} {
            error "$prefix: ${where}$file: figure $name not printed"
        }
    }
    return $result
}
