# Runs every cirfet/*.test under tcltest. A failing test named in
# tests/misses is a listed miss: printed, and not counted as failed.
package require tcltest 2.5

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests]
file mkdir $scratch
set log [file join $scratch tcltest.out]
file delete $log

# listed misses, in a namespace of their own, because the test files are
# sourced at global level and may use any plain name
namespace eval ::all {
    variable misses [dict create]
}
set listed [file join $root tests misses]
if {[file exists $listed]} {
    set handle [open $listed]
    foreach line [split [read $handle] \n] {
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} [string trim $line] -> name reason
        dict set ::all::misses $name $reason
    }
    close $handle
}

tcltest::configure -testdir [file join $root cirfet] -file *.test -singleproc 1 \
    -tmpdir $scratch -outfile $log -errfile $log
set total {Total 0 Passed 0 Skipped 0 Failed 0}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::total [array get numTests]
}
tcltest::runAllTests

set handle [open $log]
set output [read $handle]
close $handle
puts -nonewline $output

set failed {}
foreach {- name} [regexp -all -inline -line {^==== (\S+) .*FAILED$} $output] {
    lappend failed $name
}
set failed [lsort -unique $failed]
set missed {}
set unlisted {}
foreach name $failed {
    if {[dict exists $::all::misses $name]} {
        lappend missed $name
    } else {
        lappend unlisted $name
    }
}
set mended {}
dict for {name reason} $::all::misses {
    if {$name ni $failed} {
        lappend mended $name
    }
}

foreach name $missed {
    puts "listed miss: $name ([dict get $::all::misses $name])"
}
foreach name $mended {
    puts "listed miss that no longer fails (take it off tests/misses): $name"
}
set passed [dict get $total Passed]
set skipped [dict get $total Skipped]
if {$skipped} {
    puts "skipped tests are not allowed: $skipped"
}
puts "[llength $missed] listed misses"
puts "$passed passed, [llength $unlisted] failed"
exit [expr {[llength $unlisted] > 0 || [llength $mended] > 0 || $skipped > 0 || $passed == 0}]
