# The sizer's own figures against the benches on the extracted core: every
# figure that the sizer holds against a limit, from prediction.tsv, against
# what signoff's benches printed at every corner. The sizer may be
# optimistic by at most model_share of the margin that it keeps on the
# figure, and NF and M1's margin are held closer still, either way. A miss
# fails unless it is listed with its reason, as in the invariant check.

package provide cirfet::accuracy 0.1
package require cirfet::after_signoff
package require cirfet::design
package require cirfet::limits
package require cirfet::ngspice
package require cirfet::sizer

namespace eval ::cirfet::accuracy {
    # Each figure as {bench log figure column scale sense margin}: the
    # prediction's column times scale is in the bench's unit; sense max
    # for a figure held under a limit, min over one, both inside two; the
    # margin is the sizer's, a row's name or an invariant's variable.
    variable figures {
        s11 {sparam post.log s11_max_db S11_max 1 max s11_band}
        s21 {sparam post.log s21_db S21 1 min s21_center}
        s12 {sparam post.log s12_max_db S12_max 1 max s12_band}
        nf {noise run.log nf_max_db NF_max 1 max nf_band}
        iip3 {twotone run.log iip3_dbm IIP3 1 min iip3}
        idd {dc run.log idd_ma IDD 1000 max supply_current}
        mu {sparam post.log mu_min mu_min 1 min stability}
        re_zin {sparam post.log zin_re_ohm ReZin_model 1 both zin_margin}
        f_res {sparam post.log f_res_ghz f_res 1e-9 both resonance_margin}
        m1_margin {headroom run.log m1_margin_mv M1_margin 1000 min headroom_margin}
        m2_margin {headroom run.log m2_margin_mv M2_margin 1000 min headroom_margin}
    }

    # NF and M1's margin within these either way as well
    variable either {nf 0.15 m1_margin 10.0}

    variable units {s11 {} s21 dB s12 dB nf dB iip3 dB idd mA mu {} re_zin ohm f_res GHz
        m1_margin mV m2_margin mV}
}

# The bound on the sizer's optimism for each figure, in the bench's unit,
# from the sizer's margins and the design: S11's is taken on the magnitude
# of the reflection at the row's limit, where its margin of 0.5 dB is
# 0.0177, because its error in dB grows without bound as the match deepens
# while the design moves away from the limit; the resonance's is a share
# of the band's centre
proc ::cirfet::accuracy::bounds {design rows} {
    variable figures
    set share $::cirfet::sizer::model_share
    set result [dict create]
    foreach {name entry} $figures {
        set margin_name [lindex $entry 6]
        if {[dict exists $::cirfet::sizer::margins $margin_name]} {
            set margin [dict get $::cirfet::sizer::margins $margin_name]
        } else {
            set margin [set ::cirfet::sizer::$margin_name]
        }
        switch $name {
            s11 {
                set limit [dict get $rows s11_band max]
                set bound [expr {$share * (pow(10, $limit / 20.0) - pow(10, ($limit - $margin) / 20.0))}]
            }
            f_res {
                set bound [expr {$share * $margin * 1e-9 * [::cirfet::design::centre [dict get $design band]]}]
            }
            m1_margin - m2_margin {
                set bound [expr {$share * 1000 * $margin}]
            }
            default {
                set bound [expr {$share * $margin}]
            }
        }
        dict set result $name $bound
    }
    return $result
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

# How far the sizer's value is on the optimistic side of the bench's, in
# the bench's unit, or below zero where it is on the pessimistic side;
# S11 on the reflection's magnitude
proc ::cirfet::accuracy::optimism {name sense sizer measured} {
    if {$name eq "s11"} {
        return [expr {pow(10, $measured / 20.0) - pow(10, $sizer / 20.0)}]
    }
    switch $sense {
        max {
            return [expr {$measured - $sizer}]
        }
        min {
            return [expr {$sizer - $measured}]
        }
        both {
            return [expr {abs($sizer - $measured)}]
        }
    }
    error "accuracy: no sense '$sense' for $name"
}

# One row per corner, {corner values misses}: values holds each figure's
# sizer and bench value, and each miss is {name difference bound corner},
# the difference the sizer's optimism, or for an either-way bound the
# sizer's value less the bench's, in the bench's unit
proc ::cirfet::accuracy::compare {corners predicted benches bounds} {
    variable figures
    variable either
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
            lassign $entry bench log figure column scale sense
            set sizer [expr {$scale * [dict get $predicted $corner $column]}]
            set measured [dict get $benches $corner $figure]
            set optimism [optimism $name $sense $sizer $measured]
            set bound [dict get $bounds $name]
            if {$optimism > $bound} {
                lappend misses [list $name $optimism $bound $corner]
            }
            if {[dict exists $either $name]} {
                set difference [expr {$sizer - $measured}]
                if {abs($difference) > [dict get $either $name]} {
                    lappend misses [list $name $difference [dict get $either $name] $corner]
                }
            }
            dict set values $name [list $sizer $measured $optimism $bound]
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
    set specification [file join $root [dict get $design specification]]
    set limits [::cirfet::limits::load $specification]
    set corners [lmap corner [dict get $limits corners] {dict get $corner name}]
    set rows [dict create]
    foreach row [::cirfet::limits::binding $specification] {
        dict set rows [dict get $row name] $row
    }
    if {![dict exists $rows s11_band max]} {
        error "accuracy: the specification $specification has no limit on s11_band"
    }
    return [dict create \
        verdict [dict get $report verdict] \
        rows [compare $corners [prediction [dict get $paths prediction]] \
            [gather [dict get $paths spec] $corners] [bounds $design $rows]] \
        listed [read_misses [dict get $paths misses]] \
        misses [dict get $paths misses]]
}

proc ::cirfet::accuracy::miss_text {corner miss} {
    variable units
    variable either
    lassign $miss name difference bound
    set unit [dict get $units $name]
    set what [expr {[dict exists $either $name] && $bound == [dict get $either $name]
        ? "the sizer's figure less the bench's" : "the sizer's optimism over the bench"}]
    return [string trimright [format "%s %s %s is %.4g %s, beyond the bound of %.4g %s" $corner $name $what \
        $difference $unit $bound $unit]]
}

# Lines to print and the number of failures
proc ::cirfet::accuracy::report {result} {
    variable figures
    set lines [list "signoff verdict [dict get $result verdict]" \
        "corner\tfigure\tsizer\tbench\toptimism\tbound"]
    lassign [::cirfet::after_signoff::judge [dict get $result rows] [dict get $result listed] \
        [dict get $result misses] ::cirfet::accuracy::miss_text] verdicts notes failed
    foreach row [dict get $result rows] {
        lassign $row corner values
        foreach name [dict keys $figures] {
            lappend lines [join [concat [list $corner $name] \
                [lmap value [dict get $values $name] {format %.4g $value}]] \t]
        }
        lappend lines "$corner\tresult\t[dict get $verdicts $corner]"
    }
    return [list [concat $lines $notes] $failed]
}
