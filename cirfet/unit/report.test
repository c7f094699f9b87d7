package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root cirfet]
package require cirfet::report

set cases [file join $root tests cases]
set charts [file join $root build tests report_charts]

proc case {name} {
    return [file join $::cases report_$name.tsv]
}

proc with_gnuplot {program script} {
    set saved $::cirfet::report::gnuplot
    set ::cirfet::report::gnuplot $program
    try {
        uplevel 1 $script
    } finally {
        set ::cirfet::report::gnuplot $saved
    }
}

# The made-up pair: gm/ID 8, 10 and 12 are rows, and the extracted table
# has 0.96 ID, 0.8 Cgg, 0.9 Cgd and 1.5 Rg of the bare one.

# table

test report-1.1 {bare and extracted side by side} -body {
    cirfet::report::compare [case bare] [case extracted]
} -result {| gm/ID (S/A) | figure | bare | extracted | change |
|---|---|---|---|---|
| 8 | fT (GHz) | 15.67 | 18.80 | +20.0% |
| 8 | Cgg (fF) | 6.50 | 5.20 | -20.0% |
| 8 | Cgd (fF) | 2.02 | 1.82 | -10.0% |
| 8 | Cgd/Cgg | 0.311 | 0.350 | +12.5% |
| 8 | Rg (ohm) | 25.0 | 37.5 | +50.0% |
| 8 | ID (uA) | 80.0 | 76.8 | -4.0% |
| 10 | fT (GHz) | 10.61 | 12.73 | +20.0% |
| 10 | Cgg (fF) | 6.00 | 4.80 | -20.0% |
| 10 | Cgd (fF) | 1.92 | 1.73 | -10.0% |
| 10 | Cgd/Cgg | 0.320 | 0.360 | +12.5% |
| 10 | Rg (ohm) | 25.0 | 37.5 | +50.0% |
| 10 | ID (uA) | 40.0 | 38.4 | -4.0% |
| 12 | fT (GHz) | 6.94 | 8.33 | +20.0% |
| 12 | Cgg (fF) | 5.50 | 4.40 | -20.0% |
| 12 | Cgd (fF) | 1.82 | 1.64 | -10.0% |
| 12 | Cgd/Cgg | 0.331 | 0.372 | +12.5% |
| 12 | Rg (ohm) | 25.0 | 37.5 | +50.0% |
| 12 | ID (uA) | 20.0 | 19.2 | -4.0% |}

test report-1.2 {change is taken against the first table} -body {
    lindex [split [cirfet::report::compare [case extracted] [case bare]] \n] 2
} -result {| 8 | fT (GHz) | 18.80 | 15.67 | -16.7% |}

test report-1.3 {paths of a corner} -body {
    cirfet::report::files build/tables ss 27
} -result {build/tables/bare/ss_27.tsv build/tables/ss_27.tsv}

test report-1.4 {missing bare table} -body {
    cirfet::report::compare [case absent] [case extracted]
} -returnCodes error -match glob -result {*report_absent.tsv: no such file}

test report-1.5 {missing extracted table} -body {
    cirfet::report::compare [case bare] [case absent]
} -returnCodes error -match glob -result {*report_absent.tsv: no such file}

test report-1.6 {folder without tables} -body {
    cirfet::report::table [file join $root build tests report_no_tables]
} -returnCodes error -match glob -result {*report_no_tables/bare/tt_27.tsv: no such file}

test report-1.7 {garbled table} -body {
    cirfet::report::compare [case bare] [case garbled]
} -returnCodes error -match glob -result {*report_garbled.tsv line 11: '37.5x' is not a finite number}

test report-1.8 {gm/ID 8 below the range of the table} -body {
    cirfet::report::compare [case bare] [case narrow]
} -returnCodes error -match glob -result {*report_narrow.tsv: gm/ID 8 is outside the range 9 to 14 *}

test report-1.9 {zero bare value} -body {
    cirfet::report::change 0.0 1.0 Rg
} -returnCodes error -result {report: bare Rg is zero}

# ratios per corner

set bare [cirfet::tables::load [case bare]]
set extracted [cirfet::tables::load [case extracted]]

test report-3.1 {extracted against bare} -body {
    format %.6f [cirfet::report::ratio $bare $extracted fT 10]
} -result 1.200000

test report-3.2 {bare against extracted} -body {
    format %.6f [cirfet::report::ratio $extracted $bare fT 10]
} -result 0.833333

test report-3.3 {every corner and temperature} -setup {
    set folder [file join $root build tests report_folder]
    file mkdir [file join $folder bare]
    foreach corner {tt ss ff sf fs} {
        foreach temp {0 27 85} {
            file copy -force [case bare] [file join $folder bare ${corner}_$temp.tsv]
            file copy -force [case extracted] [file join $folder ${corner}_$temp.tsv]
        }
    }
} -body {
    lrange [split [cirfet::report::corners $folder] \n] 1 2
} -cleanup {
    file delete -force $folder
} -result {|---|---|---|---|---|---|---| {| mos_tt | 1.200 | 1.200 | 1.200 | 0.800 | 0.900 | 1.500 |}}

test report-3.4 {one table missing} -setup {
    set folder [file join $root build tests report_folder]
    file mkdir [file join $folder bare]
    foreach corner {tt ss ff sf fs} {
        foreach temp {0 27 85} {
            file copy -force [case bare] [file join $folder bare ${corner}_$temp.tsv]
            file copy -force [case extracted] [file join $folder ${corner}_$temp.tsv]
        }
    }
    file delete [file join $folder fs_85.tsv]
} -body {
    cirfet::report::corners $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*report_folder/fs_85.tsv: no such file}

# charts

test report-2.1 {gnuplot not found} -body {
    with_gnuplot gnuplot_absent {
        cirfet::report::chart [case bare] [case extracted] $charts absent title
    }
} -returnCodes error -result {report: gnuplot program 'gnuplot_absent' not found, install the Debian package gnuplot-nox}

test report-2.2 {gnuplot exits non-zero} -body {
    with_gnuplot false {
        cirfet::report::chart [case bare] [case extracted] $charts failing title
    }
} -returnCodes error -match glob -result {report: gnuplot failed on */failing.gp: *}

# Old charts with a good PNG signature must not pass for new ones
test report-2.3 {gnuplot exits zero and writes no PNG} -setup {
    file mkdir $charts
    foreach name {silent_fT.png silent_cgd_cgg.png} {
        set handle [open [file join $charts $name] wb]
        puts -nonewline $handle "\x89PNG\r\n\x1a\n"
        close $handle
    }
} -body {
    with_gnuplot true {
        cirfet::report::chart [case bare] [case extracted] $charts silent title
    }
} -returnCodes error -match glob -result {report: gnuplot wrote no PNG */silent_fT.png from */silent.gp}

test report-2.4 {two charts} -body {
    set written [cirfet::report::chart [case bare] [case extracted] $charts pair {made-up pair}]
    set result {}
    foreach file $written {
        lappend result [file tail $file] [cirfet::report::png $file]
    }
    set result
} -result {pair_fT.png 1 pair_cgd_cgg.png 1}

test report-2.5 {chart data from 5 to 20 S/A} -body {
    set handle [open [file join $charts pair.tsv]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    list [lindex $lines 0] [llength $lines] [lindex $lines 2] [lindex $lines end]
} -result [list "# made by\tcirfet charts" 63 \
    "5\t24.4947\t29.3936\t0.299429\t0.336857" "20\t3.53678\t4.24413\t0.36\t0.405"]

test report-2.6 {chart range below the table} -body {
    cirfet::report::chart [case bare] [case narrow] $charts narrow title
} -returnCodes error -match glob -result {*report_narrow.tsv: gm/ID 5 is outside the range 9 to 14 *}

file delete -force $charts
cleanupTests
