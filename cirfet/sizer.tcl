# LNA sizer: searches the current density, the unit count of M1 and the
# number of bond wires for the least supply current that meets every binding
# row of the specification at every corner with the plan's margins. Each
# corner reads its own tables, and the search is arithmetic on them.

package provide cirfet::sizer 0.1
package require cirfet::design
package require cirfet::limits
package require cirfet::lna
package require cirfet::wiring
package require cirfet::passives
package require cirfet::netlist
package require cirfet::sparam
package require cirfet::yparam

namespace eval ::cirfet::sizer {
    variable densities {}
    for {set i 0} {$i <= 12} {incr i} {
        lappend densities [expr {6.0 + $i}]
    }
    variable wire_counts {1 2 3}
    variable cascode_ratios {0.25 0.5 1}
    variable loadings {1 2}
    variable first_units 8
    variable last_units 256

    # replica mirror: reference current sought, and the cascode's share
    variable reference 200e-6

    # Mb has two units at least, because one unit spread the supply current
    # of commit c4e1ed3's design by 3.8% sigma over 40 fixed-seed mismatch
    # samples at tt 0 C on its extracted core; on the schematic two units
    # gave 3.4% against one's 4.8%. The reference current grows with the
    # units, each at the density's current.
    variable least_reference_units 2

    # the tables' own temperature for the nominal bias
    variable nominal {tt 27}

    # The tables read Rg once for every design; the unit's Rg at the band's
    # centre, at this bias of the nominal corner, must agree within rg_share
    variable rg_bias {vgs 0.6 vds 0.6 vsb 0}
    variable rg_share 0.01

    # Sizing margins on the specification's rows, in the rows' units. Each
    # covers its model's error on the extracted core, which the accuracy
    # check allows on the optimistic side up to model_share of the margin:
    # S12 reads up to 0.23 dB low, the supply current 5 uA low and mu
    # within the 1e-4 that the bench prints (the design note "Sizing",
    # section Margins).
    variable margins {s11_band 0.5 s21_center 0.5 nf_band 0.5 iip3 1.0 s12_band 0.5 supply_current 0.05
        stability 0.0005}
    variable model_share 0.8

    # Invariant limits, and the margins held inside them: the node model's
    # Re(Zin) reads up to 0.92 ohm above the extracted core's, its input
    # resonance up to 0.24% high, and M2's margin up to 1.2 mV high
    variable zin_tolerance 0.10
    variable zin_readings {re_zin_model}
    variable zin_margin 1.25
    variable resonance_margin 0.004
    variable headroom 0.050
    variable headroom_margin 0.002

    # secant steps of the node model's resonance
    variable resonance_steps 8

    # the supply's range around the design's VDD over which the headroom
    # holds at the ss corners, that of the crossings
    variable supply_tolerance 0.05

    # kit devices around the pair, in um; a MIM square of side s holds
    # 1.5 fF/um^2 and 40 aF/um of its edge, as the kit's cap_cmim model
    variable cc_side 36.5
    variable mim_area 1.5e-15
    variable mim_edge 40e-18
    variable rb {w 0.5 l 38.0}
    variable rppd_sheet 260.0
    variable rppd_end 35e-6

    # The kit's corner libraries scale cap_cmim's area and edge terms alike,
    # and rppd's sheet but not its heads, by these factors
    variable passive_scale {typ 1.0 bcs 0.9 wcs 1.1}

    # points across the band; the S21 peak is read on the grid of the
    # sparam bench's fine sweep, cirfet::design::sweep
    variable band_points 5

    # mu is read where the stability row reads it, on the sparam bench's
    # wide grid, and in the full candidate on the peak sweep as well
    variable stability_sweep {1e9 20e9 191}

    # what bounded the last search, for its message
    variable reach {}
}

# Capacitance of a square cap_cmim of side s um
proc ::cirfet::sizer::mim {side} {
    variable mim_area
    variable mim_edge
    return [expr {$mim_area * $side ** 2 + $mim_edge * 4 * $side}]
}

# The side, on a 0.05 um grid, of the square cap_cmim nearest to c
proc ::cirfet::sizer::mim_side {c} {
    variable mim_area
    variable mim_edge
    set side [expr {(-4 * $mim_edge + sqrt(16 * $mim_edge ** 2 + 4 * $mim_area * $c)) / (2 * $mim_area)}]
    return [expr {max(5.0, round($side * 20) / 20.0)}]
}

# Resistance of a straight rppd of w and l um: the kit model's sheet and
# head resistances, the sheet at a corner's scale
proc ::cirfet::sizer::rppd {w l {scale 1.0}} {
    variable rppd_sheet
    variable rppd_end
    set weff [expr {$w + 0.006}]
    return [expr {$scale * $rppd_sheet * $l / $weff + 2 * $rppd_end / ($w * 1e-6)}]
}

# The scale of a corner's capacitor or resistor library, typ where it names none
proc ::cirfet::sizer::scale {corner kind} {
    variable passive_scale
    set name [expr {[dict exists $corner $kind] ? [dict get $corner $kind] : "typ"}]
    if {![dict exists $passive_scale $name]} {
        error "sizer: corner [dict get $corner name] takes $kind '$name', not one of [dict keys $passive_scale]"
    }
    return [dict get $passive_scale $name]
}

# The sized values as a corner sees them: Cc, C1 and Rb at its capacitor
# and resistor scale. The wiring beside Cc and C1 does not scale.
proc ::cirfet::sizer::at_corner {sizing capacitors resistors} {
    dict set sizing cc [expr {$capacitors * [mim [dict get $sizing cc_side]] + [dict get $sizing input bridge]}]
    dict set sizing c1 [expr {$capacitors * [mim [dict get $sizing c1_side]]}]
    set rb [dict get $sizing rb_size]
    dict set sizing rb [rppd [dict get $rb w] [dict get $rb l] $resistors]
    return $sizing
}

proc ::cirfet::sizer::band_frequencies {band} {
    variable band_points
    return [grid [list {*}$band $band_points]]
}

proc ::cirfet::sizer::centre {band} {
    return [::cirfet::design::centre $band]
}

# count points from low to high, both ends included
proc ::cirfet::sizer::grid {sweep} {
    lassign $sweep low high count
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [expr {$low + $i * ($high - $low) / ($count - 1)}]
    }
    return $result
}

# inputs

# Everything the search reads: the design, the specification's binding
# rows, the tables of each corner and the gate wiring.
proc ::cirfet::sizer::inputs {root file {tables {}} {pair {}}} {
    variable nominal
    set design [::cirfet::design::load $file $root]
    ::cirfet::design::check_passives $design $root
    set specification [file join $root [dict get $design specification]]
    set rows [dict create]
    foreach row [::cirfet::limits::binding $specification] {
        dict set rows [dict get $row name] $row
    }
    foreach name {s11_band s21_center s12_band nf_band iip3 supply_current stability} {
        if {![dict exists $rows $name]} {
            error "sizer: the specification $specification has no binding row $name"
        }
    }
    set built [expr {$tables eq ""}]
    if {$built} {
        set tables [file join $root build tables]
    }
    set stated [dict create]
    foreach corner [dict get [::cirfet::limits::load $specification] corners] {
        dict set stated [dict get $corner name] $corner
    }
    set corners {}
    foreach {process temp} [dict get $design corners] {
        set name [format %s_%sc $process $temp]
        if {![dict exists $stated $name]} {
            error "sizer: the specification $specification has no corner $name"
        }
        set corner_tables [::cirfet::lna::corner_tables $tables $process $temp]
        dict set corner_tables capacitors [scale [dict get $stated $name] cap]
        dict set corner_tables resistors [scale [dict get $stated $name] res]
        lappend corners $name $corner_tables
    }
    set reference [::cirfet::lna::corner_tables $tables {*}$nominal]
    foreach {name corner} [concat $corners [list nominal $reference]] {
        if {abs([dict get $corner vdd] - [dict get $design vdd]) > 1e-6} {
            error "sizer: the cascode tables of $name are at [dict get $corner vdd] V,\
                the design at [dict get $design vdd] V"
        }
    }
    # the design's own run folders, so that two designs size side by side
    set runs [file join $root build runs [dict get $design name]]
    if {$pair eq ""} {
        set pair [::cirfet::wiring::pair_fixtures $root [file join $runs fixtures]]
    }
    if {$built} {
        rg_at_centre $root $design $reference $runs
    }
    set input [::cirfet::wiring::input [file join $root build extracted lna_input.spice] lna_input \
        [file join $runs input_series]]
    set output [::cirfet::wiring::output [file join $root build extracted lna_output.spice] lna_output \
        [file join $runs output_series]]
    return [dict create design $design rows $rows corners $corners nominal $reference \
        pair $pair input $input output $output file $file \
        tone_dbm [::cirfet::design::tone_power [file join $root benches twotone.sp]]]
}

# The unit's Rg at the band's centre by one Y-parameter run, against the
# tables' own at the same bias; returns {tables centre}
proc ::cirfet::sizer::rg_at_centre {root design tables runs} {
    variable rg_bias
    variable rg_share
    variable nominal
    set centre [centre [dict get $design band]]
    dict with rg_bias {}
    set tabled [::cirfet::lna::unit $tables Rg $vgs $vds $vsb]
    set failed [catch {
        ::cirfet::yparam::measure [file join $runs rg] \
            [::cirfet::yparam::extracted [file join $root build extracted lna_unit_strap.spice] lna_unit_strap] \
            [dict create vgs $vgs vds $vds vsb $vsb corner mos_[lindex $nominal 0] temp [lindex $nominal 1]] \
            $centre
    } measured]
    if {$failed} {
        error "sizer: the unit's Rg at the band centre $centre Hz could not be read: $measured"
    }
    set rg [dict get $measured Rg]
    if {abs($rg - $tabled) > $rg_share * $tabled} {
        error [format "sizer: the unit's Rg is %.4g ohm at the band centre %.6g Hz and %.4g ohm in the tables;\
            characterise the tables at this band" $rg $centre $tabled]
    }
    return [list $tabled $rg]
}

# one candidate

# Bias of a density: the nominal gate voltage, the mirror's units and the
# reference current, and at each corner the mirror's solution
proc ::cirfet::sizer::bias {inputs density} {
    variable reference
    variable least_reference_units
    if {![string is integer -strict $least_reference_units] || $least_reference_units < 1} {
        error "sizer: least_reference_units is '$least_reference_units', not a whole number of 1 or more"
    }
    set nominal [dict get $inputs nominal]
    set vgs [::cirfet::lna::vgs_at_density $nominal $density]
    set id [::cirfet::lna::replica $nominal ID $vgs]
    set nb [expr {max($least_reference_units, round($reference / $id))}]
    lassign [::cirfet::lna::mirror_node $nominal $vgs $nb $nb] vx current inside
    if {!$inside} {
        error "sizer: at $density S/A the nominal mirror settles beyond the tables"
    }
    set result [dict create density $density vgs $vgs nb $nb nbc $nb ibias $current]
    dict for {name tables} [dict get $inputs corners] {
        dict set result corners $name [::cirfet::lna::mirror $tables $current $nb $nb]
    }
    return $result
}

# Per-unit operating points at each corner for a cascode of ratio times
# M1's units, the ratio of the units as drawn
proc ::cirfet::sizer::points {inputs bias ratio} {
    set result [dict create]
    dict for {name mirror} [dict get $bias corners] {
        set point [::cirfet::lna::point [dict get $inputs corners $name] [dict get $mirror vgs] $ratio]
        dict set point vx [dict get $mirror vx]
        dict set result $name $point
    }
    return $result
}

# The operating points of n1 units of M1 whose sources sit behind
# resistance at DC: one Newton step from the mirror's gate voltage, which
# leaves an error of the order of (n1 gm R)^2 of the drop, some 0.1 mV here.
# The mirror's own sources sit rise above ground, from the reference
# current through VSS's spread, and lift its gate and M1's with them.
# vgs_gate keeps the gate-to-port voltage that the prediction check reads.
proc ::cirfet::sizer::degenerate {inputs bias points n1 resistance {rise 0.0}} {
    set result [dict create]
    dict for {name point} $points {
        set gate [expr {[dict get $bias corners $name vgs] + $rise}]
        set gm [dict get $point m1 gm]
        set drop [expr {$n1 * ([dict get $point id] + $gm * $rise) * $resistance}]
        set vgs [expr {$gate - $drop / (1 + $n1 * $gm * $resistance)}]
        set shifted [::cirfet::lna::point [dict get $inputs corners $name] $vgs [dict get $point ratio]]
        dict set shifted vx [dict get $point vx]
        dict set shifted vgs_gate $gate
        dict set result $name $shifted
    }
    return $result
}

# Ld and C1 for the L-match of the load to the drain node at w: C1 sets the
# load's parallel conductance to loading times the losses at the node, and
# Ld tunes out what is left. A loading of 1 is the conjugate match; more
# lowers the node's resistance, trading gain for reverse isolation.
proc ::cirfet::sizer::output_match {design side w {loading 1}} {
    set q [dict get $design q]
    # the load as C1 sees it, behind its strap
    set rl [expr {[dict get $design source] + [::cirfet::lna::output_part $design series]}]
    set frequency [expr {$w / (2 * acos(-1))}]
    set low 0.2e-9
    set limit [expr {0.999 * [::cirfet::passives::largest_inductance $q $frequency]}]
    set high $limit
    set best {}
    for {set i 0} {$i < 40} {incr i} {
        set l [expr {sqrt($low * $high)}]
        set values [::cirfet::passives::inductor_values $l $q $frequency]
        set y [::cirfet::complex::add \
            [::cirfet::complex::inv [::cirfet::complex::c [dict get $values R] [expr {$w * $l}]]] \
            [::cirfet::complex::inv [::cirfet::lna::shunt_impedance $values $w]]]
        set g [expr {$loading * ([::cirfet::complex::real $y] + [dict get $side gds1] * [dict get $side gds2] / [dict get $side gm2])}]
        if {$g >= 1.0 / $rl} {
            error "sizer: the drain node's loss of [format %.3g $g] S is more than the load can match"
        }
        # G of C1 in series with RL equals g
        set x [expr {$rl * sqrt(1.0 / ($g * $rl) - 1)}]
        set c1 [expr {1.0 / ($w * $x)}]
        set b_load [expr {$x / ($rl ** 2 + $x ** 2)}]
        set b [expr {[::cirfet::complex::imag $y] + $w * [dict get $side cd] + $b_load}]
        if {$b > 0} {
            set high $l
        } else {
            set low $l
        }
        set best [list $l $c1]
    }
    if {$high > 0.99 * $limit || $low < 1.01 * 0.2e-9} {
        error "sizer: no Ld between 0.2 nH and the largest spiral of Q $q tunes the drain node"
    }
    return $best
}

# Where Im(Zin) crosses zero, by linear interpolation between the band's
# points, or beyond the band from its two nearest points
proc ::cirfet::sizer::crossing {frequencies reactances} {
    set count [llength $frequencies]
    for {set i 1} {$i < $count} {incr i} {
        set a [lindex $reactances $i-1]
        set b [lindex $reactances $i]
        if {$a * $b <= 0 && $a != $b} {
            break
        }
    }
    if {$i == $count} {
        set i [expr {[lindex $reactances 0] > 0 ? 1 : $count - 1}]
    }
    set f0 [lindex $frequencies $i-1]
    set f1 [lindex $frequencies $i]
    set a [lindex $reactances $i-1]
    set b [lindex $reactances $i]
    if {$a == $b} {
        error "sizer: Im(Zin) is flat across the band"
    }
    return [expr {$f0 - $a * double($f1 - $f0) / ($b - $a)}]
}

# The sized values at a corner's passive scale
proc ::cirfet::sizer::local {inputs sizing name} {
    set corner [dict get $inputs corners $name]
    return [at_corner $sizing [dict get $corner capacitors] [dict get $corner resistors]]
}

# Corners at the higher temperature sort first
proc ::cirfet::sizer::hotter {inputs a b} {
    set ta [dict get $inputs corners $a temp]
    set tb [dict get $inputs corners $b temp]
    if {$ta != $tb} {
        return [expr {$ta > $tb ? -1 : 1}]
    }
    return [string compare $a $b]
}

proc ::cirfet::sizer::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# M1's and M2's VDS over VDSsat at a corner, as the devices in the core
# see them. The cascode's source sits where the tables put M1's drain, a
# little lower for Ld's DC drop on M2's drain; M1's drain lies below it by
# the cascode node's drop across its wiring, and M1's source above ground
# by the source's spread and the bond wires. At the ss corners the margins
# are read at the low end of the supply's range as well: M1's drain
# follows VDD through M2's gate, less what the body effect gives back, and
# M2's margin falls only by that share, so the low end binds. A cascode
# node that the tables can't solve there gives no margin at all.
proc ::cirfet::sizer::margins {inputs sizing name point wires} {
    variable supply_tolerance
    set design [dict get $inputs design]
    set vdd [dict get $design vdd]
    set n1 [dict get $sizing units m1]
    set id [expr {$n1 * [dict get $point id]}]
    set ld_drop [expr {$id * [dict get $sizing ld_values R]}]
    set source [expr {$id * ([dict get $sizing pair source] + [dict get $sizing bond R] / double($wires))}]
    if {![dict exists $sizing pair cascode]} {
        error "sizer: the pair's wiring holds no cascode node drop"
    }
    set cascode [dict get $sizing pair cascode]
    set result [dict create]
    set supplies [list {} $vdd]
    if {[dict get $inputs corners $name process] eq "ss"} {
        lappend supplies _low [expr {$vdd * (1 - $supply_tolerance)}]
    }
    foreach {suffix supply} $supplies {
        set at $point
        if {$supply != [dict get $inputs corners $name vdd] && [catch {::cirfet::lna::point \
                [dict get $inputs corners $name] [dict get $point vgs] [dict get $point ratio] $supply} at]} {
            dict set result vds1_device$suffix 0.0
            dict set result m1_margin$suffix 0.0
            dict set result m2_margin$suffix 0.0
            continue
        }
        set m2 [dict get $at m2]
        set upper [expr {[dict get $at vds1] - $ld_drop * [dict get $m2 gds] \
            / ([dict get $m2 gm] + [dict get $m2 gmb] + [dict get $m2 gds])}]
        set vds1 [expr {$upper - $id * $cascode - $source}]
        dict set result vds1_device$suffix $vds1
        dict set result m1_margin$suffix [expr {$vds1 - [dict get $at m1 VDSsat]}]
        dict set result m2_margin$suffix [expr {$supply - $ld_drop - $upper - [dict get $m2 VDSsat]}]
    }
    return $result
}

# M1's current through a side, and the DC drops that the tables' cascode
# leaves out: Ld's, the source's rise across its spread and the bond
# wires, and the cascode node's resistance, as margins reads them
proc ::cirfet::sizer::drops {sizing point wires} {
    set n1 [dict get $sizing units m1]
    set id [expr {$n1 * [dict get $point id]}]
    if {![dict exists $sizing pair cascode]} {
        error "sizer: the pair's wiring holds no cascode node drop"
    }
    return [list $id [expr {$id * [dict get $sizing ld_values R]}] \
        [expr {$id * ([dict get $sizing pair source] + [dict get $sizing bond R] / double($wires))}] \
        [dict get $sizing pair cascode]]
}

# Each device's bias as the core sees it at the design's VDD, {m1 {g d b}
# cascode {g d b}}: the cascode's source sits where the tables put M1's
# drain, lowered a little by Ld's drop through its output conductance, and
# its drain lies below VDD by Ld's drop; M1's drain lies below the
# cascode's source by the cascode node's drop and its source above ground
# by the source's rise, which its gate voltage has already taken. Ld's drop
# alone moves the cascode's drain by 18 to 22 mV at the ff corners of the
# 5.15 to 5.825 GHz design, which brings its saturation edge that much
# nearer the drain's swing.
proc ::cirfet::sizer::device_biases {inputs sizing point wires} {
    set vdd [dict get $inputs design vdd]
    lassign [drops $sizing $point $wires] id ld_drop source cascode
    set m2 [dict get $point m2]
    set upper [expr {[dict get $point vds1] - $ld_drop * [dict get $m2 gds] \
        / ([dict get $m2 gm] + [dict get $m2 gmb] + [dict get $m2 gds])}]
    return [dict create \
        m1 [dict create g [dict get $point vgs] d [expr {$upper - $id * $cascode - $source}] b $source] \
        cascode [dict create g [expr {$vdd - $upper}] d [expr {$vdd - $ld_drop - $upper}] b $upper]]
}

# Where the node model's Im(Zin) crosses zero near a first reading f,
# by secant steps on the model itself: the band's five points lie up to
# 170 MHz apart, and Im(Zin) bends enough between them to put a linear
# reading 10 MHz off
proc ::cirfet::sizer::resonance {design side f} {
    variable resonance_steps
    set step [expr {1e-3 * $f}]
    set a $f
    set xa [::cirfet::complex::imag [dict get [::cirfet::lna::network $design $side $a] zin]]
    set b [expr {$f + $step}]
    set xb [::cirfet::complex::imag [dict get [::cirfet::lna::network $design $side $b] zin]]
    for {set i 0} {$i < $resonance_steps && $xb != $xa} {incr i} {
        set next [expr {$b - $xb * ($b - $a) / ($xb - $xa)}]
        set a $b
        set xa $xb
        set b $next
        set xb [::cirfet::complex::imag [dict get [::cirfet::lna::network $design $side $b] zin]]
        if {abs($b - $a) < 1e-6 * $f} {
            break
        }
    }
    if {abs($xb) > 1e-6 * [::cirfet::complex::mag [dict get [::cirfet::lna::network $design $side $b] zin]]} {
        error "sizer: Im(Zin) of the node model does not reach zero near [format %.6g $f] Hz"
    }
    return $b
}

# A whole candidate: element values from the mean of the corners, then the
# predicted figures at every corner. A quick candidate stops at the first
# corner that misses a row, so its figures may be partial.
proc ::cirfet::sizer::candidate {inputs bias points ratio n1 n2 wires loading {quick 0}} {
    variable cc_side
    variable rb
    variable stability_sweep
    set design [dict get $inputs design]
    set band [dict get $design band]
    set f0 [centre $band]
    set w0 [expr {2 * acos(-1) * $f0}]
    set bond [dict get $design bond_wire]
    set sizing [dict create name [dict get $design name] \
        units [dict create m1 $n1 m2 $n2 mb [dict get $bias nb] mbc [dict get $bias nbc]] \
        bond_wires $wires bond $bond source [dict get $design source] \
        q [dict get $design inductor_q] band $band centre $f0 ratio $ratio \
        pair [::cirfet::wiring::pair_at [dict get $inputs pair] $ratio $n1] \
        input [dict get $inputs input] output [dict get $inputs output] \
        cc [expr {[mim $cc_side] + [dict get $inputs input bridge]}] cc_side $cc_side \
        rb [rppd [dict get $rb w] [dict get $rb l]] rb_size $rb]

    # M1's current through the source's spread and the bond wires raises its
    # source at DC, which the mirror's gate voltage does not see
    if {![dict exists $sizing pair mirror]} {
        error "sizer: the pair's wiring holds no spread of VSS at the mirror"
    }
    set points [degenerate $inputs $bias $points $n1 \
        [expr {[dict get $sizing pair source] + [dict get $bond R] / double($wires)}] \
        [expr {[dict get $bias ibias] * [dict get $sizing pair mirror]}]]

    # sides at each corner, and the element values from their mean
    set cins {}
    set cds {}
    set sides [dict create]
    dict for {name point} $points {
        set side [::cirfet::lna::side $sizing $point]
        dict set sides $name $side
        lappend cins [dict get $side cin]
        lappend cds [expr {[dict get $side cd] + [dict get $side cd_wiring]}]
    }
    set typical [dict get $sides [lindex [dict keys $sides] 0]]
    dict set typical cd [mean $cds]
    if {[catch {output_match $sizing $typical $w0 $loading} match]} {
        return {}
    }
    lassign $match ld c1
    # the wiring across C1 stands beside the device
    set c1_side [mim_side [expr {$c1 - [dict get $sizing output bridge]}]]
    dict set sizing ld $ld
    dict set sizing ld_values [::cirfet::passives::inductor_values $ld [dict get $sizing q] $f0]
    dict set sizing c1 [mim $c1_side]
    dict set sizing c1_side $c1_side
    dict set sizing loading $loading

    # the device's input at the band centre with its loaded drain, and Lg
    # from the plan's formula with the capacitance that it presents
    set devices [dict create]
    set cins {}
    dict for {name side} $sides {
        if {[catch {::cirfet::lna::device_impedance [local $inputs $sizing $name] $side $f0} device]} {
            return {}
        }
        dict set devices $name [dict get $device zdev]
        dict set sides $name cin_low [dict get $side cin]
        dict set sides $name cin [dict get $device cin]
        lappend cins [dict get $device cin]
    }
    set cin [mean $cins]
    set ls [dict get $typical ls]
    set lg [expr {(1.0 / $cin + 1.0 / [dict get $sizing cc]) / $w0 ** 2 - $ls}]
    if {$lg <= 0 || $lg >= [::cirfet::passives::largest_inductance [dict get $sizing q] $f0]} {
        return {}
    }

    dict set sizing lg_formula $lg

    # The pi model's shunts, Rb and the drain's feedback move the port's
    # Im(Zin) = 0 point away from the formula's, so Lg is trimmed until the
    # mean Im(Zin) over the corners is zero at the band centre.
    set limit [::cirfet::passives::largest_inductance [dict get $sizing q] $f0]
    set low [expr {0.5 * $lg}]
    set high [expr {min(1.5 * $lg, 0.999 * $limit)}]
    for {set i 0} {$i < 32} {incr i} {
        set lg [expr {($low + $high) / 2}]
        dict set sizing lg_values [::cirfet::passives::inductor_values $lg [dict get $sizing q] $f0]
        set reactance 0.0
        dict for {name zdev} $devices {
            set reactance [expr {$reactance + [::cirfet::complex::imag \
                [::cirfet::lna::port_impedance [local $inputs $sizing $name] $zdev $w0]]}]
        }
        if {$reactance > 0} {
            set high $lg
        } else {
            set low $lg
        }
    }
    dict set sizing lg $lg
    dict set sizing lg_values [::cirfet::passives::inductor_values $lg [dict get $sizing q] $f0]
    dict set sizing ibias [dict get $bias ibias]
    dict set sizing density [dict get $bias density]

    # bias figures and invariants at each corner, which cost little
    dict for {name side} $sides {
        set point [dict get $points $name]
        set current [expr {2 * $n1 * [dict get $point id] + [dict get $bias ibias]}]
        set ld_drop [expr {$n1 * [dict get $point id] * [dict get $sizing ld_values R]}]
        set margins [margins $inputs $sizing $name $point $wires]
        dict set sizing corners $name [dict create \
            vgs [dict get $point vgs_gate] vgs_device [dict get $point vgs] \
            vgs_mb [dict get $point vgs_gate] vx [dict get $point vx] \
            id [expr {$n1 * [dict get $point id]}] gm [dict get $side gm] \
            cgs [expr {$n1 * [dict get $point m1 Cgs]}] cgd [expr {$n1 * [dict get $point m1 Cgd]}] \
            cgg [expr {$n1 * [dict get $point m1 Cgg]}] cin [dict get $side cin] \
            cin_low [dict get $side cin_low] \
            cin_cascode [expr {$n1 * [dict get $point cin_cascode] + [dict get $side wiring]}] \
            wiring [dict get $side wiring] \
            ft [expr {[dict get $point m1 gm] / (2 * acos(-1) * [dict get $point m1 Cgg])}] \
            cin_device [dict get $side cin] \
            re_zin_intrinsic [expr {[dict get $side gm] * [dict get $side ls] / ($n1 * [dict get $point m1 Cgs])}] \
            f_res_intrinsic [::cirfet::lna::resonance [local $inputs $sizing $name] \
                [dict replace $side cin [expr {$n1 * [dict get $point m1 Cgs]}]]] \
            idd_ma [expr {1e3 * $current}] \
            vds1 [dict get $point vds1] vds1_cascode [dict get $point vds1_cascode] \
            miller [dict get $point miller]]
        dict set sizing corners $name [dict merge [dict get $sizing corners $name] $margins]
    }
    if {$quick && [llength [misses $inputs $sizing]]} {
        return $sizing
    }

    # small-signal figures at each corner, the hot ones first
    set frequencies [band_frequencies $band]
    set order [lsort -command [list hotter $inputs] [dict keys $sides]]
    foreach name $order {
        set side [dict get $sides $name]
        set temp [dict get [dict get $inputs corners] $name temp]
        set local [local $inputs $sizing $name]
        set s11 -1e9
        set s12 -1e9
        set nf 0.0
        set reactances {}
        foreach f $frequencies {
            set figures [::cirfet::lna::figures $local $side $f $temp]
            lappend reactances [::cirfet::complex::imag [dict get $figures zin]]
            set s11 [expr {max($s11, [::cirfet::lna::db [::cirfet::complex::mag [dict get $figures s11]]])}]
            set s12 [expr {max($s12, [::cirfet::lna::db [::cirfet::complex::mag [dict get $figures s12]]])}]
            set nf [expr {max($nf, 10 * log10([dict get $figures factor]))}]
        }
        set centre [::cirfet::lna::figures $local $side $f0 $temp]
        # The resonance is the model's Im(Zin) = 0 point, and the effective
        # Cin the capacitance that resonates there with Lg + Ls and Cc.
        # Re(Zin) is read there, where the sparam bench reads it, because
        # it rises with frequency: 38 ohm/GHz at ff 0 C on the 5.15 to
        # 5.825 GHz design, whose resonance sat 80 MHz under the centre.
        set f_res [resonance $local $side [crossing $frequencies $reactances]]
        dict set sizing corners $name re_zin_model [::cirfet::complex::real \
            [dict get [::cirfet::lna::network $local $side $f_res] zin]]
        set w_res [expr {2 * acos(-1) * $f_res}]
        set cin [expr {1.0 / ($w_res ** 2 * ($lg + $ls) - 1.0 / [dict get $local cc])}]
        dict set side cin $cin
        dict set sizing corners $name f_res $f_res
        dict set sizing corners $name cin $cin
        dict set sizing corners $name re_zin [::cirfet::lna::re_zin_formula $sizing $side $f0]
        dict set sizing corners $name s11_max_db $s11
        dict set sizing corners $name s12_max_db $s12
        dict set sizing corners $name nf_max_db $nf
        dict set sizing corners $name s21_db [::cirfet::lna::db [::cirfet::complex::mag [dict get $centre s21]]]
        lassign [::cirfet::design::tones $band] tone_low tone_high
        set nonlinear [dict merge $side [::cirfet::lna::device_taylors [dict get $inputs corners $name] \
            [dict get $points $name] $n1 $n2 [device_biases $inputs $sizing [dict get $points $name] $wires]]]
        # A candidate whose devices swing beyond the tables at the bench's
        # tones is refused: its cascode's drain then reaches 0.3 V above
        # the tables' top VDS at the peaks, or below their bottom.
        if {[catch {::cirfet::lna::intercept $local $nonlinear $f0 [expr {$tone_high - $tone_low}] \
                [dict get $inputs tone_dbm]} iip3 options]} {
            if {[dict get $options -errorcode] eq {CIRFET TABLES REACH}} {
                return {}
            }
            return -options $options $iip3
        }
        dict set sizing corners $name iip3_dbm $iip3
        if {$quick && [llength [misses $inputs $sizing]]} {
            return $sizing
        }

        # stability last, since it costs the most
        lassign [least_mu $local $side [grid $stability_sweep] $quick] mu_min f_mu mus
        if {!$quick} {
            lassign [output_peak $local $side] f_peak fine
            dict set sizing corners $name f_peak $f_peak
            lassign [least_mu $local $side {} 0 $fine] fine_min fine_f
            if {$fine_min < $mu_min} {
                set mu_min $fine_min
                set f_mu $fine_f
            }
            dict set sizing corners $name mu $mus
        }
        dict set sizing corners $name mu_min $mu_min
        dict set sizing corners $name f_mu_min $f_mu
        if {$quick && [llength [misses $inputs $sizing]]} {
            return $sizing
        }
    }
    return $sizing
}

# The frequency of the S21 peak, the output resonance, on the grid of the
# sparam bench's fine sweep, read as the bench reads it, with the
# S-parameters of the sweep as {frequency matrix}
proc ::cirfet::sizer::output_peak {sizing side} {
    set peak_sweep [::cirfet::design::sweep [dict get $sizing band]]
    set levels {}
    set sweep {}
    foreach f [grid $peak_sweep] {
        set s [::cirfet::lna::sparams $sizing $side $f]
        lappend sweep [list $f $s]
        lappend levels [list $f [::cirfet::lna::db [::cirfet::complex::mag [lindex $s 1 0]]]]
    }
    return [list [::cirfet::sparam::peak $levels [lrange $peak_sweep 0 1]] $sweep]
}

# The least Edwards-Sinsky mu over frequencies, or over a sweep already
# solved as {frequency matrix}, as {mu frequency points} with points the
# list of {frequency mu}. A quick reading stops at the first mu under 1.
proc ::cirfet::sizer::least_mu {sizing side frequencies quick {sweep {}}} {
    if {![llength $sweep]} {
        foreach f $frequencies {
            lappend sweep [list $f {}]
        }
    }
    set least {}
    set points {}
    foreach entry $sweep {
        lassign $entry f s
        if {$s eq ""} {
            set s [::cirfet::lna::sparams $sizing $side $f]
        }
        set mu [::cirfet::sparam::mu $s]
        if {![::cirfet::ngspice::finite $mu]} {
            error "sizer: mu at $f Hz is '$mu', not a number"
        }
        lappend points [list $f $mu]
        if {$least eq "" || $mu < [lindex $least 0]} {
            set least [list $mu $f]
        }
        if {$quick && $mu < 1} {
            break
        }
    }
    if {$least eq ""} {
        error "sizer: no frequency to read mu at"
    }
    return [list {*}$least $points]
}

# rows and invariants

# The binding rows that a candidate misses at some corner, with its worst
# figure, each as {row figure limit corner}
proc ::cirfet::sizer::misses {inputs sizing} {
    variable margins
    set misses {}
    set map {s11_band s11_max_db s21_center s21_db s12_band s12_max_db nf_band nf_max_db
        iip3 iip3_dbm supply_current idd_ma stability mu_min}
    dict for {row figure} $map {
        set spec [dict get $inputs rows $row]
        set margin [dict get $margins $row]
        set worst {}
        dict for {name values} [dict get $sizing corners] {
            if {![dict exists $values $figure]} {
                continue
            }
            set value [dict get $values $figure]
            if {[dict exists $spec max]} {
                set limit [expr {[dict get $spec max] - $margin}]
                set bad [expr {$value > $limit}]
                set gap [expr {$value - $limit}]
            } else {
                set limit [expr {[dict get $spec min] + $margin}]
                set bad [expr {$value < $limit}]
                set gap [expr {$limit - $value}]
            }
            if {$bad && ($worst eq "" || $gap > [lindex $worst 4])} {
                set worst [list $row $value $limit $name $gap]
            }
        }
        if {$worst ne ""} {
            lappend misses [lrange $worst 0 3]
        }
    }
    return [concat $misses [invariant_misses $inputs $sizing]]
}

# The first three invariants of the plan, on the effective-Cin reading;
# the headroom at the ss corners at each supply of the suffixes, the
# design's VDD ("") and the low end of the range (_low). The sizer holds
# its margins inside the limits, and a reading of the benches (held 0)
# the limits alone.
proc ::cirfet::sizer::invariant_misses {inputs sizing {supplies {{} _low}} {held 1}} {
    variable zin_tolerance
    variable zin_readings
    variable headroom
    foreach name {zin_margin resonance_margin headroom_margin} {
        set $name [expr {$held ? [set [namespace current]::$name] : 0.0}]
    }
    set design [dict get $inputs design]
    set source [dict get $design source]
    lassign [dict get $design band] low high
    set zin_low [expr {$source * (1 - $zin_tolerance) + $zin_margin}]
    set zin_high [expr {$source * (1 + $zin_tolerance) - $zin_margin}]
    set edge [expr {$resonance_margin * [centre [dict get $design band]]}]
    set f_low [expr {$low + $edge}]
    set f_high [expr {$high - $edge}]
    set least [expr {$headroom + $headroom_margin}]
    set misses {}
    dict for {name values} [dict get $sizing corners] {
        foreach reading $zin_readings {
            if {[dict exists $values $reading]} {
                set re [dict get $values $reading]
                if {![::cirfet::ngspice::finite $re]} {
                    error "sizer: $reading at $name is '$re', not a number"
                }
                if {$re < $zin_low || $re > $zin_high} {
                    lappend misses [list $reading $re "[g $zin_low] to [g $zin_high]" $name]
                }
            }
        }
        if {[dict exists $values f_res]} {
            set f [dict get $values f_res]
            if {$f < $f_low || $f > $f_high} {
                lappend misses [list resonance $f "[g $f_low] to [g $f_high]" $name]
            }
        }
        if {[dict get $inputs corners $name process] eq "ss"} {
            foreach device {m1 m2} {
                foreach suffix $supplies {
                    set margin [dict get $values ${device}_margin$suffix]
                    if {$margin < $least} {
                        lappend misses [list ${device}_margin$suffix $margin $least $name]
                    }
                }
            }
        }
    }
    return $misses
}

proc ::cirfet::sizer::worst_corner {sizing key} {
    set worst {}
    dict for {name values} [dict get $sizing corners] {
        if {$worst eq "" || [dict get $values $key] > $highest} {
            set worst $name
            set highest [dict get $values $key]
        }
    }
    return $worst
}

# The greatest M1 current of a side over the corners, which the tiler's
# buses must carry
proc ::cirfet::sizer::worst_id {sizing} {
    return [greatest $sizing id]
}

proc ::cirfet::sizer::worst_current {sizing} {
    return [greatest $sizing idd_ma]
}

# The greatest value of key over the corners of a sizing, the mixer's too
proc ::cirfet::sizer::greatest {sizing key} {
    set worst 0.0
    dict for {name values} [dict get $sizing corners] {
        set worst [expr {max($worst, [dict get $values $key])}]
    }
    return $worst
}

# search

# The candidate of least supply current that misses nothing. With none, the
# error names each row and the best figure any candidate reached for it.
proc ::cirfet::sizer::search {inputs} {
    variable densities
    variable wire_counts
    variable cascode_ratios
    variable loadings
    set design [dict get $inputs design]
    set budget [expr {1e3 * [dict get $design current_budget]}]
    set best {}
    set nearest {}
    variable drawn_cache [dict create]
    variable reach [dict create]
    foreach density $densities {
        if {[catch {bias $inputs $density} bias]} {
            continue
        }
        foreach ratio $cascode_ratios {
            if {[catch {points $inputs $bias $ratio} points]} {
                continue
            }
            foreach wires $wire_counts {
                foreach loading $loadings {
                    set best [first_met $inputs $bias $points $ratio $wires $loading $budget $best nearest]
                }
            }
        }
    }
    if {$best eq ""} {
        probe_lines $inputs
        set lines {}
        dict for {row miss} $nearest {
            lassign $miss - value limit corner
            lappend lines "$row: best [format %.4g $value] against [format %s $limit] at $corner"
        }
        error "sizer: no candidate meets the specification of [dict get $inputs file]\
            with the sizing margins\n[join [concat $lines [reach_lines $design $reach]] \n]"
    }
    return $best
}

# What bounded the search, for the message of a search that found nothing:
# the largest pair fixture where the budget would have allowed more units,
# and how far the input resonance moves over the corners against the
# band's width, at its least over the candidates
proc ::cirfet::sizer::reach_lines {design reach} {
    set lines {}
    if {[dict exists $reach fixture]} {
        lassign [dict get $reach fixture] units densities
        lappend lines "reach: the search stopped at $units units, the largest pair fixture, within the budget\
            at [join [lsort -real -unique $densities] {, }] S/A"
    }
    if {[dict exists $reach nearest]} {
        lappend lines "reach: the candidate of fewest misses, at every corner: [dict get $reach nearest]"
    }
    if {[dict exists $reach spread]} {
        lassign [dict get $design band] low high
        lassign [dict get $reach spread] spread corners
        lappend lines [format "reach: the input resonance moves %.4g MHz over %d corners at the least,\
            against the band's width of %.4g MHz" [expr {$spread / 1e6}] $corners [expr {($high - $low) / 1e6}]]
    }
    return $lines
}

# The candidate within the budget that missed the fewest rows, solved at
# every corner: its misses and the spread of its input resonance go into
# the search's reach
proc ::cirfet::sizer::probe_lines {inputs} {
    variable reach
    if {![dict exists $reach probe]} {
        return
    }
    lassign [lindex [dict get $reach probe] 1] bias drawn ratio n1 n2 wires loading
    set sizing [candidate $inputs $bias $drawn $ratio $n1 $n2 $wires $loading 0]
    if {$sizing eq ""} {
        return
    }
    note_spread $sizing
    set missed [lmap miss [misses $inputs $sizing] {format "%s %.4g at %s" [lindex $miss 0] [lindex $miss 1] [lindex $miss 3]}]
    dict set reach nearest [format "%d and %d units at %s S/A, %d bond wires, loading %s, missing %s" \
        $n1 $n2 [dict get $bias density] $wires $loading [join $missed {, }]]
}

# The spread of the input resonance over the corners that a candidate
# reached, as {spread corners}, or empty with fewer than two
proc ::cirfet::sizer::resonance_spread {sizing} {
    set frequencies {}
    dict for {name values} [dict get $sizing corners] {
        if {[dict exists $values f_res]} {
            lappend frequencies [dict get $values f_res]
        }
    }
    if {[llength $frequencies] < 2} {
        return {}
    }
    return [list [expr {[tcl::mathfunc::max {*}$frequencies] - [tcl::mathfunc::min {*}$frequencies]}] \
        [llength $frequencies]]
}

# Keeps the least resonance spread of the candidates seen
proc ::cirfet::sizer::note_spread {sizing} {
    variable reach
    set spread [resonance_spread $sizing]
    if {$spread eq ""} {
        return
    }
    if {![dict exists $reach spread] || [lindex $spread 0] < [lindex [dict get $reach spread] 0]} {
        dict set reach spread $spread
    }
}

# The first M1 count, rising in steps of two, that meets every row for one
# density, cascode ratio, wire count and loading; it replaces best when it
# draws less current. The nearest misses are kept for the error message.
proc ::cirfet::sizer::first_met {inputs bias points ratio wires loading budget best nearest_name} {
    variable first_units
    variable last_units
    upvar 1 $nearest_name nearest
    # no further than the pair fixtures reach, whose wiring the model reads
    variable reach
    set last [expr {[dict exists $inputs pair largest] ? min($last_units, [dict get $inputs pair largest]) : $last_units}]
    set within 1
    for {set n1 $first_units} {$n1 <= $last} {incr n1 2} {
        set n2 [cascode_units $ratio $n1]
        if {[catch {drawn_points $inputs $bias $points $ratio $n1 $n2} drawn]} {
            continue
        }
        set sizing [candidate $inputs $bias $drawn $ratio $n1 $n2 $wires $loading 1]
        if {$sizing eq ""} {
            continue
        }
        set current [worst_current $sizing]
        if {$current > $budget} {
            if {![dict exists $nearest supply_current] || $current < [lindex [dict get $nearest supply_current] 1]} {
                dict set nearest supply_current [list supply_current $current $budget \
                    [worst_corner $sizing idd_ma]]
            }
            set within 0
            break
        }

        # The current rises with n1, as the budget's test above takes it,
        # so once it reaches the best's no larger n1 of this walk can win
        if {$best ne "" && $current >= [worst_current $best]} {
            set within 0
            break
        }
        note_spread $sizing
        set misses [misses $inputs $sizing]
        if {![llength $misses]} {
            if {$best eq "" || $current < [worst_current $best]} {
                return $sizing
            }
            set within 0
            break
        }
        foreach miss $misses {
            lassign $miss row value
            set target [expr {$row eq "resonance" ? [centre [dict get $inputs design band]] \
                : [dict get $inputs design source]}]
            if {![dict exists $nearest $row] || [closer $row $value [lindex [dict get $nearest $row] 1] $target]} {
                dict set nearest $row $miss
            }
        }
        if {![dict exists $reach probe] || [llength $misses] < [lindex [dict get $reach probe] 0]} {
            dict set reach probe [list [llength $misses] [list $bias $drawn $ratio $n1 $n2 $wires $loading]]
        }
    }
    if {$within && $n1 > $last} {
        set densities {}
        if {[dict exists $reach fixture]} {
            set densities [lindex [dict get $reach fixture] 1]
        }
        dict set reach fixture [list $last [concat $densities [dict get $bias density]]]
    }
    return $best
}

# The cascode's units for M1's at a ratio, an even count of two or more
proc ::cirfet::sizer::cascode_units {ratio n1} {
    return [expr {max(2, 2 * round($ratio * $n1 / 2.0))}]
}

# The operating points of the cascode as drawn, n2 over n1, which the
# rounding of n2 moves off the ratio of points: 6 units under 26 carry
# 8% more current each than a quarter would. Each drawn ratio of a
# density is solved once.
proc ::cirfet::sizer::drawn_points {inputs bias points ratio n1 n2} {
    variable drawn_cache
    set drawn [expr {double($n2) / $n1}]
    if {$drawn == $ratio} {
        return $points
    }
    set key [list [dict get $inputs file] [dict get $bias density] $drawn]
    if {![info exists drawn_cache] || ![dict exists $drawn_cache $key]} {
        dict set drawn_cache $key [points $inputs $bias $drawn]
    }
    return [dict get $drawn_cache $key]
}

# Whether a is nearer its limit than b for the row: rows with a max want
# the least value, the others the greatest, and the invariants the value
# nearest their target (the source's resistance, the band's centre), or
# the first seen where no target is given
proc ::cirfet::sizer::closer {row a b {target {}}} {
    if {$row in {s11_band s12_band nf_band supply_current}} {
        return [expr {$a < $b}]
    }
    if {$row in {re_zin re_zin_model resonance}} {
        if {$target eq ""} {
            return 0
        }
        return [expr {abs($a - $target) < abs($b - $target)}]
    }
    return [expr {$a > $b}]
}

# outputs

proc ::cirfet::sizer::g {value} {
    return [format %.6g $value]
}

# The chosen values, as a Tcl dict in text, which the netlister, the tiler
# and the prediction check read
proc ::cirfet::sizer::sizing_text {sizing command} {
    set units [dict get $sizing units]
    set bond [dict get $sizing bond]
    set rb [dict get $sizing rb_size]
    set n1 [dict get $units m1]
    set lines [list "# made by $command" \
        "name            [dict get $sizing name]" \
        "density         [g [dict get $sizing density]]" \
        "units           {m1 $n1 m2 [dict get $units m2] mb [dict get $units mb] mbc [dict get $units mbc]}" \
        "bond_wires      [dict get $sizing bond_wires]" \
        "bond            {L [g [dict get $bond L]] R [g [dict get $bond R]] k [g [dict get $bond k]]}" \
        "ibias           [g [dict get $sizing ibias]]" \
        "cc              {c [g [mim [dict get $sizing cc_side]]] side [g [dict get $sizing cc_side]]}" \
        "c1              {c [g [dict get $sizing c1]] side [g [dict get $sizing c1_side]]}" \
        "rb              {r [g [dict get $sizing rb]] w [g [dict get $rb w]] l [g [dict get $rb l]]}" \
        "lg              [g [dict get $sizing lg]]" \
        "lg_formula      [g [dict get $sizing lg_formula]]" \
        "ld              [g [dict get $sizing ld]]" \
        "q               [g [dict get $sizing q]]" \
        "loading         [g [dict get $sizing loading]]" \
        "current         [g [worst_id $sizing]]"]
    set pair {}
    dict for {part values} [dict get $sizing pair] {
        if {$part in {gate source cascode mirror}} {
            lappend pair $part [g $values]
        } else {
            lappend pair $part [dict map {key value} $values {g $value}]
        }
    }
    lappend lines "pair_wiring     [list $pair]"
    set input [dict get $sizing input]
    lappend lines "input_wiring    {input [g [dict get $input input]] gate [g [dict get $input gate]] bridge [g [dict get $input bridge]] series [g [dict get $input series]]}"
    lappend lines "output_wiring   [list [dict map {key value} [dict get $sizing output] {g $value}]]"
    return [join $lines \n]\n
}

variable ::cirfet::sizer::prediction_columns {
    VGS_M1 vgs 1 VGS_Mb vgs_mb 1 VX vx 1 ID id 1 gm gm 1 Cgs cgs 1 Cgd cgd 1 Cgg cgg 1
    Cin cin 1 Cin_device cin_device 1 Cin_low cin_low 1 Cin_cascode cin_cascode 1 fT ft 1
    ReZin re_zin 1 ReZin_model re_zin_model 1 ReZin_intrinsic re_zin_intrinsic 1
    f_res f_res 1 f_res_intrinsic f_res_intrinsic 1 f_peak f_peak 1 S11_max s11_max_db 1 S21 s21_db 1
    S12_max s12_max_db 1 NF_max nf_max_db 1 IIP3 iip3_dbm 1 IDD idd_ma 1e-3 VDS1 vds1 1
    M1_margin m1_margin 1 M2_margin m2_margin 1 mu_min mu_min 1 f_mu_min f_mu_min 1
}

proc ::cirfet::sizer::prediction_text {sizing command} {
    variable prediction_columns
    set lines [list "# made by\t$command" \
        "# units\tV A S F Hz ohm, one side; S11_max S21 S12_max NF_max in dB, IIP3 in dBm"]
    set header corner
    foreach {column key scale} $prediction_columns {
        lappend header $column
    }
    lappend lines [join $header \t]
    dict for {name values} [dict get $sizing corners] {
        set row [list $name]
        foreach {column key scale} $prediction_columns {
            lappend row [g [expr {$scale * [dict get $values $key]}]]
        }
        lappend lines [join $row \t]
    }
    return [join $lines \n]\n
}

# The node model's mu at each corner on the stability row's grid, which
# the prediction check holds to the sparam bench
proc ::cirfet::sizer::stability_text {sizing command} {
    set names [dict keys [dict get $sizing corners]]
    set lines [list "# made by\t$command" \
        "# Edwards-Sinsky mu of the differential two-port, node model" \
        [join [concat frequency $names] \t]]
    set first [dict get $sizing corners [lindex $names 0] mu]
    for {set i 0} {$i < [llength $first]} {incr i} {
        set f [lindex $first $i 0]
        set row [list [g $f]]
        foreach name $names {
            lassign [lindex [dict get $sizing corners $name mu] $i] at mu
            if {$at != $f} {
                error "sizer: the mu sweeps of the corners are not on one grid"
            }
            lappend row [g $mu]
        }
        lappend lines [join $row \t]
    }
    return [join $lines \n]\n
}

# Sizes the design and writes sizing.tcl, lna.sp, bench.sp, prediction.tsv
# and stability.tsv into folder. Nothing is written unless all five are made.
proc ::cirfet::sizer::run {root file folder {inputs {}}} {
    set command "cirfet size $file"
    if {$inputs eq ""} {
        set inputs [inputs $root [file join $root $file]]
    }
    set sizing [search $inputs]

    # the chosen candidate again in full, with its output resonance
    set bias [bias $inputs [dict get $sizing density]]
    set ratio [dict get $sizing ratio]
    set n1 [dict get $sizing units m1]
    set n2 [dict get $sizing units m2]
    set points [drawn_points $inputs $bias [points $inputs $bias $ratio] $ratio $n1 $n2]
    set sizing [candidate $inputs $bias $points $ratio $n1 $n2 [dict get $sizing bond_wires] \
        [dict get $sizing loading] 0]
    set misses [misses $inputs $sizing]
    if {[llength $misses]} {
        error "sizer: the chosen candidate of [dict get $inputs file] misses [join $misses {, }]\
            once its output resonance and the fine sweep's mu are read"
    }
    set texts [dict create \
        sizing.tcl [sizing_text $sizing $command] \
        lna.sp [::cirfet::netlist::text $sizing $command] \
        bench.sp [::cirfet::netlist::bench $sizing $command] \
        prediction.tsv [prediction_text $sizing $command] \
        stability.tsv [stability_text $sizing $command]]
    write_all $folder $texts
    return $sizing
}

# Writes each text of the dict under its name in folder, all or none: every
# file goes to a .new beside it first
proc ::cirfet::sizer::write_all {folder texts} {
    file mkdir $folder
    dict for {name text} $texts {
        set channel [open [file join $folder $name.new] w]
        puts -nonewline $channel $text
        close $channel
    }
    dict for {name text} $texts {
        file rename -force [file join $folder $name.new] [file join $folder $name]
    }
}
