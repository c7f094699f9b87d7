package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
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

# the pair fixtures

set runs [file join $root build tests wiring_pair]
file mkdir $runs

proc pair_cell {name units} {
    dict create file [file join $::cases $name.spice] subckt $name units $units
}

# one part of the wiring as {key value} in fF, keys sorted
proc fF {sums} {
    set result {}
    foreach key [lsort [dict keys $sums]] {
        set text [format %.3f [expr {[dict get $sums $key] * 1e15}]]
        lappend result $key [regsub {^-(0\.0+)$} $text {\1}]
    }
    return $result
}

proc parts_fF {wiring} {
    lmap part {rail same own cross} {fF [dict get $wiring $part]}
}

test wiring-6.1 {each capacitor of a pair fixture in its part, own and cross the mean of the sides} -body {
    parts_fF [cirfet::wiring::pair_couplings [file join $cases wiring_pair.spice] wiring_pair]
} -result {{d 2.000 g 2.000 s 5.000 x 0.500} {d 0.250 g 8.000} {{g s} 3.000 {x d} 1.000} {{g x} 0.400 {s d} 0.800}}

test wiring-6.2 {a capacitor inside one net and one between two nets off the pair are left out} -body {
    set with [cirfet::wiring::pair_couplings [file join $cases wiring_pair.spice] wiring_pair]
    set sum 0.0
    foreach part {rail same own cross} {
        foreach value [dict values [dict get $with $part]] {
            set sum [expr {$sum + $value}]
        }
    }
    # 1+3+4+6+0.5+0.5+2+2 halved, 7+1+0.25 whole, 2+4+1+1+0.6+0.2+1.6 halved
    near $sum [expr {(19.0 / 2 + 8.25 + 10.4 / 2) * 1e-15}]
} -result 1

test wiring-6.3 {the larger fixture: both sides of each part, and same s that the small one lacks} -body {
    parts_fF [cirfet::wiring::pair_couplings [file join $cases wiring_pair_large.spice] wiring_pair_large]
} -result {{d 2.000 g 3.000 s 9.000 x 4.500} {d 0.250 g 12.000 s 1.000} {{g s} 5.000 {g x} 0.800 {x d} 1.000} {{g x} 0.400 {s d} 1.600}}

test wiring-6.4 {node pairs come in the order g s x d whichever way they are given} -body {
    list [cirfet::wiring::node_pair d x] [cirfet::wiring::node_pair x d] [cirfet::wiring::node_pair s g] \
        [cirfet::wiring::node_pair g d]
} -result {{x d} {x d} {g s} {g d}}

test wiring-6.5 {a net of the pair with only a capacitor inside itself fails} -body {
    cirfet::wiring::pair_couplings [file join $cases wiring_pair_bad.spice] wiring_pair_bare
} -returnCodes error -match glob -result {*no capacitor on dn of wiring_pair_bare*}

test wiring-6.6 {a garbled capacitor line of a pair fixture fails} -body {
    cirfet::wiring::pair_couplings [file join $cases wiring_pair_bad.spice] wiring_pair_garbled
} -returnCodes error -match glob -result {*capacitor line 3 of wiring_pair_garbled*not 'C a b value'*}

test wiring-6.7 {a missing pair fixture fails} -body {
    cirfet::wiring::pair_couplings [file join $cases wiring_pair_none.spice] wiring_pair_none
} -returnCodes error -match glob -result {*extracted netlist not found*wiring_pair_none.spice}

test wiring-6.8 {the strapped unit's own wiring between D, G and S and to the substrate} -body {
    fF [cirfet::wiring::unit_own [file join $cases wiring_pair_unit.spice] wiring_pair_unit]
} -result {d 5.000 ds 1.000 g 4.000 gd 2.000 gs 3.000 s 6.000}

test wiring-6.9 {a garbled capacitor of the unit fails} -body {
    cirfet::wiring::unit_own [file join $cases wiring_garbled.spice] wiring_unit
} -returnCodes error -match glob -result {*not 'C a b value'*}

# per input unit: the tables' unit is own {ds 0.1 gd 0.2 gs 0.3 g 0.4 d 0.5
# s 0.6} fF and the cascode ratio 2, so the tables hold per input unit rail
# g 0.4, s 0.6, x 0.5 + 2 (0.6 + 0.3) = 2.3, d 2 (0.5 + 0.2) = 1.4 and own
# {g s} 0.3, {g x} 0.2, {s x} 0.1, {x d} 2 0.1 = 0.2
set pair_small [pair_cell wiring_pair 2]
set pair_large [pair_cell wiring_pair_large 4]
set pair_own [dict create ds 0.1e-15 gd 0.2e-15 gs 0.3e-15 g 0.4e-15 d 0.5e-15 s 0.6e-15]

test wiring-7.1 {per input unit: slope less the tabled unit, and the fixed part} -body {
    set result [cirfet::wiring::pair_per_unit $pair_small $pair_large $pair_own 2]
    list [parts_fF [dict get $result slope]] [parts_fF [dict get $result fixed]]
} -result {{{d -1.400 g 0.100 s 1.400 x -0.300} {d 0.000 g 2.000 s 0.500 x 0.000} {{g s} 0.700 {g x} 0.200 {s x} -0.100 {x d} -0.200} {{g s} 0.000 {g x} 0.000 {s d} 0.400 {s x} 0.000 {x d} 0.000}} {{d 2.000 g 1.000 s 1.000 x -3.500} {d 0.250 g 4.000 s -1.000 x 0.000} {{g s} 1.000 {g x} -0.800 {s x} 0.000 {x d} 1.000} {{g s} 0.000 {g x} 0.400 {s d} 0.000 {s x} 0.000 {x d} 0.000}}}

test wiring-7.2 {a tabled coupling that neither fixture holds still comes off the slope} -body {
    set result [cirfet::wiring::pair_per_unit $pair_small $pair_large $pair_own 2]
    expr {[dict exists $result slope own {s x}] ? [fF [dict create {s x} [dict get $result slope own {s x}]]] : "none"}
} -result {{s x} -0.100}

test wiring-7.3 {the fixtures given the wrong way round fail} -body {
    cirfet::wiring::pair_per_unit $pair_large $pair_small $pair_own 2
} -returnCodes error -match glob -result {*large fixture holds 2 units per side, not more than the 4*}

test wiring-7.4 {equal unit counts fail} -body {
    cirfet::wiring::pair_per_unit $pair_small [dict replace $pair_large units 2] $pair_own 2
} -returnCodes error -match glob -result {*large fixture holds 2 units per side, not more than the 2*}

test wiring-7.5 {a large fixture one unit larger holds} -body {
    set result [cirfet::wiring::pair_per_unit $pair_small [dict replace $pair_large units 3] $pair_own 2]
    fF [dict get $result slope same]
} -result {d 0.000 g 4.000 s 1.000 x 0.000}

test wiring-7.6 {a unit count that is not a whole number fails} -body {
    cirfet::wiring::pair_per_unit [dict replace $pair_small units 2.5] $pair_large $pair_own 2
} -returnCodes error -match glob -result {*small fixture has no whole count*}

test wiring-7.7 {no units fail, one unit holds} -body {
    list [catch {cirfet::wiring::pair_per_unit [dict replace $pair_small units 0] $pair_large $pair_own 2} message] \
        [string match {*small fixture has no whole count*} $message] \
        [catch {cirfet::wiring::pair_per_unit [dict replace $pair_small units 1] $pair_large $pair_own 2}]
} -result {1 1 0}

test wiring-7.8 {a fixture without a unit count fails} -body {
    cirfet::wiring::pair_per_unit $pair_small [dict remove $pair_large units] $pair_own 2
} -returnCodes error -match glob -result {*large fixture has no whole count*}

test wiring-7.9 {a tabled unit without its own wiring fails} -body {
    cirfet::wiring::pair_per_unit $pair_small $pair_large [dict remove $pair_own gd] 2
} -returnCodes error -match glob -result {*gd*}

set pair_fixtures [dict create \
    ratios [dict create 2 [cirfet::wiring::pair_per_unit $pair_small $pair_large $pair_own 2]] \
    spread {gate {4.0 1.0 0.25} source {2.0 0.5 0.1}} largest 4]

test wiring-7.10 {the wiring at three units, between the fixtures, is fixed + 3 slope} -body {
    set at [cirfet::wiring::pair_at $pair_fixtures 2.0 3]
    set values [dict get $pair_fixtures ratios 2]
    set ok 1
    foreach part {rail same own cross} {
        dict for {key slope} [dict get $values slope $part] {
            if {![near [dict get $at $part $key] [expr {[dict get $values fixed $part $key] + 3 * $slope}]]} {
                set ok 0
            }
        }
    }
    list $ok [parts_fF $at] [near [dict get $at gate] [expr {4.0 / 3 + 1.0 + 0.75}]] \
        [near [dict get $at source] [expr {2.0 / 3 + 0.5 + 0.3}]]
} -result {1 {{d -2.200 g 1.300 s 5.200 x -4.400} {d 0.250 g 10.000 s 0.500 x 0.000} {{g s} 3.100 {g x} -0.200 {s x} -0.300 {x d} 0.400} {{g s} 0.000 {g x} 0.400 {s d} 1.200 {s x} 0.000 {x d} 0.000}} 1 1}

test wiring-7.11 {a cascode ratio that no fixture has fails} -body {
    cirfet::wiring::pair_at $pair_fixtures 3 3
} -returnCodes error -match glob -result {*no pair fixture has the cascode ratio 3}

# SPICE numbers and the resistance of a net's spread

test wiring-8.1 {SPICE numbers with each suffix, plain, and garbage} -body {
    set result {}
    foreach {text value} {1.5meg 1.5e6 2MEG 2e6 3k 3e3 4m 4e-3 5u 5e-6 6n 6e-9 7p 7e-12 8f 8e-15 \
            9g 9e9 1t 1e12 2.5 2.5 1e3 1e3} {
        lappend result [near [cirfet::wiring::si $text] $value]
    }
    lappend result [cirfet::wiring::si 1x] [cirfet::wiring::si k] [cirfet::wiring::si ""] \
        [cirfet::wiring::si 1kk] [cirfet::wiring::si 1e3meg]
    set result
} -result {1 1 1 1 1 1 1 1 1 1 1 1 {} {} {} {} 1000000000.0}

test wiring-8.2 {the resistors and devices of a subckt, values with suffixes read} -body {
    lassign [cirfet::wiring::network [file join $cases wiring_pair_network.spice] wiring_pair_ladder] \
        ports resistors devices
    list $ports [lmap r $resistors {lindex $r 2}] [llength $devices] [lindex $devices 1]
} -result {{D G S VSS} {1.0 1.0 2.0 2.0 1.0 1.0} 3 {S__b G__b D VSS}}

test wiring-8.3 {a resistor of zero fails} -body {
    cirfet::wiring::network [file join $cases wiring_pair_network.spice] wiring_pair_rzero
} -returnCodes error -match glob -result {*resistor line 1 of wiring_pair_rzero*not 'R a b value'*}

test wiring-8.4 {a resistor with a value that is no number fails} -body {
    cirfet::wiring::network [file join $cases wiring_pair_network.spice] wiring_pair_rgarbled
} -returnCodes error -match glob -result {*resistor line 1 of wiring_pair_rgarbled*not 'R a b value'*}

test wiring-8.5 {a resistor without a value fails} -body {
    cirfet::wiring::network [file join $cases wiring_pair_network.spice] wiring_pair_rshort
} -returnCodes error -match glob -result {*resistor line 1 of wiring_pair_rshort*not 'R a b value'*}

# G -> 1 -> G__a -> 1 -> G__b with half an ampere drawn at each of G__a and
# G__b: V(G__a) = 1, V(G__b) = 1.5, the mean 1.25 ohm, as a line of R over
# many devices gives R / 3. Weighted by a node given twice, G__a draws 2/3:
# V(G__a) = 1, V(G__b) = 4/3, the mean (2 + 4/3) / 3 = 10/9 ohm.
test wiring-8.6 {spread of a ladder through ngspice, a node given twice weighted} -body {
    set file [file join $cases wiring_pair_network.spice]
    list [near [cirfet::wiring::spread [file join $runs ladder] $file wiring_pair_ladder G {G__a G__b}] 1.25 1e-6] \
        [near [cirfet::wiring::spread [file join $runs twice] $file wiring_pair_ladder G {G__a G__b G__a}] \
            [expr {10.0 / 9}] 1e-6] \
        [near [cirfet::wiring::spread [file join $runs far] $file wiring_pair_ladder G {G__b}] 2.0 1e-6]
} -result {1 1 1}

test wiring-8.7 {spread from a net that is not a port fails} -body {
    cirfet::wiring::spread [file join $runs notport] [file join $cases wiring_pair_network.spice] \
        wiring_pair_ladder G__a {G__b}
} -returnCodes error -match glob -result {*G__a is not a port of wiring_pair_ladder*}

test wiring-8.8 {spread to no device fails} -body {
    cirfet::wiring::spread [file join $runs nodevice] [file join $cases wiring_pair_network.spice] \
        wiring_pair_ladder G {}
} -returnCodes error -match glob -result {*no device of G in wiring_pair_ladder*}

test wiring-8.9 {spread to a node off the net fails} -body {
    cirfet::wiring::spread [file join $runs offnet] [file join $cases wiring_pair_network.spice] \
        wiring_pair_ladder G {G__a S__b}
} -returnCodes error -match glob -result {*S__b*}

# gate G__a, G__b as above; source S -> 2 -> S__a -> 2 -> S__b: 2 and 3,
# the mean 2.5 ohm. X2 has its gate on G and no end on S, X3 is no MOS
# device, and the loop G__b -> S__a, S -> G lies on neither net alone.
test wiring-8.10 {the gate's and the source's spread in front of the input devices} -body {
    set spread [cirfet::wiring::input_spread [file join $runs input_spread] \
        [file join $cases wiring_pair_network.spice] wiring_pair_ladder G S ""]
    list [near [dict get $spread gate] 1.25 1e-6] [near [dict get $spread source] 2.5 1e-6]
} -result {1 1}

test wiring-8.11 {the terminals of cap_cmim on a net} -body {
    set file [file join $cases wiring_pair_network.spice]
    list [cirfet::wiring::capacitor_terminals $file wiring_pair_input cap_cmim GP] \
        [cirfet::wiring::capacitor_terminals $file wiring_pair_input cap_cmim INP]
} -result {GP__b INP__a}

test wiring-8.12 {no cap_cmim on the net fails} -body {
    cirfet::wiring::capacitor_terminals [file join $cases wiring_pair_network.spice] wiring_pair_input cap_cmim IBIAS
} -returnCodes error -match glob -result {*no cap_cmim on IBIAS in wiring_pair_input*}

test wiring-8.13 {the input fixture's series resistance from Cc's top plate to GP} -body {
    set result [cirfet::wiring::input [file join $cases wiring_pair_network.spice] wiring_pair_input \
        [file join $runs input]]
    list [fF [dict remove $result series]] [near [dict get $result series] 5.0 1e-6]
} -result {{bridge 0.500 gate 2.000 input 1.000} 1}

test wiring-8.14 {without a folder the input has no series resistance} -body {
    dict exists [cirfet::wiring::input [file join $cases wiring_pair_network.spice] wiring_pair_input] series
} -result 0

# the spread as a / n + b + c n

proc spread_points {a b c counts} {
    lmap n $counts {list $n [expr {$a / double($n) + $b + $c * $n}]}
}

test wiring-9.1 {a, b and c recovered from three points, in any order} -body {
    set result {}
    foreach counts {{2 4 8} {8 2 4} {4 8 2}} {
        lassign [cirfet::wiring::spread_fit [spread_points 4.0 1.0 0.25 $counts]] a b c
        lappend result [expr {[near $a 4.0] && [near $b 1.0] && [near $c 0.25]}]
    }
    lassign [cirfet::wiring::spread_fit [spread_points 30.0 -2.0 0.05 {8 16 32}]] a b c
    lappend result [expr {[near $a 30.0] && [near $b -2.0] && [near $c 0.05]}]
} -result {1 1 1 1}

test wiring-9.2 {two points, and four, fail} -body {
    list [catch {cirfet::wiring::spread_fit [spread_points 4.0 1.0 0.25 {2 4}]} message] $message \
        [catch {cirfet::wiring::spread_fit [spread_points 4.0 1.0 0.25 {2 4 8 16}]}]
} -result {1 {wiring: a spread fit takes three points, not 2} 1}

test wiring-9.3 {a garbled point fails} -body {
    set result {}
    foreach point {{x 3.0} {4 abc} {4} {0 3.0} {-2 3.0}} {
        set points [lreplace [spread_points 4.0 1.0 0.25 {2 4 8}] 1 1 $point]
        lappend result [catch {cirfet::wiring::spread_fit $points} message] \
            [string match {*spread point*is not a count and a value} $message]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1}

test wiring-9.4 {a point with more than a count and a value fails} -body {
    cirfet::wiring::spread_fit [lreplace [spread_points 4.0 1.0 0.25 {2 4 8}] 1 1 {4 3.0 7}]
} -returnCodes error -match glob -result {*spread point*is not a count and a value}

test wiring-9.5 {an infinite value fails} -body {
    cirfet::wiring::spread_fit [lreplace [spread_points 4.0 1.0 0.25 {2 4 8}] 1 1 {4 Inf}]
} -returnCodes error -match glob -result {*spread point*is not a count and a value}

test wiring-9.6 {points that do not fix the fit fail} -body {
    cirfet::wiring::spread_fit [spread_points 4.0 1.0 0.25 {2 4 4}]
} -returnCodes error -match glob -result {*do not fix a / n + b + c n}

# the project's pair fixtures, as make leaf-pex extracts them

test wiring-10.1 {every cascode ratio of the pair fixtures, the largest count they all reach} -body {
    set fixtures [cirfet::wiring::pair_fixtures $root [file join $runs fixtures]]
    set keys {}
    foreach ratio [lsort -real [dict keys [dict get $fixtures ratios]]] {
        set at [cirfet::wiring::pair_at $fixtures $ratio 16]
        set missing {}
        foreach {part names} {rail {g s x d} same {g s x d} own {{g s} {g x} {x d}} cross {{g s} {g x} {x d}}} {
            foreach name $names {
                if {![dict exists $at $part $name]} {
                    lappend missing "$part $name"
                }
            }
        }
        lappend keys $ratio $missing [expr {[dict get $at gate] > 0 && [dict get $at source] > 0}]
    }
    list $keys [dict get $fixtures largest] [lmap part {gate source} {llength [dict get $fixtures spread $part]}]
} -result {{0.25 {} 1 0.5 {} 1 1 {} 1} 256 {3 3}}

# The fit runs through the three fixtures of ratio 1 (8, 16 and 32 units),
# less the strapped unit's own spread shared by the n units, so at each of
# them it gives back what ngspice solves on the fixture.
test wiring-10.2 {the spreads at the fixtures' counts: the fixture's less the strapped unit's over n} -body {
    set fixtures [cirfet::wiring::pair_fixtures $root [file join $runs fixtures]]
    set extracted [file join $root build extracted]
    set unit [cirfet::wiring::input_spread [file join $runs at unit] \
        [file join $extracted lna_unit_strap.spice] lna_unit_strap G S ""]
    set result {}
    foreach n {8 16 32} {
        set fixture [cirfet::wiring::input_spread [file join $runs at $n] \
            [file join $extracted lna_pair_${n}_$n.spice] lna_pair_${n}_$n]
        set at [cirfet::wiring::pair_at $fixtures 1 $n]
        foreach part {gate source} {
            lappend result [near [dict get $at $part] \
                [expr {[dict get $fixture $part] - [dict get $unit $part] / double($n)}] 1e-6]
        }
        # the mirror's spread is the pair's own; the unit holds no mirror
        lappend result [near [dict get $at mirror] [dict get $fixture mirror] 1e-6]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1}

# pair_fixtures on a hand root: fixtures cut from wiring_pair.spice with
# each capacitor n^2 times its value, so each pair of counts gives its own
# slope; ratio 1 at 4, 2 and 6 units (out of order), ratio 2 at 4 and 2

proc hand_root {name order} {
    set root [file join $::runs $name]
    file mkdir [file join $root cirfet layout] [file join $root build extracted]
    set channel [open [file join $::cases wiring_pair.spice]]
    set text [read $channel]
    close $channel
    set list {}
    foreach {n1 n2} $order {
        set lines {}
        foreach line [split $text \n] {
            if {[regexp {^(Cw\d+ \S+ \S+) (\S+)$} $line -> head value]} {
                set line "$head [expr {$value * $n1 * $n1}]"
            }
            lappend lines [string map [list wiring_pair lna_pair_${n1}_$n2] $line]
        }
        set channel [open [file join $root build extracted lna_pair_${n1}_$n2.spice] w]
        puts $channel [join $lines \n]
        close $channel
        lappend list [list lna_pair_${n1}_$n2 $n1 $n2 0]
    }
    file copy -force [file join $::root build extracted lna_unit_strap.spice] [file join $root build extracted]
    set channel [open [file join $root cirfet layout pair.tcl] w]
    puts $channel "namespace eval ::cirfet::pair {}\nproc ::cirfet::pair::fixture_list {} {return [list $list]}"
    close $channel
    return $root
}

test wiring-11.1 {the largest count is the least of the ratios' greatest, in either order} -body {
    set a [cirfet::wiring::pair_fixtures [hand_root root_a {4 4 2 2 6 6 4 8 2 4}] [file join $runs root_a runs]]
    set b [cirfet::wiring::pair_fixtures [hand_root root_b {4 8 2 4 4 4 2 2 6 6}] [file join $runs root_b runs]]
    list [dict get $a largest] [dict get $b largest] [lsort [dict keys [dict get $a ratios]]]
} -result {4 4 {1 2}}

test wiring-11.2 {each ratio's wiring from its two largest fixtures, whatever their order} -body {
    set root [hand_root root_a {4 4 2 2 6 6 4 8 2 4}]
    set fixtures [cirfet::wiring::pair_fixtures $root [file join $runs root_a runs]]
    set extracted [file join $root build extracted]
    set own [cirfet::wiring::unit_own [file join $extracted lna_unit_strap.spice]]
    proc hand_cell {extracted n1 n2} {
        dict create file [file join $extracted lna_pair_${n1}_$n2.spice] subckt lna_pair_${n1}_$n2 units $n1
    }
    list [expr {[dict remove [dict get $fixtures ratios 1] segments drops] eq [cirfet::wiring::pair_per_unit \
            [hand_cell $extracted 4 4] [hand_cell $extracted 6 6] $own 1]}] \
        [expr {[dict remove [dict get $fixtures ratios 2] segments drops] eq [cirfet::wiring::pair_per_unit \
            [hand_cell $extracted 2 4] [hand_cell $extracted 4 8] $own 2]}] \
        [fF [dict create g [dict get $fixtures ratios 1 slope same g]]] \
        [lmap drop [dict get $fixtures ratios 1 drops] {format "%d %.3f" {*}$drop}]
} -result {1 1 {g 80.000} {{2 2.000} {4 2.000} {6 2.000}}}

test wiring-11.3 {a ratio with one fixture fails} -body {
    cirfet::wiring::pair_fixtures [hand_root root_c {4 4 2 2 6 6 4 8}] [file join $runs root_c runs]
} -returnCodes error -match glob -result {*cascode ratio 2 has 1 fixture, not two or more}

test wiring-11.4 {no ratio with three fixtures for the spreads fails} -body {
    cirfet::wiring::pair_fixtures [hand_root root_d {4 4 2 2 4 8 2 4}] [file join $runs root_d runs]
} -returnCodes error -match glob -result {*no cascode ratio has three pair fixtures*}

# same g is 8 fF n^2 at the fixtures: 32, 128 and 288 fF at 2, 4 and 6
# units, with nothing of the tables to come off; between two fixtures the
# line through them, below and above all of them the nearest span's line
test wiring-11.5 {the wiring between, at, below and above the fixtures, in either order} -body {
    set result {}
    foreach name {root_a root_b} order {{4 4 2 2 6 6 4 8 2 4} {6 6 4 8 2 2 2 4 4 4}} {
        set fixtures [cirfet::wiring::pair_fixtures [hand_root $name $order] [file join $runs $name runs]]
        lappend result [lmap n {1 2 3 4 5 6 7} {
            format %.1f [expr {[dict get [cirfet::wiring::pair_at $fixtures 1 $n] same g] * 1e15}]
        }]
    }
    set result
} -result {{-16.0 32.0 80.0 128.0 208.0 288.0 368.0} {-16.0 32.0 80.0 128.0 208.0 288.0 368.0}}

# the output fixture: C1's strap and the wiring around it
# (tests/cases/wiring_output.spice has each part by hand)

# (wiring-11.x leaves root at a hand-made tree, so the checkout is found anew)
set output_root [file normalize [file join [file dirname [info script]] .. ..]]
set output_file [file join $cases wiring_output.spice]
set output_runs [file join $output_root build tests wiring_output]
file mkdir $output_runs

test wiring-12.1 {each part of the output fixture by hand, a capacitor inside a net left out} -body {
    fF [cirfet::wiring::output $output_file wiring_output]
} -result {bridge 2.600 drain 7.050 out 7.800 same 1.000}

test wiring-12.2 {without a folder the output has no series resistance} -body {
    dict exists [cirfet::wiring::output $output_file wiring_output] series
} -result 0

test wiring-12.3 {the series resistance through ngspice: 0.75 ohm on P, 1.25 on N, the mean} -body {
    set result [cirfet::wiring::output $output_file wiring_output [file join $output_runs series]]
    list [fF [dict remove $result series]] [near [dict get $result series] 1.0 1e-6] \
        [near [cirfet::wiring::spread [file join $output_runs p] $output_file wiring_output DP DP__b] 0.75 1e-6] \
        [near [cirfet::wiring::spread [file join $output_runs n] $output_file wiring_output DN DN__b] 1.25 1e-6]
} -result {{bridge 2.600 drain 7.050 out 7.800 same 1.000} 1 1 1}

test wiring-12.4 {an output fixture without a port OUTN fails} -body {
    cirfet::wiring::output $output_file wiring_output_noport
} -returnCodes error -match glob -result {*OUTN is not a port of wiring_output_noport*}

test wiring-12.5 {a garbled capacitor of the output fixture fails} -body {
    cirfet::wiring::output $output_file wiring_output_garbled
} -returnCodes error -match glob -result {*capacitor line 3 of wiring_output_garbled*not 'C a b value'*}

test wiring-12.6 {a missing output fixture fails} -body {
    cirfet::wiring::output [file join $cases wiring_output_none.spice]
} -returnCodes error -match glob -result {*extracted netlist not found*wiring_output_none.spice}

test wiring-12.7 {a side whose C1 is no cap_cmim fails for the series resistance} -body {
    cirfet::wiring::output $output_file wiring_output_nocap [file join $output_runs nocap]
} -returnCodes error -match glob -result {*no cap_cmim on DN in wiring_output_nocap*}

# In differential drive V(OUTN) = -V(OUTP), so 1 fF from DP to OUTN draws
# jw 1f (V(DP) + V(OUTP)) from DP, and 1 fF from DN to OUTP the same from
# OUTP. The half circuit that lna.tcl and the schematic form build, drain at
# DP, bridge across C1 and out at OUTP, must draw the same currents for any
# V(OUTP); here V(DP) = 1 and V(OUTP) = 0.3, so 1.3 fF times jw at each,
# which takes drain and out of 2 cross and bridge of minus cross.
test wiring-12.8 {the cross coupling alone: the half circuit draws the fixture's currents at DP and OUTP} -body {
    set parts [cirfet::wiring::output $output_file wiring_output_cross]
    set vd 1.0
    set vo 0.3
    set model_d [expr {1e15 * ([dict get $parts drain] * $vd + [dict get $parts bridge] * ($vd - $vo))}]
    set model_o [expr {1e15 * ([dict get $parts out] * $vo + [dict get $parts bridge] * ($vo - $vd))}]
    list [format %.3f $model_d] [format %.3f $model_o]
} -result {1.300 1.300}

# build/extracted/lna_output.spice in fF: drain (2.14435 + 2.47945) / 2 +
# cross (0.03846 + 0.46036) / 2 = 2.3119 + 0.24941, same 1.30928, out
# 1.92052 + 2 x 0.35614 + 0.24941, bridge (0.99696 + 1.41886) / 2 - 0.24941,
# series (0.622524 + 0.589217) / 2 ohm, each strap a single resistor
test wiring-12.9 {the project's extracted output fixture by hand} -body {
    set result [cirfet::wiring::output [file join $output_root build extracted lna_output.spice] lna_output \
        [file join $output_runs extracted]]
    list [fF [dict remove $result series]] [near [dict get $result series] 0.6058705 1e-6]
} -result {{bridge 0.958 drain 2.811 out 3.132 same 1.309} 1}

test wiring-8.15 {the spread over 70 nodes, more than one let can sum, by hand 1/70 ohm} -body {
    set nodes {}
    for {set i 0} {$i < 70} {incr i} {
        lappend nodes G__n$i
    }
    format %.7f [cirfet::wiring::spread [file join $runs star] [file join $cases wiring_star.spice] wiring_star G $nodes]
} -result 0.0142857

# the spread fits of neighbouring fixtures, which pair_at reads by count
set spans [dict create spread {gate {1.0 0 0} source {1.0 0 0}} spreads [dict create \
    gate {{8 32 {1.0 0 0}} {16 64 {2.0 0 0}} {32 128 {3.0 0 0}}} \
    source {{8 32 {4.0 0 0}} {16 64 {5.0 0 0}} {32 128 {6.0 0 0}}}]]

test wiring-9.4 {the fit of the first span that reaches n1, and the last beyond them all} -body {
    lmap n {8 32 33 64 65 128 200} {lindex [cirfet::wiring::spread_at $spans gate $n] 0}
} -result {1.0 1.0 2.0 2.0 3.0 3.0 3.0}

test wiring-9.5 {spans given in falling order are read by reach, not by place} -body {
    set falling [dict replace $spans spreads [dict create gate [lreverse [dict get $spans spreads gate]] \
        source [dict get $spans spreads source]]]
    list [lindex [cirfet::wiring::spread_at $falling gate 20] 0] [lindex [cirfet::wiring::spread_at $falling source 20] 0]
} -result {1.0 4.0}

test wiring-9.6 {without spans the one fit stands, and a part with neither fails} -body {
    list [cirfet::wiring::spread_at [dict create spread {gate {7.0 0 0}}] gate 100] \
        [catch {cirfet::wiring::spread_at [dict create spread {source {7.0 0 0}}] gate 100}]
} -result {{7.0 0 0} 1}

# The hand pair fixture's mirror has one finger whose source is 5 ohm from
# VSS, which the mirror's spread reads; a fixture without a mirror fails.
test wiring-8.16 {the spread of VSS in front of the mirror's sources} -body {
    set spread [cirfet::wiring::input_spread [file join $runs mirror] [file join $cases wiring_pair.spice] wiring_pair]
    list [near [dict get $spread mirror] 5.0 1e-6] \
        [catch {cirfet::wiring::input_spread [file join $runs no_mirror] \
            [file join $cases wiring_pair_network.spice] wiring_pair_ladder G S} message] $message
} -match glob -result {1 1 {*no device of VSS*}}

# the cascode node's drop

# Half an ampere leaves each cascode finger and enters each of M1's. With
# xp__c held at 0 V: xp__m at 1 V, xp__d at 0 V, xp__a at 1.5 V and xp__b
# at 2.5 V, so the cascode's sources sit at 2 V on the mean, above M1's
# drains at 0 V: 2 ohm, one finger of M1 drawn with its drain as source.
test wiring-12.1 {the cascode node's drop through ngspice, by hand} -body {
    near [cirfet::wiring::cascode_drop [file join $runs cascode] [file join $cases wiring_pair_network.spice] \
        wiring_pair_cascode] 2.0 1e-6
} -result 1

test wiring-12.2 {a finger that no resistor of the node reaches, or no cascode finger, fails} -body {
    set file [file join $cases wiring_pair_network.spice]
    list [catch {cirfet::wiring::cascode_drop [file join $runs open] $file wiring_pair_cascode_open} open] $open \
        [catch {cirfet::wiring::cascode_drop [file join $runs none] $file wiring_pair_cascode_none} none] $none
} -match glob -result {1 {*xp__e is not reached*} 1 {*0 cascode and 1 input fingers*}}

# The drop as conductance linear in the units between neighbours: 8 units
# at 4 ohm and 16 at 2 ohm give 1/12 + (1/2 - 1/4) * 4 / 8... at 12 units
# the conductance 0.375 S, 2.667 ohm; beyond 16 the last span goes on.
test wiring-12.3 {the drop between fixtures, in either order, and beyond them} -body {
    set drops {{8 4.0} {16 2.0} {32 1.0}}
    list [format %.4f [cirfet::wiring::drop_at $drops 12]] [format %.4f [cirfet::wiring::drop_at [lreverse $drops] 12]] \
        [format %.4f [cirfet::wiring::drop_at $drops 16]] [format %.4f [cirfet::wiring::drop_at $drops 48]] \
        [format %.4f [cirfet::wiring::drop_at $drops 6]]
} -result {2.6667 2.6667 2.0000 0.6667 5.3333}

test wiring-12.4 {one fixture, a drop of zero, or a conductance that falls to zero fails} -body {
    list [catch {cirfet::wiring::drop_at {{8 4.0}} 8} one] $one \
        [catch {cirfet::wiring::drop_at {{8 0.0} {16 2.0}} 12} zero] $zero \
        [catch {cirfet::wiring::drop_at {{8 1.0} {16 2.0}} 40} beyond] $beyond
} -match glob -result {1 {*needs two fixtures*} 1 {*at or below zero*} 1 {*beyond what the fixtures reach*}}

cleanupTests
