package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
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
    return [dict merge {re_zin 50.0 re_zin_model 50.0 f_res 5.25e9 m1_margin 0.2 m2_margin 0.4
        m1_margin_low 0.15 m2_margin_low 0.4} $args]
}

proc flagged {ss {tt {}}} {
    set sizing [dict create corners [dict create tt_0c [corner {*}$tt] ss_85c [corner {*}$ss]]]
    return [lmap miss [cirfet::sizer::invariant_misses [inputs] $sizing] {lindex $miss 0}]
}

# invariants on the effective-Cin reading

test sizer-1.1 {the node model's Re(Zin) at 46.25 and 53.75 ohm, 1.25 ohm inside 45 and 55, holds} -body {
    list [flagged {re_zin_model 46.25}] [flagged {re_zin_model 53.75}]
} -result {{} {}}

test sizer-1.2 {the node model's Re(Zin) just outside 46.25 and 53.75 ohm fails} -body {
    list [flagged {re_zin_model 46.24}] [flagged {re_zin_model 53.76}]
} -result {re_zin_model re_zin_model}

# the resonance's margin, 0.4% of the band's centre, is 21.00 MHz at 5.249 GHz
test sizer-1.3 {resonance just inside each band edge less its margin holds} -body {
    list [flagged {f_res 5.1711e9}] [flagged {f_res 5.3289e9}]
} -result {{} {}}

test sizer-1.4 {resonance just outside each band edge less its margin fails} -body {
    list [flagged {f_res 5.1709e9}] [flagged {f_res 5.3291e9}]
} -result {resonance resonance}

test sizer-1.5 {M2 margin of 52.1 mV holds and of 51.9 mV fails at ss} -body {
    list [flagged {m2_margin 0.0521}] [flagged {m2_margin 0.0519}]
} -result {{} m2_margin}

test sizer-1.6 {M1 margin of 52.1 mV holds and of 51.9 mV fails at ss} -body {
    list [flagged {m1_margin 0.0521}] [flagged {m1_margin 0.0519}]
} -result {{} m1_margin}

test sizer-1.7 {margins are held at the ss corners only} -body {
    flagged {} {m1_margin 0.01 m2_margin 0.01}
} -result {}

test sizer-1.8 {a corner without figures yet is judged on what it has} -body {
    set sizing [dict create corners [dict create ss_85c {m1_margin 0.2 m2_margin 0.4
        m1_margin_low 0.15 m2_margin_low 0.4}]]
    cirfet::sizer::invariant_misses [inputs] $sizing
} -result {}

# the headroom at the low end of the supply's range, 1.14 V for 1.2 V
test sizer-1.9 {margins of 52.1 mV at the low supply hold and of 51.9 mV fail at ss} -body {
    list [flagged {m1_margin_low 0.0521}] [flagged {m1_margin_low 0.0519}] \
        [flagged {m2_margin_low 0.0521}] [flagged {m2_margin_low 0.0519}] \
        [flagged {} {m1_margin_low 0.01 m2_margin_low 0.01}]
} -result {{} m1_margin_low {} m2_margin_low {}}

test sizer-1.9b {a reading of the benches holds the limits alone: 45 ohm, the band's edge and 50.1 mV pass} -body {
    set sizing [dict create corners [dict create ss_85c [corner re_zin_model 45.0 f_res 5.1501e9 m1_margin 0.0501]]]
    list [cirfet::sizer::invariant_misses [inputs] $sizing {{}} 0] \
        [lmap miss [cirfet::sizer::invariant_misses [inputs] $sizing {{}} 1] {lindex $miss 0}]
} -result {{} {re_zin_model resonance m1_margin}}

test sizer-1.10 {an ss corner without its low-supply margin fails, unless only the design's VDD is held} -body {
    set sizing [dict create corners [dict create ss_85c {m1_margin 0.2 m2_margin 0.4}]]
    list [catch {cirfet::sizer::invariant_misses [inputs] $sizing}] \
        [cirfet::sizer::invariant_misses [inputs] $sizing {{}}] \
        [lmap miss [cirfet::sizer::invariant_misses [inputs] [dict create corners \
            [dict create ss_85c [corner m1_margin_low 0.01]]] {{}}] {lindex $miss 0}]
} -result {1 {} {}}

# M1's and M2's margins by hand at tt, 16 units of 100 uA each through Ld's
# 10 ohm, the source's 1.5 ohm and a bond wire's 0.2 ohm, and a cascode
# node of 2 ohm: Ld drops 16 mV, which moves the cascode's source down by
# 16 mV gds / (gm + gmb + gds) = 0.64 mV to 0.44936 V, and M1's drain lies
# 3.2 mV below it and its source 2.72 mV above ground: M1 0.44344 - 0.2,
# M2 1.2 - 0.016 - 0.44936 - 0.22 V.
set margin_point {id 1e-4 vds1 0.45 vgs 0.7 ratio 1.0 m1 {VDSsat 0.2}
    m2 {gm 2e-3 gmb 4e-4 gds 1e-4 VDSsat 0.22}}
set margin_sizing {units {m1 16 m2 16} ld_values {R 10.0} pair {source 1.5 cascode 2.0} bond {R 0.2}}
set margin_inputs {design {vdd 1.2} corners {tt_0c {process tt vdd 1.2}}}

test sizer-1.11 {M1's and M2's margins with the drops of Ld, the cascode node and the source, by hand} -body {
    set margins [cirfet::sizer::margins $margin_inputs $margin_sizing tt_0c $margin_point 1]
    list [near [dict get $margins vds1_device] 0.44344] [near [dict get $margins m1_margin] 0.24344] \
        [near [dict get $margins m2_margin] 0.51464] [lsort [dict keys $margins]]
} -result {1 1 1 {m1_margin m2_margin vds1_device}}

# The devices' biases with the same drops: the cascode's source at
# 0.44936 V, its drain 16 mV under VDD, so VGS 0.75064, VDS 0.73464 and
# VSB 0.44936; M1's VDS 0.44344 V, its source 2.72 mV up.
test sizer-1.11b {the devices' biases after the drops of Ld, the cascode node and the source, by hand} -body {
    set point [dict merge $margin_point {m2 {gm 2e-3 gmb 4e-4 gds 1e-4 VDSsat 0.22}}]
    set biases [cirfet::sizer::device_biases $margin_inputs $margin_sizing $point 1]
    list [near [dict get $biases cascode g] 0.75064] [near [dict get $biases cascode d] 0.73464] \
        [near [dict get $biases cascode b] 0.44936] [near [dict get $biases m1 g] 0.7] \
        [near [dict get $biases m1 d] 0.44344] [near [dict get $biases m1 b] 0.00272]
} -result {1 1 1 1 1 1}

test sizer-1.12 {a pair without the cascode node's drop fails} -body {
    cirfet::sizer::margins $margin_inputs [dict replace $margin_sizing pair {source 1.5}] tt_0c $margin_point 1
} -returnCodes error -match glob -result {*no cascode node drop*}

# At ss the margins are read at 1.14 V as well: M1's drain follows VDD
# through M2's gate, less what M2's lower source gives back through the
# body effect (51 mV of the 60 here), and M2's margin falls by that share.
test sizer-1.13 {at ss 85 C M1 loses 45 to 60 mV at 1.14 V, M2 less than 10 mV} -body {
    set tables [cirfet::lna::corner_tables [file join $root build tables] ss 85]
    set point [cirfet::lna::point $tables 0.74 1.0]
    set inputs [dict create design {vdd 1.2} corners [dict create ss_85c [dict merge $tables {process ss}]]]
    set margins [cirfet::sizer::margins $inputs $margin_sizing ss_85c $point 1]
    set m1 [expr {1000 * ([dict get $margins m1_margin] - [dict get $margins m1_margin_low])}]
    set m2 [expr {1000 * abs([dict get $margins m2_margin] - [dict get $margins m2_margin_low])}]
    list [expr {$m1 > 45 && $m1 < 60}] [expr {$m2 < 10}]
} -result {1 1}

# the rows, with the worst corner picked in both orders

set rows [dict create \
    s11_band {name s11_band max -10} s21_center {name s21_center min 14} \
    s12_band {name s12_band max -30} nf_band {name nf_band max 3.5} \
    iip3 {name iip3 min -12} supply_current {name supply_current max 10} \
    stability {name stability min 1}]

proc rows_inputs {} {
    return [dict merge [inputs] [dict create rows $::rows]]
}

proc figures {args} {
    return [dict merge {s11_max_db -15 s21_db 16 s12_max_db -35 nf_max_db 2.5 iip3_dbm 0
        idd_ma 5 mu_min 1.08} [corner] $args]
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

test sizer-2.5 {the supply current's margin of 0.05 mA: 9.95 mA holds, 9.96 fails} -body {
    list [cirfet::sizer::misses [rows_inputs] [dict create corners [dict create tt_0c [figures idd_ma 9.95]]]] \
        [lindex [cirfet::sizer::misses [rows_inputs] [dict create corners [dict create tt_0c [figures idd_ma 9.96]]]] 0 0]
} -result {{} supply_current}

test sizer-2.5b {S12's margin of 0.5 dB and mu's of 0.0005: just inside holds, just past fails} -body {
    set met [dict create tt_0c [figures s12_max_db -30.5 mu_min 1.0005]]
    list [cirfet::sizer::misses [rows_inputs] [dict create corners $met]] \
        [lmap miss [cirfet::sizer::misses [rows_inputs] [dict create corners \
            [dict create tt_0c [figures s12_max_db -30.49 mu_min 1.0004]]]] {lindex $miss 0}]
} -result {{} {s12_band stability}}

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
        set sizing [dict create c1 [cirfet::sizer::mim $side] c1_side $side cc_side 36.5 input {bridge 0.0} \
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

# The resonance refined on the node model itself, here a series LC of
# 5.4 GHz whose reactance bends between the band's points, and a model
# whose reactance stays above zero, which fails
proc with_network {reactance script} {
    rename ::cirfet::lna::network ::cirfet::lna::network_saved
    proc ::cirfet::lna::network {design side f} [string map [list BODY $reactance] {
        dict create zin [list 40.0 [expr {BODY}]]
    }]
    set code [catch {uplevel 1 $script} result options]
    rename ::cirfet::lna::network {}
    rename ::cirfet::lna::network_saved ::cirfet::lna::network
    return -options $options $result
}

test sizer-3.6b {the resonance refined on the model from a reading 3% off, in either direction} -body {
    with_network {120.0 * ($f / 5.4e9 - 5.4e9 / $f)} {
        list [expr {abs([cirfet::sizer::resonance {} {} 5.24e9] - 5.4e9) < 1e3}] \
            [expr {abs([cirfet::sizer::resonance {} {} 5.56e9] - 5.4e9) < 1e3}]
    }
} -result {1 1}

test sizer-3.6c {a model whose Im(Zin) stays above zero has no resonance} -body {
    with_network {5.0 + 1e-18 * ($f - 5.4e9) ** 2} {
        cirfet::sizer::resonance {} {} 5.3e9
    }
} -returnCodes error -match glob -result {*does not reach zero*}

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

set built [file join $root build wlan5g_lna]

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
        set re [dict get $row ReZin_model]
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

# the output fixture, the node model's Re(Zin) and M1's source degeneration

test sizer-6.1 {the node model's Re(Zin): 46.3 and 53.7 ohm hold, 46.2 and 53.8 fail} -body {
    list [flagged {re_zin_model 46.3}] [flagged {re_zin_model 53.7}] \
        [flagged {re_zin_model 46.2}] [flagged {re_zin_model 53.8}]
} -result {{} {} re_zin_model re_zin_model}

test sizer-6.2 {the formula's re_zin alone no longer flags, low or high, the model's reading does} -body {
    list [flagged {re_zin 30.0}] [flagged {re_zin 80.0}] [flagged {re_zin 30.0 re_zin_model 44.9}]
} -result {{} {} re_zin_model}

test sizer-6.3 {a model reading out at each corner names both, whichever corner is low} -body {
    set one [dict create corners [dict create tt_0c [corner re_zin_model 44.9] ss_85c [corner re_zin_model 55.1]]]
    set two [dict create corners [dict create tt_0c [corner re_zin_model 55.1] ss_85c [corner re_zin_model 44.9]]]
    list [lmap miss [cirfet::sizer::invariant_misses [inputs] $one] {lrange $miss 0 1}] \
        [lmap miss [cirfet::sizer::invariant_misses [inputs] $two] {lrange $miss 0 1}] \
        [lindex [cirfet::sizer::invariant_misses [inputs] $one] 0]
} -result {{{re_zin_model 44.9} {re_zin_model 55.1}} {{re_zin_model 55.1} {re_zin_model 44.9}} {re_zin_model 44.9 {46.25 to 53.75} tt_0c}}

test sizer-6.4 {a model reading that is no number fails (50x, which expr compares as a string, passes now)} -body {
    flagged {re_zin_model 50x}
} -returnCodes error -match glob -result {*}

test sizer-6.5 {the nearest miss of the model's Re(Zin) is the first seen, as the formula's, both orders} -body {
    list [cirfet::sizer::closer re_zin_model 40 60] [cirfet::sizer::closer re_zin_model 60 40] \
        [cirfet::sizer::closer re_zin 40 60] [cirfet::sizer::closer re_zin 60 40]
} -result {0 0 0 0}

# C1 at a corner: only the cap_cmim device of c1_side scales, whatever the
# sizing's c1 holds, and the wiring beside it stays as read
test sizer-6.6 {at a corner C1 is the scaled device of its side, the output fixture's bridge unscaled} -body {
    set sizing [dict create c1 999e-15 c1_side 10.95 cc_side 36.5 input {bridge 1e-15} \
        output {drain 2e-15 same 1e-15 out 3e-15 bridge 0.9e-15 series 0.6} rb_size {w 0.5 l 38.0}]
    set result {}
    foreach scale {0.9 1.1} {
        set local [cirfet::sizer::at_corner $sizing $scale 1.0]
        lappend result [near [dict get $local c1] [expr {$scale * [cirfet::sizer::mim 10.95]}]] \
            [near [dict get $local cc] [expr {$scale * [cirfet::sizer::mim 36.5] + 1e-15}]] \
            [expr {[dict get $local output] eq [dict get $sizing output]}]
    }
    set result
} -result {1 1 1 1 1 1}

test sizer-6.7 {a sizing without c1_side fails at a corner} -body {
    cirfet::sizer::at_corner [dict create c1 180e-15 cc_side 36.5 input {bridge 0.0} rb_size {w 0.5 l 38.0}] 1.1 1.0
} -returnCodes error -match glob -result {*c1_side*}

# The load that C1 matches sits behind C1's strap: 50 ohm and a strap of
# 10 ohm match as a bare 60 ohm load, and not as 50.
set match_side {gds1 1e-3 gds2 1e-3 gm2 0.05 cd 40e-15}
set match_w [expr {2 * acos(-1) * 5.25e9}]

test sizer-6.8 {output_match takes the load as RL + the output's series resistance} -body {
    set strapped [cirfet::sizer::output_match {q 10 source 50.0 output {drain 0 same 0 out 0 bridge 0 series 10.0}} $match_side $match_w]
    set plain [cirfet::sizer::output_match {q 10 source 60.0} $match_side $match_w]
    set bare [cirfet::sizer::output_match {q 10 source 50.0} $match_side $match_w]
    list [near [lindex $strapped 0] [lindex $plain 0] 1e-12] [near [lindex $strapped 1] [lindex $plain 1] 1e-12] \
        [near [lindex $strapped 1] [lindex $bare 1] 1e-3]
} -result {1 1 0}

test sizer-6.9 {an output without series resistance matches the bare load} -body {
    set partial [cirfet::sizer::output_match {q 10 source 50.0 output {drain 1e-15 same 0 out 0 bridge 0}} $match_side $match_w]
    set bare [cirfet::sizer::output_match {q 10 source 50.0} $match_side $match_w]
    expr {$partial eq $bare}
} -result 1

# The S21 peak on the 3 to 8 GHz grid, with the model's two-port stood in
# for by a resonance of Q 5 at f0: |S21| = 10 / |1 + j 5 (f / f0 - f0 / f)|

proc resonant_sparams {f0} {
    rename ::cirfet::lna::sparams ::cirfet::lna::sparams_saved
    proc ::cirfet::lna::sparams {design side frequency} [string map [list F0 $f0] {
        set x [expr {5 * ($frequency / F0 - F0 / $frequency)}]
        set s21 [::cirfet::complex::div [::cirfet::complex::c 10] [::cirfet::complex::c 1 $x]]
        list {{0.0 0.0} {0.0 0.0}} [list $s21 {0.0 0.0}]
    }]
}

proc real_sparams {} {
    rename ::cirfet::lna::sparams {}
    rename ::cirfet::lna::sparams_saved ::cirfet::lna::sparams
}

test sizer-6.10 {the S21 peak between grid points, within 1 MHz, on the proof band's fine sweep} -setup {
    resonant_sparams 5.305e9
} -body {
    lassign [cirfet::sizer::output_peak {band {5.15e9 5.35e9}} {}] peak sweep
    list [expr {abs($peak - 5.305e9) < 1e6}] [llength $sweep] [format %.4g [lindex $sweep 0 0]] [format %.4g [lindex $sweep end 0]]
} -cleanup {
    real_sparams
} -result {1 506 2.99e+09 8.04e+09}

test sizer-6.11 {a peak above the grid, greatest at its top, 8.04 GHz, fails} -setup {
    resonant_sparams 9e9
} -body {
    cirfet::sizer::output_peak {band {5.15e9 5.35e9}} {}
} -cleanup {
    real_sparams
} -returnCodes error -match glob -result {*greatest at 8040000000.0 Hz, the end of*}

test sizer-6.12 {a peak below the grid, greatest at its bottom, 2.99 GHz, fails} -setup {
    resonant_sparams 2e9
} -body {
    cirfet::sizer::output_peak {band {5.15e9 5.35e9}} {}
} -cleanup {
    real_sparams
} -returnCodes error -match glob -result {*greatest at 2990000000.0 Hz, the end of*}

test sizer-6.13 {the peak of a 3.4 to 3.6 GHz design on its own fine sweep} -setup {
    resonant_sparams 3.52e9
} -body {
    lassign [cirfet::sizer::output_peak {band {3.4e9 3.6e9}} {}] peak sweep
    list [expr {abs($peak - 3.52e9) < 1e6}] [format %.6g [lindex $sweep 0 0]] [format %.6g [lindex $sweep end 0]]
} -cleanup {
    real_sparams
} -result {1 1.99333e+09 5.36e+09}

# M1 degenerated by the source's spread and the bond wire, on the built
# tables at the built sizing's density, cascode ratio and M1 count

proc built_values {} {
    set values [dict create]
    foreach line [cirfet::tables::read_lines [file join $::built sizing.tcl]] {
        if {[string index $line 0] ne "#" && [string trim $line] ne ""} {
            dict set values [lindex $line 0] [lindex $line 1]
        }
    }
    return $values
}

proc built_points {} {
    if {![info exists ::built_points]} {
        set values [built_values]
        set inputs [cirfet::sizer::inputs $::root [file join $::root designs wlan5g_lna.tcl]]
        set bias [cirfet::sizer::bias $inputs [dict get $values density]]
        set ratio [expr {double([dict get $values units m2]) / [dict get $values units m1]}]
        set ::built_points [list $inputs $bias [cirfet::sizer::points $inputs $bias $ratio] \
            [dict get $values units m1] \
            [expr {[dict get $values pair_wiring source] + [dict get $values bond R] / double([dict get $values bond_wires])}]]
    }
    return $::built_points
}

test sizer-6.13 {degenerate: vgs = vgs_gate - n1 id R within 0.2 mV at every corner, vgs_gate and vx kept} -body {
    lassign [built_points] inputs bias points n1 resistance
    set shifted [cirfet::sizer::degenerate $inputs $bias $points $n1 $resistance]
    set off {}
    dict for {name point} $shifted {
        set gate [dict get $bias corners $name vgs]
        set error [expr {$gate - $n1 * [dict get $point id] * $resistance - [dict get $point vgs]}]
        if {abs($error) > 0.2e-3 || [dict get $point vgs_gate] != $gate
                || [dict get $point vx] != [dict get $points $name vx] || [dict get $point vgs] >= $gate} {
            lappend off [list $name [format %.3g $error]]
        }
    }
    list [lsort [dict keys $shifted]] $off
} -result {{ff_0c ff_85c ss_0c ss_85c tt_0c tt_85c} {}}

test sizer-6.14 {degenerate with no resistance leaves vgs at vgs_gate and the point as it was} -body {
    lassign [built_points] inputs bias points n1 resistance
    set shifted [cirfet::sizer::degenerate $inputs $bias $points $n1 0.0]
    set off {}
    dict for {name point} $shifted {
        if {[dict get $point vgs] != [dict get $point vgs_gate] || [dict get $point vgs] != [dict get $bias corners $name vgs]
                || [dict get $point id] != [dict get $points $name id]} {
            lappend off $name
        }
    }
    set off
} -result {}

# the greatest value over the corners, in either order

test sizer-7.1 {the greatest value of a key is picked in either order} -body {
    list [cirfet::sizer::greatest [dict create corners [dict create tt_0c {idd 4.0} ss_85c {idd 5.5}]] idd] \
        [cirfet::sizer::greatest [dict create corners [dict create ss_85c {idd 5.5} tt_0c {idd 4.0}]] idd]
} -result {5.5 5.5}

test sizer-7.2 {a corner without the key fails} -body {
    cirfet::sizer::greatest [dict create corners [dict create tt_0c {idd 4.0} ss_85c {id 5.5}]] idd
} -returnCodes error -match glob -result {*key "idd" not known*}

# stability: the least mu of the node model at every corner

test sizer-8.1 {a candidate at mu 0.99 and 1.0 is refused, at 1.01 and 1.0005 kept} -body {
    set result {}
    foreach mu {0.99 1.01 1.0005 1.0} {
        lappend result [lmap miss [cirfet::sizer::misses [rows_inputs] [dict create corners [dict create \
            tt_0c [figures mu_min $mu] ss_85c [figures]]]] {lindex $miss 0}]
    }
    set result
} -result {stability {} {} stability}

test sizer-8.2 {the stability miss names the least corner, in either order} -body {
    set one [dict create tt_0c [figures mu_min 0.97] ss_85c [figures mu_min 0.99]]
    set two [dict create ss_85c [figures mu_min 0.99] tt_0c [figures mu_min 0.97]]
    list [lindex [cirfet::sizer::misses [rows_inputs] [dict create corners $one]] 0] \
        [lindex [cirfet::sizer::misses [rows_inputs] [dict create corners $two]] 0]
} -result {{stability 0.97 1.0005 tt_0c} {stability 0.97 1.0005 tt_0c}}

test sizer-8.3 {closer on stability: the greater mu is nearer, both orders} -body {
    list [cirfet::sizer::closer stability 0.98 0.95] [cirfet::sizer::closer stability 0.95 0.98]
} -result {1 0}

# A two-port with S11 = S22 = 0 and S21 = 1 has mu = 1 / |S12|.
proc mu_matrix {mu} {
    return [list [list {0.0 0.0} [list [expr {1.0 / $mu}] 0.0]] [list {1.0 0.0} {0.0 0.0}]]
}

proc mu_sweep {values} {
    set sweep {}
    set f 1e9
    foreach mu $values {
        lappend sweep [list $f [mu_matrix $mu]]
        set f [expr {$f + 1e8}]
    }
    return $sweep
}

test sizer-8.4 {least_mu picks the least mu and its frequency, in either order} -body {
    lassign [cirfet::sizer::least_mu {} {} {} 0 [mu_sweep {1.2 1.05 1.3}]] one f_one
    lassign [cirfet::sizer::least_mu {} {} {} 0 [mu_sweep {1.3 1.2 1.05}]] two f_two
    list [format %.4f $one] [format %.0f $f_one] [format %.4f $two] [format %.0f $f_two]
} -result {1.0500 1100000000 1.0500 1200000000}

test sizer-8.5 {a quick reading stops at the first mu under 1, a full one reads on} -body {
    set quick [cirfet::sizer::least_mu {} {} {} 1 [mu_sweep {1.2 0.99 0.5}]]
    set full [cirfet::sizer::least_mu {} {} {} 0 [mu_sweep {1.2 0.99 0.5}]]
    list [format %.2f [lindex $quick 0]] [llength [lindex $quick 2]] [format %.2f [lindex $full 0]] [llength [lindex $full 2]]
} -result {0.99 2 0.50 3}

test sizer-8.6 {no frequency, or a garbled matrix, fails} -body {
    list [catch {cirfet::sizer::least_mu {} {} {} 0 {}} one] $one \
        [catch {cirfet::sizer::least_mu {} {} {} 0 [list [list 1e9 {{x 0} {1 0}}]]}]
} -result {1 {sizer: no frequency to read mu at} 1}

test sizer-8.7 {the built sizing predicts mu of 1 or more at six corners on the stability row's grid} -body {
    set rows [prediction]
    set low {}
    dict for {name row} $rows {
        if {[dict get $row mu_min] < 1} {
            lappend low $name
        }
    }
    set lines [cirfet::tables::read_lines [file join $built stability.tsv]]
    set data [lsearch -all -inline -not -regexp $lines {^(#|$)}]
    list $low [lindex $data 0] [llength $data] [lindex [split [lindex $data 1] \t] 0] \
        [lindex [split [lindex $data end] \t] 0]
} -result {{} {frequency	tt_0c	tt_85c	ss_0c	ss_85c	ff_0c	ff_85c} 192 1e+09 2e+10}

# The cascode as drawn: 26 units under a quarter round to 6, which carry 8%
# more current each than the 6.5 of the ratio, so M1's drain sits lower.
test sizer-8.8 {the operating point is solved at the drawn cascode, n2 over n1} -body {
    set inputs [cirfet::sizer::inputs $root [file join $root designs wlan5g_lna.tcl]]
    set bias [cirfet::sizer::bias $inputs 9.0]
    set points [cirfet::sizer::points $inputs $bias 0.25]
    set n2 [cirfet::sizer::cascode_units 0.25 26]
    set drawn [cirfet::sizer::drawn_points $inputs $bias $points 0.25 26 $n2]
    set same [cirfet::sizer::drawn_points $inputs $bias $points 0.25 24 6]
    set lower {}
    dict for {name point} $drawn {
        set shift [expr {[dict get $points $name vds1] - [dict get $point vds1]}]
        if {$shift < 0.005 || $shift > 0.02 || [dict get $point ratio] != 6 / 26.0} {
            lappend lower $name [format %.4f $shift]
        }
    }
    list $n2 $lower [expr {$same eq $points}] [cirfet::sizer::cascode_units 0.5 10] [cirfet::sizer::cascode_units 0.25 8]
} -result {6 {} 1 6 2}

# what bounded a search that found nothing

test sizer-9.1 {the resonance spread over the corners that a candidate reached} -body {
    list [cirfet::sizer::resonance_spread {corners {tt_0c {f_res 3.45e9} ss_85c {f_res 3.52e9} ff_0c {vgs 0.6}}}] \
        [cirfet::sizer::resonance_spread {corners {ss_85c {f_res 3.52e9} tt_0c {f_res 3.45e9}}}] \
        [cirfet::sizer::resonance_spread {corners {tt_0c {f_res 3.45e9}}}]
} -match glob -result {{7000000?.* 2} {7000000?.* 2} {}}

test sizer-9.2 {the least spread is kept, whichever candidate comes first} -body {
    set result {}
    foreach order {{80e6 30e6} {30e6 80e6}} {
        set ::cirfet::sizer::reach {}
        foreach spread $order {
            cirfet::sizer::note_spread [dict create corners [dict create a {f_res 3.5e9} b [list f_res [expr {3.5e9 + $spread}]]]]
        }
        lappend result [format %.3g [lindex [dict get $::cirfet::sizer::reach spread] 0]]
    }
    set result
} -result {3e+07 3e+07}

test sizer-9.3 {the message's reach lines: the fixture bound and the spread against the band} -body {
    cirfet::sizer::reach_lines {band {3.4e9 3.6e9}} {fixture {256 {9.0 8.0 9.0}} spread {3e8 6}}
} -result {{reach: the search stopped at 256 units, the largest pair fixture, within the budget at 8.0, 9.0 S/A} {reach: the input resonance moves 300 MHz over 6 corners at the least, against the band's width of 200 MHz}}

test sizer-9.4 {no reach line where nothing bounded the search} -body {
    cirfet::sizer::reach_lines {band {3.4e9 3.6e9}} {}
} -result {}

# Rg at the band's centre

test sizer-9.5 {the unit's Rg at 3.5 GHz agrees with the tables' within 1%} -body {
    set inputs [cirfet::sizer::inputs $root [file join $root designs wman35_lna.tcl]]
    lassign [cirfet::sizer::rg_at_centre $root [dict get $inputs design] [dict get $inputs nominal] \
        [file join $runs rg_wman35]] tabled centre
    list [expr {abs($centre - $tabled) <= 0.01 * $tabled}] [format "%.3f %.3f" $tabled $centre]
} -match glob -result {1 *}

test sizer-9.6 {tables whose Rg is 2% off the unit's at the centre fail} -body {
    set inputs [cirfet::sizer::inputs $root [file join $root designs wman35_lna.tcl]]
    set nominal [dict get $inputs nominal]
    set main [dict get $nominal main]
    set column [lsearch -exact [dict get $main columns] Rg]
    dict for {group rows} [dict get $main groups] {
        dict set main groups $group [lmap row $rows {lreplace $row $column $column [expr {1.02 * [lindex $row $column]}]}]
    }
    dict set nominal main $main
    cirfet::sizer::rg_at_centre $root [dict get $inputs design] $nominal [file join $runs rg_wman35_off]
} -returnCodes error -match glob -result {*characterise the tables at this band}

test sizer-9.7 {with a target the nearer Re(Zin) and resonance are kept, both orders} -body {
    list [cirfet::sizer::closer re_zin_model 40 58 50] [cirfet::sizer::closer re_zin_model 58 40 50] \
        [cirfet::sizer::closer resonance 3.3e9 3.55e9 3.5e9] [cirfet::sizer::closer resonance 3.55e9 3.3e9 3.5e9]
} -result {0 1 0 1}

test sizer-9.8 {a walk that reaches the last count within the budget names the fixture bound} -setup {
    set saved $::cirfet::sizer::first_units
    set ::cirfet::sizer::first_units 256
    set ::cirfet::sizer::reach {}
} -body {
    set inputs [cirfet::sizer::inputs $root [file join $root designs wlan5g_lna.tcl]]
    set bias [cirfet::sizer::bias $inputs 8.0]
    set points [cirfet::sizer::points $inputs $bias 1]
    set nearest {}
    cirfet::sizer::first_met $inputs $bias $points 1 1 1 1e3 {} nearest
    lindex [dict get $::cirfet::sizer::reach fixture] 0
} -cleanup {
    set ::cirfet::sizer::first_units $saved
} -result 256

# the replica mirror's reference device, on the built tables

proc mirror_inputs {} {
    if {![info exists ::mirror_inputs]} {
        set tables [file join $::root build tables]
        set ::mirror_inputs [dict create nominal [cirfet::lna::corner_tables $tables tt 27] corners [dict create \
            tt_0c [cirfet::lna::corner_tables $tables tt 0] ff_85c [cirfet::lna::corner_tables $tables ff 85]]]
    }
    return $::mirror_inputs
}

# the nominal unit's current at a density
proc unit_current {density} {
    set nominal [dict get [mirror_inputs] nominal]
    return [cirfet::lna::replica $nominal ID [cirfet::lna::vgs_at_density $nominal $density]]
}

# Mb's and Mbc's units at 7 S/A for a reference of share times the unit's
# current, with a least count of least
proc mirror_units {share least} {
    set saved [list $::cirfet::sizer::reference $::cirfet::sizer::least_reference_units]
    set ::cirfet::sizer::reference [expr {$share * [unit_current 7.0]}]
    set ::cirfet::sizer::least_reference_units $least
    try {
        set bias [cirfet::sizer::bias [mirror_inputs] 7.0]
    } finally {
        lassign $saved ::cirfet::sizer::reference ::cirfet::sizer::least_reference_units
    }
    return [list [dict get $bias nb] [dict get $bias nbc]]
}

test sizer-10.1 {Mb has two units at the least: 1.49 unit currents rise to two, 1.51 and 2.49 give two, 2.51 three} -body {
    list [mirror_units 1.49 2] [mirror_units 1.51 2] [mirror_units 2.49 2] [mirror_units 2.51 2]
} -result {{2 2} {2 2} {2 2} {3 3}}

test sizer-10.2 {a least count of one keeps the rounded count, and of three lifts 2.49 unit currents} -body {
    list [mirror_units 1.49 1] [mirror_units 2.49 3] [mirror_units 3.51 3]
} -result {{1 1} {3 3} {4 4}}

test sizer-10.3 {the proof density's own reference gives at least two units} -body {
    set bias [cirfet::sizer::bias [mirror_inputs] 7.0]
    list $::cirfet::sizer::least_reference_units [expr {round($::cirfet::sizer::reference / [unit_current 7.0])}] \
        [dict get $bias nb] [dict get $bias nbc]
} -result {2 1 2 2}

test sizer-10.4 {two and four units carry two and four times one unit's current at one gate voltage} -body {
    set saved $::cirfet::sizer::least_reference_units
    set found [dict create]
    set result {}
    try {
        foreach least {1 2 4} {
            set ::cirfet::sizer::least_reference_units $least
            dict set found $least [cirfet::sizer::bias [mirror_inputs] 7.0]
        }
    } finally {
        set ::cirfet::sizer::least_reference_units $saved
    }
    set one [dict get $found 1]
    foreach least {2 4} {
        set bias [dict get $found $least]
        lappend result [dict get $bias nb] [near [dict get $bias ibias] [expr {$least * [dict get $one ibias]}] 1e-9] \
            [expr {[dict get $bias vgs] == [dict get $one vgs]}]
        dict for {name mirror} [dict get $bias corners] {
            lappend result $name [expr {abs([dict get $mirror vgs] - [dict get $one corners $name vgs]) < 1e-5}]
        }
    }
    set result
} -result {2 1 1 tt_0c 1 ff_85c 1 4 1 1 tt_0c 1 ff_85c 1}

test sizer-10.5 {a least count of 0, 1.5, two or none fails} -body {
    set saved $::cirfet::sizer::least_reference_units
    set result {}
    try {
        foreach least {0 1.5 two {}} {
            set ::cirfet::sizer::least_reference_units $least
            lappend result [catch {cirfet::sizer::bias [mirror_inputs] 7.0} message] \
                [string match "*least_reference_units is '$least', not a whole number*" $message]
        }
    } finally {
        set ::cirfet::sizer::least_reference_units $saved
    }
    set result
} -result {1 1 1 1 1 1 1 1}

cleanupTests
