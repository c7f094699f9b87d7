package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root cirfet layout guard_ring.py]
set fixtures [file join $root build tests guard_ring]

# Exit status and output of one run, stderr folded in. A run that cannot
# start at all, such as with PYTHON_EXE unset, raises an error.
proc run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc guard {gds cell {width 0.8}} {
    run $::env(PYTHON_EXE) $::script $gds $cell $width
}

# status and last line of the check on one fixture
proc fixture {case {width 0.8}} {
    lassign [guard [file join $::fixtures guard_ring_$case.gds] ring_$case $width] status output
    list $status [lindex [split $output \n] end]
}

proc faults {output} {
    lsearch -all -inline [split $output \n] {guard ring: FAIL *}
}

set made [catch {
    file mkdir $fixtures
    run $env(PYTHON_EXE) [file join $root tests cases guard_ring_make.py] $fixtures
} written]

test guard_ring-1.0 {the fixtures are written} {
    list $made $written
} {0 {0 {}}}

# a clean ring

test guard_ring-1.1 {a ring of 0.8 um segments around one device passes} {
    fixture clean
} {0 {guard ring: pass ring_clean}}

test guard_ring-1.2 {a device whose Activ abuts the inner edge of the ring passes} {
    fixture abut
} {0 {guard ring: pass ring_abut}}

test guard_ring-1.3 {the summary counts the ring's contacts and the devices inside} {
    lassign [guard [file join $fixtures guard_ring_clean.gds] ring_clean] status output
    lindex [split $output \n] 0
} {closed rings: 1 within (-0.800, -0.800)-(4.000, 4.000), at least 0.800 um wide, 20 contacts, nMOS active shapes inside: 1 of 1}

# closure

test guard_ring-2.1 {a gap of one grid step in Activ opens the ring and is placed} {
    fixture gap
} {1 {guard ring: FAIL ring_gap: ring is open: a gap 0.005 um by 0.800 um at (2.397, 3.600)}}

test guard_ring-2.2 {sides that meet only at a corner leave the ring open} {
    fixture corner
} {1 {guard ring: FAIL ring_corner: ring is open: a gap 0.800 um by 0.800 um at (-0.400, -0.400)}}

test guard_ring-2.3 {GatPoly across the ring cuts the tap} {
    fixture poly
} {1 {guard ring: FAIL ring_poly: ring is open: a gap 0.800 um by 0.130 um at (3.600, 1.600)}}

test guard_ring-2.4 {NWell across the ring cuts the tap} {
    fixture nwell
} {1 {guard ring: FAIL ring_nwell: ring is open: a gap 0.800 um by 0.400 um at (-0.400, 1.200)}}

test guard_ring-2.5 {a straight row of segments is no ring} {
    fixture bar
} {1 {guard ring: FAIL ring_bar: ptap does not close into a ring around (1.600, -0.400)}}

test guard_ring-2.6 {a stray tap square beside the ring does not hide its gap} {
    fixture gap_island
} {1 {guard ring: FAIL ring_gap_island: ring is open: a gap 0.005 um by 0.800 um at (2.397, 3.600)}}

test guard_ring-2.7 {two gaps that split the ring in two are both placed} {
    lassign [guard [file join $fixtures guard_ring_gap_two.gds] ring_gap_two] status output
    list $status [faults $output]
} {1 {{guard ring: FAIL ring_gap_two: ring is open: a gap 0.800 um by 0.005 um at (-0.400, 1.597)} {guard ring: FAIL ring_gap_two: ring is open: a gap 0.800 um by 0.005 um at (3.600, 2.397)}}}

# width

test guard_ring-3.1 {a ring one grid step narrower than 0.8 um fails where it is narrow} {
    fixture narrow
} {1 {guard ring: FAIL ring_narrow: ring is 0.795 um wide, narrower than 0.800 um, at (1.200, 3.597)}}

test guard_ring-3.2 {a step of 0.795 then 0.790 um is reported once at the least width} {
    lassign [guard [file join $fixtures guard_ring_narrow_two.gds] ring_narrow_two] status output
    list $status [faults $output]
} {1 {{guard ring: FAIL ring_narrow_two: ring is 0.790 um wide, narrower than 0.800 um, at (1.618, 3.597)}}}

test guard_ring-3.3 {a step of 0.790 then 0.795 um is reported once at the least width} {
    lassign [guard [file join $fixtures guard_ring_narrow_two_swapped.gds] ring_narrow_two_swapped] status output
    list $status [faults $output]
} {1 {{guard ring: FAIL ring_narrow_two_swapped: ring is 0.790 um wide, narrower than 0.800 um, at (1.581, 3.597)}}}

test guard_ring-3.4 {the clean ring checked one grid step wider than drawn fails on every side} {
    lassign [guard [file join $fixtures guard_ring_clean.gds] ring_clean 0.805] status output
    list $status [llength [faults $output]] [lindex [faults $output] 0]
} {1 4 {guard ring: FAIL ring_clean: ring is 0.800 um wide, narrower than 0.805 um, at (-0.400, 1.600)}}

# enclosure

test guard_ring-4.1 {a device one grid step outside the ring fails and is named} {
    fixture outside
} {1 {guard ring: FAIL ring_outside: nMOS active (4.005, 0.600)-(5.205, 2.600) lies outside the ring at (4.605, 1.600)}}

test guard_ring-4.2 {two devices outside, left written first: the left one is named first} {
    lassign [guard [file join $fixtures guard_ring_outside_two.gds] ring_outside_two] status output
    list $status [llength [faults $output]] [lindex [faults $output] 0]
} {1 2 {guard ring: FAIL ring_outside_two: nMOS active (-2.005, 0.600)-(-0.805, 2.600) lies outside the ring at (-1.405, 1.600)}}

test guard_ring-4.3 {two devices outside, right written first: the left one is still named first} {
    lassign [guard [file join $fixtures guard_ring_outside_two_swapped.gds] ring_outside_two_swapped] status output
    list $status [llength [faults $output]] [lindex [faults $output] 0]
} {1 2 {guard ring: FAIL ring_outside_two_swapped: nMOS active (-2.005, 0.600)-(-0.805, 2.600) lies outside the ring at (-1.405, 1.600)}}

test guard_ring-4.4 {n+ diffusion without a gate outside the ring fails as well} {
    fixture diffusion
} {1 {guard ring: FAIL ring_diffusion: nMOS active (4.005, 0.600)-(4.805, 1.400) lies outside the ring at (4.405, 1.000)}}

# Metal1 and contacts

test guard_ring-5.1 {a gap of one grid step in the ring's Metal1 fails and is placed} {
    fixture metal_gap
} {1 {guard ring: FAIL ring_metal_gap: Metal1 over the ring is open: a gap 0.800 um by 0.005 um at (3.600, 3.197)}}

test guard_ring-5.2 {a ring without contacts fails} {
    fixture no_contact
} {1 {guard ring: FAIL ring_no_contact: no Cont joins the ring's Metal1 to the tap, ring around (1.600, 1.600)}}

# bad input

test guard_ring-6.1 {a missing GDS fails} -body {
    fixture missing
} -match glob -result {1 {guard ring: FAIL ring_missing: GDS file */guard_ring_missing.gds does not exist}}

test guard_ring-6.2 {random bytes fail as no GDSII stream} -body {
    fixture garbled
} -match glob -result {1 {guard ring: FAIL ring_garbled: */guard_ring_garbled.gds is not a GDSII stream*}}

test guard_ring-6.3 {random bytes after a GDSII header fail in the reader} -body {
    fixture garbled_header
} -match glob -result {1 {guard ring: FAIL ring_garbled_header: cannot read */guard_ring_garbled_header.gds: *}}

test guard_ring-6.4 {a GDS cut short fails} -body {
    fixture truncated
} -match glob -result {1 {guard ring: FAIL ring_truncated: cannot read *: Unexpected end-of-file*}}

test guard_ring-6.5 {a folder in place of the GDS fails} -body {
    guard $fixtures ring_clean
} -match glob -result {1 {guard ring: FAIL ring_clean: * is not a file}}

test guard_ring-6.6 {a cell that is not in the file fails} -body {
    guard [file join $fixtures guard_ring_clean.gds] ring_nothing
} -match glob -result {1 {guard ring: FAIL ring_nothing: cell ring_nothing is not in */guard_ring_clean.gds}}

test guard_ring-6.7 {a cell with no ring fails} {
    fixture no_ring
} {1 {guard ring: FAIL ring_no_ring: no ptap in the cell (Activ under pSD, outside NWell and GatPoly)}}

test guard_ring-6.8 {a ring around no device fails} {
    fixture no_device
} {1 {guard ring: FAIL ring_no_device: no nMOS device in the cell (Activ outside pSD and NWell, crossed by GatPoly)}}

test guard_ring-6.9 {a garbled, a zero and an off-grid width fail} {
    set gds [file join $fixtures guard_ring_clean.gds]
    list [guard $gds ring_clean 0.8x] [guard $gds ring_clean 0] [guard $gds ring_clean 0.8004]
} {{1 {guard ring: FAIL ring_clean: ring width '0.8x' is not a positive number of um}} {1 {guard ring: FAIL ring_clean: ring width '0' is not a positive number of um}} {1 {guard ring: FAIL ring_clean: ring width 0.8004 um is not a whole number of 0.001 um grid steps}}}

test guard_ring-6.10 {a missing argument fails} {
    lindex [run $env(PYTHON_EXE) $script [file join $fixtures guard_ring_clean.gds] ring_clean] 0
} 2

# the built leaf array, as `make leaf` writes it

test guard_ring-7.1 {the leaf array's ring passes} {
    lassign [guard [file join $root build gds lna_leaf_array.gds] lna_leaf_array] status output
    list $status [lindex [split $output \n] end]
} {0 {guard ring: pass lna_leaf_array}}

test guard_ring-7.2 {the cirfet command checks the leaf array at the tie pitch} {
    run [info nameofexecutable] [file join $root bin cirfet] check guard-ring lna_leaf_array
} {0 {closed rings: 1 within (-2.000, -2.000)-(11.600, 5.200), at least 0.800 um wide, 48 contacts, nMOS active shapes inside: 6 of 6
guard ring: pass lna_leaf_array}}

test guard_ring-7.3 {the cirfet command fails without PYTHON_EXE} {
    run env -u PYTHON_EXE [info nameofexecutable] [file join $root bin cirfet] check guard-ring lna_leaf_array
} {1 {PYTHON_EXE is not set, so the guard ring of lna_leaf_array cannot be checked}}

test guard_ring-7.4 {the cirfet command fails on a cell that was not built} -body {
    run [info nameofexecutable] [file join $root bin cirfet] check guard-ring lna_nothing
} -match glob -result {1 {guard ring: FAIL lna_nothing: GDS file */build/gds/lna_nothing.gds does not exist}}

test guard_ring-7.5 {the cirfet command refuses a path for a cell name} {
    lindex [run [info nameofexecutable] [file join $root bin cirfet] check guard-ring ../lna_leaf_array] 0
} 2

cleanupTests
