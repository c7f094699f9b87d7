# Design equations of the inductively degenerated cascode LNA, one side of
# the differential pair, read from the unit tables of one corner. The
# operating point comes from the replica mirror, the small-signal figures
# from a hand model of the input ladder, the device and the output L-match.

package provide cirfet::lna 0.1
package require cirfet::tables
package require cirfet::complex
package require cirfet::passives

namespace eval ::cirfet::lna {
    namespace import ::cirfet::complex::*

    variable boltzmann 1.380649e-23

    # IEEE reference temperature of the source (K)
    variable reference 290.0

    # Drain noise of the unit, i^2 = 4 k T gamma gm. An ngspice .noise of the
    # kit device (test lna-5.1) gives 0.81 to 0.84 over VGS 0.5 to 0.7 V.
    variable gamma 0.85

    # bisection steps for the mirror and the output match
    variable steps 32
}

# tables of one corner

proc ::cirfet::lna::corner_tables {folder process temp} {
    set file [::cirfet::tables::path $folder $process $temp]
    set cascode [file rootname $file].cascode.tsv
    set main [::cirfet::tables::load $file]
    set replica [::cirfet::tables::load $cascode]
    foreach table [list $main $replica] {
        set corner [::cirfet::tables::header $table corner]
        if {$corner ne "mos_$process"} {
            error "lna: [dict get $table file] holds corner $corner, not mos_$process"
        }
        if {[::cirfet::tables::header $table temperature] ne $temp} {
            error "lna: [dict get $table file] is not at $temp C"
        }
    }
    set vdd [lindex [dict get $replica grid VDS] 0]
    return [dict create main $main cascode $replica vdd $vdd process $process temp $temp]
}

proc ::cirfet::lna::unit {tables quantity vgs vds vsb} {
    return [::cirfet::tables::at_vgs [dict get $tables main] $quantity $vgs $vds $vsb]
}

proc ::cirfet::lna::replica {tables quantity vgs} {
    return [::cirfet::tables::at_vgs [dict get $tables cascode] $quantity $vgs [dict get $tables vdd] 0]
}

# Gate voltage of the cascode replica at a density gm/ID, on its
# strong-inversion side
proc ::cirfet::lna::vgs_at_density {tables density} {
    return [::cirfet::tables::lookup [dict get $tables cascode] VGS gm/ID $density \
        [dict get $tables vdd] 0]
}

# the replica mirror

# Mb (nb units) under Mbc (nbc units, gate on VDD). For the mirror's gate
# voltage vgs the node between them settles where both carry one current.
# Mbc runs at 0.06 to 0.2 V, in triode. Returns {vx current inside}, where
# inside is 0 when the node would settle beyond the tables' grid and vx is
# held at the grid's edge.
proc ::cirfet::lna::mirror_node {tables vgs nb nbc} {
    variable steps
    set vdd [dict get $tables vdd]
    set low [expr {max(0.05, $vgs - 0.9)}]
    set high [expr {min(0.75, $vgs - 0.05)}]
    if {$high <= $low} {
        error "lna: mirror gate at $vgs V leaves no room for Mb and Mbc"
    }
    set inside 1
    set ends {}
    foreach end [list $low $high] {
        set lower [expr {$nb * [unit $tables ID $vgs $end 0]}]
        set upper [expr {$nbc * [unit $tables ID [expr {$vdd - $end}] [expr {$vgs - $end}] $end]}]
        lappend ends [expr {$upper - $lower}]
    }
    lassign $ends at_low at_high
    if {$at_low < 0} {
        set inside 0
        set high $low
    } elseif {$at_high > 0} {
        set inside 0
        set low $high
    }
    for {set i 0} {$i < $steps && $high > $low} {incr i} {
        set vx [expr {($low + $high) / 2}]
        set lower [expr {$nb * [unit $tables ID $vgs $vx 0]}]
        set upper [expr {$nbc * [unit $tables ID [expr {$vdd - $vx}] [expr {$vgs - $vx}] $vx]}]
        if {$upper > $lower} {
            set low $vx
        } else {
            set high $vx
        }
    }
    set vx [expr {($low + $high) / 2}]
    return [list $vx [expr {$nb * [unit $tables ID $vgs $vx 0]}] $inside]
}

# The mirror's gate voltage for the reference current; it is also the gate
# voltage of M1, since Rb carries no DC current
proc ::cirfet::lna::mirror {tables reference nb nbc} {
    variable steps
    set rows [lindex [dict values [dict get $tables main groups]] 0]
    set low [expr {max(0.35, [lindex $rows 0 0])}]
    set high [expr {min(0.9, [lindex $rows end 0])}]
    if {[lindex [mirror_node $tables $high $nb $nbc] 1] < $reference} {
        error "lna: $nb + $nbc mirror units can't carry [format %.3g $reference] A at\
            mos_[dict get $tables process] [dict get $tables temp] C"
    }
    for {set i 0} {$i < $steps} {incr i} {
        set vgs [expr {($low + $high) / 2}]
        if {[lindex [mirror_node $tables $vgs $nb $nbc] 1] < $reference} {
            set low $vgs
        } else {
            set high $vgs
        }
    }
    set vgs [expr {($low + $high) / 2}]
    lassign [mirror_node $tables $vgs $nb $nbc] vx current inside
    if {!$inside} {
        error "lna: the mirror at mos_[dict get $tables process] [dict get $tables temp] C\
            settles with Mb's drain at the tables' edge, $vx V"
    }
    return [dict create vgs $vgs vx $vx]
}

# M1's drain voltage under a cascode of ratio times its units, where both
# carry one current: M2's gate is on VDD and its source on M1's drain
proc ::cirfet::lna::cascode_node {tables vgs ratio {vdd {}}} {
    variable steps
    if {$vdd eq ""} {
        set vdd [dict get $tables vdd]
    }
    set low [expr {max(0.1, $vdd - 0.9)}]
    set high 0.75
    foreach {end sense} [list $low 1 $high -1] {
        set lower [unit $tables ID $vgs $end 0]
        set upper [expr {$ratio * [unit $tables ID [expr {$vdd - $end}] [expr {$vdd - $end}] $end]}]
        if {$sense * ($upper - $lower) < 0} {
            error "lna: a cascode of $ratio times M1's units at VGS $vgs V needs M1's drain\
                outside $low to $high V, beyond the tables"
        }
    }
    for {set i 0} {$i < $steps} {incr i} {
        set vds1 [expr {($low + $high) / 2}]
        set lower [unit $tables ID $vgs $vds1 0]
        set upper [expr {$ratio * [unit $tables ID [expr {$vdd - $vds1}] [expr {$vdd - $vds1}] $vds1]}]
        if {$upper > $lower} {
            set low $vds1
        } else {
            set high $vds1
        }
    }
    return [expr {($low + $high) / 2}]
}

# Per-unit operating point of M1 at gate voltage vgs under a cascode M2 of
# ratio times its units. The cascode table, which holds an equal cascode,
# gives the cross-check of Cin.
proc ::cirfet::lna::point {tables vgs {ratio 1} {vdd {}}} {
    if {$vdd eq ""} {
        set vdd [dict get $tables vdd]
    }
    set vds1 [cascode_node $tables $vgs $ratio $vdd]
    set result [dict create vgs $vgs vds1 $vds1 ratio $ratio \
        cin_cascode [replica $tables Cin $vgs] vds1_cascode [replica $tables VDS1 $vgs]]
    foreach name {ID gm gmb gds Cgs Cgd Cgg Cdb Csd Rg VDSsat} {
        dict set result m1 $name [unit $tables $name $vgs $vds1 0]
    }
    dict set result id [dict get $result m1 ID]
    set vgs2 [expr {$vdd - $vds1}]
    dict set result vgs2 $vgs2
    foreach name {ID gm gmb gds Cgs Cgd Cgg Cdb Csd VDSsat} {
        dict set result m2 $name [unit $tables $name $vgs2 $vgs2 $vds1]
    }
    set gm1 [dict get $result m1 gm]
    set load [expr {$ratio * ([dict get $result m2 gm] + [dict get $result m2 gmb] \
        + [dict get $result m2 gds]) + [dict get $result m1 gds]}]
    dict set result miller [expr {$gm1 / $load}]
    dict set result cin [expr {[dict get $result m1 Cgg] + [dict get $result m1 Cgd] * $gm1 / $load}]
    return $result
}

# one side at one corner

# Element values of one side from the design dict (units m1 m2, bond_wires,
# bond {L R k}, pair: the pair's wiring at this size as
# cirfet::wiring::pair_at gives it) and the operating point per unit. The
# wiring enters the node equations as a matrix over the nodes g s x d (see
# wiring_matrix), the gate's and the source's spread and the input
# fixture's series resistance from Cc to the gate line as series resistance,
# and the cascode node's drop (rc) between M1's drains and the cascode's
# sources.
proc ::cirfet::lna::side {design point} {
    set n1 [dict get $design units m1]
    set n2 [dict get $design units m2]
    set pair [dict get $design pair]
    set miller [dict get $point miller]
    set bond [dict get $design bond]
    set effective [::cirfet::passives::bond_effective [dict get $design bond_wires] \
        [dict get $bond L] [dict get $bond R] [dict get $bond k]]
    set m1 [dict get $point m1]
    set m2 [dict get $point m2]
    set matrix [wiring_matrix $pair]

    # the gate's wiring as the 100 MHz formulas see it, with M1's drain at
    # minus the Miller gain times the gate and the source left still
    set gate [expr {[part $pair rail g] + 2 * [part $pair same g] + [part $pair own {g s}] \
        + [part $pair cross {g s}] + (1 + $miller) * [part $pair own {g x}] \
        + (1 - $miller) * [part $pair cross {g x}]}]
    set output [expr {[output_part $design drain] + 2 * [output_part $design same]}]
    set drain [expr {[part $pair rail d] + 2 * [part $pair same d] + [part $pair own {x d}] \
        + [part $pair cross {x d}] + $output}]
    lset matrix 3 3 [expr {[lindex $matrix 3 3] + $output}]
    return [dict create \
        gm [expr {$n1 * [dict get $m1 gm]}] \
        gmb [expr {$n1 * [dict get $m1 gmb]}] \
        gds1 [expr {$n1 * [dict get $m1 gds]}] \
        cgs [expr {$n1 * [dict get $m1 Cgs]}] \
        cgd [expr {$n1 * [dict get $m1 Cgd]}] \
        cgb [expr {$n1 * ([dict get $m1 Cgg] - [dict get $m1 Cgs] - [dict get $m1 Cgd])}] \
        csb [expr {$n1 * [dict get $m1 Cdb]}] \
        cin [expr {$n1 * [dict get $point cin] + $gate}] \
        wiring $gate \
        rg [expr {[dict get $m1 Rg] / $n1 + [dict get $pair gate] + [input_series $design]}] \
        ls [dict get $effective L] rbond [expr {[dict get $effective R] + [dict get $pair source]}] \
        gm2 [expr {$n2 * ([dict get $m2 gm] + [dict get $m2 gmb])}] \
        gds2 [expr {$n2 * [dict get $m2 gds]}] \
        csd1 [expr {$n1 * [dict get $m1 Csd]}] \
        csd2 [expr {$n2 * [dict get $m2 Csd]}] \
        cx [expr {$n1 * [dict get $m1 Cdb]}] \
        cx2 [expr {$n2 * ([dict get $m2 Cgs] + [dict get $m2 Cdb])}] \
        rc [part $pair cascode] \
        cd [expr {$n2 * ([dict get $m2 Cdb] + [dict get $m2 Cgd])}] \
        cd_wiring $drain \
        wiring_matrix $matrix \
        wiring_common [wiring_matrix $pair common]]
}

# A figure of the output fixture (cirfet::wiring::output): zero where the
# design has read none, and for the series resistance where it was read
# without its ngspice run
proc ::cirfet::lna::output_part {design key} {
    if {![dict exists $design output]} {
        return 0.0
    }
    foreach part {drain same out bridge} {
        if {![dict exists $design output $part]} {
            error "lna: the design's output wiring has no $part"
        }
    }
    if {![dict exists $design output $key]} {
        if {$key eq "series"} {
            return 0.0
        }
        error "lna: the design's output wiring has no $key"
    }
    return [dict get $design output $key]
}

# The series resistance from Cc to the gate line's end, where the design
# has read it from the input fixture
proc ::cirfet::lna::input_series {design} {
    if {[dict exists $design input series]} {
        return [dict get $design input series]
    }
    return 0.0
}

proc ::cirfet::lna::part {pair kind {key {}}} {
    if {$key eq ""} {
        if {![dict exists $pair $kind]} {
            error "lna: the pair's wiring has no $kind"
        }
        return [dict get $pair $kind]
    }
    if {![dict exists $pair $kind $key]} {
        error "lna: the pair's wiring has no $kind $key"
    }
    return [dict get $pair $kind $key]
}

# The pair's wiring as a capacitance matrix over the nodes g s x d of one
# side in differential drive, where the other side's nodes stand at minus
# this side's. A capacitor to the rails loads its node; one to the other
# side's same net carries twice its voltage; one between two nets of a side
# couples them as usual, and one from a net to the other side's other net
# adds to both diagonals and, with the sign turned, to the coupling.
proc ::cirfet::lna::wiring_matrix {pair {mode differential}} {
    # in common mode the other side's nets move with this side's: a
    # capacitor to the same net carries nothing, and one to the other net
    # couples as one of this side's
    switch -- $mode {
        differential {set same 2; set cross 1}
        common {set same 0; set cross -1}
        default {error "lna: no wiring mode '$mode', expected differential or common"}
    }
    set order {g s x d}
    set matrix [lrepeat 4 [lrepeat 4 0.0]]
    foreach node $order {
        set i [lsearch $order $node]
        set value [expr {[part $pair rail $node] + $same * [part $pair same $node]}]
        lset matrix $i $i [expr {[lindex $matrix $i $i] + $value}]
    }
    foreach {kind sign} [list own -1 cross $cross] {
        dict for {key value} [dict get $pair $kind] {
            lassign $key a b
            set i [lsearch $order $a]
            set j [lsearch $order $b]
            if {$i < 0 || $j < 0 || $i == $j} {
                error "lna: the pair's wiring has $kind between '$a' and '$b'"
            }
            lset matrix $i $i [expr {[lindex $matrix $i $i] + $value}]
            lset matrix $j $j [expr {[lindex $matrix $j $j] + $value}]
            lset matrix $i $j [expr {[lindex $matrix $i $j] + $sign * $value}]
            lset matrix $j $i [expr {[lindex $matrix $j $i] + $sign * $value}]
        }
    }
    return $matrix
}

proc ::cirfet::lna::shunt_impedance {values w} {
    return [add [c [dict get $values Rsub]] [inv [c 0 [expr {$w * [dict get $values Cox]}]]]]
}

# Impedances of the input ladder at angular frequency w
proc ::cirfet::lna::ladder {design side w {source {}}} {
    set lg [dict get $design lg_values]
    set rs [c [expr {$source eq "" ? [dict get $design source] : $source}]]
    set zsa [shunt_impedance $lg $w]
    lassign [input_shunts $design $w] zin_shunt zgate_shunt
    set zsb [par $zsa $zin_shunt]
    set zl [c [dict get $lg R] [expr {$w * [dict get $lg L]}]]
    set zcc [inv [c 0 [expr {$w * [dict get $design cc]}]]]
    set resistor [c [dict get $design rb]]
    set rb [par $resistor $zgate_shunt]
    set za [par $rs $zsa]
    set zbl [par $zsb [add $zl $za]]
    set zgl [add $zcc $zbl]
    set zgext [par $rb $zgl]
    set zs [c [dict get $side rbond] [expr {$w * [dict get $side ls]}]]
    return [dict create rs $rs zsa $zsa zsb $zsb zl $zl zcc $zcc rb $rb resistor $resistor za $za zbl $zbl \
        zgl $zgl zgext $zgext zs $zs]
}

# Open-circuit voltage at the gate node for a unit source EMF, and for the
# noise sources of the ladder, each for one volt in series with its resistor
proc ::cirfet::lna::thevenin {z} {
    dict with z {
        set to_b [div $zsb [add $za $zl $zsb]]
        set to_g [div $rb [add $zbl $zcc $rb]]
        set from_a [mul $to_b $to_g]
        set source [mul [div $zsa [add $rs $zsa]] $from_a]
        set shunt_a [mul [div $rs [add $rs $zsa]] $from_a]
        set series [mul $to_b $to_g]
        # Rsub's EMF sits in Lg's own shunt zsa, beside the input's shunt
        # in zsb: its current e / zsa into the node's impedance zbl
        set shunt_b [mul [div $zbl $zsa] $to_g]
        # Rb's own noise: a current e / Rb into the gate node
        set bias [mul [div $zgl [add $zgl $rb]] [div $rb $resistor]]
    }
    return [dict create source $source shunt_a $shunt_a series $series shunt_b $shunt_b bias $bias]
}

# Output node: Ld to VDD, the node capacitance, and C1 into the load, with
# what the output fixture adds: C1's strap in series, the wiring across C1
# beside it, and its bottom plate's capacitance beside the load. to_load is
# the load's voltage over the drain's.
proc ::cirfet::lna::output_admittance {design side w} {
    set ld [dict get $design ld_values]
    set y_ld [add [inv [c [dict get $ld R] [expr {$w * [dict get $ld L]}]]] \
        [inv [shunt_impedance $ld $w]]]
    set c1 [expr {[dict get $design c1] + [output_part $design bridge]}]
    set plate [expr {$w * [output_part $design out]}]
    set z_plate [expr {$plate > 0 ? [inv [c 0 $plate]] : [c 1e30]}]
    set z_out [inv [c [expr {1.0 / [dict get $design source]}] $plate]]
    set z_c1 [add [c [output_part $design series]] [inv [c 0 [expr {$w * $c1}]]]]
    set z_branch [add $z_c1 $z_out]
    set y_load [inv $z_branch]
    set y [add $y_ld [c 0 [expr {$w * [dict get $side cd]}]] $y_load]
    return [dict create y $y y_ld $y_ld y_load $y_load to_load [div $z_out $z_branch] \
        z_out $z_out z_c1 $z_c1 z_plate $z_plate]
}

# Inverse of a square complex matrix, a list of rows, by Gauss-Jordan
# elimination with the largest pivot of each column. The sizer inverts
# some thirty thousand of these, so the complex products are written out
# on flat rows of real and imaginary parts, each in the order of
# operations of cirfet::complex::mul, to give the same bits.
proc ::cirfet::lna::inverse {matrix} {
    set n [llength $matrix]
    set rows {}
    for {set i 0} {$i < $n} {incr i} {
        set row [concat {*}[lindex $matrix $i]]
        for {set j 0} {$j < $n} {incr j} {
            lappend row [expr {double($i == $j)}] 0.0
        }
        lappend rows $row
    }
    for {set k 0} {$k < $n} {incr k} {
        set at [expr {2 * $k}]
        set pivot $k
        for {set i $k} {$i < $n} {incr i} {
            if {hypot([lindex $rows $i $at], [lindex $rows $i $at+1])
                    > hypot([lindex $rows $pivot $at], [lindex $rows $pivot $at+1])} {
                set pivot $i
            }
        }
        if {hypot([lindex $rows $pivot $at], [lindex $rows $pivot $at+1]) == 0} {
            error "lna: the node equations are singular"
        }
        set swap [lindex $rows $k]
        lset rows $k [lindex $rows $pivot]
        lset rows $pivot $swap

        # the pivot row over its pivot
        set x [lindex $rows $k $at]
        set y [lindex $rows $k $at+1]
        set d [expr {$x * $x + $y * $y}]
        set sx [expr {$x / $d}]
        set sy [expr {-$y / $d}]
        set pivot_row {}
        foreach {vx vy} [lindex $rows $k] {
            set re [expr {1.0 * $vx - 0.0 * $vy}]
            set im [expr {1.0 * $vy + 0.0 * $vx}]
            lappend pivot_row [expr {$re * $sx - $im * $sy}] [expr {$re * $sy + $im * $sx}]
        }
        lset rows $k $pivot_row

        # the pivot's column cleared from every other row
        for {set i 0} {$i < $n} {incr i} {
            if {$i == $k} {
                continue
            }
            set fx [lindex $rows $i $at]
            set fy [lindex $rows $i $at+1]
            set re [expr {1.0 * $fx - 0.0 * $fy}]
            set im [expr {1.0 * $fy + 0.0 * $fx}]
            set row {}
            foreach {vx vy} [lindex $rows $i] {px py} $pivot_row {
                lappend row [expr {$vx - ($re * $px - $im * $py)}] [expr {$vy - ($re * $py + $im * $px)}]
            }
            lset rows $i $row
        }
    }
    set result {}
    foreach row $rows {
        set inverse_row {}
        foreach {re im} [lrange $row [expr {2 * $n}] end] {
            lappend inverse_row [list $re $im]
        }
        lappend result $inverse_row
    }
    return $result
}

# Node equations of the device at w, nodes h (the gate line's head, at
# Cc), g (the gates, behind the line and the units' Rg, together rg), s, x
# (M1's drains), d and c (the cascode's sources, behind the cascode node's
# drop rc from x), with y_gate the admittance that the ladder puts on h
# and y_out the admittance of the drain node's load. The wiring's
# capacitance of the gate net stands at h, before rg: the extraction lumps
# a net's wiring capacitance at one node, for the gate net Cc's terminal,
# so in the extracted core the spread and the strap lie between that
# capacitance and the gates, and their noise partly drains into it
# (the design note "Sizing", section Noise). The cascode node's wiring
# stands at c, where the extraction puts it, at the cascode's sources.
proc ::cirfet::lna::nodes {side w y_gate y_out} {
    foreach name {gm gmb gds1 cgs cgd cgb csb gm2 gds2 cx cx2 csd1 csd2 rg rc} {
        set $name [dict get $side $name]
    }
    foreach name {rg rc} {
        if {[set $name] <= 0} {
            error "lna: the series resistance $name is [set $name], not above zero"
        }
    }
    set y1 [c $gds1 [expr {$w * $csd1}]]
    set y2 [c 0 [expr {$w * $csd2}]]
    set ygs [c 0 [expr {$w * $cgs}]]
    set ygd [c 0 [expr {$w * $cgd}]]
    set ygb [c 0 [expr {$w * $cgb}]]
    set yr [c [expr {1.0 / $rg}]]
    set yc [c [expr {1.0 / $rc}]]
    set ys [add [inv [dict get $side zs]] [c 0 [expr {$w * $csb}]]]
    set yx [c 0 [expr {$w * $cx}]]
    set yx2 [c 0 [expr {$w * $cx2}]]
    set zero [c 0]
    set h [list [add $yr $y_gate] [scale -1 $yr] $zero $zero $zero $zero]
    set g [list [scale -1 $yr] [add $ygs $ygd $ygb $yr] [scale -1 $ygs] [scale -1 $ygd] $zero $zero]
    set s [list $zero [sub [scale -1 $ygs] [c $gm]] [add $ygs $y1 [c [expr {$gm + $gmb}]] $ys] \
        [scale -1 $y1] $zero $zero]
    set x [list $zero [sub [c $gm] $ygd] [sub [scale -1 $y1] [c [expr {$gm + $gmb}]]] \
        [add $ygd $yx $y1 $yc] $zero [scale -1 $yc]]
    set d [list $zero $zero $zero $zero [add [c $gds2] $y2 $y_out] [sub [c [expr {-$gm2 - $gds2}]] $y2]]
    set top [list $zero $zero $zero [scale -1 $yc] [sub [c [expr {-$gds2}]] $y2] \
        [add $yc $yx2 $y2 [c [expr {$gm2 + $gds2}]]]]
    set rows [list $h $g $s $x $d $top]
    if {[dict exists $side wiring_matrix]} {
        # the wiring's nodes g s x d at the equations' h s c d
        set at {0 2 5 4}
        set wiring [dict get $side wiring_matrix]
        for {set i 0} {$i < 4} {incr i} {
            for {set j 0} {$j < 4} {incr j} {
                set row [lindex $at $i]
                set column [lindex $at $j]
                lset rows $row $column [add [lindex $rows $row $column] \
                    [c 0 [expr {$w * [lindex $wiring $i $j]}]]]
            }
        }
    }
    return [inverse $rows]
}

# Impedance at the input port of the ladder Lg, Cc and Rb, with the device's
# impedance zdev at the gate node
proc ::cirfet::lna::port_impedance {design zdev w} {
    set lg [dict get $design lg_values]
    set zsh [shunt_impedance $lg $w]
    set zl [c [dict get $lg R] [expr {$w * [dict get $lg L]}]]
    set zcc [inv [c 0 [expr {$w * [dict get $design cc]}]]]
    lassign [input_shunts $design $w] zin_shunt zgate_shunt
    set zg [par [par [c [dict get $design rb]] $zgate_shunt] $zdev]
    set zbnode [par [par $zsh $zin_shunt] [add $zcc $zg]]
    return [par $zsh [add $zl $zbnode]]
}

# What the core adds at INP and at the gate node, as shunt impedances
proc ::cirfet::lna::input_shunts {design w} {
    set input 1e-30
    set gate 1e-30
    if {[dict exists $design input]} {
        set input [expr {max(1e-30, [dict get $design input input])}]
        set gate [expr {max(1e-30, [dict get $design input gate])}]
    }
    return [list [inv [c 0 [expr {$w * $input}]]] [inv [c 0 [expr {$w * $gate}]]]]
}

# Input impedance of the device behind Rg, with the source's bond wires and
# the loaded drain, and the capacitance that it presents at the frequency:
# the one that resonates with the gate inductance
proc ::cirfet::lna::device_impedance {design side frequency} {
    set w [expr {2 * acos(-1) * $frequency}]
    dict set side zs [c [dict get $side rbond] [expr {$w * [dict get $side ls]}]]
    set out [output_admittance $design $side $w]
    set open [nodes $side $w [c 0] [dict get $out y]]
    set zdev [lindex $open 0 0]
    set reactance [expr {$w * [dict get $side ls] - [imag $zdev]}]
    if {$reactance <= 0} {
        error "lna: the device input is not capacitive at $frequency Hz"
    }
    return [dict create zdev $zdev cin [expr {1.0 / ($w * $reactance)}]]
}

# The two-port of one side at one frequency between its 50 ohm ports, with
# what the noise and the intercept read from it: the ladder, the output,
# and the node equations with the ladder on the gate
proc ::cirfet::lna::network {design side frequency} {
    set w [expr {2 * acos(-1) * $frequency}]
    set z [ladder $design $side $w]
    dict set side zs [dict get $z zs]
    set rs [dict get $design source]
    set out [output_admittance $design $side $w]

    # input: the device alone, then the ladder
    set open [nodes $side $w [c 0] [dict get $out y]]
    set zdev [lindex $open 0 0]
    set zin [port_impedance $design $zdev $w]
    set s11 [div [sub $zin [c $rs]] [add $zin [c $rs]]]

    # with the ladder on the line's head: current injected at h, for each
    # source, the Norton form of its open-circuit voltage there
    set ygate [inv [dict get $z zgext]]
    set matrix [nodes $side $w $ygate [dict get $out y]]
    set th [thevenin $z]
    set signal [mul [dict get $th source] $ygate]
    set s21 [scale 2.0 [mul $signal [lindex $matrix 4 0] [dict get $out to_load]]]

    # reverse: the output port's EMF reaches d through C1 as the current
    # that its Thevenin voltage at OUT drives into the branch, and the
    # line's head returns it through Cc and Lg to the input port
    set drive [mul [dict get $out y_load] [scale [expr {1.0 / $rs}] [dict get $out z_out]]]
    set v_outer [mul $drive [lindex $matrix 0 4]]
    set v_port [mul $v_outer [div [dict get $z zbl] [add [dict get $z zbl] [dict get $z zcc]]] \
        [div [dict get $z za] [add [dict get $z za] [dict get $z zl]]]]
    set s12 [scale 2.0 $v_port]

    # output: what d sees without the load's branch, behind C1 and its
    # strap, beside the bottom plate at OUT
    set y_rest [sub [inv [lindex $matrix 4 4]] [dict get $out y_load]]
    set z_look [par [dict get $out z_plate] [add [dict get $out z_c1] [inv $y_rest]]]
    set s22 [div [sub $z_look [c $rs]] [add $z_look [c $rs]]]

    return [dict create w $w z $z side $side out $out matrix $matrix th $th signal $signal \
        ygate $ygate zin $zin s11 $s11 s21 $s21 s12 $s12 s22 $s22]
}

# The S-parameters of one side as a list of rows, {{s11 s12} {s21 s22}},
# which are those of the differential two-port between 100 ohm ports
proc ::cirfet::lna::sparams {design side frequency} {
    set network [network $design $side $frequency]
    return [list [list [dict get $network s11] [dict get $network s12]] \
        [list [dict get $network s21] [dict get $network s22]]]
}

# Small-signal figures of one side at one frequency: zin, s11, s21, s12,
# s22, the noise factor (source at 290 K, the rest at temp in C) and the
# IIP3 in dBm
proc ::cirfet::lna::figures {design side frequency temp} {
    variable boltzmann
    variable reference
    variable gamma
    set network [network $design $side $frequency]
    dict with network {}
    set rs [dict get $design source]
    set from_gate [lindex $matrix 4 0]

    # noise at the drain node, in V^2/Hz, term by term
    set kelvin [expr {$temp + 273.15}]
    set kt [expr {4 * $boltzmann * $kelvin}]
    set lg [dict get $design lg_values]
    set wanted [expr {4 * $boltzmann * $reference * $rs * [mag [mul $signal $from_gate]] ** 2}]
    set terms [dict create]
    foreach {key resistance} [list series [dict get $lg R] shunt_a [dict get $lg Rsub] \
            shunt_b [dict get $lg Rsub] bias [dict get $design rb]] {
        dict set terms $key [expr {$kt * $resistance * [mag [mul [dict get $th $key] $ygate $from_gate]] ** 2}]
    }
    # rg's EMF drives e / rg from h into g
    dict set terms rg [expr {$kt / [dict get $side rg] \
        * [mag [sub [lindex $matrix 4 1] [lindex $matrix 4 0]]] ** 2}]
    dict set terms bond [expr {$kt * [dict get $side rbond] \
        * [mag [mul [inv [dict get $z zs]] [lindex $matrix 4 2]]] ** 2}]
    set channel [sub [lindex $matrix 4 2] [lindex $matrix 4 3]]
    dict set terms m1 [expr {$kt * $gamma * [dict get $side gm] * [mag $channel] ** 2}]
    set cascode [sub [lindex $matrix 4 5] [lindex $matrix 4 4]]
    dict set terms m2 [expr {$kt * $gamma * [dict get $side gm2] * [mag $cascode] ** 2}]
    dict set terms rc [expr {$kt / [dict get $side rc] \
        * [mag [sub [lindex $matrix 4 3] [lindex $matrix 4 5]]] ** 2}]
    dict set terms ld [expr {$kt * [real [dict get $out y_ld]] * [mag [lindex $matrix 4 4]] ** 2}]
    set noise [tcl::mathop::+ {*}[dict values $terms]]
    set factor [expr {1 + $noise / $wanted}]

    # each term as a share of the source's noise, F - 1 in parts
    set shares [dict map {key value} $terms {expr {$value / $wanted}}]
    return [dict create zin $zin s11 $s11 s21 $s21 s12 $s12 s22 $s22 factor $factor \
        noise_shares $shares]
}

proc ::cirfet::lna::db {value} {
    return [expr {20 * log10($value)}]
}

# The series equivalent of the input, as the plan's formula reads it:
# gm Ls / Cin and every series loss
proc ::cirfet::lna::re_zin_formula {design side frequency} {
    set w [expr {2 * acos(-1) * $frequency}]
    set lg [dict get $design lg_values]
    return [expr {[dict get $side gm] * [dict get $side ls] / [dict get $side cin] \
        + [dict get $side rg] + $w * [dict get $lg L] / [dict get $design q] \
        + [dict get $side rbond]}]
}

# Resonance of Lg + Ls with Cin and Cc in series
proc ::cirfet::lna::resonance {design side} {
    set lg [dict get $design lg_values]
    set c [expr {1.0 / (1.0 / [dict get $side cin] + 1.0 / [dict get $design cc])}]
    return [expr {1.0 / (2 * acos(-1) * sqrt(([dict get $lg L] + [dict get $side ls]) * $c))}]
}
