# tclsh tests/cases/invariants_make.tcl writes the invariants/ cases beside
# this script: trees in the form that signoff leaves, with report.json and
# the sparam, headroom and psrr logs at tt_0c and ss_0c, and the misses files.

set folder [file join [file dirname [file normalize [info script]]] invariants]
set stamp "# made by tclsh tests/cases/invariants_make.tcl"
source [file join [file dirname [file normalize [info script]]] signoff_tree.tcl]

set good {
    tt_0c {f_res_ghz 5.25 zin_re_ohm 50.0 m1_margin_mv 250 m2_margin_mv 450 psrr_db 27.0 psrr_cm_db -3.5}
    ss_0c {f_res_ghz 5.28 zin_re_ohm 48.0 m1_margin_mv 220 m2_margin_mv 500 psrr_db 26.0 psrr_cm_db -3.0}
}

# report.json

proc report {{verdict {"verdict": "OPEN",}} {spec {}}} {
    return [report_json lna {{"name": "s11_band", "status": "pass", "text": "-16.9 dB (at most -10) at ss_0c"}} $verdict $spec]
}

# logs

proc post_log {figures before} {
    set lines [list $::stamp "s11_max_db = -19.1865" "s21_db = 13.948" "s12_max_db = -35.2737" \
        "mu_min = 1.00136" "s11_pass = 1"]
    lappend lines {*}$before
    foreach name {f_res_ghz zin_re_ohm} {
        if {[dict exists $figures $name]} {
            lappend lines "$name = [dict get $figures $name]"
        }
    }
    lappend lines "f_peak_ghz = 4.73932"
    return [join $lines \n]\n
}

proc run_log {corner figures before} {
    set process [string range $corner 0 1]
    set lines [list $::stamp "" "Note: No compatibility mode selected!" "" "" \
        "Circuit: * run at $process, 1.2 v, 0 c" "" \
        "Doing analysis at TEMP = 0.000000 and TNOM = 27.000000" "" \
        "Using SPARSE 1.3 as Direct Linear Solver" "" "No. of Data Rows : 1"]
    lappend lines {*}$before
    foreach device {m1 m2} {
        if {[dict exists $figures ${device}_margin_mv]} {
            set value [number [dict get $figures ${device}_margin_mv]]
            lappend lines "${device}p_margin_mv = $value" "${device}n_margin_mv = $value"
        }
    }
    foreach name {m1_margin_mv m2_margin_mv} {
        if {[dict exists $figures $name]} {
            lappend lines "$name = [number [dict get $figures $name]]"
        }
    }
    lappend lines "Note: Simulation executed from .control section"
    return [join $lines \n]\n
}

proc psrr_log {figures} {
    set lines [list $::stamp "" "No. of Data Rows : 21"]
    foreach name {psrr_db psrr_cm_db} {
        if {[dict exists $figures $name]} {
            lappend lines "$name = [number [dict get $figures $name]]"
        }
    }
    return [join $lines \n]\n
}

# One tree: the good figures with changes {corner name value ...}, and lines
# printed before the figures, as {corner bench line ...}
proc tree {name changes {before {}}} {
    set figures $::good
    foreach {corner figure value} $changes {
        if {$value eq "-"} {
            dict unset figures $corner $figure
        } else {
            dict set figures $corner $figure $value
        }
    }
    set base [file join $::folder $name]
    write [file join $base report.json] [report]
    dict for {corner values} $figures {
        set lines [dict create sparam {} headroom {}]
        foreach {where bench line} $before {
            if {$where eq $corner} {
                dict lappend lines $bench $line
            }
        }
        write [file join $base spec sparam $corner post.log] [post_log $values [dict get $lines sparam]]
        write [file join $base spec headroom $corner run.log] \
            [run_log $corner $values [dict get $lines headroom]]
        write [file join $base spec psrr $corner run.log] [psrr_log $values]
    }
    return $base
}

file delete -force $folder
write [file join $folder README] "$stamp\n# Each folder is one case of cirfet/lna/invariants.test, and misses/ holds the misses files; JSON allows no comment, so no report.json names its generator.\n"

tree good {}

# each limit just past and just inside
foreach {name changes} {
    f_low_past      {tt_0c f_res_ghz 5.1499}
    f_high_past     {tt_0c f_res_ghz 5.3501}
    zin_low_past    {tt_0c zin_re_ohm 44.99}
    zin_high_past   {tt_0c zin_re_ohm 55.01}
    m1_past         {ss_0c m1_margin_mv 49}
    m2_past         {ss_0c m2_margin_mv 49}
    f_low_inside    {tt_0c f_res_ghz 5.1501}
    f_high_inside   {tt_0c f_res_ghz 5.3499}
    zin_low_inside  {tt_0c zin_re_ohm 45.0}
    zin_high_inside {tt_0c zin_re_ohm 55.0}
    m1_inside       {ss_0c m1_margin_mv 51}
    m2_inside       {ss_0c m2_margin_mv 51}
    tt_margin_low   {tt_0c m1_margin_mv 10 tt_0c m2_margin_mv 10}
    unequal_tt_worse {tt_0c zin_re_ohm 43.0 tt_0c f_res_ghz 5.38 ss_0c zin_re_ohm 44.0 ss_0c f_res_ghz 5.36}
    unequal_ss_worse {tt_0c zin_re_ohm 44.0 tt_0c f_res_ghz 5.36 ss_0c zin_re_ohm 43.0 ss_0c f_res_ghz 5.38}
    no_figure       {ss_0c zin_re_ohm -}
    nan_figure      {ss_0c m1_margin_mv nan}
    no_psrr         {tt_0c psrr_db -}
    nan_psrr        {ss_0c psrr_cm_db nan}
} {
    tree $name $changes
}

# a figure printed twice: the last value counts, and each must be a number
tree printed_twice {} {tt_0c sparam {zin_re_ohm = 40.0}}
tree nan_first {} {tt_0c sparam {zin_re_ohm = nan}}
tree unit_after {} {ss_0c headroom {m2_margin_mv = 480 mV}}

# report.json broken or without what the check needs
set good_report [report]
set base [tree report_garbled {}]
write [file join $base report.json] \
    "[string trimright [string range $good_report 0 [string first {"items"} $good_report]-1]]\n"
set base [tree report_stray {}]
write [file join $base report.json] [string map {{"release": false,} {"release": false, stopped}} $good_report]
set base [tree report_missing {}]
file delete [file join $base report.json]
write [file join $folder report_no_verdict report.json] [report {}]
write [file join $folder report_null_verdict report.json] [report {"verdict": null,}]
write [file join $folder report_no_spec report.json] [report {"verdict": "OPEN",} {"lef": {"status": "pass"}}]
write [file join $folder report_no_items report.json] [report {"verdict": "OPEN",} \
    {"spec": {"status": "pass", "seconds": 1.0, "items": [], "figures": {}, "notes": []}}]

# a corner that did not run
set base [tree corner_missing {}]
file delete -force [file join $base spec headroom ss_0c]

# misses files
foreach {name lines} {
    none {}
    listed {{tt_0c re_zin Re(Zin) is 44.99 ohm, below 45 ohm}}
    mended {{ss_0c resonance the core resonated above the band}}
    stranger {{ff_0c re_zin Re(Zin) is 44.9 ohm, below 45 ohm}}
    garbled {{tt_0c re_zin}}
    unknown {{tt_0c s11_band S11 is above -10 dB}}
    twice {{tt_0c re_zin Re(Zin) is 44.99 ohm} {tt_0c re_zin Re(Zin) is below 45 ohm}}
} {
    write [file join $folder misses $name] [join [concat [list $stamp] $lines] \n]\n
}
