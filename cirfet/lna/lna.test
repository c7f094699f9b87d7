package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root cirfet]
package require cirfet::lna
package require cirfet::ngspice
package require cirfet::sparam
namespace import ::cirfet::complex::*

set runs [file join $root build tests lna]

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected) + 1e-300}
}

proc same {z re im {tolerance 1e-9}} {
    expr {[near [real $z] $re $tolerance] && [near [imag $z] $im $tolerance]}
}

# complex arithmetic and the node solver

test lna-1.1 {complex product and quotient} -body {
    set a [c 1 2]
    set b [c 3 -1]
    list [same [mul $a $b] 5 5] [same [div [c 5 5] $b] 1 2] [same [par [c 2] [c 2]] 1 0]
} -result {1 1 1}

test lna-1.2 {inverse of a 3 by 3 complex matrix, checked by its product} -body {
    set matrix [list [list [c 2 1] [c 0 -1] [c 1]] [list [c 1] [c 3] [c 0 2]] [list [c 0] [c 1 1] [c 4]]]
    set inverse [cirfet::lna::inverse $matrix]
    set ok 1
    for {set i 0} {$i < 3} {incr i} {
        for {set j 0} {$j < 3} {incr j} {
            set sum [c 0]
            for {set k 0} {$k < 3} {incr k} {
                set sum [add $sum [mul [lindex $matrix $i $k] [lindex $inverse $k $j]]]
            }
            if {![same $sum [expr {$i == $j}] 0 1e-12] && [mag [sub $sum [c [expr {$i == $j}]]]] > 1e-12} {
                set ok 0
            }
        }
    }
    set ok
} -result 1

test lna-1.3 {a pivot of zero in the first row is swapped, not divided by} -body {
    set inverse [cirfet::lna::inverse [list [list [c 0] [c 1]] [list [c 2] [c 0]]]]
    list [same [lindex $inverse 0 1] 0.5 0] [same [lindex $inverse 1 0] 1 0]
} -result {1 1}

test lna-1.4 {singular matrix fails} -body {
    cirfet::lna::inverse [list [list [c 1] [c 2]] [list [c 2] [c 4]]]
} -returnCodes error -match glob -result {*singular*}

# input ladder

# With Cox and Cc near nothing and Rb near infinite, the port sees Lg in
# series with the device: Zin = R + jwL + zdev.
test lna-2.1 {port impedance of a bare series ladder} -body {
    set design [dict create lg_values {L 2e-9 R 5 Cox 1e-30 Rsub 0} cc 1.0 rb 1e30]
    set w [expr {2 * acos(-1) * 5e9}]
    set zin [cirfet::lna::port_impedance $design [c 50 -20] $w]
    same $zin 55 [expr {$w * 2e-9 - 20}] 1e-9
} -result 1

test lna-2.2 {a source EMF sees the plain divider at the gate when nothing shunts} -body {
    set z [dict create rs [c 50] zsa [c 1e30] zsb [c 1e30] zl [c 0] zcc [c 0] rb [c 1e30] resistor [c 1e30] \
        za [c 50] zbl [c 50] zgl [c 50]]
    set th [cirfet::lna::thevenin $z]
    list [same [dict get $th source] 1 0 1e-9] [expr {[mag [dict get $th bias]] < 1e-20}]
} -result {1 1}

# Rsub's EMF at the gate end sits in Lg's own shunt zsa, which the input's
# shunt parallels in zsb. By nodes: its current e / zsa into B, whose four
# branches are zsa, the input's shunt, Lg with the source, and Cc with Rb;
# the gate sees V_B rb / (zcc + rb).
test lna-2.3 {the gate end's substrate EMF by a nodal solve of B, beside the input's shunt} -body {
    set zsa [c 100 -200]
    set zin_shunt [c 0 -500]
    set rs [c 50]
    set zl [c 5 130]
    set zcc [c 0 -15]
    set rb [c 20000]
    set zsb [par $zsa $zin_shunt]
    set za [par $rs $zsa]
    set zbl [par $zsb [add $zl $za]]
    set z [dict create rs $rs zsa $zsa zsb $zsb zl $zl zcc $zcc rb $rb resistor $rb za $za zbl $zbl \
        zgl [add $zcc $zbl]]
    set y_b [add [inv $zsa] [inv $zin_shunt] [inv [add $zl $za]] [inv [add $zcc $rb]]]
    set v_b [div [inv $zsa] $y_b]
    set v_gate [mul $v_b [div $rb [add $zcc $rb]]]
    set shunt_b [dict get [cirfet::lna::thevenin $z] shunt_b]
    list [same $shunt_b [real $v_gate] [imag $v_gate] 1e-12] \
        [expr {[mag [sub $shunt_b [mul [div [add $za $zl] [add $za $zl $zsb]] [div $rb [add $zbl $zcc $rb]]]]] > 0.01}]
} -result {1 1}

# the resonance and real part as the plan writes them

test lna-3.1 {resonance of Lg + Ls with Cin and Cc in series} -body {
    set design {lg_values {L 4e-9} cc 2e-12}
    set side {cin 2e-13 ls 0.4e-9}
    set c [expr {1.0 / (1.0 / 2e-13 + 1.0 / 2e-12)}]
    near [cirfet::lna::resonance $design $side] [expr {1 / (2 * acos(-1) * sqrt(4.4e-9 * $c))}]
} -result 1

test lna-3.2 {Re(Zin) holds gm Ls / Cin and every series loss} -body {
    set design {lg_values {L 4e-9} q 10}
    set side {gm 0.02 ls 0.4e-9 cin 2e-13 rg 1.5 rbond 0.1}
    set w [expr {2 * acos(-1) * 5.25e9}]
    near [cirfet::lna::re_zin_formula $design $side 5.25e9] [expr {40 + 1.5 + $w * 4e-9 / 10 + 0.1}]
} -result 1

# the unit tables

set tables_folder [file join $root build tables]

test lna-4.1 {mirror: both devices carry the reference at the solved node} -body {
    set tables [cirfet::lna::corner_tables $tables_folder tt 27]
    set mirror [cirfet::lna::mirror $tables 200e-6 2 2]
    set vgs [dict get $mirror vgs]
    set vx [dict get $mirror vx]
    set lower [expr {2 * [cirfet::lna::unit $tables ID $vgs $vx 0]}]
    set upper [expr {2 * [cirfet::lna::unit $tables ID [expr {1.2 - $vx}] [expr {$vgs - $vx}] $vx]}]
    list [near $lower 200e-6 1e-3] [near $upper 200e-6 1e-3]
} -result {1 1}

test lna-4.2 {mirror current that one unit can't carry fails} -body {
    cirfet::lna::mirror [cirfet::lna::corner_tables $tables_folder tt 27] 5e-3 1 1
} -returnCodes error -match glob -result {*can't carry*}

test lna-4.3 {cascode node: M1 and M2 carry one current} -body {
    set tables [cirfet::lna::corner_tables $tables_folder ss 0]
    set vds1 [cirfet::lna::cascode_node $tables 0.65 0.5]
    set one [cirfet::lna::unit $tables ID 0.65 $vds1 0]
    set two [expr {0.5 * [cirfet::lna::unit $tables ID [expr {1.2 - $vds1}] [expr {1.2 - $vds1}] $vds1]}]
    near $one $two 1e-3
} -result 1

test lna-4.4 {equal cascode agrees with the cascode table's VDS1 and Cin} -body {
    set point [cirfet::lna::point [cirfet::lna::corner_tables $tables_folder tt 27] 0.65 1]
    list [expr {abs([dict get $point vds1] - [dict get $point vds1_cascode]) < 0.01}] \
        [near [dict get $point cin] [dict get $point cin_cascode] 0.05]
} -result {1 1}

test lna-4.5 {a cascode too small for the tables fails rather than clamps} -body {
    cirfet::lna::cascode_node [cirfet::lna::corner_tables $tables_folder ss 0] 0.65 0.05
} -returnCodes error -match glob -result {*beyond the tables*}

test lna-4.6 {tables of another corner than their name fail} -setup {
    set folder [file join $runs swapped]
    file mkdir $folder
    file copy -force [file join $tables_folder tt_27.tsv] [file join $folder ss_27.tsv]
    file copy -force [file join $tables_folder tt_27.cascode.tsv] [file join $folder ss_27.cascode.tsv]
} -body {
    cirfet::lna::corner_tables $folder ss 27
} -returnCodes error -match glob -result {*holds corner mos_tt, not mos_ss*}

test lna-4.7 {missing tables name the file} -body {
    cirfet::lna::corner_tables [file join $runs none] tt 27
} -returnCodes error -match glob -result {*tt_27.tsv: no such file*}

# The drain noise of the sizer, 4 k T gamma gm, against an ngspice .noise of
# two kit fingers at VGS 0.6 V and VDS 0.5 V, mos_tt 27 C, read through a
# noiseless 1 ohm resistor in the drain.
test lna-5.1 {gamma of the kit device within 10%} -body {
    set deck [join {
        "drain noise of one unit"
        ".lib cornerMOSlv.lib mos_tt"
        ".temp 27"
        "vg g 0 dc 0.6 ac 1"
        "vd dd 0 0.5"
        "r1 dd d 1 noisy=0"
        "XM1 d g 0 0 sg13_lv_nmos w=2u l=0.13u ng=1"
        "XM2 d g 0 0 sg13_lv_nmos w=2u l=0.13u ng=1"
        ".control"
        "op"
        "let gm = @n.xm1.nsg13_lv_nmos[gm] + @n.xm2.nsg13_lv_nmos[gm]"
        "print gm"
        "noise v(d) vg dec 1 5.25e9 5.25e9"
        "setplot noise1"
        "let density = onoise_spectrum^2"
        "print density"
        ".endc"
        ".end"
    } \n]
    set figures [cirfet::ngspice::run [file join $runs gamma] $deck {gm density}]
    set gamma [expr {[dict get $figures density] / (4 * 1.380649e-23 * 300.15 * [dict get $figures gm])}]
    expr {abs($gamma / $::cirfet::lna::gamma - 1) < 0.10}
} -result 1

# the pair's wiring as a matrix over g s x d

# rail, same, own and cross each with one value that is not zero, unequal,
# so that a swapped sign or index shows
set pair {rail {g 1.0 s 0.0 x 0.0 d 0.0} same {g 0.0 s 0.0 x 0.0 d 2.0}
    own {{g x} 4.0} cross {{s d} 8.0} gate 0.0 source 0.0}

test lna-6.1 {the wiring matrix by hand: rail + 2 same, own -value, cross +value} -body {
    cirfet::lna::wiring_matrix $pair
} -result {{5.0 0.0 -4.0 0.0} {0.0 8.0 0.0 8.0} {-4.0 0.0 4.0 0.0} {0.0 8.0 0.0 12.0}}

test lna-6.2 {a coupling given the other way round lands in the same places} -body {
    cirfet::lna::wiring_matrix [dict merge $pair {own {{x g} 4.0} cross {{d s} 8.0}}]
} -result {{5.0 0.0 -4.0 0.0} {0.0 8.0 0.0 8.0} {-4.0 0.0 4.0 0.0} {0.0 8.0 0.0 12.0}}

test lna-6.3 {a pair without a node's rail fails} -body {
    cirfet::lna::wiring_matrix [dict replace $pair rail {g 1.0 s 0.0 x 0.0}]
} -returnCodes error -match glob -result {*pair's wiring has no rail d*}

test lna-6.4 {a pair without same fails} -body {
    cirfet::lna::wiring_matrix [dict remove $pair same]
} -returnCodes error -match glob -result {*pair's wiring has no same g*}

test lna-6.5 {a pair without own fails} -body {
    cirfet::lna::wiring_matrix [dict remove $pair own]
} -returnCodes error -match glob -result {*own*}

test lna-6.6 {own or cross naming an unknown node, or one node twice, fails} -body {
    list [catch {cirfet::lna::wiring_matrix [dict merge $pair {own {{g q} 1.0}}]} message] $message \
        [catch {cirfet::lna::wiring_matrix [dict merge $pair {cross {{b d} 1.0}}]} message] $message \
        [catch {cirfet::lna::wiring_matrix [dict merge $pair {own {{s s} 1.0}}]} message] $message
} -result {1 {lna: the pair's wiring has own between 'g' and 'q'} 1 {lna: the pair's wiring has cross between 'b' and 'd'} 1 {lna: the pair's wiring has own between 's' and 's'}}

# one side from a hand design and operating point: gate wiring
# rail 1 + 2 same 0.5 + own{g s} 2 + cross{g s} 16 + (1 + 2) own{g x} 4
# + (1 - 2) cross{g x} 8 = 24 fF at a Miller gain of 2, drain wiring
# rail 3 + 2 same 0.25 + own{x d} 6 + cross{x d} 7 = 16.5 fF; the matrix
# gg 2 + 2 + 4 + 16 + 8, ss 2 + 16, xx 4 + 6 + 8 + 7, dd 16.5, gs -2 + 16,
# gx -4 + 8, xd -6 + 7
set side_design [dict create units {m1 4 m2 2} bond_wires 1 bond {L 1e-9 R 0.2 k 0.25} \
    input {series 3.0} \
    pair {rail {g 1e-15 s 0.0 x 0.0 d 3e-15} same {g 0.5e-15 s 0.0 x 0.0 d 0.25e-15}
        own {{g s} 2e-15 {g x} 4e-15 {x d} 6e-15} cross {{g s} 16e-15 {g x} 8e-15 {x d} 7e-15}
        gate 2.5 source 0.75 cascode 1.5}]
set side_point {miller 2.0 cin 1e-15
    m1 {gm 0.01 gmb 0.002 gds 0.001 Cgs 2e-15 Cgd 0.5e-15 Cgg 3e-15 Cdb 0.4e-15 Rg 40 Csd 0.1e-15}
    m2 {gm 0.01 gmb 0.002 gds 0.001 Cgs 2e-15 Cdb 0.4e-15 Cgd 0.5e-15 Csd 0.1e-15}}

test lna-6.7 {one side: gate and drain wiring, the spreads and Cc's series resistance} -body {
    set side [cirfet::lna::side $side_design $side_point]
    list [near [dict get $side wiring] 24e-15] [near [dict get $side cin] 28e-15] \
        [near [dict get $side cd_wiring] 16.5e-15] [near [dict get $side cgd] 2e-15] \
        [near [dict get $side rg] 15.5] [near [dict get $side rbond] 0.95] \
        [lmap row [dict get $side wiring_matrix] {lmap value $row {format %.2f [expr {$value * 1e15}]}}]
} -result {1 1 1 1 1 1 {{32.00 14.00 4.00 0.00} {14.00 18.00 0.00 0.00} {4.00 0.00 25.00 1.00} {0.00 0.00 1.00 16.50}}}

# The cascode node's drop stands between M1's drains and the cascode's
# sources: M1's drains hold their own Cdb, 4 units of 0.4 fF, and the
# cascode's sources its Cgs and Cdb, 2 units of 2.4 fF.
test lna-6.7b {one side: the cascode node's drop and the capacitances on either side of it} -body {
    set side [cirfet::lna::side $side_design $side_point]
    list [near [dict get $side rc] 1.5] [near [dict get $side cx] 1.6e-15] [near [dict get $side cx2] 4.8e-15]
} -result {1 1 1}

test lna-6.7c {a side whose pair lacks the cascode node's drop fails} -body {
    cirfet::lna::side [dict replace $side_design pair [dict remove [dict get $side_design pair] cascode]] $side_point
} -returnCodes error -result {lna: the pair's wiring has no cascode}

test lna-6.8 {without the input fixture's series resistance Rg holds the unit's and the spread only} -body {
    near [dict get [cirfet::lna::side [dict remove $side_design input] $side_point] rg] 12.5
} -result 1

test lna-6.9 {a side whose pair lacks the gate's spread fails} -body {
    cirfet::lna::side [dict replace $side_design pair [dict remove [dict get $side_design pair] gate]] $side_point
} -returnCodes error -match glob -result {*gate*}

test lna-6.10 {a side whose pair lacks a coupling the gate formula needs fails} -body {
    set pair_short [dict get $side_design pair]
    dict set pair_short cross [dict remove [dict get $pair_short cross] {g x}]
    cirfet::lna::side [dict replace $side_design pair $pair_short] $side_point
} -returnCodes error -match glob -result {*pair's wiring has no cross g x*}

# The matrix enters the node equations as jw C at the gate line's head h,
# not at the gates: inverting the equations' inverse gives the admittance
# matrix back, and the wiring adds jw C exactly where its nets sit (the
# wiring's g, s, x, d at the equations' h, s, c, d, its cascode node at
# the cascode's sources), a rail at g to the head's diagonal, own {g x}
# and own {g s} between the head and c or s.
test lna-6.11 {the node equations with the wiring matrix: jw C at h s c d, nothing at the gates or x} -body {
    set side [cirfet::lna::side $side_design $side_point]
    dict set side zs [c 5 20]
    set w [expr {2 * acos(-1) * 5.25e9}]
    set y_gate [c 0.001 0.002]
    set y_out [c 0.002 -0.001]
    set wiring {rail {g 30e-15 s 0.0 x 0.0 d 50e-15}
        same {g 0.0 s 0.0 x 0.0 d 0.0} own {{g x} 20e-15 {g s} 70e-15} cross {}}
    dict set side wiring_matrix [cirfet::lna::wiring_matrix $wiring]
    set with [cirfet::lna::inverse [cirfet::lna::nodes $side $w $y_gate $y_out]]
    set without [cirfet::lna::inverse [cirfet::lna::nodes [dict remove $side wiring_matrix] $w $y_gate $y_out]]
    # expected jw C in fF at h g s x d c
    set expected {{120 0 -70 0 0 -20} {0 0 0 0 0 0} {-70 0 70 0 0 0} {0 0 0 0 0 0} {0 0 0 0 50 0}
        {-20 0 0 0 0 20}}
    set ok 1
    foreach row_a $with row_b $without row_c $expected {
        foreach a $row_a b $row_b value $row_c {
            if {[mag [sub [sub $a $b] [c 0 [expr {$w * $value * 1e-15}]]]] > 1e-9} {
                set ok 0
            }
        }
    }
    set ok
} -result 1

# The gates sit behind rg from the head: with no wiring, the head's own
# impedance is rg plus what the gates alone present, for an open ladder.
test lna-6.12 {the head's impedance is rg in series with the gates' own} -body {
    set side [dict remove [cirfet::lna::side $side_design $side_point] wiring_matrix]
    dict set side zs [c 5 20]
    set w [expr {2 * acos(-1) * 5.25e9}]
    set y_out [c 0.002 -0.001]
    set open [cirfet::lna::nodes $side $w [c 0] $y_out]
    dict set side rg 1e-6
    set short [cirfet::lna::nodes $side $w [c 0] $y_out]
    same [sub [lindex $open 0 0] [lindex $short 0 0]] [expr {15.5 - 1e-6}] 0 1e-6
} -result 1

test lna-6.13 {an rg of zero or below fails} -body {
    set side [cirfet::lna::side $side_design $side_point]
    dict set side zs [c 5 20]
    dict set side rg 0
    cirfet::lna::nodes $side 3e10 [c 0] [c 0.002]
} -returnCodes error -match glob -result {*rg is 0*}

test lna-6.13b {an rc of zero or below fails, and one just above zero is solved} -body {
    set side [cirfet::lna::side $side_design $side_point]
    dict set side zs [c 5 20]
    set result {}
    foreach value {-1e-3 0 1e-3} {
        dict set side rc $value
        lappend result [catch {cirfet::lna::nodes $side 3e10 [c 0] [c 0.002]} message]
    }
    lappend result $message
} -returnCodes ok -match glob -result {1 1 0 *}

# The cascode node's drop carries the cascode's whole current, so between
# x and c the voltage is rc times the current that leaves c into the
# cascode and its capacitance: with a current of 1 A injected at x, what
# leaves c for the cascode's channel, gm2 v(c) + gds2 (v(c) - v(d)) and
# jw cx2 v(c), flows through rc.
test lna-6.13c {the cascode node's drop carries the cascode's current} -body {
    set side [cirfet::lna::side $side_design $side_point]
    dict set side zs [c 5 20]
    set w [expr {2 * acos(-1) * 5.25e9}]
    set m [cirfet::lna::nodes [dict remove $side wiring_matrix] $w [c 0.001] [c 0.002 -0.001]]
    set vx [lindex $m 3 3]
    set vd [lindex $m 4 3]
    set vc [lindex $m 5 3]
    set through [add [scale [expr {[dict get $side gm2] + [dict get $side gds2]}] $vc] \
        [scale [expr {-[dict get $side gds2]}] $vd] [mul [c 0 [expr {$w * ([dict get $side cx2] + [dict get $side csd2])}]] $vc] \
        [mul [c 0 [expr {-$w * [dict get $side csd2]}]] $vd]]
    same [sub $vx $vc] [expr {1.5 * [real $through]}] [expr {1.5 * [imag $through]}] 1e-9
} -result 1

# In common mode the other side's nets move with this side's, so a
# capacitor to the same net drops out and a cross one couples as an own
# one: by hand, gg = rail 1 + own{g s} 2 + cross{g s} 16 + own{g x} 4 +
# cross{g x} 8 = 31, gs = -2 - 16, gx = -4 - 8, xd = -6 - 7.
test lna-6.14 {the wiring matrix in common mode, by hand} -body {
    lmap row [cirfet::lna::wiring_matrix [dict get $side_design pair] common] {
        lmap value $row {format %.2f [expr {$value * 1e15}]}}
} -result {{31.00 -18.00 -12.00 0.00} {-18.00 18.00 0.00 0.00} {-12.00 0.00 25.00 -13.00} {0.00 0.00 -13.00 16.00}}

test lna-6.15 {a wiring mode that is neither differential nor common fails} -body {
    cirfet::lna::wiring_matrix [dict get $side_design pair] even
} -returnCodes error -match glob -result {*no wiring mode 'even'*}

# the output node with the output fixture's parts

# Ld of 3.8 nH and 12 ohm with Cox 50 fF behind 30 ohm, C1 180 fF into
# 50 ohm and 40 fF at the drain, at 5.25 GHz. Figures by hand (Python's
# complex numbers): without the fixture z_branch = RL + 1 / (jw C1) and
# to_load = RL / z_branch; with series 2 ohm, bridge 5 fF and out 20 fF,
# z_out = 1 / (1 / RL + jw out), z_branch = 2 + 1 / (jw 185f) + z_out and
# to_load = z_out / z_branch. y = 1 / (R + jwL) + 1 / (Rsub + 1 / (jw Cox))
# + jw cd + y_load.
set output_design [dict create ld_values {L 3.8e-9 R 12.0 Cox 50e-15 Rsub 30.0} source 50.0 c1 180e-15]
set output_side {cd 40e-15}
set output_w [expr {2 * acos(-1) * 5.25e9}]
set output_parts {drain 3e-15 same 1.5e-15 out 20e-15 bridge 5e-15 series 2.0}

proc output_figures {design} {
    set out [cirfet::lna::output_admittance $design $::output_side $::output_w]
    lmap key {y_load to_load y} {
        set z [dict get $out $key]
        format {%.9e %.9e} [real $z] [imag $z]
    }
}

test lna-7.1 {without an output dict C1 goes straight into RL: to_load RL / (RL + 1 / jwC1)} -body {
    set out [cirfet::lna::output_admittance $output_design $output_side $output_w]
    list [same [dict get $out y_load] 0.001619978934508963 0.00545666994988028] \
        [same [dict get $out to_load] 0.08099894672544815 0.27283349749401403] \
        [same [dict get $out y] 0.0024581759240172646 0.0005162044106768937]
} -result {1 1 1}

test lna-7.2 {with an output dict: the strap in series, the bridge across C1, out beside the load} -body {
    set out [cirfet::lna::output_admittance [dict replace $output_design output $output_parts] \
        $output_side $output_w]
    list [same [dict get $out y_load] 0.0017261640513909359 0.0055000500230455674] \
        [same [dict get $out to_load] 0.09527596181186954 0.2718596594045137] \
        [same [dict get $out y] 0.0025643610408992374 0.0005595844838421809]
} -result {1 1 1}

test lna-7.3 {an output dict of zeros is the bare output} -body {
    expr {[output_figures [dict replace $output_design output {drain 0.0 same 0.0 out 0.0 bridge 0.0 series 0.0}]]
        eq [output_figures $output_design]}
} -result 1

test lna-7.4 {output_part reads a part, zero without an output dict} -body {
    list [cirfet::lna::output_part [dict create output $output_parts] bridge] \
        [cirfet::lna::output_part [dict create output $output_parts] same] \
        [cirfet::lna::output_part {} bridge]
} -result {5e-15 1.5e-15 0.0}

test lna-7.5 {side: cd_wiring and the matrix's d,d grow by drain + 2 same, nothing else moves} -body {
    set bare [cirfet::lna::side $side_design $side_point]
    set with [cirfet::lna::side [dict replace $side_design output $output_parts] $side_point]
    set moved {}
    dict for {key value} $with {
        if {$key ni {cd_wiring wiring_matrix} && $value ne [dict get $bare $key]} {
            lappend moved $key
        }
    }
    set matrix_moved {}
    foreach i {0 1 2 3} {
        foreach j {0 1 2 3} {
            if {[lindex [dict get $with wiring_matrix] $i $j] != [lindex [dict get $bare wiring_matrix] $i $j]} {
                lappend matrix_moved $i,$j
            }
        }
    }
    list [near [dict get $bare cd_wiring] 16.5e-15] [near [dict get $with cd_wiring] 22.5e-15] \
        [near [lindex [dict get $with wiring_matrix] 3 3] 22.5e-15] $moved $matrix_moved
} -result {1 1 1 {} 3,3}

# a key that the output fixture always gives, drain, same, out or bridge,
# missing from the dict, and a value that is no number; series alone may be
# absent (cirfet::wiring::output without a folder gives none)
test lna-7.6 {an output dict without a part it must have fails rather than reading zero} -body {
    set result {}
    foreach key {drain same out bridge} {
        set design [dict replace $output_design output [dict remove $output_parts $key]]
        lappend result [catch {cirfet::lna::output_admittance $design $output_side $output_w}]
        lappend result [catch {cirfet::lna::side [dict replace $side_design output [dict remove $output_parts $key]] \
            $side_point}]
    }
    set result
} -result {1 1 1 1 1 1 1 1}

test lna-7.7 {an output part that is no number fails} -body {
    list [catch {cirfet::lna::output_admittance [dict replace $output_design output \
            [dict replace $output_parts out 20f]] $output_side $output_w}] \
        [catch {cirfet::lna::side [dict replace $side_design output [dict replace $output_parts same x]] \
            $side_point}]
} -result {1 1}

# the two-port: S22 and the reverse path, which mu reads with S11 and S21

set port_design [dict create lg_values {L 4e-9 R 5.0 Cox 20e-15 Rsub 500.0} cc 2e-12 rb 20e3 \
    source 50.0 ld_values {L 3.8e-9 R 12.0 Cox 50e-15 Rsub 30.0} c1 180e-15 \
    output $output_parts input {input 14e-15 gate 7e-15 series 3.0}]

proc port_side {args} {
    set side [cirfet::lna::side $::side_design $::side_point]
    return [dict merge $side $args]
}

# With every transconductance off the side is a passive reciprocal network,
# so S12 equals S21, phase included, and mu is 1 or more.
test lna-8.1 {a side with no transconductance is reciprocal, and mu is 1 or more} -body {
    set side [port_side gm 0.0 gmb 0.0 gm2 0.0]
    set result {}
    foreach f {1e9 5.25e9 20e9} {
        set s [cirfet::lna::sparams $port_design $side $f]
        lassign [lindex $s 0] s11 s12
        lassign [lindex $s 1] s21 s22
        lappend result [expr {[mag [sub $s12 $s21]] <= 1e-9 * [mag $s21]}] \
            [expr {[cirfet::sparam::mu $s] >= 1}]
    }
    set result
} -result {1 1 1 1 1 1}

# With the cascode and the drain's wiring taken off, d holds Ld and cd
# alone, so the output port sees the bottom plate's 20 fF beside the strap,
# C1 and its bridge in series with Ld's pi model and cd: by hand
# (Python's complex numbers) z = 1 / (jw out) || (2 + 1 / (jw 185f)
# + 1 / (y_ld + jw 40f)) and S22 = (z - 50) / (z + 50) at 5.25 GHz.
test lna-8.2 {S22 of a drain that holds only Ld and cd, by hand} -body {
    set side [port_side gm2 0.0 gds2 0.0 csd2 0.0 cd 40e-15]
    set matrix [dict get $side wiring_matrix]
    for {set i 0} {$i < 4} {incr i} {
        lset matrix 3 $i 0.0
        lset matrix $i 3 0.0
    }
    dict set side wiring_matrix $matrix
    set s22 [lindex [cirfet::lna::sparams $port_design $side 5.25e9] 1 1]
    set w [expr {2 * acos(-1) * 5.25e9}]
    set y_ld [add [inv [c 12.0 [expr {$w * 3.8e-9}]]] [inv [c 30.0 [expr {-1.0 / ($w * 50e-15)}]]]]
    set z [par [c 0 [expr {-1.0 / ($w * 20e-15)}]] \
        [add [c 2.0 [expr {-1.0 / ($w * 185e-15)}]] [inv [add $y_ld [c 0 [expr {$w * 40e-15}]]]]]]
    set expected [div [sub $z [c 50]] [add $z [c 50]]]
    list [same $s22 [real $expected] [imag $expected] 1e-9] [format %.4f [real $expected]] [format %.4f [imag $expected]]
} -result {1 -0.0074 0.3792}

test lna-8.3 {the figures and the two-port agree on S11, S21 and S12} -body {
    set side [port_side]
    set figures [cirfet::lna::figures $port_design $side 5.25e9 27]
    set s [cirfet::lna::sparams $port_design $side 5.25e9]
    list [expr {[dict get $figures s11] eq [lindex $s 0 0]}] [expr {[dict get $figures s12] eq [lindex $s 0 1]}] \
        [expr {[dict get $figures s21] eq [lindex $s 1 0]}] [expr {[dict get $figures s22] eq [lindex $s 1 1]}] \
        [expr {[mag [lindex $s 1 0]] > 10 * [mag [lindex $s 0 1]]}]
} -result {1 1 1 1 1}

# the noise figure's terms and the intercept

test lna-8.4 {the noise terms' shares sum to F - 1} -body {
    set figures [cirfet::lna::figures $port_design [port_side] 5.25e9 27]
    set sum [tcl::mathop::+ {*}[dict values [dict get $figures noise_shares]]]
    list [near $sum [expr {[dict get $figures factor] - 1}] 1e-12] [lsort [dict keys [dict get $figures noise_shares]]]
} -result {1 {bias bond ld m1 m2 rc rg series shunt_a shunt_b}}

# A cubic ID in VGS, VDS and VSB about 0.7, 0.5 and 0.4 V, read through
# the tables' lookup: central differences give its second and third
# derivatives exactly, whatever the steps.
proc with_polynomial {script} {
    rename ::cirfet::lna::unit ::cirfet::lna::unit_kept
    proc ::cirfet::lna::unit {tables quantity vgs vds vsb} {
        set g [expr {$vgs - 0.7}]
        set d [expr {$vds - 0.5}]
        set b [expr {$vsb - 0.4}]
        expr {1e-4 + 2e-3 * $g + 3e-3 * $g ** 2 - 4e-3 * $g ** 3 + 5e-4 * $d - 6e-4 * $d ** 2
            + 7e-4 * $d ** 3 + 8e-4 * $g * $d - 9e-4 * $g ** 2 * $d + 1.1e-3 * $g * $d ** 2
            + 2e-4 * $b + 3e-4 * $b ** 2 + 4e-4 * $g * $b + 5e-4 * $g ** 2 * $b - 6e-4 * $g * $d * $b
            + 7e-4 * $d * $b ** 2}
    }
    set code [catch {uplevel 1 $script} result options]
    rename ::cirfet::lna::unit {}
    rename ::cirfet::lna::unit_kept ::cirfet::lna::unit
    return -options $options $result
}
set polynomial_tables {main {grid {VDS {0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9} VSB {0 0.25 0.5 0.75}}}}

test lna-9.1 {the Taylor series of a cubic ID, second and third order exact} -body {
    with_polynomial {
        set t [cirfet::lna::taylor $::polynomial_tables 0.7 0.5 0.4 1]
    }
    set expected {gg 6e-3 gd 8e-4 gb 4e-4 dd -1.2e-3 db 0 bb 6e-4 ggg -2.4e-2 ggd -1.8e-3 ggb 1e-3
        gdd 2.2e-3 gdb -6e-4 gbb 0 ddd 4.2e-3 ddb 0 dbb 1.4e-3 bbb 0}
    set result {}
    dict for {key value} $expected {
        lappend result [expr {abs([dict get $t $key] - $value) <= 1e-9}]
    }
    list [lsort -unique $result] [llength [dict keys $t]]
} -result {1 19}

test lna-9.2 {M1's series has no VSB, and a bias at the grid's edge fails} -body {
    with_polynomial {
        set keys [lsort [dict keys [cirfet::lna::taylor $::polynomial_tables 0.7 0.5]]]
        set low [catch {cirfet::lna::taylor $::polynomial_tables 0.7 0.05} message]
        set body [catch {cirfet::lna::taylor $::polynomial_tables 0.7 0.5 0 1} body_message]
    }
    list $keys $low $message $body $body_message
} -result {{d dd ddd g gd gdd gg ggd ggg} 1 {lna: VDS 0.05 V lies at or beyond the tables' grid} 1 {lna: VSB 0 V lies at or beyond the tables' grid}}

# M1 with a third-order term alone: the product is 0.5 ggg |u|^2 u times
# the drain's transfer to d, and the tone's output the EMF's, so by hand
# A^2 = |out| / (0.5 |ggg| |u|^3 |from_drain|) and the two sides' power
# 2 (2 A)^2 / (8 50 ohm).
test lna-9.3 {a third-order term alone gives the intercept of the classical formula} -body {
    set side [dict merge [port_side] {taylor {g 0.0 d 0.0 gg 0.0 gd 0.0 dd 0.0 ggg 0.05 ggd 0.0 gdd 0.0 ddd 0.0}}]
    set network [cirfet::lna::network $port_design $side 5.25e9]
    set m [dict get $network matrix]
    set signal [dict get $network signal]
    set u [mag [mul $signal [sub [lindex $m 1 0] [lindex $m 2 0]]]]
    set out [mag [mul $signal [lindex $m 4 0]]]
    set from_drain [mag [sub [lindex $m 4 2] [lindex $m 4 3]]]
    set phasor_squared [expr {$out / (0.5 * 0.05 * $u ** 3 * $from_drain)}]
    set expected [expr {10 * log10(2 * 4 * $phasor_squared / 400.0 / 1e-3)}]
    near [cirfet::lna::intercept $port_design $side 5.25e9 20e6] $expected 1e-9
} -result 1

# third order alone: 3 dB less for twice the term, either sign; second
# order alone: 6 dB less for twice the term, since it acts squared
test lna-9.4 {the intercept scales as the terms do, whatever their sign} -body {
    set zero {g 0.0 d 0.0 gg 0.0 gd 0.0 dd 0.0 ggg 0.0 ggd 0.0 gdd 0.0 ddd 0.0}
    set result {}
    foreach {key value} {ggg 0.05 gg 0.02} {
        set one [cirfet::lna::intercept $port_design [dict merge [port_side] \
            [list taylor [dict replace $zero $key $value]]] 5.25e9 20e6]
        set two [cirfet::lna::intercept $port_design [dict merge [port_side] \
            [list taylor [dict replace $zero $key [expr {2 * $value}]]]] 5.25e9 20e6]
        set negative [cirfet::lna::intercept $port_design [dict merge [port_side] \
            [list taylor [dict replace $zero $key [expr {-$value}]]]] 5.25e9 20e6]
        lappend result [format %.3f [expr {$one - $two}]] [near $one $negative 1e-9]
    }
    set result
} -result {3.010 1 6.021 1}

test lna-9.5 {a cascode series adds its product, and a series of zeros fails} -body {
    set zero {g 0.0 d 0.0 gg 0.0 gd 0.0 dd 0.0 ggg 0.0 ggd 0.0 gdd 0.0 ddd 0.0}
    set side [dict merge [port_side] [list taylor [dict replace $zero ggg 0.05]]]
    set alone [cirfet::lna::intercept $port_design $side 5.25e9 20e6]
    set with [cirfet::lna::intercept $port_design [dict merge $side [list taylor_cascode \
        [dict replace $zero ggg 0.05]]] 5.25e9 20e6]
    list [expr {abs($with - $alone) > 0.1}] \
        [catch {cirfet::lna::intercept $port_design [dict merge [port_side] [list taylor $zero]] 5.25e9 20e6} message] \
        $message
} -result {1 1 {lna: the third-order product is zero at 5.25e9 Hz}}

# The tones' product along their waveform: smooth_id replaced by a
# polynomial ID in the gate's voltage about 0.6 V, c3 g^3 + c5 g^5. With
# each tone's phasor a, the component at 2 f1 - f2 is 3 c3 a |a|^2 from
# the cube and 50 c5 a |a|^4 from the fifth power (20 ways of a a a a* a*
# and 30 of a a a a* a* with the second tone's), by hand.
proc with_smooth {c3 c5 script} {
    rename ::cirfet::tables::smooth_id ::cirfet::tables::smooth_id_kept
    proc ::cirfet::tables::smooth_id {table vgs vds vsb} [string map [list C3 $c3 C5 $c5] {
        set g [expr {$vgs - 0.6}]
        expr {1e-4 + 2e-3 * $g + 3e-4 * ($vds - 0.5) + C3 * $g ** 3 + C5 * $g ** 5}
    }]
    set code [catch {uplevel 1 $script} result options]
    rename ::cirfet::tables::smooth_id {}
    rename ::cirfet::tables::smooth_id_kept ::cirfet::tables::smooth_id
    return -options $options $result
}
set tone_bias {g 0.6 d 0.5 b 0.0}

test lna-9.6 {the tones' product of a cube and a fifth power, by hand, at two phases} -body {
    set result {}
    foreach a [list [c 0.01 0.02] [c -0.03 0.005]] {
        set cube [scale 0.05 [mul [c 3] $a [c [expr {[mag $a] ** 2}]]]]
        set fifth [scale 2.0 [mul [c 50] $a [c [expr {[mag $a] ** 4}]]]]
        set product [with_smooth 0.05 2.0 {cirfet::lna::tone_product {} $tone_bias {g d} [list $a [c 0.2 0.1]]}]
        lappend result [same $product [real [add $cube $fifth]] [imag [add $cube $fifth]] 1e-9]
    }
    set result
} -result {1 1}

# A cubic ID gives the Volterra series' own term, 0.5 ggg a a a*, with
# ggg = 6 c3, and the linear terms and the drain's add nothing at 2 f1 - f2
test lna-9.7 {a cubic ID along the waveform is the third-order term of the series} -body {
    set a [c 0.012 -0.007]
    set product [with_smooth 0.05 0.0 {cirfet::lna::tone_product {} $tone_bias {g d} [list $a [c 0.3 0.0]]}]
    set series [scale [expr {0.5 * 6 * 0.05}] [mul $a $a [conj $a]]]
    same $product [real $series] [imag $series] 1e-9
} -result 1

test lna-9.8 {a grid of 7 phases holds the fifth order, 6 fail} -body {
    set a [c 0.01 0.02]
    set hand [add [scale 0.05 [mul [c 3] $a [c [expr {[mag $a] ** 2}]]]] [scale 2.0 [mul [c 50] $a [c [expr {[mag $a] ** 4}]]]]]
    set seven [with_smooth 0.05 2.0 {cirfet::lna::tone_product {} $tone_bias {g} [list $a] 7}]
    list [same $seven [real $hand] [imag $hand] 1e-9] \
        [catch {cirfet::lna::tone_product {} $tone_bias {g} [list $a] 6} message] $message
} -result {1 1 {lna: a grid of '6' phases a side can't hold the tones' products; 7 or more}}

test lna-9.9 {a trajectory without a drain bias, or with a phasor too few, fails} -body {
    list [catch {cirfet::lna::tone_product {} {g 0.6 b 0.0} {g} [list [c 0.01]]} bias] $bias \
        [catch {cirfet::lna::tone_product {} $tone_bias {g d} [list [c 0.01]]} count] $count
} -result {1 {lna: the trajectory's bias has no d} 1 {lna: 2 controlling voltages named for 1 phasors}}

# The intercept at the tones' power with M1's series a cube alone and its
# trajectory a cube: the bench's reading is the series' intercept at any
# power. With a fifth power in phase the product grows by 1 + r, r =
# 50 c5 |u A|^2 / (3 c3) for M1's gate-source phasor u per unit EMF, so
# the reading falls by 10 log10(1 + r).
test lna-9.10 {the intercept at the tones' power: a cube reads the series' figure, a fifth power less by hand} -body {
    set zero {g 0.0 d 0.0 gg 0.0 gd 0.0 dd 0.0 ggg 0.0 ggd 0.0 gdd 0.0 ddd 0.0}
    set side [dict merge [port_side] [list taylor [dict replace $zero ggg 0.3] \
        trajectory [dict create m1 [dict create table {} bias $tone_bias units 1]]]]
    set series [cirfet::lna::intercept $port_design $side 5.25e9 20e6]
    set cube [with_smooth 0.05 0.0 {cirfet::lna::intercept $port_design $side 5.25e9 20e6 -32}]
    set fifth [with_smooth 0.05 5.0 {cirfet::lna::intercept $port_design $side 5.25e9 20e6 -32}]
    set network [cirfet::lna::network $port_design $side 5.25e9]
    set m [dict get $network matrix]
    set u [mag [mul [dict get $network signal] [sub [lindex $m 1 0] [lindex $m 2 0]]]]
    set phasor [expr {sqrt(1e-3 * 10 ** (-3.2) * 50.0)}]
    set r [expr {50 * 5.0 * ($u * $phasor) ** 2 / (3 * 0.05)}]
    list [near $cube $series 1e-9] [near [expr {$series - $fifth}] [expr {10 * log10(1 + $r)}] 1e-6]
} -result {1 1}

test lna-9.11 {a tones' power that is no number fails} -body {
    cirfet::lna::intercept $port_design [port_side] 5.25e9 20e6 -32x
} -returnCodes error -result {lna: the tones' power '-32x' is not a number of dBm}

cleanupTests
