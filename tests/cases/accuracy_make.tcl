# tclsh tests/cases/accuracy_make.tcl writes the accuracy/ cases beside
# this script: trees in the form that signoff leaves, with report.json and
# the sparam post step's log and the noise, twotone, dc and headroom logs at
# tt_0c and ss_0c, the sizer's prediction.tsv, and the misses files.

set folder [file join [file dirname [file normalize [info script]]] accuracy]
set stamp "# made by tclsh tests/cases/accuracy_make.tcl"
source [file join [file dirname [file normalize [info script]]] signoff_tree.tcl]

# the benches' figures, and the sizer's within each bound: optimistic by
# less than model_share of each margin where it errs that way, NF within
# 0.15 dB and M1's margin within 10 mV either way
set benches {
    tt_0c {s11_max_db -20 s21_db 16 s12_max_db -33 mu_min 1.002 zin_re_ohm 49 f_res_ghz 5.25
        nf_max_db 2.0 iip3_dbm -3.0 idd_ma 6.5 m1_margin_mv 200 m2_margin_mv 450}
    ss_0c {s11_max_db -18 s21_db 15 s12_max_db -34 mu_min 1.003 zin_re_ohm 50 f_res_ghz 5.24
        nf_max_db 2.5 iip3_dbm -2.0 idd_ma 6.4 m1_margin_mv 160 m2_margin_mv 500}
}
set sizer {
    tt_0c {S11_max -19.5 S21 16.2 S12_max -33.2 mu_min 1.0022 ReZin_model 49.5 f_res 5.26e9
        NF_max 2.1 IIP3 -2.5 IDD 0.00652 M1_margin 0.201 M2_margin 0.451}
    ss_0c {S11_max -18.5 S21 14.9 S12_max -33.8 mu_min 1.0025 ReZin_model 50.5 f_res 5.245e9
        NF_max 2.4 IIP3 -5.0 IDD 0.0064 M1_margin 0.152 M2_margin 0.499}
}

proc log {corner lines} {
    set process [string range $corner 0 1]
    return [join [concat [list $::stamp "" "Circuit: * run at $process, 1.2 v, 0 c" "" "No. of Data Rows : 1"] \
        $lines [list "Note: Simulation executed from .control section"]] \n]\n
}

# prediction.tsv with the columns that the check reads among others
proc prediction {values {columns {corner S11_max S21 S12_max NF_max IIP3 IDD mu_min ReZin_model f_res
        M1_margin M2_margin ft}}} {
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
        foreach {bench log names} {
            sparam post.log {s11_max_db s21_db s12_max_db mu_min zin_re_ohm f_res_ghz}
            noise run.log nf_max_db twotone run.log iip3_dbm dc run.log idd_ma
            headroom run.log {m1_margin_mv m2_margin_mv}
        } {
            set lines {}
            foreach name $names {
                if {[dict exists $values $name]} {
                    lappend lines "$name = [number [dict get $values $name]]"
                }
            }
            write [file join $base spec $bench $corner $log] [log $corner $lines]
        }
    }
    return $base
}

file delete -force $folder
write [file join $folder README] "$stamp\n# Each folder is one case of cirfet/lna/accuracy.test, and misses/ holds the misses files; JSON allows no comment, so no report.json names its generator.\n"

tree good
tree nan_iip3 {tt_0c iip3_dbm nan}
tree no_nf {ss_0c nf_max_db -}
file delete [file join [tree no_log] spec headroom ss_0c run.log]
set base [tree prediction_no_iip3]
write [file join $base prediction.tsv] [prediction $sizer {corner S11_max S21 S12_max NF_max IDD mu_min
    ReZin_model f_res M1_margin M2_margin}]
set base [tree prediction_garbled]
write [file join $base prediction.tsv] [prediction [dict replace $sizer ss_0c \
    [dict replace [dict get $sizer ss_0c] NF_max 2.4x]]]
set base [tree prediction_no_corner]
write [file join $base prediction.tsv] [prediction [dict remove $sizer ss_0c]]
tree iip3_past {} [dict replace $sizer tt_0c [dict replace [dict get $sizer tt_0c] IIP3 -2.19]]

# misses files
foreach {name lines} {
    none {}
    iip3_tt {"tt_0c iip3 the node model's intercept lies above the bench here"}
    iip3_ss {"ss_0c iip3 the node model's intercept lies above the bench here"}
    unknown {"tt_0c gain no such figure"}
} {
    write [file join $folder misses $name] [join [concat [list $stamp] $lines] \n]\n
}
