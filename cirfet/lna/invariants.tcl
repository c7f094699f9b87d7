# Invariant check on the extracted core: reads the figures that signoff's
# sparam and headroom benches print at each corner of the specification and
# holds them to the sizer's own invariant procedure. A miss fails unless it
# is listed with its reason, and a listed miss that no longer misses fails.

package provide cirfet::invariants 0.1
package require json
package require cirfet::after_signoff
package require cirfet::design
package require cirfet::limits
package require cirfet::ngspice
package require cirfet::sizer

namespace eval ::cirfet::invariants {
    # log of each bench, and the figures read from it
    variable logs {
        sparam {post.log {f_res_ghz zin_re_ohm}}
        headroom {run.log {m1_margin_mv m2_margin_mv}}
        psrr {run.log {psrr_db psrr_cm_db}}
    }

    variable names {re_zin resonance m1_margin m2_margin}
}

proc ::cirfet::invariants::defaults {root} {
    set signoff [file join $root build signoff lna]
    return [dict create \
        report [file join $signoff report.json] \
        spec [file join $signoff spec] \
        misses [file join $root tests invariant_misses] \
        design [file join $root designs wlan5g_lna.tcl]]
}

# report.json

proc ::cirfet::invariants::read_report {file} {
    return [::cirfet::after_signoff::read_report "invariants" $file]
}

# logs

# The last value printed under each wanted name; every value printed under
# a wanted name must be a plain finite number.
proc ::cirfet::invariants::figures {file wanted {where ""}} {
    return [::cirfet::after_signoff::figures invariants $file $wanted $where last]
}

# Every corner's figures, as corner -> name -> value
proc ::cirfet::invariants::gather {folder corners} {
    variable logs
    if {![file isdirectory $folder]} {
        error "invariants: spec folder $folder: no such folder"
    }
    set result [dict create]
    foreach corner $corners {
        set values [dict create]
        dict for {bench entry} $logs {
            lassign $entry log wanted
            set run [file join $folder $bench $corner]
            if {![file isdirectory $run]} {
                error "invariants: corner $corner: no folder $run"
            }
            set values [dict merge $values \
                [figures [file join $run $log] $wanted "corner $corner: "]]
        }
        dict set result $corner $values
    }
    return $result
}

# comparison

# One row per corner, {corner figures misses}, where each miss is as the
# sizer gives it, {invariant value limit corner}, in SI units
proc ::cirfet::invariants::compare {design corners figures} {
    set inputs [dict create design $design corners {}]
    set sizing [dict create corners {}]
    dict for {corner process} $corners {
        if {![dict exists $figures $corner]} {
            error "invariants: no figures for corner $corner"
        }
        set values [dict get $figures $corner]
        dict set inputs corners $corner [dict create process $process]
        # the port's Re(Zin) stands for each reading that the sizer holds
        dict set sizing corners $corner [dict create \
            re_zin [dict get $values zin_re_ohm] re_zin_model [dict get $values zin_re_ohm] \
            f_res [expr {[dict get $values f_res_ghz] * 1e9}] \
            m1_margin [expr {[dict get $values m1_margin_mv] / 1000.0}] \
            m2_margin [expr {[dict get $values m2_margin_mv] / 1000.0}]]
    }
    # on the core both readings are the port's one Re(Zin), named re_zin
    set misses {}
    # signoff runs the headroom bench at the design's VDD alone, and the
    # benches are held to the limits without the sizer's margins
    foreach miss [::cirfet::sizer::invariant_misses $inputs $sizing {{}} 0] {
        if {[lindex $miss 0] eq "re_zin_model"} {
            lset miss 0 re_zin
        }
        if {$miss ni $misses} {
            lappend misses $miss
        }
    }
    set rows {}
    dict for {corner process} $corners {
        set own {}
        foreach miss $misses {
            if {[lindex $miss 3] eq $corner} {
                lappend own $miss
            }
        }
        lappend rows [list $corner [dict get $figures $corner] $own]
    }
    return $rows
}

# listed misses

# The misses file as {corner invariant} -> reason
proc ::cirfet::invariants::read_misses {file} {
    variable names
    return [::cirfet::after_signoff::read_misses invariants $file INVARIANT $names]
}

# every corner

proc ::cirfet::invariants::check {root {paths {}}} {
    set paths [dict merge [defaults $root] $paths]
    set report [read_report [dict get $paths report]]
    set design [::cirfet::design::load [dict get $paths design] $root]
    set limits [::cirfet::limits::load [file join $root [dict get $design specification]]]
    set corners [dict create]
    foreach corner [dict get $limits corners] {
        dict set corners [dict get $corner name] [dict get $corner process]
    }
    set figures [gather [dict get $paths spec] [dict keys $corners]]
    return [dict create \
        verdict [dict get $report verdict] \
        items [llength [dict get $report checks spec items]] \
        rows [compare $design $corners $figures] \
        listed [read_misses [dict get $paths misses]] \
        misses [dict get $paths misses]]
}

# report

proc ::cirfet::invariants::miss_text {corner miss} {
    lassign $miss name value limit
    switch -- $name {
        re_zin {
            set text [format "Re(Zin) %.6g ohm, outside %s" $value $limit]
        }
        resonance {
            set text [format "f_res %.6g GHz, outside %s Hz" [expr {$value / 1e9}] $limit]
        }
        default {
            set text [format "%s margin %.6g mV, below %.6g mV" [string toupper [string range $name 0 1]] \
                [expr {1000 * $value}] [expr {1000 * $limit}]]
        }
    }
    return "$corner $name $text"
}

# Lines to print and the number of failures
proc ::cirfet::invariants::report {result} {
    set lines [list "signoff verdict [dict get $result verdict], spec check items\
        [dict get $result items]"]
    lappend lines "corner\tf_res GHz\tRe(Zin) ohm\tM1 margin mV\tM2 margin mV\tresult"
    lassign [::cirfet::after_signoff::judge [dict get $result rows] [dict get $result listed] \
        [dict get $result misses] ::cirfet::invariants::miss_text] verdicts notes failed
    foreach row [dict get $result rows] {
        lassign $row corner figures
        lappend lines [format "%s\t%.6g\t%.6g\t%.6g\t%.6g\t%s" $corner \
            [dict get $figures f_res_ghz] [dict get $figures zin_re_ohm] \
            [dict get $figures m1_margin_mv] [dict get $figures m2_margin_mv] [dict get $verdicts $corner]]
    }
    return [list [concat $lines $notes] $failed]
}
