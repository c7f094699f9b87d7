package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root cirfet]
package require cirfet::wiring
package require cirfet::tables

set cases [file join $root tests cases]

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected) + 1e-30}
}

proc cell {name args} {
    return [dict merge [dict create file [file join $::cases wiring_$name.spice] \
        subckt wiring_$name] $args]
}

set small [cell small gate GA drain DA opposite GB units 2]
set large [cell large gate GA drain DA opposite GB units 4]
set unit [cell unit gate G drain D]

# reading the capacitors of one net

test wiring-1.1 {pieces NET__* are the net, and caps inside the net are left out} -body {
    set sums [cirfet::wiring::capacitance [dict get $small file] wiring_small GA]
    list [near [dict get $sums VSS] 3e-15] [near [dict get $sums DA] 1e-15] \
        [near [dict get $sums GB] 2e-15] [lsort [dict keys $sums]]
} -result {1 1 1 {DA GB VSS}}

test wiring-1.2 {gate load split into ground, own drain and opposite gate} -body {
    set load [cirfet::wiring::gate_load $small]
    list [near [dict get $load ground] 3e-15] [near [dict get $load drain] 1e-15] \
        [near [dict get $load gate] 2e-15]
} -result {1 1 1}

test wiring-1.3 {a unit without an opposite gate puts nothing there} -body {
    set load [cirfet::wiring::gate_load $unit]
    list [near [dict get $load ground] 1.5e-15] [near [dict get $load drain] 0.25e-15] \
        [dict get $load gate]
} -result {1 1 0.0}

# per unit and fixed parts

test wiring-2.1 {slope between the arrays, fixed part, and what is added to the unit} -body {
    set result [cirfet::wiring::per_unit $small $large $unit]
    list [near [dict get $result slope ground] 1e-15] [near [dict get $result slope drain] 0.5e-15] \
        [near [dict get $result slope gate] 2e-15] [near [dict get $result fixed ground] 1e-15] \
        [near [dict get $result fixed gate] -2e-15] [near [dict get $result added ground] -0.5e-15] \
        [near [dict get $result added drain] 0.25e-15]
} -result {1 1 1 1 1 1 1}

test wiring-2.2 {the arrays given the wrong way round fail} -body {
    cirfet::wiring::per_unit $large $small $unit
} -returnCodes error -match glob -result {*large array holds 2 units per side, not more than the 4*}

test wiring-2.3 {equal unit counts fail} -body {
    cirfet::wiring::per_unit $small [dict replace $large units 2] $unit
} -returnCodes error -match glob -result {*not more than the 2*}

test wiring-2.4 {a unit count that is not a whole number fails} -body {
    cirfet::wiring::per_unit [dict replace $small units 2.5] $large $unit
} -returnCodes error -match glob -result {*small array has no whole count*}

test wiring-2.5 {effective load doubles the opposite gate and carries the Miller gain} -body {
    near [cirfet::wiring::effective {ground 1e-15 drain 0.5e-15 gate 2e-15} 1.5] 6.25e-15
} -result 1

test wiring-2.6 {a negative Miller gain fails} -body {
    cirfet::wiring::effective {ground 1e-15 drain 0.5e-15 gate 2e-15} -0.1
} -returnCodes error -match glob -result {*Miller gain '-0.1'*}

test wiring-2.7 {the design note's table, in fF} -body {
    set lines [split [cirfet::wiring::table [cirfet::wiring::per_unit $small $large $unit]] \n]
    list [llength $lines] [lindex $lines end]
} -result {6 {| added to the tables, per unit | -0.500 | 0.250 | 2.000 |}}

# bad input

test wiring-3.1 {missing netlist} -body {
    cirfet::wiring::gate_load [cell none gate G drain D]
} -returnCodes error -match glob -result {*extracted netlist not found*wiring_none.spice}

test wiring-3.2 {subckt not in the file} -body {
    cirfet::wiring::capacitance [dict get $small file] other GA
} -returnCodes error -match glob -result {*subckt other not found*}

test wiring-3.3 {net that is not a port} -body {
    cirfet::wiring::capacitance [dict get $small file] wiring_small GC
} -returnCodes error -match glob -result {*GC is not a port*}

test wiring-3.4 {capacitor without a value} -body {
    cirfet::wiring::capacitance [file join $cases wiring_garbled.spice] wiring_unit G
} -returnCodes error -match glob -result {*not 'C a b value'*}

test wiring-3.5 {a unit suffix is not read as a plain number} -body {
    cirfet::wiring::capacitance [file join $cases wiring_suffix.spice] wiring_unit G
} -returnCodes error -match glob -result {*not 'C a b value'*}

test wiring-3.6 {a net with no capacitor fails rather than reading zero} -body {
    cirfet::wiring::capacitance [dict get $small file] wiring_small DB
} -returnCodes error -match glob -result {*no capacitor on DB*}

test wiring-3.7 {cell description without a drain} -body {
    cirfet::wiring::gate_load [dict remove $unit drain]
} -returnCodes error -match glob -result {*has no drain*}

# the project's extraction: hand figures from the drawing and Magic's rules

set extracted [file join $root build extracted]

# The GA buses of the leaf array each run beside a GB bus 0.315 um away on
# Metal3, and each A unit adds two unit pitches (3.2 um) to each of the two.
# Magic's sidewall rule for Metal3 is 37.679 aF/um over (s - 0.045 um).
# Per unit of a side the array grows by 3.2 um of each of the two gate bus
# pairs, beside each other on Metal3 at 0.615 um, and each side's pad bus
# crosses one pad of the other side's unit: Metal3 over 0.72 um by 0.21 um
# of Metal2, with the pad's two ends under the bus.
test wiring-4.1 {gate-to-gate coupling per unit against the hand figure} -body {
    set result [cirfet::wiring::leaf $root]
    set buses [expr {2 * 3.2 * 37.679e-18 / (0.615 - 0.045)}]
    set pads [expr {2 * (0.72 * 0.21 * 67.225e-18 + 2 * 0.21 * 36.907e-18)}]
    set hand [expr {$buses + $pads}]
    set ratio [expr {[dict get $result slope gate] / $hand}]
    list [format %.3f [expr {$hand * 1e15}]] [expr {$ratio > 0.85 && $ratio < 1.15}]
} -result {0.474 1}

# Rg of the strapped unit: its gate wiring, the kit's rint of the pair
# (rint / (W L) per finger, 25.05 ohm for two) shunted by the wiring
# capacitance in front of it, and 1.5 ohm of source and drain wiring
# worked out in the note on the leaf cell.
test wiring-4.2 {Rg of the unit in the tables against the hand sum} -body {
    set file [file join $extracted lna_unit_strap.spice]
    lassign [cirfet::wiring::subckt_lines $file lna_unit_strap] ports body
    set gate {}
    foreach line $body {
        if {[regexp {^Rw\d+ G G__\S+ (\S+)$} $line -> value]} {
            lappend gate $value
        }
    }
    set table [cirfet::tables::load [file join $root build tables tt_27.tsv]]
    set cgg [cirfet::tables::lookup $table Cgg VGS 0.7 0.6 0]
    set wiring [dict get [cirfet::wiring::gate_load [dict create file $file \
        subckt lna_unit_strap gate G drain D]] ground]
    set wiring [expr {$wiring + [dict get [cirfet::wiring::gate_load [dict create file $file \
        subckt lna_unit_strap gate G drain D]] drain]}]
    set intrinsic [expr {$cgg - $wiring}]
    set hand [expr {[lindex $gate 0] + 25.05 * ($intrinsic / $cgg) ** 2 + 1.5}]
    set simulated [cirfet::tables::lookup $table Rg VGS 0.7 0.6 0]
    list [llength $gate] [expr {abs($simulated / $hand - 1) <= 0.10}]
} -result {1 1}

# the core's signal nets

proc loads_fF {net} {
    set load [dict get [cirfet::wiring::core_loads [file join $::cases wiring_core.spice]] $net]
    lmap part {rails same own other differential} {format %.2f [expr {[dict get $load $part] * 1e15}]}
}

test wiring-5.1 {a drain net's load split by where it goes, pieces joined} -body {
    loads_fF dp
} -result {3.00 3.00 4.00 5.00 9.00}

test wiring-5.2 {the other side's net the other way round} -body {
    loads_fF dn
} -result {6.00 3.00 0.50 7.00 12.00}

test wiring-5.3 {a signal net with no capacitor fails} -body {
    set file [file join $root build tests wiring_core_bare.spice]
    file mkdir [file dirname $file]
    set channel [open [file join $cases wiring_core.spice]]
    set text [read $channel]
    close $channel
    set channel [open $file w]
    puts $channel [regsub -all -line {^C(?:5|13) .*$} $text {}]
    close $channel
    cirfet::wiring::core_loads $file
} -returnCodes error -match glob -result {*no capacitor on xpair_xn*}

test wiring-5.4 {a garbled capacitor fails} -body {
    cirfet::wiring::core_loads [file join $cases wiring_garbled.spice] wiring_unit
} -returnCodes error -match glob -result {*is not 'C a b value'*}

cleanupTests
