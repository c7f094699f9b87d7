# Mixer sizer: the current-bleeding Gilbert mixer of a design input of kind
# mixer, sized from the extracted nMOS unit tables and the bare pMOS tables
# at every corner. The search is arithmetic on the tables; it takes the least
# current that gives the conversion gain with its margin, the bleed ratio
# and every margin at every corner, and writes the sizing, mixer_core and
# the prediction.

package provide cirfet::mixer 0.1
package require cirfet::design
package require cirfet::limits
package require cirfet::tables
package require cirfet::lna
package require cirfet::sizer
package require cirfet::netlist

namespace eval ::cirfet::mixer {
    variable keys {name kind specification rf lo vdd current_budget lo_amplitude bleed corners}
    variable ranges {
        rf {1e8 1e11 Hz closed}
        lo {1e8 1e11 Hz closed}
        vdd {0.5 5 V closed}
        current_budget {1e-6 0.1 A closed}
        lo_amplitude {0.05 2 V closed}
        bleed {0 1 {} open}
    }

    # search: gm/ID of M1 at tt 27 C and its units a side
    variable densities {6 7 8 9 10 11 12 13 14}
    variable first_units 2
    variable last_units 40

    # the design's own margins: on the gain's stretch row, and above the
    # 50 mV of each margin and inside 0.70 to 0.80 of the ratio, for what
    # the LO's swing and the replica's error move
    variable gain_margin 0.5
    variable headroom 0.050
    variable reserve 0.030
    variable ratio_band {0.71 0.79}

    # quad for full switching: its gm/ID at least this many times 2 sqrt(2)
    # over the LO's differential peak, the square law's full-switching bound
    variable switching 1.0


    # the pMOS bleed sources and their diode at this gm/ID, the references
    # near this current, and the replica's divider at this many times the
    # replica's current
    variable bleed_density 8
    variable reference 100e-6
    variable divider 2.0

    # Cc as many times M1's gate capacitance, and the rppd widths in um
    variable coupling 10.0
    variable load_width 1.0
    variable bias_width 0.5
    variable rb_length 38.0

    # the nominal tables that fix the bias
    variable nominal {tt 27}

    # RF and LO for the benches: whole multiples of the IF, to this share of
    # their own period over one IF period
    variable whole 1e-6
}

# design input

proc ::cirfet::mixer::kind {file} {
    set text [::cirfet::design::read_text $file]
    if {[catch {dict get $text kind} kind]} {
        return lna
    }
    return $kind
}

proc ::cirfet::mixer::load {file {root ""}} {
    variable keys
    variable ranges
    if {$root eq ""} {
        set root $::cirfet::design::root
    }
    set design [::cirfet::design::read_dict $file $keys $root]
    if {[dict get $design kind] ne "mixer"} {
        ::cirfet::design::fail $file "kind '[dict get $design kind]' is not mixer"
    }
    dict for {key range} $ranges {
        ::cirfet::design::number $file $key [dict get $design $key] $range
    }
    if {[dict get $design rf] == [dict get $design lo]} {
        ::cirfet::design::fail $file "rf and lo are both [dict get $design rf] Hz, so there is no IF"
    }
    ::cirfet::design::check_corners $file [dict get $design corners]
    return $design
}

# tables of one corner

proc ::cirfet::mixer::pmos_tables {folder process temp} {
    set file [::cirfet::tables::pmos_path $folder $process $temp]
    set table [::cirfet::tables::load_pmos $file]
    if {[::cirfet::tables::header $table corner] ne "mos_$process"} {
        error "mixer: $file holds corner [::cirfet::tables::header $table corner], not mos_$process"
    }
    return $table
}

# An nMOS figure; a quad device's VDS can pass the 0.9 V top of the nMOS
# grid when its load drops little, and is read at the top there, where
# the device is deep in saturation
proc ::cirfet::mixer::n {corner quantity vgs vds vsb} {
    return [::cirfet::tables::at_vgs [dict get $corner nmos main] $quantity $vgs [expr {min($vds, 0.9)}] $vsb]
}

proc ::cirfet::mixer::p {corner quantity vgs vds} {
    return [::cirfet::tables::at_vgs [dict get $corner pmos] $quantity $vgs $vds 0]
}

# The VGS at which count units carry current, by bisection on the tables,
# with VDS given or, where vds is "diode", equal to VGS
proc ::cirfet::mixer::solve {corner polarity count current vds vsb} {
    set low 0.2
    set high 1.1
    for {set i 0} {$i < 40} {incr i} {
        set vgs [expr {($low + $high) / 2}]
        set drain [expr {$vds eq "diode" ? $vgs : $vds}]
        if {$polarity eq "n"} {
            set id [n $corner ID $vgs $drain $vsb]
        } else {
            set id [p $corner ID $vgs $drain]
        }
        if {$count * $id > $current} {
            set high $vgs
        } else {
            set low $vgs
        }
    }
    return [expr {($low + $high) / 2}]
}

proc ::cirfet::mixer::inputs {root file} {
    variable nominal
    set design [load $file $root]
    set specification [file join $root [dict get $design specification]]
    set stated [dict create]
    foreach corner [dict get [::cirfet::limits::load $specification] corners] {
        dict set stated [dict get $corner name] $corner
    }
    set folder [file join $root build tables]
    set corners [dict create]
    foreach {process temp} [dict get $design corners] {
        set name [format %s_%sc $process $temp]
        if {![dict exists $stated $name]} {
            error "mixer: the specification $specification has no corner $name"
        }
        dict set corners $name [dict create process $process temp $temp \
            nmos [::cirfet::lna::corner_tables $folder $process $temp] \
            pmos [pmos_tables $folder $process $temp] \
            capacitors [::cirfet::sizer::scale [dict get $stated $name] cap] \
            resistors [::cirfet::sizer::scale [dict get $stated $name] res]]
    }
    set reference [dict create process [lindex $nominal 0] temp [lindex $nominal 1] \
        nmos [::cirfet::lna::corner_tables $folder {*}$nominal] pmos [pmos_tables $folder {*}$nominal] \
        capacitors 1.0 resistors 1.0]
    return [dict create design $design corners $corners nominal $reference file $file]
}

# one candidate

# The element values at tt 27 C for M1 at density and n1 units a side,
# with the M1 drain at x: the quad, the bleed sources, the references, RL,
# the replica and Cc
proc ::cirfet::mixer::values {inputs density n1 x} {
    variable switching
    variable bleed_density
    variable reference
    variable divider
    variable coupling
    set design [dict get $inputs design]
    set corner [dict get $inputs nominal]
    set vdd [dict get $design vdd]
    set share [dict get $design bleed]

    # M1 and its mirror
    set vgs1 [::cirfet::lna::vgs_at_density [dict get $corner nmos] $density]
    set i1 [expr {$n1 * [n $corner ID $vgs1 $x 0]}]
    set unit_diode [n $corner ID $vgs1 $vgs1 0]
    set nb [expr {max(1, round($reference / $unit_diode))}]
    set ibias [expr {$nb * $unit_diode}]

    # the bleed sources at their density, their diode from the same table
    set i0 [expr {$share * $i1}]
    set vsg [::cirfet::tables::lookup [dict get $corner pmos] VGS gm/ID $bleed_density [expr {$vdd - $x}] 0]
    set np [expr {max(1, round($i0 / [p $corner ID $vsg [expr {$vdd - $x}]]))}]
    set vsg [solve $corner p $np $i0 [expr {$vdd - $x}] 0]
    set unit_pdiode [p $corner ID $vsg $vsg]
    set npd [expr {max(1, round($reference / $unit_pdiode))}]
    set ibleed [expr {$npd * $unit_pdiode}]

    # the quad for full switching, each device at half its current parked
    set iq [expr {$i1 - $i0}]
    set qdensity [expr {$switching * 2 * sqrt(2) / [dict get $design lo_amplitude]}]
    set table [dict get $corner nmos main]
    set vgsq [::cirfet::tables::lookup $table VGS gm/ID $qdensity 0.4 $x]
    set nq [expr {max(1, round($iq / 2 / [n $corner ID $vgsq 0.4 $x]))}]

    # Cc a multiple of M1's gate capacitance
    set cc [expr {$coupling * $n1 * [n $corner Cgg $vgs1 $x 0]}]
    set cc_side [::cirfet::sizer::mim_side $cc]

    return [dict create density $density vgs1 $vgs1 n1 $n1 nb $nb ibias $ibias i1 $i1 \
        np $np npd $npd ibleed $ibleed nq $nq qdensity $qdensity cc_side $cc_side x $x vsg $vsg]
}

# The replica that sets the LO common mode: one quad unit, diode-connected,
# fed from VDD through Rf, its source on a divider at x. At tt 27 C it
# carries a quad device's parked current per unit, and the divider carries
# divider times that. Returns the three resistances.
proc ::cirfet::mixer::replica {inputs values} {
    variable divider
    set design [dict get $inputs design]
    set corner [dict get $inputs nominal]
    set vdd [dict get $design vdd]
    set x [dict get $values x]
    set iq [expr {[dict get $values i1] * (1 - [dict get $design bleed])}]
    set ir [expr {$iq / 2 / [dict get $values nq]}]
    set vgs [solve $corner n 1 $ir diode $x]
    set locm [expr {$x + $vgs}]
    set rf [expr {($vdd - $locm) / $ir}]
    set total [expr {$vdd / ($divider * $ir)}]
    # the lower resistor, with the replica's current in the divider
    set b [expr {$vdd + $ir * $total}]
    set bottom [expr {($b - sqrt($b ** 2 - 4 * $ir * $x * $total)) / (2 * $ir)}]
    return [dict create rf $rf top [expr {$total - $bottom}] bottom $bottom]
}

# rppd of width w for a resistance at typical, as whole 0.05 um of length
proc ::cirfet::mixer::rppd_length {resistance w} {
    set sheet $::cirfet::sizer::rppd_sheet
    set ends [expr {2 * $::cirfet::sizer::rppd_end / ($w * 1e-6)}]
    set length [expr {($resistance - $ends) * ($w + 0.006) / $sheet}]
    if {$length < 1.0} {
        error "mixer: $resistance ohm needs an rppd shorter than 1 um at $w um"
    }
    return [expr {round($length * 20) / 20.0}]
}

# One DC state of the LO, v its differential value: the M1 drain x where
# the two quad devices of a side carry what M1 leaves after the bleed
# source, with both outputs at VDD less RL times that, by bisection
proc ::cirfet::mixer::lo_state {corner sizing vgs1 vsg locm v rl} {
    set vdd [dict get $corner nmos vdd]
    set n1 [dict get $sizing units m1]
    set nq [dict get $sizing units quad]
    set np [dict get $sizing units bleed]
    set low 0.05
    set high [expr {$locm - 0.05}]
    for {set i 0} {$i < 40} {incr i} {
        set x [expr {($low + $high) / 2}]
        set i1 [expr {$n1 * [n $corner ID $vgs1 $x 0]}]
        set i0 [expr {$np * [p $corner ID $vsg [expr {$vdd - $x}]]}]
        set iq [expr {$i1 - $i0}]
        set vds [expr {max($vdd - $rl * max($iq, 0) - $x, 0.05)}]
        set quad 0.0
        foreach gate [list [expr {$locm + $v / 2}] [expr {$locm - $v / 2}]] {
            set vgs [expr {$gate - $x}]
            if {$vgs > 0.25} {
                set quad [expr {$quad + $nq * [n $corner ID $vgs $vds $x]}]
            }
        }
        if {$quad > $iq} {
            set low $x
        } else {
            set high $x
        }
    }
    # each quad device's conductance at its source, the lower gate's on
    # the grid's first point where it sits below it
    set conductances {}
    foreach gate [list [expr {$locm + $v / 2}] [expr {$locm - $v / 2}]] {
        set vgs [expr {max($gate - $x, 0.25)}]
        set g [expr {$nq * ([n $corner gm $vgs $vds $x] + [n $corner gmb $vgs $vds $x] + [n $corner gds $vgs $vds $x])}]
        if {$gate - $x < 0.25} {
            set g [expr {$g * exp(($gate - $x - 0.25) / 0.035)}]
        }
        lappend conductances $g
    }
    return [dict create x $x i1 $i1 i0 $i0 iq $iq conductances $conductances]
}

# One corner's operating point and figures for the sized values, RL's
# length and the replica's resistors
proc ::cirfet::mixer::corner_figures {inputs sizing corner} {
    set design [dict get $inputs design]
    set vdd [dict get $design vdd]
    set amplitude [dict get $design lo_amplitude]
    set res [dict get $corner resistors]
    set rl [::cirfet::sizer::rppd [dict get $sizing rl w] [dict get $sizing rl l] $res]
    foreach key {rf top bottom} {
        set $key [::cirfet::sizer::rppd [dict get $sizing replica $key w] [dict get $sizing replica $key l] $res]
    }
    set n1 [dict get $sizing units m1]
    set nq [dict get $sizing units quad]
    set np [dict get $sizing units bleed]

    # the mirrors
    set vgs1 [solve $corner n [dict get $sizing units mb] [dict get $sizing ibias] diode 0]
    set vsg [solve $corner p [dict get $sizing units bleed_diode] [dict get $sizing ibleed] diode 0]

    # the replica and the M1 drain, found together: the quad's parked
    # current sets its VGS and so the drain below the LO common mode
    set x [dict get $sizing x]
    set ir [expr {$vdd / 10 / $rf}]
    for {set i 0} {$i < 30} {incr i} {
        set locm_vgs [solve $corner n 1 $ir diode $x]
        set xt [expr {($vdd / $top + $ir) / (1.0 / $top + 1.0 / $bottom)}]
        set locm [expr {$xt + $locm_vgs}]
        set ir [expr {0.5 * $ir + 0.5 * ($vdd - $locm) / $rf}]
        set i1 [expr {$n1 * [n $corner ID $vgs1 $x 0]}]
        set i0 [expr {$np * [p $corner ID $vsg [expr {$vdd - $x}]]}]
        set iq [expr {max($i1 - $i0, 1e-9)}]
        set ifcm [expr {$vdd - $rl * $iq}]
        set vgsq [solve $corner n $nq [expr {$iq / 2}] [expr {$ifcm - $x}] $x]
        set x [expr {0.5 * $x + 0.5 * ($locm - $vgsq)}]
    }
    set quad_ft [n $corner fT $vgsq [expr {$ifcm - $x}] $x]

    # Under the LO the M1 drain follows the higher quad gate up, so M1
    # carries more and the bleed source less, and the quad takes all of it.
    # The states over a quarter of the LO's period, equal in time, give the
    # averaged ratio; the last is the peak.
    set states {}
    foreach phase {0 0.25 0.5 0.75 1} {
        set v [expr {$amplitude * sin($phase * acos(-1) / 2)}]
        lappend states [lo_state $corner $sizing $vgs1 $vsg $locm $v $rl]
    }
    set i0_sum 0.0
    set i1_sum 0.0
    foreach state $states {
        set i0_sum [expr {$i0_sum + [dict get $state i0]}]
        set i1_sum [expr {$i1_sum + [dict get $state i1]}]
    }
    set peak [lindex $states end]
    set x_peak [dict get $peak x]
    set iq_peak [dict get $peak iq]
    set if_on [expr {$vdd - $rl * $iq_peak}]
    set vgs_on [expr {$locm + $amplitude / 2 - $x_peak}]
    set vds_on [expr {$if_on - $x_peak}]
    set quad_margin [expr {$vds_on - [n $corner VDSsat $vgs_on [expr {max($vds_on, 0.05)}] $x_peak]}]
    set m1_margin [expr {min($x, $x_peak) - [n $corner VDSsat $vgs1 $x 0]}]
    set bleed_margin [expr {$vdd - max($x, $x_peak) - [p $corner VDSsat $vsg [expr {$vdd - $x}]]}]

    # conversion gain: the share of M1's signal current that reaches the
    # quad at the steered state, and Cc against M1's gate
    set w [expr {2 * acos(-1) * [dict get $design rf]}]
    set gm1 [expr {$n1 * [n $corner gm $vgs1 $x 0]}]
    set gds1 [expr {$n1 * [n $corner gds $vgs1 $x 0]}]
    set gds_bleed [expr {$np * [p $corner gds $vsg [expr {$vdd - $x}]]}]
    set gq [expr {$nq * ([n $corner gm $vgs_on $vds_on $x_peak] + [n $corner gmb $vgs_on $vds_on $x_peak] \
        + [n $corner gds $vgs_on $vds_on $x_peak])}]
    set cx [expr {$n1 * ([n $corner Cdb $vgs1 $x 0] + [n $corner Cgd $vgs1 $x 0]) \
        + $nq * [n $corner Cgs $vgs_on $vds_on $x_peak] \
        + $np * ([p $corner Cdb $vsg [expr {$vdd - $x}]] + [p $corner Cgd $vsg [expr {$vdd - $x}]])}]
    set share [expr {$gq / hypot($gq + $gds1 + $gds_bleed, $w * $cx)}]

    # The share of M1's signal current that each quad device takes moves
    # with the LO, as each conducts: its fundamental at the LO over a
    # quarter period, odd and symmetric, by the midpoint rule. A square
    # switch at the peak's share gives 4 / pi times that share.
    set count 8
    set fundamental 0.0
    for {set k 0} {$k < $count} {incr k} {
        set theta [expr {($k + 0.5) * acos(-1) / 2 / $count}]
        set state [lo_state $corner $sizing $vgs1 $vsg $locm [expr {$amplitude * sin($theta)}] $rl]
        lassign [dict get $state conductances] ga gb
        set fraction [expr {($ga - $gb) / hypot($ga + $gb + $gds1 + $gds_bleed, $w * $cx)}]
        set fundamental [expr {$fundamental + $fraction * sin($theta)}]
    }
    set fundamental [expr {4 / acos(-1) * $fundamental * acos(-1) / 2 / $count}]
    set cc [expr {[dict get $corner capacitors] * [::cirfet::sizer::mim [dict get $sizing cc side]]}]
    set divided [expr {$cc / ($cc + $n1 * [n $corner Cgg $vgs1 $x 0])}]
    set plain [expr {2 / acos(-1) * $gm1 * $rl}]
    set current [expr {2 * $i1 + [dict get $sizing ibias] + [dict get $sizing ibleed] \
        + $vdd / ($top + $bottom) + $ir}]
    return [dict create vgs1 $vgs1 vsg $vsg x $x x_peak $x_peak locm $locm xt $xt ifcm $ifcm \
        if_on $if_on i1 $i1 i0 $i0 iq $iq iq_peak $iq_peak ratio [expr {$i0 / $i1}] \
        ratio_lo [expr {$i0_sum / $i1_sum}] rl $rl gm1 $gm1 gds1 $gds1 \
        gds_bleed $gds_bleed gq $gq cx $cx share $share divider $divided \
        switching [expr {$fundamental / (4 / acos(-1)) / $share}] quad_ft $quad_ft \
        gain_db [expr {20 * log10($gm1 * $rl * $fundamental / 2 * $divided)}] \
        share_db [expr {20 * log10($plain * $share * $divided)}] \
        plain_db [expr {20 * log10($plain)}] \
        m1_margin $m1_margin quad_margin $quad_margin bleed_margin $bleed_margin \
        idd $current]
}

# A whole candidate at density and n1: values at tt 27 C with the M1 drain
# at its target, RL from the quad's margin at the LO peak at tt 27 C, then every
# corner's figures. Returns {} where the tables or the headroom can't hold it.
proc ::cirfet::mixer::candidate {inputs density n1} {
    variable headroom
    variable reserve
    set design [dict get $inputs design]
    set vdd [dict get $design vdd]
    set amplitude [dict get $design lo_amplitude]

    # the M1 drain: its VDSsat at the worst corner with the margin and reserve
    set nominal [dict get $inputs nominal]
    set x 0.0
    dict for {name corner} [dict get $inputs corners] {
        set vgs [::cirfet::lna::vgs_at_density [dict get $corner nmos] $density]
        set x [expr {max($x, [n $corner VDSsat $vgs 0.4 0] + $headroom + $reserve)}]
    }
    set values [values $inputs $density $n1 $x]
    set replica [replica $inputs $values]

    # RL: what the quad's on device leaves at the LO peak at tt 27 C, where
    # the M1 drain rises by half the LO's peak less the on device's extra VGS
    set iq [expr {[dict get $values i1] * (1 - [dict get $design bleed])}]
    set nq [dict get $values nq]
    set vgs_parked [solve $nominal n $nq [expr {$iq / 2}] 0.4 $x]
    set vgs_on [solve $nominal n $nq $iq 0.4 $x]
    set x_peak [expr {$x + $amplitude / 2 - ($vgs_on - $vgs_parked)}]
    # the quad current that M1's and the bleed source's output conductance
    # add there
    set vgs1_nominal [dict get $values vgs1]
    set iq_peak [expr {$n1 * [n $nominal ID $vgs1_nominal $x_peak 0] - $n1 * [n $nominal ID $vgs1_nominal $x 0] \
        + [dict get $values np] * ([p $nominal ID [dict get $values vsg] [expr {$vdd - $x}]] \
        - [p $nominal ID [dict get $values vsg] [expr {$vdd - $x_peak}]]) + $iq}]
    set rl [expr {($vdd - $x_peak - [n $nominal VDSsat $vgs_on 0.4 $x_peak] - $headroom - 2 * $reserve) / $iq_peak}]
    if {$rl <= 100} {
        return {}
    }

    # then RL refined on the tt 27 C figures, a few Newton steps on the
    # quad's margin at the LO peak, which falls by the peak current for
    # each ohm
    set sizing [sizing_of $design $density $n1 $values $replica $rl]
    for {set i 0} {$i < 4} {incr i} {
        if {[catch {corner_figures $inputs $sizing $nominal} figures]} {
            return {}
        }
        set rl [expr {$rl + ([dict get $figures quad_margin] - $headroom - 2 * $reserve) / [dict get $figures iq_peak]}]
        if {$rl <= 100} {
            return {}
        }
        set sizing [sizing_of $design $density $n1 $values $replica $rl]
    }
    # The ratio drifts over the corners, and falls under the LO, as the M1
    # drain rises: the bleed reference is scaled once so that the middle of
    # every corner's parked and LO-averaged ratio sits at the design's share
    set ratios {}
    dict for {name corner} [dict get $inputs corners] {
        if {[catch {corner_figures $inputs $sizing $corner} figures]} {
            return {}
        }
        lappend ratios [dict get $figures ratio] [dict get $figures ratio_lo]
    }
    set middle [expr {([tcl::mathfunc::min {*}$ratios] + [tcl::mathfunc::max {*}$ratios]) / 2}]
    dict set sizing ibleed [expr {[dict get $sizing ibleed] * [dict get $design bleed] / $middle}]
    dict for {name corner} [dict get $inputs corners] {
        if {[catch {corner_figures $inputs $sizing $corner} figures]} {
            return {}
        }
        dict set sizing corners $name $figures
    }
    return $sizing
}

# The sizing dict of a candidate, its rppd drawn for the resistances
proc ::cirfet::mixer::sizing_of {design density n1 values replica rl} {
    variable load_width
    variable bias_width
    variable rb_length
    set sizing [dict create name [dict get $design name] density $density \
        units [dict create m1 $n1 mb [dict get $values nb] quad [dict get $values nq] \
            bleed [dict get $values np] bleed_diode [dict get $values npd]] \
        ibias [dict get $values ibias] ibleed [dict get $values ibleed] x [dict get $values x] \
        cc [dict create side [dict get $values cc_side]] \
        rl [dict create w $load_width l [rppd_length $rl $load_width]] \
        rb [dict create w $bias_width l $rb_length] \
        lo_amplitude [dict get $design lo_amplitude] rf [dict get $design rf] lo [dict get $design lo]]
    foreach key {rf top bottom} {
        dict set sizing replica $key [dict create w $bias_width l [rppd_length [dict get $replica $key] $bias_width]]
    }
    return $sizing
}

# The rows and invariants that a candidate misses, each {name value limit corner}
proc ::cirfet::mixer::misses {inputs sizing} {
    variable gain_margin
    variable headroom
    variable ratio_band
    set design [dict get $inputs design]
    set misses {}
    lassign $ratio_band low high
    dict for {name values} [dict get $sizing corners] {
        if {[dict get $values gain_db] < 10 + $gain_margin} {
            lappend misses [list gain_db [dict get $values gain_db] [expr {10 + $gain_margin}] $name]
        }
        foreach key {ratio ratio_lo} {
            set ratio [dict get $values $key]
            if {$ratio < $low || $ratio > $high} {
                lappend misses [list $key $ratio $ratio_band $name]
            }
        }
        foreach margin {m1_margin quad_margin bleed_margin} {
            if {[dict get $values $margin] < $headroom} {
                lappend misses [list $margin [dict get $values $margin] $headroom $name]
            }
        }
        if {[dict get $values idd] > [dict get $design current_budget]} {
            lappend misses [list idd [dict get $values idd] [dict get $design current_budget] $name]
        }
    }
    return $misses
}

# The candidate of least current that misses nothing
proc ::cirfet::mixer::search {inputs} {
    variable densities
    variable first_units
    variable last_units
    set best {}
    set nearest {}
    foreach density $densities {
        for {set n1 $first_units} {$n1 <= $last_units} {incr n1 2} {
            if {[catch {candidate $inputs $density $n1} sizing] || $sizing eq ""} {
                continue
            }
            set misses [misses $inputs $sizing]
            if {![llength $misses]} {
                if {$best eq "" || [::cirfet::sizer::greatest $sizing idd] < [::cirfet::sizer::greatest $best idd]} {
                    set best $sizing
                }
                break
            }
            foreach miss $misses {
                dict set nearest [lindex $miss 0] $miss
            }
        }
    }
    if {$best eq ""} {
        set lines {}
        dict for {name miss} $nearest {
            lappend lines "[lindex $miss 0]: [format %.4g [lindex $miss 1]] against [lindex $miss 2] at [lindex $miss 3]"
        }
        error "mixer: no candidate meets [dict get $inputs file] with the sizing margins\n[join $lines \n]"
    }
    return $best
}

# outputs

proc ::cirfet::mixer::g {value} {
    return [format %.6g $value]
}

proc ::cirfet::mixer::sizing_text {sizing command} {
    set lines [list "# made by $command"]
    foreach key {name density units ibias ibleed x cc rl rb replica lo_amplitude} {
        set value [dict get $sizing $key]
        if {[string is double -strict $value]} {
            set value [g $value]
        }
        lappend lines [format "%-15s %s" $key [list $value]]
    }
    return [join $lines \n]\n
}

# repeated instances of one subckt, named name_1 to name_count
proc ::cirfet::mixer::repeat {name count nodes subckt} {
    set lines {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend lines "X${name}_$i $nodes $subckt"
    }
    return $lines
}

# count pMOS units of the tables' two 2 um fingers, as one device of that
# many fingers
proc ::cirfet::mixer::pmos {name count nodes} {
    return "X$name $nodes sg13_lv_pmos w=[expr {4 * $count}]u l=0.13u ng=[expr {2 * $count}]"
}

proc ::cirfet::mixer::rppd_line {name a b size} {
    return "X$name $a $b VSS rppd w=[dict get $size w]u l=[dict get $size l]u"
}

# mixer_core from kit devices only: the nMOS units, sg13_lv_pmos, cap_cmim
# and rppd
proc ::cirfet::mixer::netlist_text {sizing command} {
    set units [dict get $sizing units]
    set cc [dict get $sizing cc side]
    set lines [list "* made by $command" \
        "* [dict get $sizing name]: current-bleeding Gilbert mixer at gm/ID [dict get $sizing density] S/A" "" \
        [::cirfet::netlist::unit_subckt] "" \
        ".subckt mixer_core RFP RFN IFP IFN LOP LON LOCM IBIAS IBLEED VDD VDDB VSS VSSRF" \
        "* M1, M4" {*}[repeat M1 [dict get $units m1] "X1 G1 VSSRF VSS" lna_unit_bulk] \
        {*}[repeat M4 [dict get $units m1] "X4 G4 VSSRF VSS" lna_unit_bulk] \
        "* RF coupling and gate bias" \
        "XCC1 G1 RFP cap_cmim w=${cc}u l=${cc}u" "XCC4 G4 RFN cap_cmim w=${cc}u l=${cc}u" \
        {*}[repeat MB [dict get $units mb] "IBIAS IBIAS VSS VSS" lna_unit_bulk] \
        [rppd_line RB1 IBIAS G1 [dict get $sizing rb]] [rppd_line RB4 IBIAS G4 [dict get $sizing rb]] \
        "* bleed sources and their mirror" \
        [pmos MPD [dict get $units bleed_diode] "IBLEED IBLEED VDD VDD"] \
        [pmos MP1 [dict get $units bleed] "X1 IBLEED VDDB VDD"] \
        [pmos MP4 [dict get $units bleed] "X4 IBLEED VDDB VDD"] \
        "* quad" \
        {*}[repeat M2 [dict get $units quad] "IFP LOP X1 VSS" lna_unit_bulk] \
        {*}[repeat M3 [dict get $units quad] "IFN LON X1 VSS" lna_unit_bulk] \
        {*}[repeat M5 [dict get $units quad] "IFP LON X4 VSS" lna_unit_bulk] \
        {*}[repeat M6 [dict get $units quad] "IFN LOP X4 VSS" lna_unit_bulk] \
        "* loads" [rppd_line RLP VDD IFP [dict get $sizing rl]] [rppd_line RLN VDD IFN [dict get $sizing rl]] \
        "* replica of one quad unit that sets the LO common mode" \
        [rppd_line RF VDD LOCM [dict get $sizing replica rf]] \
        "XMR_1 LOCM LOCM XT VSS lna_unit_bulk" \
        [rppd_line RT VDD XT [dict get $sizing replica top]] \
        [rppd_line RBT XT VSS [dict get $sizing replica bottom]] \
        ".ends mixer_core"]
    return [join $lines \n]\n
}

# The RF, LO and IF of a dict that holds rf and lo in Hz, the design input
# or a sizing (whose replica rf is a resistor). The benches read the IF over
# one IF period, which holds whole periods of the RF, the LO and every
# product only where RF and LO are whole multiples of the IF.
proc ::cirfet::mixer::band {values} {
    variable whole
    foreach key {rf lo} {
        if {![dict exists $values $key]} {
            error "mixer: no $key for the benches"
        }
        set value [dict get $values $key]
        if {![::cirfet::design::finite $value] || $value <= 0} {
            error "mixer: $key '$value' is not a positive frequency in Hz"
        }
        set $key [expr {double($value)}]
    }
    set intermediate [expr {abs($lo - $rf)}]
    if {$intermediate == 0} {
        error "mixer: rf and lo are both [format %.15g $rf] Hz, so there is no IF"
    }

    # LO is RF plus or minus the IF, so it is a whole multiple where RF is
    set periods [expr {$rf / $intermediate}]
    if {abs($periods - round($periods)) > $whole} {
        error "mixer: rf [format %.15g $rf] Hz is [format %.10g $periods] times the IF of\
            [format %.15g $intermediate] Hz, not a whole multiple, so the benches' window of one IF\
            period can't hold whole periods of the RF and LO"
    }
    return [dict create rf $rf lo $lo if $intermediate]
}

# The band as the benches read it: .param lines for the sources, and the
# .csparam copies that .control reads for the window, the step and the bin
proc ::cirfet::mixer::band_lines {values} {
    set band [band $values]
    set lines {}
    foreach key {rf lo if} {
        lappend lines ".param mixer_$key = [format %.15g [dict get $band $key]]"
    }
    foreach key {rf lo if} {
        lappend lines ".csparam mixer_$key = {mixer_$key}"
    }
    return $lines
}

proc ::cirfet::mixer::bench_text {sizing command} {
    return [join [list "* made by $command" \
        "* [dict get $sizing name]: the reference currents, the LO's differential peak, and the RF, LO and IF" \
        ".param mixer_ibias = [g [dict get $sizing ibias]]" \
        ".param mixer_ibleed = [g [dict get $sizing ibleed]]" \
        ".param lo_amplitude = [g [dict get $sizing lo_amplitude]]" {*}[band_lines $sizing] ""] \n]
}

proc ::cirfet::mixer::prediction_text {sizing command} {
    set columns {x X x_peak X_peak locm LOCM ifcm IFCM if_on IF_on i1 I1 i0 I0 iq Iq iq_peak Iq_peak ratio ratio ratio_lo ratio_lo rl RL
        gm1 gm1 gds1 gds1 gds_bleed gds_bleed gq Gq cx C_X share share divider divider switching switching quad_ft quad_fT share_db share_db gain_db gain_db
        plain_db plain_db m1_margin M1_margin quad_margin quad_margin bleed_margin bleed_margin idd IDD}
    set lines [list "# made by\t$command" \
        "# units\tV A S F ohm, one side; gain in dB; IDD of the whole mixer, references and replica included"]
    lappend lines [join [concat corner [dict values $columns]] \t]
    dict for {name values} [dict get $sizing corners] {
        set row [list $name]
        foreach key [dict keys $columns] {
            lappend row [g [dict get $values $key]]
        }
        lappend lines [join $row \t]
    }
    return [join $lines \n]\n
}

# Sizes the design and writes sizing.tcl, mixer.sp, bench.sp and
# prediction.tsv in folder, all or none
proc ::cirfet::mixer::run {root file folder} {
    set command "cirfet size $file"
    set inputs [inputs $root [file join $root $file]]

    # a band that the benches can't read fails before the search
    band [dict get $inputs design]
    set sizing [search $inputs]
    set texts [dict create sizing.tcl [sizing_text $sizing $command] \
        mixer.sp [netlist_text $sizing $command] bench.sp [bench_text $sizing $command] \
        prediction.tsv [prediction_text $sizing $command]]
    ::cirfet::sizer::write_all $folder $texts
    return $sizing
}
