package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root cirfet]
package require cirfet::sizer
package require cirfet::tables

set cases [file join $root tests cases]
set runs [file join $root build tests sizer]

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# The invariant procedure reads only the design's source and band and each
# corner's process, so the cases give it no more.
proc inputs {} {
    return [dict create design {source 50 band {5.15e9 5.35e9}} corners {
        tt_0c {process tt temp 0} ss_85c {process ss temp 85}}]
}

proc corner {args} {
    return [dict merge {re_zin 50.0 f_res 5.25e9 m1_margin 0.2 m2_margin 0.4} $args]
}

proc flagged {ss {tt {}}} {
    set sizing [dict create corners [dict create tt_0c [corner {*}$tt] ss_85c [corner {*}$ss]]]
    return [lmap miss [cirfet::sizer::invariant_misses [inputs] $sizing] {lindex $miss 0}]
}

# invariants on the effective-Cin reading

test sizer-1.1 {Re(Zin) at 45 and 55 ohm holds} -body {
    list [flagged {re_zin 45.0}] [flagged {re_zin 55.0}]
} -result {{} {}}

test sizer-1.2 {Re(Zin) just outside 45 and 55 ohm fails} -body {
    list [flagged {re_zin 44.99}] [flagged {re_zin 55.01}]
} -result {re_zin re_zin}

test sizer-1.3 {resonance just inside each band edge holds} -body {
    list [flagged {f_res 5.1501e9}] [flagged {f_res 5.3499e9}]
} -result {{} {}}

test sizer-1.4 {resonance just outside each band edge fails} -body {
    list [flagged {f_res 5.1499e9}] [flagged {f_res 5.3501e9}]
} -result {resonance resonance}

test sizer-1.5 {M2 margin of 51 mV holds and of 49 mV fails at ss} -body {
    list [flagged {m2_margin 0.051}] [flagged {m2_margin 0.049}]
} -result {{} m2_margin}

test sizer-1.6 {M1 margin of 51 mV holds and of 49 mV fails at ss} -body {
    list [flagged {m1_margin 0.051}] [flagged {m1_margin 0.049}]
} -result {{} m1_margin}

test sizer-1.7 {margins are held at the ss corners only} -body {
    flagged {} {m1_margin 0.01 m2_margin 0.01}
} -result {}

test sizer-1.8 {a corner without figures yet is judged on what it has} -body {
    set sizing [dict create corners [dict create ss_85c {m1_margin 0.2 m2_margin 0.4}]]
    cirfet::sizer::invariant_misses [inputs] $sizing
} -result {}

# the rows, with the worst corner picked in both orders

set rows [dict create \
    s11_band {name s11_band max -10} s21_center {name s21_center min 14} \
    s12_band {name s12_band max -30} nf_band {name nf_band max 3.5} \
    iip3 {name iip3 min -12} supply_current {name supply_current max 10}]

proc rows_inputs {} {
    return [dict merge [inputs] [dict create rows $::rows]]
}

proc figures {args} {
    return [dict merge {s11_max_db -15 s21_db 16 s12_max_db -35 nf_max_db 2.5 iip3_dbm 0
        idd_ma 5} [corner] $args]
}

test sizer-2.1 {a row met with its margin passes} -body {
    cirfet::sizer::misses [rows_inputs] [dict create corners [dict create \
        tt_0c [figures s21_db 14.5 nf_max_db 3.0 s11_max_db -10.5 iip3_dbm -11] ss_85c [figures]]]
} -result {}

test sizer-2.2 {a row inside its limit but not its margin fails} -body {
    lmap miss [cirfet::sizer::misses [rows_inputs] [dict create corners [dict create \
        tt_0c [figures s21_db 14.49] ss_85c [figures]]]] {lindex $miss 0}
} -result s21_center

test sizer-2.3 {the worst corner is named, in either order} -body {
    set one [dict create tt_0c [figures s21_db 13.9] ss_85c [figures s21_db 14.2]]
    set two [dict create ss_85c [figures s21_db 14.2] tt_0c [figures s21_db 13.9]]
    list [lindex [cirfet::sizer::misses [rows_inputs] [dict create corners $one]] 0 3] \
        [lindex [cirfet::sizer::misses [rows_inputs] [dict create corners $two]] 0 3]
} -result {tt_0c tt_0c}

test sizer-2.4 {a max row names its highest corner, in either order} -body {
    set one [dict create tt_0c [figures nf_max_db 3.3] ss_85c [figures nf_max_db 3.6]]
    set two [dict create ss_85c [figures nf_max_db 3.6] tt_0c [figures nf_max_db 3.3]]
    list [lrange [lindex [cirfet::sizer::misses [rows_inputs] [dict create corners $one]] 0] 1 3] \
        [lrange [lindex [cirfet::sizer::misses [rows_inputs] [dict create corners $two]] 0] 1 3]
} -result {{3.6 3.0 ss_85c} {3.6 3.0 ss_85c}}

test sizer-2.5 {the supply current has no margin: 10 mA holds, 10.01 fails} -body {
    list [cirfet::sizer::misses [rows_inputs] [dict create corners [dict create tt_0c [figures idd_ma 10.0]]]] \
        [lindex [cirfet::sizer::misses [rows_inputs] [dict create corners [dict create tt_0c [figures idd_ma 10.01]]]] 0 0]
} -result {{} supply_current}

test sizer-2.6 {nearer a limit: least for a max row, greatest for a min row, both orders} -body {
    list [cirfet::sizer::closer s11_band -9 -8] [cirfet::sizer::closer s11_band -8 -9] \
        [cirfet::sizer::closer s21_center 13 12] [cirfet::sizer::closer s21_center 12 13]
} -result {1 0 1 0}

# hand figures of the kit devices around the pair

test sizer-3.1 {cap_cmim of 36.5 um square: 1.5 fF/um^2 and 40 aF/um of edge} -body {
    near [cirfet::sizer::mim 36.5] [expr {1.5e-15 * 36.5 ** 2 + 40e-18 * 146}]
} -result 1

test sizer-3.2 {the side for a capacitance is the inverse of mim, on a 0.05 um grid} -body {
    list [cirfet::sizer::mim_side [cirfet::sizer::mim 10.0]] [cirfet::sizer::mim_side 1e-18]
} -result {10.0 5.0}

test sizer-3.3 {rppd of 0.5 by 38 um: 260 ohm per square and two heads of 70 ohm} -body {
    near [cirfet::sizer::rppd 0.5 38] [expr {260 * 38 / 0.506 + 140}]
} -result 1

# passives at their corner: the kit scales cap_cmim by 0.9 at cap_bcs and
# 1.1 at cap_wcs, and the sizer's C1 at a corner must equal what ngspice
# draws from the kit's model under that library

proc cmim_ngspice {side library} {
    set w [format %.4g [expr {$side * 1e-6}]]
    set deck [join [list "cap_cmim at $library" ".lib cornerCAP.lib $library" \
        "XC1 top 0 cap_cmim w=$w l=$w" "vtop top 0 dc 0 ac 1" \
        ".control" "ac lin 1 5.25e9 5.25e9" \
        "let c1 = imag(-i(vtop)) / (2 * pi * 5.25e9)" "print c1" ".endc" ".end"] \n]
    return [dict get [cirfet::ngspice::run [file join $::runs cmim_$library] $deck c1] c1]
}

test sizer-3.7 {C1 at cap_bcs and cap_wcs against ngspice's cap_cmim, within 1%} -body {
    set side 11.15
    set result {}
    foreach {library kind} {cap_bcs bcs cap_wcs wcs cap_typ typ} {
        set corner [dict create name $library cap $kind]
        set sizing [dict create c1 [cirfet::sizer::mim $side] cc_side 36.5 input {bridge 0.0} \
            rb_size {w 0.5 l 38.0}]
        set local [cirfet::sizer::at_corner $sizing [cirfet::sizer::scale $corner cap] 1.0]
        set ratio [expr {[dict get $local c1] / [cmim_ngspice $side $library]}]
        lappend result [expr {abs($ratio - 1) <= 0.01}]
    }
    set result
} -result {1 1 1}

test sizer-3.8 {a corner that names no cap library is typical, and an unknown one fails} -body {
    list [cirfet::sizer::scale {name tt_0c} cap] [cirfet::sizer::scale {name x cap wcs} cap] \
        [catch {cirfet::sizer::scale {name x cap nokit} cap} message] $message
} -result {1.0 1.1 1 {sizer: corner x takes cap 'nokit', not one of typ bcs wcs}}

test sizer-3.9 {Rb's sheet scales with the resistor library, its heads do not} -body {
    set typical [cirfet::sizer::rppd 0.5 38]
    set high [cirfet::sizer::rppd 0.5 38 1.1]
    near [expr {$high - $typical}] [expr {0.1 * 260 * 38 / 0.506}]
} -result 1

test sizer-3.4 {Im(Zin) crossing between two band points, rising and falling} -body {
    list [near [cirfet::sizer::crossing {5e9 5.2e9 5.4e9} {-2 -1 1}] 5.3e9] \
        [near [cirfet::sizer::crossing {5e9 5.2e9 5.4e9} {2 1 -1}] 5.3e9]
} -result {1 1}

test sizer-3.5 {a crossing below the band is extrapolated below it} -body {
    expr {[cirfet::sizer::crossing {5e9 5.2e9 5.4e9} {1 2 3}] < 5e9}
} -result 1

test sizer-3.6 {a flat Im(Zin) fails} -body {
    cirfet::sizer::crossing {5e9 5.2e9} {1 1}
} -returnCodes error -match glob -result {*flat*}

# runs that must stop and write nothing

proc untouched {folder body} {
    file delete -force $folder
    file mkdir $folder
    set code [catch {uplevel 1 $body} message]
    list $code [glob -nocomplain -directory $folder *] $message
}

test sizer-4.1 {a budget that no candidate meets names the rows and writes nothing} -body {
    set folder [file join $runs tight]
    lassign [untouched $folder {
        cirfet::sizer::run $root tests/cases/sizer_tight.tcl $folder
    }] code files message
    list $code $files [string match "*no candidate meets*sizer_tight.tcl*supply_current: best*" $message]
} -result {1 {} 1}

test sizer-4.2 {a garbled design names its key and writes nothing} -body {
    set folder [file join $runs garbled]
    lassign [untouched $folder {
        cirfet::sizer::run $root tests/cases/design_nokit.tcl $folder
    }] code files message
    list $code $files [string match "*corners*" $message]
} -result {1 {} 1}

test sizer-4.3 {a missing table names the file} -body {
    cirfet::sizer::inputs $root [file join $root designs wlan5g_lna.tcl] [file join $runs no_tables]
} -returnCodes error -match glob -result {*no_tables/tt_0.tsv: no such file*}

# the sizer's output, as make builds it

set built [file join $root build lna]

proc prediction {} {
    set table [cirfet::tables::read_lines [file join $::built prediction.tsv]]
    set rows [dict create]
    set columns {}
    foreach line $table {
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line \t]
        if {![llength $columns]} {
            set columns $fields
            continue
        }
        set row [dict create]
        foreach column [lrange $columns 1 end] value [lrange $fields 1 end] {
            dict set row $column $value
        }
        dict set rows [lindex $fields 0] $row
    }
    return $rows
}

test sizer-5.1 {the built prediction meets the invariants at every corner} -body {
    set found {}
    dict for {name row} [prediction] {
        set re [dict get $row ReZin]
        set f [dict get $row f_res]
        if {$re < 45 || $re > 55} {
            lappend found "$name Re(Zin) $re"
        }
        if {$f < 5.15e9 || $f > 5.35e9} {
            lappend found "$name resonance $f"
        }
        if {[string match ss_* $name]} {
            foreach device {M1 M2} {
                if {[dict get $row ${device}_margin] < 0.05} {
                    lappend found "$name $device margin [dict get $row ${device}_margin]"
                }
            }
        }
    }
    set found
} -result {}

test sizer-5.2 {the built prediction holds the six corners of the specification} -body {
    lsort [dict keys [prediction]]
} -result {ff_0c ff_85c ss_0c ss_85c tt_0c tt_85c}

# M1 leaves saturation first: with a cascode of a quarter of its units, the
# plan expects M1 to fall below the 50 mV margin at the ss corners.
test sizer-5.3 {a cascode of N1/4 units fails M1's margin at ss} -body {
    set sizing [cirfet::tables::read_lines [file join $built sizing.tcl]]
    set values [dict create]
    foreach line $sizing {
        if {[string index $line 0] ne "#" && [string trim $line] ne ""} {
            dict set values [lindex $line 0] [lindex $line 1]
        }
    }
    set inputs [cirfet::sizer::inputs $root [file join $root designs wlan5g_lna.tcl]]
    set bias [cirfet::sizer::bias $inputs [dict get $values density]]
    set points [cirfet::sizer::points $inputs $bias 0.25]
    set failing {}
    dict for {name point} $points {
        if {[string match ss_* $name] && [dict get $point vds1] - [dict get $point m1 VDSsat] < 0.05} {
            lappend failing $name
        }
    }
    set failing
} -result {ss_0c ss_85c}

cleanupTests
