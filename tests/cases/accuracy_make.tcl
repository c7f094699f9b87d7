# tclsh tests/cases/accuracy_make.tcl writes the accuracy/ cases beside
# this script: trees in the form that signoff leaves, with report.json and
# the noise, twotone and headroom logs at tt_0c and ss_0c, the sizer's
# prediction.tsv, and the misses files.

set folder [file join [file dirname [file normalize [info script]]] accuracy]
set stamp "# made by tclsh tests/cases/accuracy_make.tcl"
source [file join [file dirname [file normalize [info script]]] signoff_tree.tcl]

# the benches' figures, and the sizer's within each bound: NF 0.10 dB over
# and under, IIP3 1 dB over and 3 dB under, M1's margin 5 mV over and 8 mV
# under
set benches {
    tt_0c {nf_max_db 2.0 iip3_dbm -3.0 m1_margin_mv 200}
    ss_0c {nf_max_db 2.5 iip3_dbm -2.0 m1_margin_mv 160}
}
set sizer {
    tt_0c {NF_max 2.1 IIP3 -2.0 M1_margin 0.205}
    ss_0c {NF_max 2.4 IIP3 -5.0 M1_margin 0.152}
}

proc log {corner lines} {
    set process [string range $corner 0 1]
    return [join [concat [list $::stamp "" "Circuit: * run at $process, 1.2 v, 0 c" "" "No. of Data Rows : 1"] \
        $lines [list "Note: Simulation executed from .control section"]] \n]\n
}

# prediction.tsv with the columns that the check reads among others
proc prediction {values {columns {corner S21 NF_max IIP3 IDD M1_margin}}} {
    set lines [list "# made by tclsh tests/cases/accuracy_make.tcl" "# units V A, one side" [join $columns \t]]
    dict for {corner figures} $values {
        set row [list $corner]
        foreach column [lrange $columns 1 end] {
            lappend row [expr {[dict exists $figures $column] ? [dict get $figures $column] : 1.0}]
        }
        lappend lines [join $row \t]
    }
    return [join $lines \n]\n
}

# One tree from the good figures with changes {corner name value ...} to
# the benches, and the sizer's figures
proc tree {name {changes {}} {sizer {}}} {
    set figures $::benches
    foreach {corner figure value} $changes {
        if {$value eq "-"} {
            dict unset figures $corner $figure
        } else {
            dict set figures $corner $figure $value
        }
    }
    if {$sizer eq ""} {
        set sizer $::sizer
    }
    set base [file join $::folder $name]
    write [file join $base report.json] [report_json lna \
        {{"name": "nf_band", "status": "pass", "text": "2.5 dB (at most 3.5) at ss_0c"}} {"verdict": "OPEN",} {}]
    write [file join $base prediction.tsv] [prediction $sizer]
    dict for {corner values} $figures {
        foreach {bench name} {noise nf_max_db twotone iip3_dbm headroom m1_margin_mv} {
            set lines {}
            if {[dict exists $values $name]} {
                lappend lines "$name = [number [dict get $values $name]]"
            }
            write [file join $base spec $bench $corner run.log] [log $corner $lines]
        }
    }
    return $base
}

file delete -force $folder
write [file join $folder README] "$stamp\n# Each folder is one case of cirfet/accuracy.test, and misses/ holds the misses files; JSON allows no comment, so no report.json names its generator.\n"

tree good
tree nan_iip3 {tt_0c iip3_dbm nan}
tree no_nf {ss_0c nf_max_db -}
file delete [file join [tree no_log] spec headroom ss_0c run.log]
set base [tree prediction_no_iip3]
write [file join $base prediction.tsv] [prediction $sizer {corner S21 NF_max IDD M1_margin}]
set base [tree prediction_garbled]
write [file join $base prediction.tsv] [prediction [dict replace $sizer ss_0c {NF_max 2.4x IIP3 -5.0 M1_margin 0.152}]]
set base [tree prediction_no_corner]
write [file join $base prediction.tsv] [prediction [dict remove $sizer ss_0c]]
tree iip3_past {} [dict replace $sizer tt_0c {NF_max 2.1 IIP3 -0.99 M1_margin 0.205}]

# misses files
foreach {name lines} {
    none {}
    iip3_tt {"tt_0c iip3 the node model's intercept lies above the bench here"}
    iip3_ss {"ss_0c iip3 the node model's intercept lies above the bench here"}
    unknown {"tt_0c s21 no such figure"}
} {
    write [file join $folder misses $name] [join [concat [list $stamp] $lines] \n]\n
}
