package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root cirfet]
package require cirfet::netlist
package require cirfet::ngspice

set runs [file join $root build tests netlist]

set sizing [dict create name proof density 9.0 units {m1 4 m2 2 mb 1 mbc 1} \
    cc_side 36.5 c1_side 10 rb_size {w 0.5 l 38} lg 3e-9 ld 4e-9 q 10 band {5.15e9 5.35e9} centre 5.25e9 \
    bond_wires 2 bond {L 0.6e-9 R 0.2 k 0.25} ibias 200e-6]

proc count {text pattern} {
    llength [regexp -all -inline -line $pattern $text]
}

test netlist-1.1 {every unit is its own instance, none carries m=} -body {
    set text [cirfet::netlist::text $sizing "test"]
    list [count $text {^XM1P_\d+ XP GP SP VSS lna_unit_bulk$}] [count $text {^XM1N_\d+ XN GN SN VSS lna_unit_bulk$}] \
        [count $text {^XM2P_\d+ DP VDD XP VSS lna_unit_bulk$}] [count $text {^XMB_\d+ XB IBIAS VSS VSS lna_unit_bulk$}] \
        [count $text {^XMBC_\d+ IBIAS VDD XB VSS lna_unit_bulk$}] [count $text {(?i)\sm\s*=}]
} -result {4 4 2 1 1 0}

test netlist-1.2 {the MIM top plates are on the gate and the drain} -body {
    set text [cirfet::netlist::text $sizing "test"]
    list [count $text {^XCCP GP INP cap_cmim w=36.5u l=36.5u$}] [count $text {^XC1N DN OUTN cap_cmim w=10u l=10u$}]
} -result {1 1}

test netlist-1.3 {the first line names the command} -body {
    lindex [split [cirfet::netlist::text $sizing "cirfet size designs/x.tcl"] \n] 0
} -result {* made by cirfet size designs/x.tcl}

test netlist-1.4 {an odd M1 count can't be interdigitated A B B A} -body {
    cirfet::netlist::pair [dict replace $sizing units {m1 3 m2 2 mb 1 mbc 1}]
} -returnCodes error -match glob -result {*M1 holds 3 units*}

test netlist-1.5 {a unit count of zero or a garbled count fails} -body {
    list [catch {cirfet::netlist::pair [dict replace $sizing units {m1 4 m2 0 mb 1 mbc 1}]} one] \
        [catch {cirfet::netlist::pair [dict replace $sizing units {m1 4 m2 2 mb x mbc 1}]} two] \
        [string match *m2* $one] [string match *mb* $two]
} -result {1 1 1 1}

# The LNA biases: with 200 uA into IBIAS and a 4 to 1 mirror, M1 draws
# near 800 uA on each side at mos_tt 27 C.
test netlist-2.1 {the netlist runs in ngspice and M1 carries the mirrored current} -body {
    set deck [join [list "netlist operating point" ".lib cornerMOSlv.lib mos_tt" \
        ".lib cornerRES.lib res_typ" ".lib cornerCAP.lib cap_typ" \
        [cirfet::netlist::text $sizing test] [cirfet::netlist::bench $sizing test] \
        ".param ind_q=10 bond_l=0.6n bond_r=0.2 bond_k=0.25" \
        "vdd vdd 0 1.2" "iref vdd ibias {lna_ibias}" \
        "xlgp 0 inp 0 lna_lg" "xlgn 0 inn 0 lna_lg" "xbondp sp 0 lna_bond" "xbondn sn 0 lna_bond" \
        "xldp dp vdd 0 lna_ld" "xldn dn vdd 0 lna_ld" \
        "xcore inp inn sp sn dp dn outp outn ibias vdd 0 lna_core" \
        ".control" "op" "let idd = -i(vdd)" "print idd" ".endc" ".end"] \n]
    set figures [cirfet::ngspice::run [file join $runs op] $deck idd]
    set idd [dict get $figures idd]
    expr {$idd > 1.5e-3 && $idd < 2.4e-3}
} -result 1

test netlist-3.1 {the bench models name the command, the reference current and no numeric Q} -body {
    set text [cirfet::netlist::bench $sizing "cirfet size designs/x.tcl"]
    list [lindex [split $text \n] 0] [count $text {^\.param lna_ibias = 0\.0002$}] \
        [count $text {^Rseries series B \{.*ind_q.*\}$}] [count $text {^[RLK][0-9]+ .*\{bond_[lrk]\}$}] \
        [count $text {^\.subckt lna_(?:lg|ld) A B SUB$}] [count $text {^\.subckt lna_bond A B$}]
} -result {{* made by cirfet size designs/x.tcl} 1 2 5 2 1}

test netlist-3.2 {the LVS netlist holds no bench model} -body {
    set text [cirfet::netlist::text $sizing test]
    count $text {^\.subckt lna_(?:lg|ld|bond)\M}
} -result 0

# Q of one bench model as ngspice reads it, -Im(Y11)/Re(Y11) at A with B
# and SUB grounded, at the frequency f
proc bench_q {sizing name f folder} {
    set deck [join [list "bench model Q" [cirfet::netlist::bench $sizing test] ".param ind_q=10" \
        "v1 a 0 dc 0 ac 1" "x1 a 0 0 $name" ".control" "ac lin 1 $f $f" \
        "let y11 = -i(v1)" "let q = -imag(y11) / real(y11)" "print q" ".endc" ".end"] \n]
    return [dict get [cirfet::ngspice::run $folder $deck q] q]
}

# The bench's spirals hold the stated Q at the band centre, where the
# sizer takes it. Solved at 5.25 GHz for a 3.4 to 3.6 GHz design, Ld of
# 9.57 nH got an Rseries of -38 ohm and Lg of 6.36 nH one of 0.77 ohm; with
# the substrate's series form at 3.5 GHz the largest Ld for Q 10 there is
# 8.58 nH, so the case takes the 7.13 nH of a later sizing.
test netlist-3.3 {Lg and Ld hold Q 10 at a 3.5 GHz centre, and at 5.25 GHz for the proof's} -body {
    set low [dict replace $sizing band {3.4e9 3.6e9} centre 3.5e9 lg 6.36e-9 ld 7.13e-9]
    list [format %.4f [bench_q $low lna_lg 3.5e9 [file join $runs q_lg_35]]] \
        [format %.4f [bench_q $low lna_ld 3.5e9 [file join $runs q_ld_35]]] \
        [format %.4f [bench_q $sizing lna_ld 5.25e9 [file join $runs q_ld_525]]]
} -result {10.0000 10.0000 10.0000}

test netlist-3.4 {an Ld just past the largest that holds Q 10 at the centre fails, just inside it passes} -body {
    set largest [cirfet::passives::largest_inductance 10 5.25e9]
    list [catch {cirfet::netlist::bench [dict replace $sizing ld [expr {1.001 * $largest}]] test} message] \
        [string match "*no R gives Q 10*" $message] \
        [catch {cirfet::netlist::bench [dict replace $sizing ld [expr {0.999 * $largest}]] test}]
} -result {1 1 0}

test netlist-3.5 {the 9.57 nH Ld of the 3.4 to 3.6 GHz design fails at a 5.25 GHz centre} -body {
    cirfet::netlist::bench [dict replace $sizing ld 9.57e-9] test
} -returnCodes error -match glob -result {*no R gives Q 10*}

test netlist-3.6 {a sizing without its band centre fails rather than taking one} -body {
    cirfet::netlist::bench [dict remove $sizing centre] test
} -returnCodes error -result {netlist: the sizing has no centre for the bench models}

test netlist-3.7 {a centre that is not the band's fails} -body {
    cirfet::netlist::bench [dict replace $sizing centre 3.5e9] test
} -returnCodes error -match glob -result {*centre 3.5e9 Hz is not that of its band 5.15e9 5.35e9}

# the band's params, which the benches read
proc band_values {band} {
    set values {}
    foreach line [split [cirfet::netlist::band_text $band] \n] {
        if {[regexp {^\.param (\w+) = (\S+)$} $line -> name value]} {
            lappend values $name $value
        }
    }
    return $values
}

test netlist-4.1 {the proof band's params: its fine sweep of 10 MHz steps and tones at 5.24 and 5.26 GHz} -body {
    band_values {5.15e9 5.35e9}
} -result {band_low 5150000000 band_high 5350000000 band_centre 5250000000 sweep_low 2990000000 sweep_high 8040000000 sweep_points 506 tone_low 5240000000 tone_high 5260000000}

# 0.2 GHz in 30 steps of 6.67 MHz, 0.2% of 3.5 GHz at most; 211 steps down
# to 0.57 of the centre and 264 up to 1.53 of it
test netlist-4.2 {the 3.4 to 3.6 GHz band's params, its edges on the sweep's grid} -body {
    set values [band_values {3.4e9 3.6e9}]
    dict with values {}
    set step [expr {($sweep_high - $sweep_low) / ($sweep_points - 1)}]
    list [format %.6g $sweep_low] [format %.6g $sweep_high] $sweep_points $tone_low $tone_high \
        [format %.4f [expr {($band_low - $sweep_low) / $step}]] [format %.4f [expr {($band_high - $sweep_low) / $step}]] \
        [expr {[llength [regexp -all -inline -line {^\.csparam} [cirfet::netlist::band_text {3.4e9 3.6e9}]]] == 8}]
} -result {1.99333e+09 5.36e+09 506 3500000000 3520000000 211.0000 241.0000 1}

test netlist-4.3 {a band edge of seven digits fails, one of six passes} -body {
    list [catch {cirfet::netlist::band_text {2.4e9 2.483501e9}} message] [string match "*more than six significant digits*" $message] \
        [catch {cirfet::netlist::band_text {2.4e9 2.48351e9}}]
} -result {1 1 0}

test netlist-4.4 {a band too narrow for two tones 20 MHz apart fails} -body {
    cirfet::netlist::band_text {5.245e9 5.255e9}
} -returnCodes error -match glob -result {*no two tones 20e6 Hz apart*}

test netlist-4.5 {a garbled or missing band fails} -body {
    list [catch {cirfet::netlist::band_text {5.35e9 5.15e9}} one] [catch {cirfet::netlist::band_text {}} two] \
        [catch {cirfet::netlist::bench [dict remove $sizing band] test} three] $three
} -result {1 1 1 {netlist: the sizing has no band for the bench models}}

cleanupTests
