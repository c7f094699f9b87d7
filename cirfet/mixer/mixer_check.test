package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root cirfet]
package require cirfet::mixer_check

set cases [file join $root tests cases mixer_check]

proc run {name {misses none} {limits good}} {
    set base [file join $::cases $name]
    return [cirfet::mixer_check::check $::root [dict create \
        report [file join $base report.json] spec [file join $base spec] \
        misses [file join $::cases misses $misses] \
        limits [file join $::cases limits $limits.toml]]]
}

# pass or fail, then each miss as corner and figure
proc outcome {name {misses none}} {
    set result [run $name $misses]
    lassign [cirfet::mixer_check::report $result] lines failed
    set names {}
    foreach row [dict get $result rows] {
        foreach miss [lindex $row 2] {
            lappend names "[lindex $row 0] [lindex $miss 0]"
        }
    }
    return [list [expr {$failed ? "fail" : "pass"}] $names]
}

proc notes {name {misses none}} {
    lassign [cirfet::mixer_check::report [run $name $misses]] lines failed
    return [lsearch -all -inline -regexp $lines {^(FAIL|listed miss)}]
}

# the good tree

test mixer_check-1.1 {the good tree passes with one line per corner} -body {
    lassign [cirfet::mixer_check::report [run good]] lines failed
    list $failed [lrange $lines 1 end]
} -result [list 0 [list \
    "corner\tbleed ratio\tunder LO\tM1 margin mV\tquad margin mV\tbleed margin mV\tresult" \
    "ss_0c\t0.742\t0.731\t120\t95\t290\tpass" "ff_85c\t0.755\t0.748\t180\t70\t262\tpass"]]

test mixer_check-1.2 {the report names signoff's verdict and the spec check's items} -body {
    lindex [cirfet::mixer_check::report [run good]] 0 0
} -result {signoff verdict OPEN, spec check items 1}

test mixer_check-1.3 {the ratio's bounds are the specification's row} -body {
    cirfet::mixer_check::bounds [file join $root signoff mixer.limits.toml]
} -result {0.7 0.8}

# the ratios on and past their bounds

test mixer_check-2.1 {a parked ratio of 0.69 fails} -body {
    outcome ratio_069
} -result {fail {{ss_0c bleed_ratio}}}

test mixer_check-2.2 {a parked ratio of 0.70 holds} -body {
    outcome ratio_070
} -result {pass {}}

test mixer_check-2.3 {a parked ratio of 0.80 holds} -body {
    outcome ratio_080
} -result {pass {}}

test mixer_check-2.4 {a parked ratio of 0.81 fails} -body {
    outcome ratio_081
} -result {fail {{ss_0c bleed_ratio}}}

test mixer_check-2.5 {a ratio under the LO of 0.69 fails} -body {
    outcome ratio_lo_069
} -result {fail {{ff_85c bleed_ratio_lo}}}

test mixer_check-2.6 {a ratio under the LO of 0.70 holds} -body {
    outcome ratio_lo_070
} -result {pass {}}

test mixer_check-2.7 {a ratio under the LO of 0.80 holds} -body {
    outcome ratio_lo_080
} -result {pass {}}

test mixer_check-2.8 {a ratio under the LO of 0.81 fails} -body {
    outcome ratio_lo_081
} -result {fail {{ff_85c bleed_ratio_lo}}}

# each margin at each state, 49 mV and 51 mV

foreach device {m1 quad bleed} {
    set corner [expr {$device eq "quad" ? "ff_85c" : "ss_0c"}]
    foreach state {cm plus minus} {
        test mixer_check-3.$device.$state.49 "a $device margin of 49 mV at state $state fails" -body {
            outcome ${device}_${state}_49
        } -result [list fail [list "$corner ${device}_margin_${state}_mv"]]

        test mixer_check-3.$device.$state.51 "a $device margin of 51 mV at state $state holds" -body {
            outcome ${device}_${state}_51
        } -result {pass {}}
    }
}

test mixer_check-3.1 {a margin's miss names the state, its value and the limit} -body {
    notes quad_plus_49
} -result {{FAIL: ff_85c quad_margin_plus_mv 49 mV, below 50 mV}}

# unequal misses at both corners, in both orders

test mixer_check-4.1 {each corner is named with its own figures, ss the worse} -body {
    notes unequal_ss_worse
} -result {{FAIL: ss_0c bleed_ratio 0.66, outside 0.7 to 0.8} {FAIL: ss_0c quad_margin_plus_mv 30 mV, below 50 mV} {FAIL: ff_85c bleed_ratio 0.68, outside 0.7 to 0.8} {FAIL: ff_85c quad_margin_plus_mv 40 mV, below 50 mV}}

test mixer_check-4.2 {each corner is named with its own figures, ff the worse} -body {
    notes unequal_ff_worse
} -result {{FAIL: ss_0c bleed_ratio 0.68, outside 0.7 to 0.8} {FAIL: ss_0c quad_margin_plus_mv 40 mV, below 50 mV} {FAIL: ff_85c bleed_ratio 0.66, outside 0.7 to 0.8} {FAIL: ff_85c quad_margin_plus_mv 30 mV, below 50 mV}}

test mixer_check-4.3 {the corner lines carry each corner's least margins and verdict} -body {
    lassign [cirfet::mixer_check::report [run unequal_ff_worse]] lines failed
    list $failed [lrange $lines 2 3]
} -result [list 4 [list "ss_0c\t0.68\t0.731\t120\t40\t290\tFAIL" "ff_85c\t0.66\t0.748\t180\t30\t262\tFAIL"]]

# the logs

test mixer_check-5.1 {a margin missing from a log fails, naming the corner and file} -body {
    run no_figure
} -returnCodes error -match glob -result {mixer check: corner ss_0c: */no_figure/spec/dc/ss_0c/run.log: figure quad_margin_minus_mv not printed}

test mixer_check-5.2 {a log without the ratio under the LO fails} -body {
    run no_ratio_lo
} -returnCodes error -match glob -result {mixer check: corner ff_85c: */no_ratio_lo/spec/dc/ff_85c/run.log: figure bleed_ratio_lo not printed}

test mixer_check-5.3 {a figure printed as nan fails} -body {
    run nan_figure
} -returnCodes error -match glob -result {mixer check: corner ff_85c: */nan_figure/spec/dc/ff_85c/run.log line 29: bleed_ratio_lo 'nan' is not a finite number}

test mixer_check-5.4 {a value followed by a unit fails} -body {
    run unit_after
} -returnCodes error -match glob -result {*/unit_after/spec/dc/ss_0c/run.log line 15: m1_margin_plus_mv '135 mV' is not a finite number}

test mixer_check-5.5 {a number cut short fails} -body {
    run cut_short
} -returnCodes error -match glob -result {*/cut_short/spec/dc/ff_85c/run.log line 22: bleed_margin_cm_mv '2.8e+' is not a finite number}

test mixer_check-5.6 {a least margin that is not the least of its states fails} -body {
    run least_wrong
} -returnCodes error -match glob -result {mixer check: corner ss_0c: */least_wrong/spec/dc/ss_0c/run.log: m1_margin_mv 125.0 is not the least of its states, 120.0}

test mixer_check-5.7 {a figure printed twice fails} -body {
    run printed_twice
} -returnCodes error -match glob -result {*/printed_twice/spec/dc/ss_0c/run.log line 14: bleed_ratio printed twice}

test mixer_check-5.8 {a log with an ngspice error line fails, though its figures are there} -body {
    run error_line
} -returnCodes error -match glob -result {*/error_line/spec/dc/ff_85c/run.log line 13: Error: no such vector xcore.xmp4}

test mixer_check-5.9 {a corner whose run is missing fails, naming the corner} -body {
    run corner_missing
} -returnCodes error -match glob -result {mixer check: corner ff_85c: no folder */corner_missing/spec/dc/ff_85c}

test mixer_check-5.10 {a corner of the specification that did not run fails} -body {
    run good none three_corners
} -returnCodes error -match glob -result {mixer check: corner tt_27c: no folder */good/spec/dc/tt_27c}

test mixer_check-5.11 {a missing spec folder fails} -body {
    cirfet::mixer_check::gather [file join $cases report_no_spec spec] {ss_0c ff_85c}
} -returnCodes error -match glob -result {mixer check: spec folder */report_no_spec/spec: no such folder}

# the specification

test mixer_check-6.1 {a specification without the bleed ratio's row fails} -body {
    run good none no_row
} -returnCodes error -match glob -result {mixer check: */no_row.toml has 0 rows of dc.bleed_ratio, not one}

test mixer_check-6.2 {a bleed ratio row without its max fails} -body {
    run good none no_max
} -returnCodes error -match glob -result {mixer check: the dc.bleed_ratio row of */no_max.toml has no max}

# report.json

test mixer_check-7.1 {a missing report.json fails} -body {
    run report_missing
} -returnCodes error -match glob -result {mixer check: report */report_missing/report.json: no such file}

test mixer_check-7.2 {a truncated report.json fails} -body {
    run report_garbled
} -returnCodes error -match glob -result {mixer check: report */report_garbled/report.json is not JSON}

test mixer_check-7.3 {a report.json without a verdict fails} -body {
    run report_no_verdict
} -returnCodes error -match glob -result {mixer check: report */report_no_verdict/report.json has no verdict}

test mixer_check-7.4 {a report.json without checks.spec fails} -body {
    run report_no_spec
} -returnCodes error -match glob -result {mixer check: report */report_no_spec/report.json has no checks.spec, so the spec check did not run}

test mixer_check-7.5 {a checks.spec without items fails} -body {
    run report_no_items
} -returnCodes error -match glob -result {mixer check: report */report_no_items/report.json has no items in checks.spec}

# listed misses

test mixer_check-8.1 {a listed miss passes and is printed with its reason} -body {
    list [outcome ratio_069 listed] [notes ratio_069 listed]
} -result {{pass {{ss_0c bleed_ratio}}} {{listed miss: ss_0c bleed_ratio 0.69, outside 0.7 to 0.8 (the bleed ratio is 0.69, under its 0.7)}}}

test mixer_check-8.2 {a listed miss that no longer misses fails} -body {
    list [outcome good mended] [notes good mended]
} -match glob -result {{fail {}} {{listed miss that no longer misses (take it off */misses/mended): ff_85c quad_margin_plus_mv}}}

test mixer_check-8.3 {the corner of a listed miss that no longer misses fails} -body {
    lindex [cirfet::mixer_check::report [run good mended]] 0 end-1
} -result "ff_85c\t0.755\t0.748\t180\t70\t262\tFAIL"

test mixer_check-8.4 {a listed miss at no corner of the specification fails} -body {
    list [outcome good stranger] [notes good stranger]
} -result {{fail {}} {{listed miss at tt_27c, which is no corner of the specification: tt_27c bleed_ratio}}}

test mixer_check-8.5 {a misses line without a reason fails} -body {
    run good garbled
} -returnCodes error -match glob -result {mixer check: misses */misses/garbled line 2: expected CORNER FIGURE reason}

test mixer_check-8.6 {a misses line with a figure that is not held fails} -body {
    run good unknown
} -returnCodes error -match glob -result {mixer check: misses */misses/unknown line 2: no figure 'm2_margin_mv', expected one of bleed_ratio bleed_ratio_lo *}

test mixer_check-8.7 {a miss listed twice fails} -body {
    run good twice
} -returnCodes error -match glob -result {mixer check: misses */misses/twice line 3: ss_0c bleed_ratio listed twice}

test mixer_check-8.8 {a missing misses file fails} -body {
    run good absent
} -returnCodes error -match glob -result {mixer check: misses */misses/absent: no such file}

# the command

test mixer_check-9.1 {the command takes no more words, and its usage names it} -body {
    list [catch {exec [file join $root bin cirfet] check mixer now} message] \
        [regexp -line {^\s+cirfet check mixer$} $message]
} -result {1 1}

cleanupTests
