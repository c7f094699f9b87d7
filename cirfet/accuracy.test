package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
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

# a corner's figures as the check reads them, the sizer's and the bench's
proc corner_figures {nf iip3 margin} {
    return [list [dict create NF_max [lindex $nf 0] IIP3 [lindex $iip3 0] M1_margin [lindex $margin 0]] \
        [dict create nf_max_db [lindex $nf 1] iip3_dbm [lindex $iip3 1] m1_margin_mv [lindex $margin 1]]]
}

proc misses {nf iip3 margin} {
    lassign [corner_figures $nf $iip3 $margin] predicted benches
    set rows [cirfet::accuracy::compare {tt_0c} [dict create tt_0c $predicted] [dict create tt_0c $benches]]
    return [lmap miss [lindex $rows 0 2] {lindex $miss 0}]
}

# the good tree

test accuracy-1.1 {the good tree passes with one line per corner} -body {
    lassign [cirfet::accuracy::report [run good]] lines failed
    list $failed [lrange $lines 1 end]
} -result [list 0 [list "corner\tNF sizer dB\tNF bench dB\tIIP3 sizer dBm\tIIP3 bench dBm\tM1 sizer mV\tM1 bench mV\tresult" \
    "tt_0c\t2.1\t2\t-2\t-3\t205\t200\tpass" "ss_0c\t2.4\t2.5\t-5\t-2\t152\t160\tpass"]]

# each bound just past and just inside, both ways

test accuracy-2.1 {NF 0.1501 dB over or under the bench misses, 0.1499 does not} -body {
    list [misses {2.1501 2.0} {-3 -3} {0.2 200}] [misses {1.8499 2.0} {-3 -3} {0.2 200}] \
        [misses {2.1499 2.0} {-3 -3} {0.2 200}] [misses {1.8501 2.0} {-3 -3} {0.2 200}]
} -result {nf nf {} {}}

test accuracy-2.2 {IIP3 2.001 dB above the bench misses, 1.999 above or far below does not} -body {
    list [misses {2 2} {-0.999 -3} {0.2 200}] [misses {2 2} {-1.001 -3} {0.2 200}] \
        [misses {2 2} {-13 -3} {0.2 200}]
} -result {iip3 {} {}}

test accuracy-2.3 {M1's margin 10.01 mV over or under the bench misses, 9.99 does not} -body {
    list [misses {2 2} {-3 -3} {0.21001 200}] [misses {2 2} {-3 -3} {0.18999 200}] \
        [misses {2 2} {-3 -3} {0.20999 200}] [misses {2 2} {-3 -3} {0.19001 200}]
} -result {m1_margin m1_margin {} {}}

test accuracy-2.4 {the tree with IIP3 2.01 dB over at tt_0c fails, and passes with it listed} -body {
    list [outcome iip3_past] [outcome iip3_past iip3_tt] [lindex [outcome good iip3_ss] 0]
} -result {{fail {{tt_0c iip3}}} {pass {{tt_0c iip3}}} fail}

test accuracy-2.5 {the miss's line names the figure, its difference and the bound} -body {
    lassign [cirfet::accuracy::report [run iip3_past]] lines failed
    list $failed [lsearch -all -inline -glob $lines FAIL*]
} -result {1 {{FAIL: tt_0c iip3 the sizer's figure less the bench's is 2.01 dB, above the bound of 2 dB}}}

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
} -returnCodes error -match glob -result {*no figure 's21'*}

test accuracy-3.9 {a prediction file without its header fails} -body {
    set file [makeFile "# made by hand\ntt_0c\t2.1\t-2\t0.2\n" headless.tsv]
    cirfet::accuracy::prediction $file
} -returnCodes error -match glob -result {*expected the header line beginning 'corner'}

cleanupTests
