# Runs every .test file one folder below cirfet/ or tests/ under tcltest,
# each file in a tclsh of its own and as many at once as there are cores,
# then prints their output in the order of the files' names. A failing
# test named in tests/misses is a listed miss: printed, and not counted as
# failed.
package require tcltest 2.5

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests]
file mkdir $scratch

# One file, in a child: its output and its totals beside the scratch
# folder. The test files are sourced at global level and may use any plain
# name, so what the child needs after them is kept in a namespace.
if {[lindex $argv 0] eq "-one"} {
    namespace eval ::one {}
    set ::one::file [lindex $argv 1]
    set ::one::name [file tail $::one::file]
    set ::one::totals [file join $scratch $::one::name.totals]
    set own [file join $scratch tmp $::one::name]
    file mkdir $own
    set log [file join $scratch $::one::name.out]
    file delete $log
    tcltest::configure -testdir [file dirname $::one::file] -file $::one::name -singleproc 1 \
        -tmpdir $own -outfile $log -errfile $log
    set ::one::total {}
    proc tcltest::cleanupTestsHook {} {
        variable numTests
        set ::one::total [array get numTests]
    }
    tcltest::runAllTests
    set handle [open $::one::totals w]
    puts $handle $::one::total
    close $handle
    exit 0
}

# listed misses, in a namespace of their own
namespace eval ::all {
    variable misses [dict create]
    variable running 0
    variable crashed {}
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

# the files side by side, one child each
proc ::all::finished {name channel} {
    variable running
    variable crashed
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend crashed "$name: $message"
    }
    incr running -1
}

# The files by name: each name's output and totals go beside the scratch
# folder, so no two files may share one.
set files [dict create]
foreach file [glob -directory $root cirfet/*/*.test tests/*/*.test] {
    set name [file tail $file]
    if {[dict exists $files $name]} {
        puts "tests: two test files are named $name: [dict get $files $name] and $file"
        exit 1
    }
    dict set files $name $file
}
set names [lsort [dict keys $files]]
if {[catch {exec nproc} cores] || ![string is integer -strict $cores] || $cores < 1} {
    puts "tests: the number of cores could not be read: $cores"
    exit 1
}
foreach name $names {
    file delete [file join $scratch $name.out] [file join $scratch $name.totals]
}
foreach name $names {
    while {$::all::running >= $cores} {
        vwait ::all::running
    }
    set channel [open |[list [info nameofexecutable] [info script] -one [dict get $files $name] 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ::all::finished $name $channel]
    incr ::all::running
}
while {$::all::running > 0} {
    vwait ::all::running
}

# every file's output, and the totals summed
set output ""
set total {Total 0 Passed 0 Skipped 0 Failed 0}
foreach name $names {
    set log [file join $scratch $name.out]
    set counts [file join $scratch $name.totals]
    if {![file exists $log] || ![file exists $counts]} {
        lappend ::all::crashed "$name: no output or no totals"
        continue
    }
    set handle [open $log]
    append output [read $handle]
    close $handle
    set handle [open $counts]
    set counted [read $handle]
    close $handle
    foreach key [dict keys $total] {
        if {![dict exists $counted $key]} {
            lappend ::all::crashed "$name: no $key in its totals"
            continue
        }
        dict incr total $key [dict get $counted $key]
    }
}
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
foreach line $::all::crashed {
    puts "test file that did not finish: $line"
}
set passed [dict get $total Passed]
set skipped [dict get $total Skipped]
if {$skipped} {
    puts "skipped tests are not allowed: $skipped"
}
puts "[llength $missed] listed misses"
puts "$passed passed, [llength $unlisted] failed"
exit [expr {[llength $unlisted] > 0 || [llength $mended] > 0 || $skipped > 0 || $passed == 0
    || [llength $::all::crashed] > 0}]
