package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root cirfet]
package require cirfet::bench

set cases [file join $root tests cases]
set runs [file join $root build tests bench]
set benches [file join $root benches]
set extracted [list [file join $root build wlan5g_lna extracted lna_core.spice]]
set schematic [list [file join $root build wlan5g_lna lna.sp]]
set sized [file join $root build wlan5g_lna bench.sp]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc case {name} {
    return [file join $::cases bench_$name.sp]
}

# the band's params as the sized bench.sp has them, in a file of their own
proc band_file {band} {
    package require cirfet::netlist
    set file [file join $::runs band_[join $band _].inc]
    file mkdir $::runs
    set channel [open $file w]
    puts $channel [cirfet::netlist::band_text $band]
    close $channel
    return $file
}

# a bench deck on a known circuit in place of the LNA, at the proof
# design's band unless the options give another
proc known {bench name corner {options {}}} {
    set band [expr {[dict exists $options band] ? [dict get $options band] : {5.15e9 5.35e9}}]
    set options [dict remove $options band]
    set folder [file join $::runs ${bench}_${name}_$corner[join [dict values $options] _][join $band _]]
    set figures [cirfet::bench::run $::root [file join $::benches $bench.sp] $corner $folder {} {} \
        [dict merge [dict create dut [case $name] bench [band_file $band]] $options]]
    return [list $folder $figures]
}

# the differential matrix of a sweep file at one frequency
proc differential_at {file frequency} {
    foreach row [cirfet::sparam::load $file] {
        if {abs([lindex $row 0] - $frequency) < 1.0} {
            return [cirfet::sparam::differential [lindex $row 1]]
        }
    }
    error "no point at $frequency Hz in $file"
}

# mu over both sweeps of a run, as the post step takes it
proc mu_min {folder} {
    set points {}
    foreach name {sparam_wide.txt sparam_fine.txt} {
        foreach row [cirfet::sparam::load [file join $folder $name]] {
            lappend points [list [lindex $row 0] [cirfet::sparam::mu [cirfet::sparam::differential [lindex $row 1]]]]
        }
    }
    lindex [cirfet::sparam::extreme $points {1e9 20e9} -1] 0
}

proc write {name lines} {
    file mkdir $::runs
    set file [file join $::runs $name]
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
    return $file
}

# decks

test bench-1.1 {the known circuit takes the place of the fixture's line} -body {
    set corner [cirfet::bench::corner [file join $root signoff lna.limits.toml] tt_0c]
    set text [cirfet::bench::deck $root [file join $benches sparam.sp] $corner {} [case pad]]
    list [regexp -all {lna_fixture} $text] [regexp -all -line "^\\.include [case pad]$" $text] \
        [regexp -line {^\.temp 0$} $text] [regexp -line {^\.param ind_q=10$} $text]
} -result {0 1 1 1}

test bench-1.2 {a deck that includes the fixture twice can't take a known circuit} -body {
    set deck [write twice.sp [list "twice" {.include $ROOT/benches/lna_fixture.inc} \
        {.include $ROOT/benches/lna_fixture.inc} .end]]
    set corner [cirfet::bench::corner [file join $root signoff lna.limits.toml] tt_0c]
    cirfet::bench::deck $root $deck $corner {} [case pad]
} -returnCodes error -match glob -result {*includes the fixture 2 times*}

test bench-1.3 {a deck without a title line fails} -body {
    set deck [write untitled.sp [list {.include $ROOT/benches/lna_fixture.inc} .end]]
    set corner [cirfet::bench::corner [file join $root signoff lna.limits.toml] tt_0c]
    cirfet::bench::deck $root $deck $corner {}
} -returnCodes error -match glob -result {*has no title line*}

test bench-1.4 {names under the core join as in the flat extracted core} -body {
    cirfet::bench::flatten "e1 a 0 xcore.xpair.xp 0 1\nprint v(xcore.gp) v(xcore.xpair.xn) v(axcore.xpair.xp)" xcore
} -result "e1 a 0 xcore.xpair_xp 0 1\nprint v(xcore.gp) v(xcore.xpair_xn) v(axcore.xpair.xp)"

test bench-1.5 {an option, a corner or a param that is not known fails} -body {
    set folder [file join $runs unknown]
    list [catch {cirfet::bench::run $root [file join $benches dc.sp] tt_0c $folder {} {} {seed 1}} one] \
        [catch {cirfet::bench::run $root [file join $benches dc.sp] nokit_0c $folder {} {}} two] \
        [catch {cirfet::bench::run $root [file join $benches dc.sp] tt_0c $folder {} {} {params {q 20}}} three] \
        [string match "*no option seed*" $one] [string match "*no corner nokit_0c*" $two] \
        [string match "*no param q*" $three]
} -result {1 1 1 1 1 1}

test bench-1.6 {the LNA's line is the fixture unless another is given} -body {
    set deck [write other.sp [list "other" {.include $ROOT/benches/mixer_fixture.inc} .end]]
    set corner [cirfet::bench::corner [file join $root signoff lna.limits.toml] tt_0c]
    list [catch {cirfet::bench::deck $root $deck $corner {} [case pad]} message] \
        [string match "*includes the fixture 0 times*" $message] \
        [regexp -all -line "^\\.include [case pad]$" [cirfet::bench::deck $root $deck $corner {} [case pad] \
            schematic {.include $ROOT/benches/mixer_fixture.inc}]]
} -result {1 1 1}

# sparam: known answers

test bench-2.1 {sparam on the differential pad: Sdd by hand, mu 3 and the probe's 1 mA} -body {
    lassign [known sparam pad tt_0c] folder figures
    set s [differential_at [file join $folder sparam_fine.txt] 5.25e9]
    list [near [lindex $s 0 0 0] -0.2 1e-6] [near [lindex $s 1 0 0] 0.4 1e-6] \
        [near [lindex $s 0 1 0] 0.4 1e-6] [near [lindex $s 1 1 0] 0.2 1e-6] \
        [near [cirfet::sparam::mu $s] 3.0 1e-5] [near [dict get $figures id_m1_ma] 1.0 1e-6]
} -result {1 1 1 1 1 1}

test bench-2.2 {the pad has no input resonance, and its post step fails} -body {
    lassign [known sparam pad tt_85c] folder figures
    cirfet::bench::sparam_post $root [file join $root designs wlan5g_lna.tcl] $folder
} -returnCodes error -match glob -result {*does not rise through zero*}

test bench-2.3 {sparam on series RLC lines: resonance, Re(Zin), S21 and its peak by hand} -body {
    lassign [known sparam series_rlc tt_0c] folder figures
    set post [cirfet::ngspice::figures [cirfet::bench::sparam_post $root \
        [file join $root designs wlan5g_lna.tcl] $folder] {f_res_ghz zin_re_ohm s21_db f_peak_ghz}]
    list [near [dict get $post f_res_ghz] 5.25 0.002] [near [dict get $post zin_re_ohm] 60.0 0.05] \
        [near [dict get $post s21_db] -0.828 0.002] [near [dict get $post f_peak_ghz] 5.25 0.002]
} -result {1 1 1 1}

test bench-2.4 {mu of a passive lossy line holds above 1, of a slightly active one falls below} -body {
    set result {}
    foreach {name expected} {line_lossy 1.0000315 line_active 0.9705564} {
        lassign [known sparam $name tt_0c] folder figures
        set mu [mu_min $folder]
        lappend result [near $mu $expected 2e-6] [expr {$mu > 1}]
    }
    set result
} -result {1 1 1 0}

test bench-2.5 {sparam on the matched 3 dB pad reads S21 -3.01 dB} -body {
    lassign [known sparam attenuator tt_0c] folder figures
    set s [differential_at [file join $folder sparam_fine.txt] 5.25e9]
    list [near [cirfet::sparam::db [lindex $s 1 0]] -3.0103 0.001] \
        [expr {[cirfet::sparam::db [lindex $s 0 0]] < -60}]
} -result {1 1}

# noise: known answers at the three temperatures of the tables

foreach temp {0 27 85} {
    test bench-3.1.$temp "noise of the source alone reads 0.00 dB at $temp C" -body {
        lassign [known noise through tt_0c [dict create temp $temp]] folder figures
        list [near [dict get $figures nf_max_db] 0 0.005] [near [dict get $figures nf_center_db] 0 0.005]
    } -result {1 1}

    test bench-3.2.$temp "noise of the matched 3 dB pad at $temp C reads 10 log10(1 + T / 290)" -body {
        lassign [known noise attenuator tt_0c [dict create temp $temp]] folder figures
        set expected [expr {10 * log10(1 + ($temp + 273.15) / 290.0)}]
        list [near [dict get $figures nf_center_db] $expected 0.01] [format %.2f $expected]
    } -result [list 1 [dict get {0 2.88 27 3.09 85 3.49} $temp]]
}

# The noise bench's F from the input-referred noise against the sum of the
# contributions that ngspice lists, on the extracted core at tt 0 C
test bench-3.3 {NF at 5.25 GHz by the sum of the device contributions, within 0.1 dB} -body {
    set figures [cirfet::bench::run $root [file join $benches noise.sp] tt_0c [file join $runs noise_core] \
        $extracted {nf_center_db} [dict create form extracted bench $sized]]
    set second [cirfet::bench::noise_contributions $root tt_0c [file join $runs noise_sum] \
        $extracted 5.25e9 [dict create form extracted bench $sized]]
    set difference [expr {[dict get $second nf_db] - [dict get $figures nf_center_db]}]
    list [expr {abs($difference) <= 0.1}] [format %.3f $difference]
} -match glob -result {1 *}

test bench-3.4 {a contribution list without the source fails} -body {
    cirfet::bench::contributions [write contributions.txt {"frequency = 5.25e9" "onoise_spectrum = 1e-9"}] 5.25e9
} -returnCodes error -match glob -result {*lists no onoise_rsource*}

test bench-3.5 {a contribution list whose parts are counted twice fails} -body {
    cirfet::bench::contributions [write contributions.txt {"frequency = 5.25e9" "onoise_spectrum = 1e-9"
        "onoise_rsource = 1e-9" "onoise_rsourcecopy = 1e-9"}] 5.25e9
} -returnCodes error -match glob -result {*sum to*}

test bench-3.6 {a garbled contribution fails} -body {
    cirfet::bench::contributions [write contributions.txt {"frequency = 5.25e9" "onoise_spectrum = nan"
        "onoise_rsource = 1e-9"}] 5.25e9
} -returnCodes error -match glob -result {*onoise_spectrum is not a number*}

# the corner's stated passives reach the bench

test bench-4.1 {a higher ind_q raises S21, longer bond wires raise Re(Zin)} -body {
    set values {}
    foreach {name params} {stated {} high_q {ind_q 20} long_bond {bond_l 0.9e-9}} {
        set folder [file join $runs sparam_$name]
        cirfet::bench::run $root [file join $benches sparam.sp] tt_0c $folder $extracted {} \
            [dict create form extracted params $params bench $sized]
        dict set values $name [cirfet::ngspice::figures [cirfet::bench::sparam_post $root \
            [file join $root designs wlan5g_lna.tcl] $folder] {s21_db zin_re_ohm}]
    }
    list [expr {[dict get $values high_q s21_db] > [dict get $values stated s21_db] + 0.3}] \
        [expr {[dict get $values long_bond zin_re_ohm] > [dict get $values stated zin_re_ohm] + 3}]
} -result {1 1}

# headroom

# The replica reads the same bias as the schematic's own M1 and M2, whose
# VDSsat can be read by name there
test bench-5.1 {the replicas' margins against the schematic devices' own at tt 0 C, within 1 mV} -body {
    set text [cirfet::bench::read_text [file join $benches headroom.sp] headroom]
    set own [join [list \
        "let m1p_own_mv = 1e3 * (@n.xcore.xpair.xm1p_1.xm1.nsg13_lv_nmos\[vds\] - @n.xcore.xpair.xm1p_1.xm1.nsg13_lv_nmos\[vdss\])" \
        "let m2p_own_mv = 1e3 * (@n.xcore.xpair.xm2p_1.xm1.nsg13_lv_nmos\[vds\] - @n.xcore.xpair.xm2p_1.xm1.nsg13_lv_nmos\[vdss\])" \
        "print m1p_own_mv m2p_own_mv" .endc] \n]
    set file [write headroom_own.sp [list [string map [list .endc $own] $text]]]
    set figures [cirfet::bench::run $root $file tt_0c [file join $runs headroom_own] $schematic \
        {m1p_margin_mv m1p_own_mv m2p_margin_mv m2p_own_mv} [dict create bench $sized]]
    list [near [dict get $figures m1p_margin_mv] [dict get $figures m1p_own_mv] 1.0] \
        [near [dict get $figures m2p_margin_mv] [dict get $figures m2p_own_mv] 1.0]
} -result {1 1}

test bench-5.2 {the lesser side is taken, whichever it is} -body {
    set result {}
    foreach name {headroom_p_low headroom_n_low} {
        lassign [known headroom $name tt_0c] folder figures
        dict with figures {
            lappend result [expr {$m1_margin_mv == min($m1p_margin_mv, $m1n_margin_mv)}] \
                [expr {$m2_margin_mv == min($m2p_margin_mv, $m2n_margin_mv)}] \
                [expr {$m1p_margin_mv < $m1n_margin_mv}] [expr {$m2p_margin_mv < $m2n_margin_mv}]
        }
    }
    set result
} -result {1 1 1 0 1 1 0 1}

# the sparam post step on written sweeps

# One sweep file with the bench's header, each row from a proc of the
# frequency that gives the 4x4 S matrix as 32 numbers
proc sweep {name frequencies matrix} {
    set header frequency
    for {set i 1} {$i <= 4} {incr i} {
        for {set j 1} {$j <= 4} {incr j} {
            lappend header s_${i}_$j s_${i}_$j
        }
    }
    set lines [list [join $header " "]]
    foreach f $frequencies {
        lappend lines [join [concat $f [$matrix $f]] " "]
    }
    return [write $name $lines]
}

# a matched differential line whose Sdd21 is line_s21 of f
proc line {f} {
    set s21 [line_s21 $f]
    set row [lrepeat 32 0]
    foreach {index sign} {16 1 18 -1 24 -1 26 1} {
        lset row $index [expr {$sign * $s21 / 2}]
    }
    return $row
}

# (S11 - S12 - S21 + S22) / 2 = (0.50 - 0.10 - 0.07 + 0.30) / 2, and so on;
# a transposed index would give Sdd12 the gain
test bench-6.1 {the differential matrix of distinct single-ended terms} -body {
    set matrix [lmap row {
        {0.50 0.10 0.01 0.02} {0.07 0.30 0.03 0.05}
        {2.00 0.11 0.20 0.13} {0.17 1.50 0.19 0.40}} {lmap value $row {list $value 0.0}}]
    lmap row [cirfet::sparam::differential $matrix] {lmap z $row {format %.3f [lindex $z 0]}}
} -result {{0.315 0.005} {1.610 0.140}}

test bench-6.3 {the greatest and least over a range, in both orders} -body {
    set up {{5.15e9 -12} {5.25e9 -11} {5.35e9 -13} {5.45e9 -1}}
    set down {{5.15e9 -13} {5.25e9 -11} {5.35e9 -12} {5.45e9 -1}}
    list [cirfet::sparam::extreme $up {5.15e9 5.35e9} 1] [cirfet::sparam::extreme $down {5.15e9 5.35e9} 1] \
        [cirfet::sparam::extreme $up {5.15e9 5.35e9} -1] [cirfet::sparam::extreme $down {5.15e9 5.35e9} -1]
} -result {{-11 5.25e9} {-11 5.25e9} {-13 5.35e9} {-13 5.15e9}}

test bench-6.4 {a band edge on the grid is inside, one point past is not} -body {
    list [cirfet::sparam::extreme {{5.1499e9 0} {5.15e9 -3}} {5.15e9 5.35e9} 1] \
        [catch {cirfet::sparam::extreme {{5.1499e9 0}} {5.15e9 5.35e9} 1}]
} -result {{-3 5.15e9} 1}

test bench-6.5 {the input resonance nearest the centre, in both orders} -body {
    set rising {{4.0e9 {40 -10}} {4.2e9 {50 10}} {5.2e9 {60 -10}} {5.3e9 {70 10}}}
    set reversed {{5.2e9 {60 -10}} {5.3e9 {70 10}} {6.4e9 {40 -10}} {6.6e9 {50 10}}}
    lmap answer [list [cirfet::sparam::resonance $rising 5.25e9] [cirfet::sparam::resonance $reversed 5.25e9]] {
        format "%.4g %.4g" {*}$answer
    }
} -result {{5.25e+09 32.5} {5.25e+09 32.5}}

test bench-6.6 {Im(Zin) that only falls through zero has no resonance} -body {
    cirfet::sparam::resonance {{5.2e9 {60 10}} {5.3e9 {70 -10}}} 5.25e9
} -returnCodes error -match glob -result {*does not rise through zero*}

test bench-6.7 {the S21 peak between its points, and none at an end of the range} -body {
    set levels {{4.0e9 -1.0} {4.1e9 0.0} {4.2e9 -2.0} {9.0e9 5.0}}
    list [format %.4g [cirfet::sparam::peak $levels {3e9 8e9}]] \
        [catch {cirfet::sparam::peak {{3e9 1} {4e9 0} {5e9 -1}} {3e9 8e9}} message] \
        [string match "*no peak*" $message]
} -result {4.083e+09 1 1}

test bench-6.8 {a value between two points of the sweep, and one outside it} -body {
    list [cirfet::sparam::at {{5.2e9 -2.0} {5.3e9 -4.0}} 5.25e9] [catch {cirfet::sparam::at {{5.2e9 -2.0}} 5.25e9}]
} -result {-3.0 1}

test bench-6.9 {mu of a matched lossless line is 1} -body {
    format %.6f [cirfet::sparam::mu {{{0 0} {1 0}} {{1 0} {0 0}}}]
} -result 1.000000

proc line_s21 {f} {
    expr {0.5 + 0.1 * exp(-1.0 * (($f - 5e9) / 1e9) ** 2)}
}

# S21 at 5.25 GHz lies between 5.2 and 5.3 GHz: (-4.493 - 4.562) / 2 dB by hand
test bench-6.10 {the figures of a written line: S21 at the centre and its peak} -body {
    set frequencies {}
    for {set i 0} {$i <= 50} {incr i} {
        lappend frequencies [expr {3e9 + $i * 1e8}]
    }
    set file [sweep line.txt $frequencies line]
    set rows [cirfet::sparam::load $file]
    set levels [lmap row $rows {list [lindex $row 0] [cirfet::sparam::db [lindex [cirfet::sparam::differential [lindex $row 1]] 1 0]]}]
    list [format %.3f [cirfet::sparam::at $levels 5.25e9]] [format %.3g [cirfet::sparam::peak $levels {3e9 8e9}]]
} -result {-4.528 5e+09}

# garbled and missing sweeps

test bench-7.1 {a missing sweep fails} -body {
    cirfet::sparam::load [file join $runs absent.txt]
} -returnCodes error -match glob -result {*sweep output not found*}

test bench-7.2 {a sweep without the column names fails} -body {
    cirfet::sparam::load [write unnamed.txt [list [join [lrepeat 33 0] " "]]]
} -returnCodes error -match glob -result {*does not start with the column names*}

test bench-7.3 {a value that is not a number fails} -body {
    set file [sweep garbled.txt {3e9 4e9} line]
    set channel [open $file]
    set text [read $channel]
    close $channel
    cirfet::sparam::load [write garbled.txt [list [string map {"4e9 0 0" "4e9 nan 0"} [string trim $text]]]]
} -returnCodes error -match glob -result {*'nan' is not a number*}

test bench-7.4 {a short row fails} -body {
    set file [sweep short.txt {3e9 4e9} line]
    set channel [open $file]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    cirfet::sparam::load [write short.txt [lreplace $lines end end [join [lrange [lindex $lines end] 0 end-1] " "]]]
} -returnCodes error -match glob -result {*has 32 fields, not 33*}

test bench-7.5 {one frequency, and a frequency that falls, fail} -body {
    list [catch {cirfet::sparam::load [sweep one.txt {3e9} line]} one] \
        [catch {cirfet::sparam::load [sweep falling.txt {4e9 3e9} line]} two] \
        [string match "*fewer than two*" $one] [string match "*does not rise*" $two]
} -result {1 1 1 1}

test bench-7.6 {the post command fails without a folder} -body {
    set saved [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set status [catch {exec [file join $root bin cirfet] post sparam designs/wlan5g_lna.tcl} message]
    if {$saved ne ""} {
        set ::env(SIGNOFF_DIR) $saved
    }
    list $status [string match "*SIGNOFF_DIR is not set*" $message]
} -result {1 1}

test bench-7.7 {the post command fails on a folder with no sweeps} -body {
    file mkdir [file join $runs empty]
    catch {exec [file join $root bin cirfet] post sparam designs/wlan5g_lna.tcl [file join $runs empty]} message
    string match "*sweep output not found*" $message
} -result 1

test bench-7.8 {a bench figure that ngspice prints as nan, or not at all, fails} -setup {
    set saved $::cirfet::ngspice::program
    foreach {name line} {garbled "nf_max_db = nan" missing "nf_max_db = 2.5"} {
        set stand_in [write fake_$name [list "#!/bin/sh" "echo '$line'"]]
        file attributes $stand_in -permissions 0755
    }
} -body {
    set ::cirfet::ngspice::program [file join $runs fake_garbled]
    set one [catch {cirfet::bench::run $root [file join $benches noise.sp] tt_0c [file join $runs fake] {} nf_max_db} first]
    set ::cirfet::ngspice::program [file join $runs fake_missing]
    set two [catch {cirfet::bench::run $root [file join $benches noise.sp] tt_0c [file join $runs fake] {} {nf_max_db nf_center_db}} second]
    list $one $two [string match "*not a number*" $first] [string match "*nf_center_db not printed*" $second]
} -cleanup {
    set ::cirfet::ngspice::program $saved
} -result {1 1 1 1}

# twotone: the known answer, the floor, and the 3:1 region on the core

# the twotone deck with its tones at another level
proc twotone_at {level} {
    set channel [open [file join $::benches twotone.sp]]
    set text [read $channel]
    close $channel
    if {[regsub -line {^\.param tone_dbm = \S+$} $text ".param tone_dbm = $level" text] != 1} {
        error "twotone.sp sets no tone_dbm"
    }
    set file [file join $::runs twotone_$level.sp]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

test bench-8.1 {a cubic VCCS of IIP3 -5.00 dBm reads it within 0.5 dB} -body {
    lassign [known twotone cubic tt_0c] folder figures
    set iip3 [dict get $figures iip3_dbm]
    list [expr {abs($iip3 + 5.00) <= 0.5}] [format %.2f $iip3]
} -match glob -result {1 *}

# The deck's own floor: the cubic's circuit without its cubic term
test bench-8.2 {the linear stand-in reads IM3 at least 90 dB under the tones} -body {
    lassign [known twotone linear tt_0c] folder figures
    set ::twotone_floor [dict get $figures im3_dbc]
    list [expr {$::twotone_floor <= -90}] [format %.1f $::twotone_floor]
} -match glob -result {1 *}

# On the extracted core at tt 0 C: 6 dB lower tones move IM3 by 18 +- 1 dB
# and give the same IIP3 within 0.5 dB, and the floor lies 20 dB or more
# under the IM3 that the deck's own level reads
test bench-8.3 {the deck's level is in the 3:1 region of the extracted core} -body {
    set high [cirfet::bench::run $root [twotone_at -32] tt_0c [file join $runs twotone_core_32] \
        $extracted {iip3_dbm im3_db im3_dbc} [dict create form extracted bench $sized]]
    set low [cirfet::bench::run $root [twotone_at -38] tt_0c [file join $runs twotone_core_38] \
        $extracted {iip3_dbm im3_db im3_dbc} [dict create form extracted bench $sized]]
    set moved [expr {[dict get $high im3_db] - [dict get $low im3_db]}]
    set shift [expr {[dict get $high iip3_dbm] - [dict get $low iip3_dbm]}]
    set floor [expr {[info exists ::twotone_floor] ? $::twotone_floor : 0}]
    list [expr {abs($moved - 18) <= 1}] [expr {abs($shift) <= 0.5}] \
        [expr {$floor <= [dict get $high im3_dbc] - 20}] \
        [format "%.2f dB %.2f dB %.2f dBm" $moved $shift [dict get $high iip3_dbm]]
} -match glob -result {1 1 1 *}

test bench-8.4 {a deck without its tone level fails} -body {
    set file [file join $runs twotone_bare.sp]
    set channel [open [file join $benches twotone.sp]]
    set text [read $channel]
    close $channel
    regsub -line {^\.csparam tone_dbm = .*$} $text {} text
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    cirfet::bench::run $root $file tt_0c [file join $runs twotone_bare] {} iip3_dbm \
        [dict create dut [case cubic] bench [band_file {5.15e9 5.35e9}]]
} -returnCodes error -match glob -result {*}

# psrr: a circuit that passes the ripple on VDD to one output alone

test bench-8.5 {the ripple that reaches one output alone reads in both modes} -body {
    lassign [known psrr ripple tt_0c] folder figures
    list [format %.2f [dict get $figures psrr_db]] [format %.2f [dict get $figures psrr_cm_db]]
} -result {20.00 26.02}

# another band: the benches take their sweeps and tones from the band's
# params, and a sweep made for another band is refused

# a bench deck with a print of its analysis' frequencies before .endc
proc with_frequencies {bench plot} {
    set text [cirfet::bench::read_text [file join $::benches $bench.sp] $bench]
    set print "setplot $plot\nlet f_first = real(frequency\[0\])\nlet f_last = real(frequency\[length(frequency) - 1\])\nprint f_first f_last\n.endc"
    return [write ${bench}_frequencies.sp [list [string map [list .endc $print] $text]]]
}

test bench-9.1 {sparam at 3.4 to 3.6 GHz: the fine sweep follows the band, and the RLC's figures by hand} -body {
    lassign [known sparam series_rlc_35 tt_0c [dict create band {3.4e9 3.6e9}]] folder figures
    set rows [cirfet::sparam::load [file join $folder sparam_fine.txt]]
    set post [cirfet::ngspice::figures [cirfet::bench::sparam_post $root \
        [file join $root designs wman35_lna.tcl] $folder] {f_res_ghz zin_re_ohm s21_db f_peak_ghz}]
    list [format %.6g [lindex $rows 0 0]] [format %.6g [lindex $rows end 0]] [llength $rows] \
        [near [dict get $post f_res_ghz] 3.5 0.002] [near [dict get $post zin_re_ohm] 60.0 0.05] \
        [near [dict get $post s21_db] -0.828 0.002] [near [dict get $post f_peak_ghz] 3.5 0.002]
} -result {1.99333e+09 5.36e+09 506 1 1 1 1}

test bench-9.2 {a sweep made for 3.4 to 3.6 GHz is refused by the 5.15 to 5.35 GHz design's post step} -body {
    lassign [known sparam series_rlc_35 tt_0c [dict create band {3.4e9 3.6e9}]] folder figures
    cirfet::bench::sparam_post $root [file join $root designs wlan5g_lna.tcl] $folder
} -returnCodes error -match glob -result {*has no point at 5.15e9 Hz, an end of the band*}

test bench-9.3 {noise of the 3 dB pad over 3.4 to 3.6 GHz} -body {
    set deck [with_frequencies noise noise1]
    set figures [cirfet::bench::run $root $deck tt_0c [file join $runs noise_band35] {} \
        {nf_center_db f_first f_last} [dict create dut [case attenuator] bench [band_file {3.4e9 3.6e9}]]]
    set expected [expr {10 * log10(1 + 273.15 / 290.0)}]
    list [near [dict get $figures nf_center_db] $expected 0.01] [format %.6g [dict get $figures f_first]] \
        [format %.6g [dict get $figures f_last]]
} -result {1 3.4e+09 3.6e+09}

test bench-9.4 {the psrr bench over 3.4 to 3.6 GHz, its figure at the centre} -body {
    set deck [with_frequencies psrr ac1]
    set figures [cirfet::bench::run $root $deck tt_0c [file join $runs psrr_band35] {} \
        {psrr_db f_first f_last} [dict create dut [case ripple] bench [band_file {3.4e9 3.6e9}]]]
    list [format %.2f [dict get $figures psrr_db]] [format %.6g [dict get $figures f_first]] \
        [format %.6g [dict get $figures f_last]]
} -result {20.00 3.4e+09 3.6e+09}

test bench-9.5 {the cubic reads IIP3 -5.00 dBm with its tones at 3.50 and 3.52 GHz} -body {
    lassign [known twotone cubic tt_0c [dict create band {3.4e9 3.6e9}]] folder figures
    set iip3 [dict get $figures iip3_dbm]
    list [expr {abs($iip3 + 5.00) <= 0.5}] [format %.2f $iip3]
} -match glob -result {1 *}

test bench-9.6 {a deck without the band's params fails} -body {
    cirfet::bench::run $root [file join $benches noise.sp] tt_0c [file join $runs noise_no_band] {} \
        nf_center_db [dict create dut [case attenuator]]
} -returnCodes error -match glob -result {*}

test bench-9.7 {a sweep short of a band edge, or of its fine sweep, is refused} -body {
    set points {{3.40e9 -12} {3.45e9 -11} {3.5e9 -13}}
    list [catch {cirfet::sparam::holds $points {3.4e9 3.6e9} "the band"} one] [string match "*no point at 3.6e9 Hz*" $one] \
        [catch {cirfet::sparam::holds [lrange $points 1 end] {3.45e9 3.5e9} "the band"}] \
        [catch {cirfet::sparam::holds [lrange $points 1 end] {3.4e9 3.5e9} "the band"} two] [string match "*no point at 3.4e9 Hz*" $two]
} -result {1 1 0 1 1}

test bench-9.8 {a band edge 60 Hz off the grid at 5 GHz is refused, 40 Hz off is taken} -body {
    list [catch {cirfet::sparam::holds {{5.15e9 0} {5.35e9 0}} {5.15000006e9 5.35e9} "the band"}] \
        [catch {cirfet::sparam::holds {{5.15e9 0} {5.35e9 0}} {5.15000004e9 5.35e9} "the band"}]
} -result {1 0}

cleanupTests
