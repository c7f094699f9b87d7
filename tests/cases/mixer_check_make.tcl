# tclsh tests/cases/mixer_check_make.tcl writes the mixer_check/ cases beside
# this script: trees in the form that signoff leaves, with report.json and
# the dc logs at ss_0c and ff_85c, the limits files and the misses files.

set folder [file join [file dirname [file normalize [info script]]] mixer_check]
set stamp "# made by tclsh tests/cases/mixer_check_make.tcl"
source [file join [file dirname [file normalize [info script]]] signoff_tree.tcl]

set devices {m1 quad bleed}
set states {cm plus minus}

set good {
    ss_0c {bleed_ratio 0.742 bleed_ratio_lo 0.731
        m1_margin_cm_mv 120 m1_margin_plus_mv 135 m1_margin_minus_mv 134
        quad_margin_cm_mv 260 quad_margin_plus_mv 95 quad_margin_minus_mv 96
        bleed_margin_cm_mv 310 bleed_margin_plus_mv 290 bleed_margin_minus_mv 291}
    ff_85c {bleed_ratio 0.755 bleed_ratio_lo 0.748
        m1_margin_cm_mv 180 m1_margin_plus_mv 196 m1_margin_minus_mv 195
        quad_margin_cm_mv 230 quad_margin_plus_mv 70 quad_margin_minus_mv 72
        bleed_margin_cm_mv 280 bleed_margin_plus_mv 262 bleed_margin_minus_mv 263}
}

# limits

proc limits {corners row} {
    set lines [list $::stamp {kind = "analog"} {kit = "ihp-sg13g2"}]
    foreach {name process temp} $corners {
        lappend lines "" {[[corner]]} "name = \"$name\"" "process = \"$process\"" "vdd = 1.2" "temp = $temp"
    }
    lappend lines "" {[[spec]]} {name = "conversion_gain"} {figure = "conversion.gain_db"} "min = 10" \
        "stretch = true"
    if {$row ne ""} {
        lappend lines "" {[[spec]]} {name = "bleed_ratio"} {figure = "dc.bleed_ratio"} {*}$row
    }
    return [join $lines \n]\n
}

# report.json

proc report {{verdict {"verdict": "OPEN",}} {spec {}}} {
    return [report_json mixer {{"name": "bleed_ratio", "status": "pass", "text": "0.742 (0.7 to 0.8) at ss_0c"}} $verdict $spec]
}

# logs

# The dc log in the order that the bench prints: the parked ratio, the
# margins of each device at its three states and the least, then the ratio
# under the LO
proc run_log {corner figures before} {
    set process [string range $corner 0 1]
    set temp [string range $corner 3 end-1]
    set lines [list $::stamp "" "Note: No compatibility mode selected!" "" "" \
        "Circuit: * run at $process, 1.2 v, $temp c" "" \
        "Doing analysis at TEMP = $temp.000000 and TNOM = 27.000000" "" \
        "Using SPARSE 1.3 as Direct Linear Solver" "" "No. of Data Rows : 3"]
    lappend lines {*}$before
    set names bleed_ratio
    foreach device $::devices {
        foreach state $::states {
            lappend names ${device}_margin_${state}_mv
        }
        lappend names ${device}_margin_mv
    }
    lappend names bleed_ratio_lo
    foreach name $names {
        if {$name eq "bleed_ratio_lo"} {
            lappend lines "Doing analysis at TEMP = $temp.000000 and TNOM = 27.000000" "" \
                "No. of Data Rows : 50001"
        }
        if {[dict exists $figures $name]} {
            lappend lines "$name = [number [dict get $figures $name]]"
        }
    }
    lappend lines "Note: Simulation executed from .control section"
    return [join $lines \n]\n
}

# One tree: the good figures with changes {corner name value ...}, a value
# of - leaving the figure out, and lines printed before the figures, as
# {corner line ...}. Each device's least margin is the least of its states
# unless the changes give it.
proc tree {name changes {before {}}} {
    set figures $::good
    foreach {corner figure value} $changes {
        if {$value ne "-"} {
            dict set figures $corner $figure $value
        }
    }
    dict for {corner values} $figures {
        foreach device $::devices {
            set least ${device}_margin_mv
            if {[dict exists $values $least]} {
                continue
            }
            set margins {}
            foreach state $::states {
                set value [dict get $values ${device}_margin_${state}_mv]
                if {[string is double -strict $value]} {
                    lappend margins $value
                }
            }
            dict set figures $corner $least [tcl::mathfunc::min {*}$margins]
        }
    }
    foreach {corner figure value} $changes {
        if {$value eq "-"} {
            dict unset figures $corner $figure
        }
    }
    set base [file join $::folder $name]
    write [file join $base report.json] [report]
    dict for {corner values} $figures {
        set lines {}
        foreach {where line} $before {
            if {$where eq $corner} {
                lappend lines $line
            }
        }
        write [file join $base spec dc $corner run.log] [run_log $corner $values $lines]
    }
    return $base
}

file delete -force $folder
write [file join $folder README] "$stamp\n# Each folder is one case of cirfet/mixer/mixer_check.test, misses/ holds the misses files and limits/ the specifications; JSON allows no comment, so no report.json names its generator.\n"

# specifications of two corners
set corners {ss_0c ss 0 ff_85c ff 85}
write [file join $folder limits good.toml] [limits $corners {"min = 0.7" "max = 0.8"}]
write [file join $folder limits no_row.toml] [limits $corners {}]
write [file join $folder limits no_max.toml] [limits $corners {"min = 0.7"}]
write [file join $folder limits three_corners.toml] [limits [concat $corners {tt_27c tt 27}] {"min = 0.7" "max = 0.8"}]

tree good {}

# each ratio just past and on its bounds
foreach {name changes} {
    ratio_069    {ss_0c bleed_ratio 0.69}
    ratio_070    {ss_0c bleed_ratio 0.70}
    ratio_080    {ss_0c bleed_ratio 0.80}
    ratio_081    {ss_0c bleed_ratio 0.81}
    ratio_lo_069 {ff_85c bleed_ratio_lo 0.69}
    ratio_lo_070 {ff_85c bleed_ratio_lo 0.70}
    ratio_lo_080 {ff_85c bleed_ratio_lo 0.80}
    ratio_lo_081 {ff_85c bleed_ratio_lo 0.81}
} {
    tree $name $changes
}

# each margin at each state just past and just inside, the quad at ff_85c
# and the others at ss_0c
foreach device $devices {
    set corner [expr {$device eq "quad" ? "ff_85c" : "ss_0c"}]
    foreach state $states {
        foreach value {49 51} {
            tree ${device}_${state}_$value [list $corner ${device}_margin_${state}_mv $value]
        }
    }
}

# unequal misses at both corners, in both orders
tree unequal_ss_worse {ss_0c bleed_ratio 0.66 ss_0c quad_margin_plus_mv 30
    ff_85c bleed_ratio 0.68 ff_85c quad_margin_plus_mv 40}
tree unequal_ff_worse {ss_0c bleed_ratio 0.68 ss_0c quad_margin_plus_mv 40
    ff_85c bleed_ratio 0.66 ff_85c quad_margin_plus_mv 30}

# missing and garbled figures
tree no_figure {ss_0c quad_margin_minus_mv -}
tree no_ratio_lo {ff_85c bleed_ratio_lo -}
tree nan_figure {ff_85c bleed_ratio_lo nan}
tree unit_after {ss_0c m1_margin_plus_mv {135 mV}}
tree cut_short {ff_85c bleed_margin_cm_mv 2.8e+}
tree least_wrong {ss_0c m1_margin_mv 125}
tree printed_twice {} {ss_0c {bleed_ratio = 0.75}}
tree error_line {} {ff_85c {Error: no such vector xcore.xmp4}}

# a corner that did not run
set base [tree corner_missing {}]
file delete -force [file join $base spec dc ff_85c]

# report.json broken or without what the check needs
set good_report [report]
set base [tree report_garbled {}]
write [file join $base report.json] \
    "[string trimright [string range $good_report 0 [string first {"items"} $good_report]-1]]\n"
set base [tree report_missing {}]
file delete [file join $base report.json]
write [file join $folder report_no_verdict report.json] [report {}]
write [file join $folder report_no_spec report.json] [report {"verdict": "OPEN",} {"lef": {"status": "pass"}}]
write [file join $folder report_no_items report.json] [report {"verdict": "OPEN",} \
    {"spec": {"status": "pass", "seconds": 1.0, "items": [], "figures": {}, "notes": []}}]

# misses files
foreach {name lines} {
    none {}
    listed {{ss_0c bleed_ratio the bleed ratio is 0.69, under its 0.7}}
    mended {{ff_85c quad_margin_plus_mv the quad drops into triode at the LO peak}}
    stranger {{tt_27c bleed_ratio the bleed ratio is 0.69}}
    garbled {{ss_0c bleed_ratio}}
    unknown {{ss_0c m2_margin_mv M2 is no device of the mixer}}
    twice {{ss_0c bleed_ratio the bleed ratio is 0.69} {ss_0c bleed_ratio under its 0.7}}
} {
    write [file join $folder misses $name] [join [concat [list $stamp] $lines] \n]\n
}
