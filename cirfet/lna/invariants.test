package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root cirfet]
package require cirfet::invariants

set cases [file join $root tests cases invariants]

proc run {name {misses none}} {
    set base [file join $::cases $name]
    return [cirfet::invariants::check $::root [dict create \
        report [file join $base report.json] spec [file join $base spec] \
        misses [file join $::cases misses $misses] \
        design [file join $::root tests cases invariants_design.tcl]]]
}

# pass or fail, then each miss as corner and invariant
proc outcome {name {misses none}} {
    set result [run $name $misses]
    lassign [cirfet::invariants::report $result] lines failed
    set names {}
    foreach row [dict get $result rows] {
        foreach miss [lindex $row 2] {
            lappend names "[lindex $miss 3] [lindex $miss 0]"
        }
    }
    return [list [expr {$failed ? "fail" : "pass"}] $names]
}

proc notes {name {misses none}} {
    lassign [cirfet::invariants::report [run $name $misses]] lines failed
    return [lsearch -all -inline -regexp $lines {^(FAIL|listed miss)}]
}

# the good tree

test invariants-1.1 {the good tree passes with one line per corner} -body {
    lassign [cirfet::invariants::report [run good]] lines failed
    list $failed [lrange $lines 1 end]
} -result [list 0 [list "corner\tf_res GHz\tRe(Zin) ohm\tM1 margin mV\tM2 margin mV\tresult" \
    "tt_0c\t5.25\t50\t250\t450\tpass" "ss_0c\t5.28\t48\t220\t500\tpass"]]

test invariants-1.2 {the report names signoff's verdict and the spec check's items} -body {
    lindex [cirfet::invariants::report [run good]] 0 0
} -result {signoff verdict OPEN, spec check items 1}

# each limit just past

test invariants-2.1 {resonance at 5.1499 GHz fails} -body {
    outcome f_low_past
} -result {fail {{tt_0c resonance}}}

test invariants-2.2 {resonance at 5.3501 GHz fails} -body {
    outcome f_high_past
} -result {fail {{tt_0c resonance}}}

test invariants-2.3 {Re(Zin) of 44.99 ohm fails} -body {
    outcome zin_low_past
} -result {fail {{tt_0c re_zin}}}

test invariants-2.4 {Re(Zin) of 55.01 ohm fails} -body {
    outcome zin_high_past
} -result {fail {{tt_0c re_zin}}}

test invariants-2.5 {M1 margin of 49 mV at ss fails} -body {
    outcome m1_past
} -result {fail {{ss_0c m1_margin}}}

test invariants-2.6 {M2 margin of 49 mV at ss fails} -body {
    outcome m2_past
} -result {fail {{ss_0c m2_margin}}}

# each limit just inside

test invariants-3.1 {resonance at 5.1501 GHz holds} -body {
    outcome f_low_inside
} -result {pass {}}

test invariants-3.2 {resonance at 5.3499 GHz holds} -body {
    outcome f_high_inside
} -result {pass {}}

test invariants-3.3 {Re(Zin) of 45.0 ohm holds} -body {
    outcome zin_low_inside
} -result {pass {}}

test invariants-3.4 {Re(Zin) of 55.0 ohm holds} -body {
    outcome zin_high_inside
} -result {pass {}}

test invariants-3.5 {M1 margin of 51 mV at ss holds} -body {
    outcome m1_inside
} -result {pass {}}

test invariants-3.6 {M2 margin of 51 mV at ss holds} -body {
    outcome m2_inside
} -result {pass {}}

test invariants-3.7 {margins of 10 mV at tt hold, as margins are held at ss only} -body {
    outcome tt_margin_low
} -result {pass {}}

# unequal misses at both corners, in both orders

test invariants-4.1 {each corner is named with its own figures, tt the worse} -body {
    notes unequal_tt_worse
} -result {{FAIL: tt_0c re_zin Re(Zin) 43 ohm, outside 45 to 55} {FAIL: tt_0c resonance f_res 5.38 GHz, outside 5.15e+09 to 5.35e+09 Hz} {FAIL: ss_0c re_zin Re(Zin) 44 ohm, outside 45 to 55} {FAIL: ss_0c resonance f_res 5.36 GHz, outside 5.15e+09 to 5.35e+09 Hz}}

test invariants-4.2 {each corner is named with its own figures, ss the worse} -body {
    notes unequal_ss_worse
} -result {{FAIL: tt_0c re_zin Re(Zin) 44 ohm, outside 45 to 55} {FAIL: tt_0c resonance f_res 5.36 GHz, outside 5.15e+09 to 5.35e+09 Hz} {FAIL: ss_0c re_zin Re(Zin) 43 ohm, outside 45 to 55} {FAIL: ss_0c resonance f_res 5.38 GHz, outside 5.15e+09 to 5.35e+09 Hz}}

test invariants-4.3 {the corner lines carry each corner's verdict} -body {
    lassign [cirfet::invariants::report [run unequal_ss_worse]] lines failed
    list $failed [lrange $lines 2 end-4]
} -result [list 4 [list "tt_0c\t5.36\t44\t250\t450\tFAIL" "ss_0c\t5.38\t43\t220\t500\tFAIL"]]

# the logs

test invariants-5.1 {a figure missing from a log fails, naming the corner and file} -body {
    run no_figure
} -returnCodes error -match glob -result {invariants: corner ss_0c: */no_figure/spec/sparam/ss_0c/post.log: figure zin_re_ohm not printed}

test invariants-5.2 {a figure printed as nan fails} -body {
    run nan_figure
} -returnCodes error -match glob -result {invariants: corner ss_0c: */nan_figure/spec/headroom/ss_0c/run.log line 17: m1_margin_mv 'nan' is not a finite number}

# the psrr bench gates no row, but its figures must be there and be numbers
test invariants-3.8 {a psrr run without psrr_db fails} -body {
    run no_psrr
} -returnCodes error -match glob -result {invariants: corner tt_0c: */no_psrr/spec/psrr/tt_0c/run.log: figure psrr_db not printed}

test invariants-3.9 {a psrr_cm_db of nan fails} -body {
    run nan_psrr
} -returnCodes error -match glob -result {invariants: corner ss_0c: */nan_psrr/spec/psrr/ss_0c/run.log line 5: psrr_cm_db 'nan' is not a finite number}

test invariants-5.3 {the last value printed under a name counts} -body {
    dict get [cirfet::invariants::gather [file join $cases printed_twice spec] tt_0c] tt_0c zin_re_ohm
} -result 50.0

test invariants-5.4 {an earlier value that is nan fails though the last is a number} -body {
    run nan_first
} -returnCodes error -match glob -result {*/nan_first/spec/sparam/tt_0c/post.log line 7: zin_re_ohm 'nan' is not a finite number}

test invariants-5.5 {a value followed by a unit fails} -body {
    run unit_after
} -returnCodes error -match glob -result {*/unit_after/spec/headroom/ss_0c/run.log line 13: m2_margin_mv '480 mV' is not a finite number}

test invariants-5.6 {a missing log fails, naming the file} -body {
    cirfet::invariants::figures [file join $cases good spec sparam tt_0c none.log] f_res_ghz
} -returnCodes error -match glob -result {invariants: log */good/spec/sparam/tt_0c/none.log: no such file}

test invariants-5.7 {a missing corner folder fails, naming the corner} -body {
    run corner_missing
} -returnCodes error -match glob -result {invariants: corner ss_0c: no folder */corner_missing/spec/headroom/ss_0c}

test invariants-5.8 {a missing spec folder fails} -body {
    cirfet::invariants::gather [file join $cases report_no_spec spec] {tt_0c ss_0c}
} -returnCodes error -match glob -result {invariants: spec folder */report_no_spec/spec: no such folder}

# report.json

test invariants-6.1 {a missing report.json fails} -body {
    run report_missing
} -returnCodes error -match glob -result {invariants: report */report_missing/report.json: no such file}

test invariants-6.2 {a truncated report.json fails} -body {
    run report_garbled
} -returnCodes error -match glob -result {invariants: report */report_garbled/report.json is not JSON}

test invariants-6.3 {a stray word in report.json fails} -body {
    run report_stray
} -returnCodes error -match glob -result {invariants: report */report_stray/report.json is not JSON}

test invariants-6.4 {a report.json without a verdict fails} -body {
    list [catch {run report_no_verdict} one] $one [catch {run report_null_verdict} two] $two
} -match glob -result {1 {invariants: report */report_no_verdict/report.json has no verdict} 1 {invariants: report */report_null_verdict/report.json has no verdict}}

test invariants-6.5 {a report.json without checks.spec fails} -body {
    run report_no_spec
} -returnCodes error -match glob -result {invariants: report */report_no_spec/report.json has no checks.spec, so the spec check did not run}

test invariants-6.6 {a checks.spec without items fails} -body {
    run report_no_items
} -returnCodes error -match glob -result {invariants: report */report_no_items/report.json has no items in checks.spec}

# listed misses

test invariants-7.1 {a listed miss passes and is printed with its reason} -body {
    list [outcome zin_low_past listed] [notes zin_low_past listed]
} -result {{pass {{tt_0c re_zin}}} {{listed miss: tt_0c re_zin Re(Zin) 44.99 ohm, outside 45 to 55 (Re(Zin) is 44.99 ohm, below 45 ohm)}}}

test invariants-7.2 {a listed miss that no longer misses fails} -body {
    list [outcome good mended] [notes good mended]
} -match glob -result {{fail {}} {{listed miss that no longer misses (take it off */misses/mended): ss_0c resonance}}}

test invariants-7.3 {a listed miss at no corner of the specification fails} -body {
    list [outcome good stranger] [notes good stranger]
} -result {{fail {}} {{listed miss at ff_0c, which is no corner of the specification: ff_0c re_zin}}}

test invariants-7.4 {the corner of a listed miss that no longer misses fails} -body {
    lindex [cirfet::invariants::report [run good mended]] 0 end-1
} -result "ss_0c\t5.28\t48\t220\t500\tFAIL"

test invariants-7.5 {a misses line without a reason fails} -body {
    run good garbled
} -returnCodes error -match glob -result {invariants: misses */misses/garbled line 2: expected CORNER INVARIANT reason}

test invariants-7.6 {a misses line with an unknown invariant fails} -body {
    run good unknown
} -returnCodes error -match glob -result {invariants: misses */misses/unknown line 2: no invariant 's11_band', expected one of re_zin resonance m1_margin m2_margin}

test invariants-7.7 {a miss listed twice fails} -body {
    run good twice
} -returnCodes error -match glob -result {invariants: misses */misses/twice line 3: tt_0c re_zin listed twice}

test invariants-7.8 {a missing misses file fails} -body {
    run good absent
} -returnCodes error -match glob -result {invariants: misses */misses/absent: no such file}

test invariants-8.1 {a log with an ngspice error line fails, though its figures are there} -body {
    set folder [file join $root build tests invariants]
    file mkdir $folder
    set file [file join $folder error.log]
    set channel [open $file w]
    puts $channel "Error: singular matrix\nm1_margin_mv = 2.6e+02\nm2_margin_mv = 4.8e+02"
    close $channel
    cirfet::invariants::figures $file {m1_margin_mv m2_margin_mv}
} -returnCodes error -match glob -result {*error.log line 1: Error: singular matrix}

cleanupTests
