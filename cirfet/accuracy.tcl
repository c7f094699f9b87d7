# The sizer's own figures against the benches on the extracted core: NF,
# IIP3 and M1's margin from prediction.tsv, each held within its bound of
# what signoff's noise, twotone and headroom benches printed at every corner.
# A miss fails unless it is listed with its reason, as in the invariant check.

package provide cirfet::accuracy 0.1
package require cirfet::after_signoff
package require cirfet::design
package require cirfet::limits
package require cirfet::ngspice

namespace eval ::cirfet::accuracy {
    # bench, log and figure of each comparison, and the prediction's column
    variable figures {
        nf {noise run.log nf_max_db NF_max}
        iip3 {twotone run.log iip3_dbm IIP3}
        m1_margin {headroom run.log m1_margin_mv M1_margin}
    }

    # NF and M1's margin within these either way; IIP3 no more than its
    # bound above the bench, and any amount below it, where the sizer is
    # pessimistic
    variable bounds {nf 0.15 iip3 2.0 m1_margin 10.0}
}

# prediction.tsv as corner -> column -> value, every column of figures
# present and every value a finite number
proc ::cirfet::accuracy::prediction {file} {
    variable figures
    set text [::cirfet::after_signoff::read_text accuracy $file prediction]
    set header {}
    set result [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line \t]
        if {$header eq ""} {
            if {[lindex $fields 0] ne "corner"} {
                error "accuracy: $file line $number: expected the header line beginning 'corner'"
            }
            set header $fields
            foreach {name entry} $figures {
                if {[lindex $entry 3] ni $header} {
                    error "accuracy: $file has no column [lindex $entry 3]"
                }
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "accuracy: $file line $number: [llength $fields] fields, not [llength $header]"
        }
        set corner [lindex $fields 0]
        foreach {name entry} $figures {
            set column [lindex $entry 3]
            set value [lindex $fields [lsearch -exact $header $column]]
            if {![::cirfet::ngspice::finite $value]} {
                error "accuracy: $file line $number: $column '$value' is not a finite number"
            }
            dict set result $corner $column [expr {double($value)}]
        }
    }
    if {$header eq ""} {
        error "accuracy: $file has no header line"
    }
    return $result
}

# The benches' figures at each corner as corner -> figure -> value
proc ::cirfet::accuracy::gather {folder corners} {
    variable figures
    if {![file isdirectory $folder]} {
        error "accuracy: spec folder $folder: no such folder"
    }
    set result [dict create]
    foreach corner $corners {
        foreach {name entry} $figures {
            lassign $entry bench log figure
            set file [file join $folder $bench $corner $log]
            dict set result $corner $figure [dict get [::cirfet::after_signoff::figures accuracy \
                $file [list $figure] "corner $corner: " last] $figure]
        }
    }
    return $result
}

# One row per corner, {corner values misses}: values holds each figure's
# sizer and bench value, and each miss is {name difference bound corner},
# the difference the sizer's less the bench's in the figure's own unit
proc ::cirfet::accuracy::compare {corners predicted benches} {
    variable figures
    variable bounds
    set rows {}
    foreach corner $corners {
        foreach {source what} [list $predicted prediction $benches benches] {
            if {![dict exists $source $corner]} {
                error "accuracy: the $what hold no corner $corner"
            }
        }
        set values [dict create]
        set misses {}
        foreach {name entry} $figures {
            lassign $entry bench log figure column
            set sizer [dict get $predicted $corner $column]
            # the prediction holds the margin in V, the bench in mV
            if {$name eq "m1_margin"} {
                set sizer [expr {1000 * $sizer}]
            }
            set measured [dict get $benches $corner $figure]
            set difference [expr {$sizer - $measured}]
            set bound [dict get $bounds $name]
            set miss [expr {$name eq "iip3" ? $difference > $bound : abs($difference) > $bound}]
            if {$miss} {
                lappend misses [list $name $difference $bound $corner]
            }
            dict set values $name [list $sizer $measured]
        }
        lappend rows [list $corner $values $misses]
    }
    return $rows
}

# The misses file as {corner name} -> reason
proc ::cirfet::accuracy::read_misses {file} {
    variable figures
    return [::cirfet::after_signoff::read_misses accuracy $file FIGURE [dict keys $figures]]
}

# paths: report, spec, prediction, misses and design
proc ::cirfet::accuracy::check {root paths} {
    foreach key {report spec prediction misses design} {
        if {![dict exists $paths $key]} {
            error "accuracy: no path for $key"
        }
    }
    set report [::cirfet::after_signoff::read_report accuracy [dict get $paths report]]
    set design [::cirfet::design::load [dict get $paths design] $root]
    set limits [::cirfet::limits::load [file join $root [dict get $design specification]]]
    set corners [lmap corner [dict get $limits corners] {dict get $corner name}]
    return [dict create \
        verdict [dict get $report verdict] \
        rows [compare $corners [prediction [dict get $paths prediction]] \
            [gather [dict get $paths spec] $corners]] \
        listed [read_misses [dict get $paths misses]] \
        misses [dict get $paths misses]]
}

proc ::cirfet::accuracy::miss_text {corner miss} {
    lassign $miss name difference bound
    set unit [dict get {nf dB iip3 dB m1_margin mV} $name]
    set sense [expr {$name eq "iip3" ? "above the bound of" : "beyond the bound of"}]
    return [format "%s %s the sizer's figure less the bench's is %.3g %s, %s %g %s" $corner $name \
        $difference $unit $sense $bound $unit]
}

# Lines to print and the number of failures
proc ::cirfet::accuracy::report {result} {
    set lines [list "signoff verdict [dict get $result verdict]" \
        "corner\tNF sizer dB\tNF bench dB\tIIP3 sizer dBm\tIIP3 bench dBm\tM1 sizer mV\tM1 bench mV\tresult"]
    lassign [::cirfet::after_signoff::judge [dict get $result rows] [dict get $result listed] \
        [dict get $result misses] ::cirfet::accuracy::miss_text] verdicts notes failed
    foreach row [dict get $result rows] {
        lassign $row corner values
        set cells [list $corner]
        foreach name {nf iip3 m1_margin} {
            foreach value [dict get $values $name] {
                lappend cells [format %.4g $value]
            }
        }
        lappend cells [dict get $verdicts $corner]
        lappend lines [join $cells \t]
    }
    return [list [concat $lines $notes] $failed]
}
