# The node model's third-order intercept: each device's Taylor series from
# its tables, and the Volterra series on the node equations.

namespace eval ::cirfet::lna {
    # The least grid of the tones' phases for tone_product: n phases a side
    # keep the products apart up to the order n - 2, and the fifth order
    # must not fold onto the component at 2 f1 - f2
    variable tone_points_least 7
}

# Derivatives of a unit's ID in VGS (g), VDS (d) and, where body is set,
# VSB (b) at a bias, to third order, from central differences over the
# tables' own steps (25 mV in VGS, 100 mV in VDS, 250 mV in VSB), each
# shrunk to stay on the grid: keys g d b gg gd gb dd db bb ggg ggd ggb gdd
# gdb gbb ddd ddb dbb bbb. The grid holds no VSB below zero or above
# 0.75 V, so bbb, which needs two steps each way, is taken as zero; a fit
# to ngspice at the proof design's cascode put it near 7% of ggg.
proc ::cirfet::lna::taylor {tables vgs vds {vsb 0} {body 0}} {
    set table [dict get $tables main]
    set steps [dict create g 0.025]
    foreach {name axis value full} [list d VDS $vds 0.1 b VSB $vsb 0.25] {
        if {$name eq "b" && !$body} {
            continue
        }
        set grid [lsort -real [dict get $table grid $axis]]
        set reach [expr {$name eq "d" ? 2 : 1}]
        set step [expr {min($full, ($value - [lindex $grid 0]) / $reach, ([lindex $grid end] - $value) / $reach)}]
        if {$step <= 0} {
            error "lna: $axis $value V lies at or beyond the tables' grid"
        }
        dict set steps $name $step
    }
    set bias [dict create g $vgs d $vds b $vsb]
    set keys {g d b gg gd gb dd db bb ggg ggd ggb gdd gdb gbb ddd ddb dbb}
    set result [dict create]
    foreach key $keys {
        set letters [split $key ""]
        if {!$body && "b" in $letters} {
            continue
        }
        dict set result $key [difference $tables $bias $steps $letters]
    }
    if {$body} {
        dict set result bbb 0.0
    }
    return $result
}

# The Taylor series of M1's and the cascode's drain currents at a point,
# for n1 and n2 units, as the side's keys taylor and taylor_cascode, and
# the trajectory that intercept reads each device's own product of the
# tones along. M1's source sits near the bulk, so its series leaves VSB
# out; the cascode's source sits at M1's drain, and its own VSB moves with
# the signal. biases, where given, holds each device's bias as the core
# sees it, {m1 {g d b} cascode {g d b}} in V, after the DC drops that the
# tables' cascode leaves out; without it the devices sit where the tables
# put them.
proc ::cirfet::lna::device_taylors {tables point n1 n2 {biases {}}} {
    set vgs2 [dict get $point vgs2]
    if {$biases eq ""} {
        set biases [dict create m1 [dict create g [dict get $point vgs] d [dict get $point vds1] b 0.0] \
            cascode [dict create g $vgs2 d $vgs2 b [dict get $point vds1]]]
    }
    foreach device {m1 cascode} {
        foreach name {g d b} {
            if {![dict exists $biases $device $name]} {
                error "lna: the devices' biases have no $name of $device"
            }
        }
    }
    dict with biases {}
    set m1_series [taylor $tables [dict get $m1 g] [dict get $m1 d] [dict get $m1 b]]
    set cascode_series [taylor $tables [dict get $cascode g] [dict get $cascode d] [dict get $cascode b] 1]
    set table [dict get $tables main]
    return [dict create \
        taylor [dict map {key value} $m1_series {expr {$n1 * $value}}] \
        taylor_cascode [dict map {key value} $cascode_series {expr {$n2 * $value}}] \
        trajectory [dict create \
            m1 [dict create table $table bias $m1 units $n1] \
            cascode [dict create table $table bias $cascode units $n2]]]
}

# One derivative of ID by central differences: letters names the axes, one
# letter for each order
proc ::cirfet::lna::difference {tables bias steps letters} {
    # the stencil of each axis by its order, as {offset weight} pairs
    set stencils {
        1 {1 0.5 -1 -0.5}
        2 {1 1 0 -2 -1 1}
        3 {2 0.5 1 -1 -1 1 -2 -0.5}
    }
    set orders [dict create]
    foreach letter $letters {
        dict incr orders $letter
    }
    set terms {{{} 1.0}}
    set scale 1.0
    dict for {letter order} $orders {
        set next {}
        foreach term $terms {
            lassign $term offsets weight
            foreach {offset factor} [dict get $stencils $order] {
                lappend next [list [concat $offsets [list $letter $offset]] [expr {$weight * $factor}]]
            }
        }
        set terms $next
        set scale [expr {$scale * [dict get $steps $letter] ** $order}]
    }
    set sum 0.0
    foreach term $terms {
        lassign $term offsets weight
        set at $bias
        foreach {letter offset} $offsets {
            dict set at $letter [expr {[dict get $at $letter] + $offset * [dict get $steps $letter]}]
        }
        set sum [expr {$sum + $weight * [unit $tables ID [dict get $at g] [dict get $at d] [dict get $at b]]}]
    }
    return [expr {$sum / $scale}]
}

# Third-order intercept at the band centre in dBm of the differential
# source, by Volterra series on the node equations. Each device's drain
# current is a Taylor series in its gate-source (g), drain-source (d) and
# source-bulk (b) voltages, whichever its taylor dict holds: M1's always,
# and the cascode's where the side holds taylor_cascode. The products at
# the tones' difference and at twice a tone are common-mode, so they return
# through the common-mode half circuit, in which the balun holds the input
# port at 0 V; there they mix with a tone again and add to the third-order
# current. spacing is the tones' distance.
#
# With tone, the power of each tone in dBm, the intercept is the two-tone
# bench's reading at that power, and each device's own product of the tones
# is its current along the tones' waveform, read from its tables where the
# side holds a trajectory (see tone_product), in place of the third-order
# term alone. A cascode whose drain swings near its saturation edge at the
# peaks adds fifth-order and higher products there, which the bench sees.
proc ::cirfet::lna::intercept {design side frequency spacing {tone {}}} {
    set rs [dict get $design source]
    set network [network $design $side $frequency]
    set matrix [dict get $network matrix]
    if {$tone ne "" && (![string is double -strict $tone] || $tone != $tone)} {
        error "lna: the tones' power '$tone' is not a number of dBm"
    }

    # the devices: taylor dict, the nodes of their controlling voltages,
    # the nodes that their current leaves and enters (h g s x d c), and
    # their name in a trajectory
    set devices [list [list [dict get $side taylor] {g {1 2} d {3 2} b {2 -}} 3 2 m1]]
    if {[dict exists $side taylor_cascode]} {
        lappend devices [list [dict get $side taylor_cascode] {g {- 5} d {4 5} b {5 -}} 4 5 cascode]
    }
    set count [llength $matrix]

    # node voltages for a unit EMF, and the output for a unit current of
    # each device
    set v [lmap row $matrix {mul [dict get $network signal] [lindex $row 0]}]
    set out [lindex $v 4]
    set first {}
    foreach device $devices {
        lassign $device taylor nodes from to
        lappend first [device_controls $taylor $nodes $v]
    }

    # the common-mode node voltages of the second-order currents, at the
    # difference and at the sum
    set common [dict replace $side wiring_matrix [dict get $side wiring_common]]
    set second {}
    foreach f [list $spacing [expr {2.0 * $frequency}]] kind {difference sum} {
        set w [expr {2 * acos(-1) * $f}]
        set z [ladder $design $common $w 1e-6]
        dict set common zs [dict get $z zs]
        set y_out [dict get [output_admittance $design $common $w] y]
        set m [nodes $common $w [inv [dict get $z zgext]] $y_out]
        set injected [lrepeat $count [c 0]]
        foreach device $devices u $first {
            lassign $device taylor nodes from to
            set names [dict keys [dict filter $nodes script {key value} {dict exists $taylor $key}]]
            if {$kind eq "difference"} {
                set current [quadratic $taylor $names $u [lmap value $u {conj $value}]]
            } else {
                set current [scale 0.5 [quadratic $taylor $names $u $u]]
            }
            lset injected $from [sub [lindex $injected $from] $current]
            lset injected $to [add [lindex $injected $to] $current]
        }
        set voltages [lmap row $m {
            set sum [c 0]
            foreach a $row b $injected {
                set sum [add $sum [mul $a $b]]
            }
            set sum
        }]
        dict set second $kind $voltages
    }

    # The EMF phasor of each tone at the bench's power: each side's EMF
    # has the amplitude 2 A and 50 ohm, and the differential source twice
    # the power, so P = A^2 / rs
    if {$tone ne ""} {
        set phasor [expr {sqrt(1e-3 * 10 ** ($tone / 10.0) * $rs)}]
    }

    # each device's current at 2 f1 - f2 for a unit EMF, its own product
    # at the tones' phasor where it is read along the waveform, and the
    # output that it drives
    set product [c 0]
    foreach device $devices u $first {
        lassign $device taylor nodes from to name
        set names [dict keys [dict filter $nodes script {key value} {dict exists $taylor $key}]]
        set conjugate [lmap value $u {conj $value}]
        set at_difference [device_controls $taylor $nodes [dict get $second difference]]
        set at_sum [device_controls $taylor $nodes [dict get $second sum]]
        if {$tone ne "" && [dict exists $side trajectory $name]} {
            set path [dict get $side trajectory $name]
            set own [scale [expr {[dict get $path units] / $phasor ** 3}] \
                [tone_product [dict get $path table] [dict get $path bias] $names \
                [lmap value $u {scale $phasor $value}]]]
        } else {
            set own [scale 0.5 [cubic $taylor $names $u $u $conjugate]]
        }
        set current [add $own [quadratic $taylor $names $u $at_difference] \
            [quadratic $taylor $names $conjugate $at_sum]]
        set product [add $product [mul $current [sub [lindex $matrix 4 $to] [lindex $matrix 4 $from]]]]
    }
    if {[mag $product] == 0} {
        error "lna: the third-order product is zero at $frequency Hz"
    }

    # Without the tones' power, the EMF phasor A where the product's output
    # equals the tone's, |out| A = |product| A^3; with it, the bench's
    # reading, the tones' power less half the product's level below the
    # tone's at the output
    if {$tone eq ""} {
        set phasor [expr {sqrt([mag $out] / [mag $product])}]
        set power [expr {$phasor ** 2 / $rs}]
        return [expr {10 * log10($power / 1e-3)}]
    }
    return [expr {$tone + 10 * log10([mag $out] / ([mag $product] * $phasor ** 2))}]
}

# The current of one unit at 2 f1 - f2 along the two tones' waveform, read
# from its table with cirfet::tables::smooth_id: each controlling voltage
# of names (g, d or b) is its bias plus 2 Re(c exp(j theta)) for each tone,
# with c its phasor in controls, and the product is the component at
# exp(j (2 theta1 - theta2)) of the current over a grid of both tones'
# phases. A voltage that names leaves out stays at its bias. bias holds
# g, d and b in V. The default grid of 12 phases a side keeps the products
# apart to the ninth order.
proc ::cirfet::lna::tone_product {table bias names controls {points 12}} {
    variable tone_points_least
    if {![string is integer -strict $points] || $points < $tone_points_least} {
        error "lna: a grid of '$points' phases a side can't hold the tones' products;\
            $tone_points_least or more"
    }
    foreach name {g d b} {
        if {![dict exists $bias $name]} {
            error "lna: the trajectory's bias has no $name"
        }
    }
    if {[llength $names] != [llength $controls]} {
        error "lna: [llength $names] controlling voltages named for [llength $controls] phasors"
    }
    set pi [expr {acos(-1)}]
    set sum [c 0]
    for {set i 0} {$i < $points} {incr i} {
        set first [expr {2 * $pi * $i / $points}]
        for {set k 0} {$k < $points} {incr k} {
            set second [expr {2 * $pi * $k / $points}]
            set at $bias
            foreach name $names phasor $controls {
                lassign $phasor re im
                dict set at $name [expr {[dict get $at $name] + 2 * ($re * cos($first) - $im * sin($first)) \
                    + 2 * ($re * cos($second) - $im * sin($second))}]
            }
            set current [::cirfet::tables::smooth_id $table [dict get $at g] [dict get $at d] [dict get $at b]]
            set angle [expr {2 * $first - $second}]
            set sum [add $sum [c [expr {$current * cos($angle)}] [expr {-$current * sin($angle)}]]]
        }
    }
    return [scale [expr {1.0 / $points ** 2}] $sum]
}

# A device's controlling voltages from the node voltages h g s x d, for the
# names of its taylor dict: nodes maps each name to its two nodes, - for
# ground
proc ::cirfet::lna::device_controls {taylor nodes v} {
    set result {}
    dict for {name pair} $nodes {
        if {![dict exists $taylor $name]} {
            continue
        }
        lassign $pair plus minus
        set a [expr {$plus eq "-" ? [c 0] : [lindex $v $plus]}]
        set b [expr {$minus eq "-" ? [c 0] : [lindex $v $minus]}]
        lappend result [sub $a $b]
    }
    return $result
}

# The derivative of a taylor dict over the names at the positions given,
# its key the names in the order g d b
proc ::cirfet::lna::derivative {taylor names positions} {
    set key [join [lmap i [lsort -integer [lmap p $positions {lsearch {g d b} [lindex $names $p]}]] {
        lindex {g d b} $i}] ""]
    if {![dict exists $taylor $key]} {
        error "lna: the taylor dict has no derivative $key"
    }
    return [dict get $taylor $key]
}

# a^T H b of two vectors of controlling voltages with the second derivatives
proc ::cirfet::lna::quadratic {taylor names a b} {
    set sum [c 0]
    set n [llength $names]
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $n} {incr j} {
            set sum [add $sum [scale [derivative $taylor $names [list $i $j]] \
                [mul [lindex $a $i] [lindex $b $j]]]]
        }
    }
    return $sum
}

# The third derivatives over three vectors of controlling voltages
proc ::cirfet::lna::cubic {taylor names a b c} {
    set sum [c 0]
    set n [llength $names]
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $n} {incr j} {
            for {set k 0} {$k < $n} {incr k} {
                set sum [add $sum [scale [derivative $taylor $names [list $i $j $k]] \
                    [mul [lindex $a $i] [lindex $b $j] [lindex $c $k]]]]
            }
        }
    }
    return $sum
}
