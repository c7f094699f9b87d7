# The mixer's check after `signoff run signoff/mixer.toml`: reads the dc
# bench's figures at every corner of the specification from the run logs,
# and holds the bleed ratio, parked and under the LO, to the specification's
# bleed_ratio row and each margin at each LO state to 50 mV. A miss fails
# unless it is listed with its reason, and a listed miss that no longer
# misses fails.

package provide cirfet::mixer_check 0.1
package require json
package require cirfet::after_signoff
package require cirfet::limits
package require cirfet::ngspice

namespace eval ::cirfet::mixer_check {
    variable ratios {bleed_ratio bleed_ratio_lo}
    variable devices {m1 quad bleed}
    variable states {cm plus minus}

    # VDS over VDSsat, in mV, that each device keeps at each state
    variable margin 50.0
}

proc ::cirfet::mixer_check::defaults {root} {
    set signoff [file join $root build signoff mixer]
    return [dict create \
        report [file join $signoff report.json] \
        spec [file join $signoff spec] \
        misses [file join $root tests mixer_misses] \
        limits [file join $root signoff mixer.limits.toml]]
}

# The figures held at each corner, ratios first
proc ::cirfet::mixer_check::held {} {
    variable ratios
    variable devices
    variable states
    set names $ratios
    foreach device $devices {
        foreach state $states {
            lappend names ${device}_margin_${state}_mv
        }
    }
    return $names
}

# report.json

proc ::cirfet::mixer_check::read_report {file} {
    return [::cirfet::after_signoff::read_report "mixer check" $file]
}

# specification

# The bounds of the bleed ratio, {min max}, from the specification's row
proc ::cirfet::mixer_check::bounds {file} {
    set found {}
    foreach row [dict get [::cirfet::limits::load $file] specs] {
        if {[dict get $row figure] eq "dc.bleed_ratio"} {
            lappend found $row
        }
    }
    if {[llength $found] != 1} {
        error "mixer check: $file has [llength $found] rows of dc.bleed_ratio, not one"
    }
    set row [lindex $found 0]
    foreach key {min max} {
        if {![dict exists $row $key]} {
            error "mixer check: the dc.bleed_ratio row of $file has no $key"
        }
    }
    return [list [dict get $row min] [dict get $row max]]
}

proc ::cirfet::mixer_check::corners {file} {
    return [lmap corner [dict get [::cirfet::limits::load $file] corners] {dict get $corner name}]
}

# logs

# Every wanted figure of a log. Each must be printed once, as a plain finite
# number, and a line that ngspice marks as an error fails the log.
proc ::cirfet::mixer_check::figures {file wanted {where ""}} {
    return [::cirfet::after_signoff::figures "mixer check" $file $wanted $where once]
}

# The dc log of each corner, as corner -> name -> value. The bench also
# prints each device's least margin, which must be the least of its states.
proc ::cirfet::mixer_check::gather {folder corners} {
    variable devices
    variable states
    if {![file isdirectory $folder]} {
        error "mixer check: spec folder $folder: no such folder"
    }
    set wanted [concat [held] [lmap device $devices {string cat $device _margin_mv}]]
    set result [dict create]
    foreach corner $corners {
        set run [file join $folder dc $corner]
        if {![file isdirectory $run]} {
            error "mixer check: corner $corner: no folder $run"
        }
        set log [file join $run run.log]
        set values [figures $log $wanted "corner $corner: "]
        foreach device $devices {
            set least [tcl::mathfunc::min {*}[lmap state $states {
                dict get $values ${device}_margin_${state}_mv
            }]]
            if {[dict get $values ${device}_margin_mv] != $least} {
                error "mixer check: corner $corner: $log: ${device}_margin_mv\
                    [dict get $values ${device}_margin_mv] is not the least of its states, $least"
            }
        }
        dict set result $corner $values
    }
    return $result
}

# comparison

# One row per corner, {corner figures misses}, each miss {figure value limit}
# with limit {min max} for a ratio and the least margin for a margin
proc ::cirfet::mixer_check::compare {corners figures bounds} {
    variable ratios
    variable margin
    lassign $bounds low high
    set rows {}
    foreach corner $corners {
        if {![dict exists $figures $corner]} {
            error "mixer check: no figures for corner $corner"
        }
        set values [dict get $figures $corner]
        set misses {}
        foreach name [held] {
            set value [dict get $values $name]
            if {$name in $ratios} {
                if {$value < $low || $value > $high} {
                    lappend misses [list $name $value $bounds]
                }
            } elseif {$value < $margin} {
                lappend misses [list $name $value $margin]
            }
        }
        lappend rows [list $corner $values $misses]
    }
    return $rows
}

# listed misses

# The misses file as {corner figure} -> reason
proc ::cirfet::mixer_check::read_misses {file} {
    return [::cirfet::after_signoff::read_misses "mixer check" $file FIGURE [held]]
}

# every corner

proc ::cirfet::mixer_check::check {root {paths {}}} {
    set paths [dict merge [defaults $root] $paths]
    set report [read_report [dict get $paths report]]
    set bounds [bounds [dict get $paths limits]]
    set corners [corners [dict get $paths limits]]
    set figures [gather [dict get $paths spec] $corners]
    return [dict create \
        verdict [dict get $report verdict] \
        items [llength [dict get $report checks spec items]] \
        rows [compare $corners $figures $bounds] \
        listed [read_misses [dict get $paths misses]] \
        misses [dict get $paths misses]]
}

# report

proc ::cirfet::mixer_check::miss_text {corner miss} {
    lassign $miss name value limit
    if {[llength $limit] == 2} {
        return [format "%s %s %.6g, outside %.6g to %.6g" $corner $name $value {*}$limit]
    }
    return [format "%s %s %.6g mV, below %.6g mV" $corner $name $value $limit]
}

# Lines to print and the number of failures
proc ::cirfet::mixer_check::report {result} {
    set lines [list "signoff verdict [dict get $result verdict], spec check items\
        [dict get $result items]"]
    lappend lines "corner\tbleed ratio\tunder LO\tM1 margin mV\tquad margin mV\tbleed margin mV\tresult"
    lassign [::cirfet::after_signoff::judge [dict get $result rows] [dict get $result listed] \
        [dict get $result misses] ::cirfet::mixer_check::miss_text] verdicts notes failed
    foreach row [dict get $result rows] {
        lassign $row corner figures
        lappend lines [format "%s\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%s" $corner \
            [dict get $figures bleed_ratio] [dict get $figures bleed_ratio_lo] \
            [dict get $figures m1_margin_mv] [dict get $figures quad_margin_mv] \
            [dict get $figures bleed_margin_mv] [dict get $verdicts $corner]]
    }
    return [list [concat $lines $notes] $failed]
}
