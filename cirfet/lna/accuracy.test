package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root cirfet]
package require cirfet::accuracy

set cases [file join $root tests cases accuracy]

proc run {name {misses none}} {
    set base [file join $::cases $name]
    return [cirfet::accuracy::check $::root [dict create \
        report [file join $base report.json] spec [file join $base spec] \
        prediction [file join $base prediction.tsv] misses [file join $::cases misses $misses] \
        design [file join $::root tests cases invariants_design.tcl]]]
}

# pass or fail, then each miss as corner and figure
proc outcome {name {misses none}} {
    set result [run $name $misses]
    lassign [cirfet::accuracy::report $result] lines failed
    set names {}
    foreach row [dict get $result rows] {
        foreach miss [lindex $row 2] {
            lappend names "[lindex $miss 3] [lindex $miss 0]"
        }
    }
    return [list [expr {$failed ? "fail" : "pass"}] $names]
}

# The bounds of the check's own design and limits, and the misses of one
# corner whose figures are the good tree's tt_0c with changes
set design_dict [cirfet::design::load [file join $root tests cases invariants_design.tcl] $root]
set bounds [cirfet::accuracy::bounds $design_dict {s11_band {name s11_band max -10}}]
set good_sizer {S11_max -19.5 S21 16.2 S12_max -33.2 mu_min 1.0022 ReZin_model 49.5 f_res 5.26e9
    NF_max 2.1 IIP3 -2.5 IDD 0.00652 M1_margin 0.201 M2_margin 0.451}
set good_bench {s11_max_db -20 s21_db 16 s12_max_db -33 mu_min 1.002 zin_re_ohm 49 f_res_ghz 5.25
    nf_max_db 2.0 iip3_dbm -3.0 idd_ma 6.5 m1_margin_mv 200 m2_margin_mv 450}

proc misses {{sizer {}} {bench {}}} {
    set predicted [dict merge $::good_sizer $sizer]
    set benches [dict merge $::good_bench $bench]
    set rows [cirfet::accuracy::compare {tt_0c} [dict create tt_0c $predicted] [dict create tt_0c $benches] \
        $::bounds]
    return [lmap miss [lindex $rows 0 2] {lindex $miss 0}]
}

# the S11 of a reflection's magnitude
proc db {magnitude} {
    expr {20 * log10($magnitude)}
}

# the good tree

test accuracy-1.1 {the good tree passes, each figure on a line of its corner} -body {
    lassign [cirfet::accuracy::report [run good]] lines failed
    list $failed [llength $lines] [lsearch -all -inline -glob $lines *result*] \
        [lsearch -inline -glob $lines "tt_0c\tiip3\t*"]
} -result [list 0 26 [list "tt_0c\tresult\tpass" "ss_0c\tresult\tpass"] "tt_0c\tiip3\t-2.5\t-3\t0.5\t0.8"]

test accuracy-1.2 {the bounds are model_share of the sizer's margins: S11 on the reflection at -10 dB, the resonance of 5.249 GHz} -body {
    list [format %.6f [dict get $bounds s11]] [dict get $bounds s21] [dict get $bounds iip3] \
        [format %.5f [dict get $bounds f_res]] [dict get $bounds re_zin] [format %.2f [dict get $bounds m1_margin]] \
        [format %.3f [dict get $bounds idd]] [format %.4f [dict get $bounds mu]]
} -result {0.014152 0.4 0.8 0.01680 1.0 1.60 0.040 0.0004}

# each bound just past and just inside, both ways

test accuracy-2.1 {NF 0.1501 dB over or under the bench misses, 0.1499 does not} -body {
    list [misses {NF_max 2.1501}] [misses {NF_max 1.8499}] [misses {NF_max 2.1499}] [misses {NF_max 1.8501}]
} -result {nf nf {} {}}

test accuracy-2.2 {IIP3 0.801 dB above the bench misses, 0.799 above or far below does not} -body {
    list [misses {IIP3 -2.199}] [misses {IIP3 -2.201}] [misses {IIP3 -13}]
} -result {iip3 {} {}}

test accuracy-2.3 {M1's margin 10.01 mV under the bench misses, 9.99 does not, and 1.61 mV over misses} -body {
    list [misses {M1_margin 0.18999}] [misses {M1_margin 0.19001}] [misses {M1_margin 0.20161}] \
        [misses {M1_margin 0.20159}]
} -result {m1_margin {} m1_margin {}}

test accuracy-2.4 {the tree with IIP3 0.81 dB over at tt_0c fails, and passes with it listed} -body {
    list [outcome iip3_past] [outcome iip3_past iip3_tt] [lindex [outcome good iip3_ss] 0]
} -result {{fail {{tt_0c iip3}}} {pass {{tt_0c iip3}}} fail}

test accuracy-2.5 {the miss's line names the figure, the sizer's optimism and the bound} -body {
    lassign [cirfet::accuracy::report [run iip3_past]] lines failed
    list $failed [lsearch -all -inline -glob $lines FAIL*]
} -result {1 {{FAIL: tt_0c iip3 the sizer's optimism over the bench is 0.81 dB, beyond the bound of 0.8 dB}}}

test accuracy-2.6 {S21 0.401 dB above the bench misses, 0.399 does not, and far below does not} -body {
    list [misses {S21 16.401}] [misses {S21 16.399}] [misses {S21 10}]
} -result {s21 {} {}}

test accuracy-2.7 {S12 0.401 dB under the bench misses, 0.399 does not, and far over does not} -body {
    list [misses {S12_max -33.401}] [misses {S12_max -33.399}] [misses {S12_max -20}]
} -result {s12 {} {}}

test accuracy-2.8 {S11's reflection 0.01416 under the bench's misses, 0.01414 does not, and far over does not} -body {
    list [misses [list S11_max [db [expr {0.1 - 0.01416}]]]] [misses [list S11_max [db [expr {0.1 - 0.01414}]]]] \
        [misses {S11_max -8}]
} -result {s11 {} {}}

test accuracy-2.9 {the supply current 0.041 mA under the bench misses, 0.039 does not} -body {
    list [misses {IDD 0.006459}] [misses {IDD 0.006461}] [misses {IDD 0.009}]
} -result {idd {} {}}

test accuracy-2.10 {mu 0.00041 over the bench misses, 0.00039 does not} -body {
    list [misses {mu_min 1.00241}] [misses {mu_min 1.00239}] [misses {mu_min 0.5}]
} -result {mu {} {}}

test accuracy-2.11 {Re(Zin) 1.001 ohm off the bench misses either way, 0.999 does not} -body {
    list [misses {ReZin_model 50.001}] [misses {ReZin_model 47.999}] [misses {ReZin_model 49.999}] \
        [misses {ReZin_model 48.001}]
} -result {re_zin re_zin {} {}}

test accuracy-2.12 {the resonance 16.9 MHz off the bench misses either way, 16.7 MHz does not} -body {
    list [misses {f_res 5.2669e9}] [misses {f_res 5.2331e9}] [misses {f_res 5.2667e9}] [misses {f_res 5.2333e9}]
} -result {f_res f_res {} {}}

test accuracy-2.13 {M2's margin 1.61 mV over the bench misses, 1.59 does not, far under does not} -body {
    list [misses {M2_margin 0.45161}] [misses {M2_margin 0.45159}] [misses {M2_margin 0.1}]
} -result {m2_margin {} {}}

test accuracy-2.14 {NF optimistic by 0.41 dB misses on both bounds} -body {
    misses {NF_max 1.59}
} -result {nf nf}

# missing or garbled inputs

test accuracy-3.1 {a figure that is not a number fails} -body {
    run nan_iip3
} -returnCodes error -match glob -result {*corner tt_0c:*iip3_dbm 'nan' is not a finite number}

test accuracy-3.2 {a figure that the log does not print fails} -body {
    run no_nf
} -returnCodes error -match glob -result {*corner ss_0c:*figure nf_max_db not printed}

test accuracy-3.3 {a missing log fails} -body {
    run no_log
} -returnCodes error -match glob -result {*headroom*ss_0c*run.log*}

test accuracy-3.4 {a prediction without its IIP3 column fails} -body {
    run prediction_no_iip3
} -returnCodes error -match glob -result {*has no column IIP3}

test accuracy-3.5 {a prediction value that is not a number fails} -body {
    run prediction_garbled
} -returnCodes error -match glob -result {*NF_max '2.4x' is not a finite number}

test accuracy-3.6 {a prediction without a corner of the specification fails} -body {
    run prediction_no_corner
} -returnCodes error -match glob -result {*the prediction hold no corner ss_0c}

test accuracy-3.7 {a missing prediction file or report fails} -body {
    set base [file join $cases good]
    list [catch {cirfet::accuracy::check $root [dict create report [file join $base report.json] \
            spec [file join $base spec] prediction [file join $base nothing.tsv] \
            misses [file join $cases misses none] design [file join $root tests cases invariants_design.tcl]]} one] \
        [catch {cirfet::accuracy::check $root [dict create report [file join $base nothing.json] \
            spec [file join $base spec] prediction [file join $base prediction.tsv] \
            misses [file join $cases misses none] design [file join $root tests cases invariants_design.tcl]]} two] \
        [catch {cirfet::accuracy::check $root [dict create report [file join $base report.json]]} three] $three
} -result {1 1 1 {accuracy: no path for spec}}

test accuracy-3.8 {a misses file naming no figure of the check fails} -body {
    run good unknown
} -returnCodes error -match glob -result {*no figure 'gain'*}

test accuracy-3.9 {a prediction file without its header fails} -body {
    set file [makeFile "# made by hand\ntt_0c\t2.1\t-2\t0.2\n" headless.tsv]
    cirfet::accuracy::prediction $file
} -returnCodes error -match glob -result {*expected the header line beginning 'corner'}

cleanupTests
