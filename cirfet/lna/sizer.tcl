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

proc ::cirfet::sizer::g {value} {
    return [format %.6g $value]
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
    set sizing [initial $inputs $bias $ratio $n1 $n2 $wires]
    set bond [dict get $sizing bond]

    # M1's current through the source's spread and the bond wires raises its
    # source at DC, which the mirror's gate voltage does not see
    if {![dict exists $sizing pair mirror]} {
        error "sizer: the pair's wiring holds no spread of VSS at the mirror"
    }
    set points [degenerate $inputs $bias $points $n1 \
        [expr {[dict get $sizing pair source] + [dict get $bond R] / double($wires)}] \
        [expr {[dict get $bias ibias] * [dict get $sizing pair mirror]}]]

    set sides [dict create]
    dict for {name point} $points {
        dict set sides $name [::cirfet::lna::side $sizing $point]
    }
    set sizing [output_values $sizing $sides $loading]
    if {$sizing eq ""} {
        return {}
    }
    set matched [gate_inductance $inputs $sizing $sides]
    if {$matched eq ""} {
        return {}
    }
    lassign $matched sizing sides
    dict set sizing ibias [dict get $bias ibias]
    dict set sizing density [dict get $bias density]

    set sizing [bias_figures $inputs $sizing $bias $points $sides $wires]
    if {$quick && [llength [misses $inputs $sizing]]} {
        return $sizing
    }
    return [small_signal $inputs $sizing $points $sides $wires $quick]
}

# The candidate's units, bond wires, wiring, Cc and Rb, before any value
# that the corners set
proc ::cirfet::sizer::initial {inputs bias ratio n1 n2 wires} {
    variable cc_side
    variable rb
    set design [dict get $inputs design]
    set band [dict get $design band]
    set f0 [centre $band]
    return [dict create name [dict get $design name] \
        units [dict create m1 $n1 m2 $n2 mb [dict get $bias nb] mbc [dict get $bias nbc]] \
        bond_wires $wires bond [dict get $design bond_wire] source [dict get $design source] \
        q [dict get $design inductor_q] band $band centre $f0 ratio $ratio \
        pair [::cirfet::wiring::pair_at [dict get $inputs pair] $ratio $n1] \
        input [dict get $inputs input] output [dict get $inputs output] \
        cc [expr {[mim $cc_side] + [dict get $inputs input bridge]}] cc_side $cc_side \
        rb [rppd [dict get $rb w] [dict get $rb l]] rb_size $rb]
}

# Ld and C1 from the mean drain capacitance of the corners' sides, or
# empty where no Ld tunes the drain
proc ::cirfet::sizer::output_values {sizing sides loading} {
    set f0 [dict get $sizing centre]
    set w0 [expr {2 * acos(-1) * $f0}]
    set cds {}
    dict for {name side} $sides {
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
    return $sizing
}

# Lg for the device's input at the band centre with its loaded drain, from
# the plan's formula with the capacitance that it presents, then trimmed.
# Returns {sizing sides}, each side with the Cin that its device presents,
# or empty where the device or Lg is out of reach.
proc ::cirfet::sizer::gate_inductance {inputs sizing sides} {
    set f0 [dict get $sizing centre]
    set w0 [expr {2 * acos(-1) * $f0}]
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
    set ls [dict get $sides [lindex [dict keys $sides] 0] ls]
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
    return [list $sizing $sides]
}

# bias figures and invariants at each corner, which cost little
proc ::cirfet::sizer::bias_figures {inputs sizing bias points sides wires} {
    set n1 [dict get $sizing units m1]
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
    return $sizing
}

# Small-signal figures at each corner, the hot ones first, with stability
# last since it costs the most. Returns the sizing, or empty for a
# candidate whose devices swing beyond the tables at the bench's tones.
proc ::cirfet::sizer::small_signal {inputs sizing points sides wires quick} {
    set order [lsort -command [list hotter $inputs] [dict keys $sides]]
    set ls [dict get $sides [lindex [dict keys $sides] 0] ls]

    # A quick reading takes the band's figures at every corner before any
    # intercept, which costs the most: a candidate that misses a row of
    # the band at one corner is then refused without it. Every figure is
    # the same in either order, and so is the search's choice.
    if {$quick} {
        foreach name $order {
            lassign [band_figures $inputs $sizing [dict get $sides $name] $name $ls] sizing side
            dict set sides $name $side
            if {[llength [misses $inputs $sizing]]} {
                return $sizing
            }
        }
        foreach name $order {
            set sizing [nonlinear_figures $inputs $sizing $points [dict get $sides $name] $name $wires 1]
            if {$sizing eq "" || [llength [misses $inputs $sizing]]} {
                return $sizing
            }
        }
        return $sizing
    }
    foreach name $order {
        lassign [band_figures $inputs $sizing [dict get $sides $name] $name $ls] sizing side
        set sizing [nonlinear_figures $inputs $sizing $points $side $name $wires 0]
        if {$sizing eq ""} {
            return {}
        }
    }
    return $sizing
}

# The band's figures of one corner: S11, S12 and NF over the band, the
# input resonance and Re(Zin) there, and S21 at the centre, with ls the
# source's inductance; returns the sizing and the side with the Cin that
# resonates
proc ::cirfet::sizer::band_figures {inputs sizing side name ls} {
    set band [dict get $sizing band]
    set f0 [dict get $sizing centre]
    set lg [dict get $sizing lg]
    set frequencies [band_frequencies $band]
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
    return [list $sizing $side]
}

# The intercept and mu of one corner, and in full the S21 peak; empty for
# a candidate whose devices leave the tables at the bench's tones. A
# quick reading stops after the intercept where a row is missed.
proc ::cirfet::sizer::nonlinear_figures {inputs sizing points side name wires quick} {
    variable stability_sweep
    set band [dict get $sizing band]
    set f0 [dict get $sizing centre]
    set n1 [dict get $sizing units m1]
    set n2 [dict get $sizing units m2]
    set local [local $inputs $sizing $name]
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
