# Bench models of the passives that are not drawn: the spirals Lg and Ld as
# lumped pi models of stated Q, and the bond wires of Ls. The spiral's series
# R is solved in closed form so that -Im(Y11)/Re(Y11), with B and SUB
# grounded, equals the stated Q at the frequency given. There is no default
# frequency, because the Q is stated at the design's band centre.

package require cirfet::ngspice

namespace eval ::cirfet::passives {
    # Under each half of a spiral: the oxide's plate capacitance per nH of L,
    # the silicon's spreading resistance times L in nH, and the silicon's own
    # time constant rho eps_si. The silicon's capacitance carries more current
    # than its resistance above 3 GHz, so shunt folds the three into one
    # series C and R at the frequency it is given.
    variable plate_per_nh 12e-15
    variable silicon_nh 6000.0
    variable silicon_tau 53e-12
}

# input checks

proc ::cirfet::passives::number {what value} {
    if {![cirfet::ngspice::finite $value]} {
        error "passives: $what is not a finite number: '$value'"
    }
    return [expr {double($value)}]
}

proc ::cirfet::passives::positive {what value} {
    set value [number $what $value]
    if {$value <= 0} {
        error "passives: $what must be above zero: '$value'"
    }
    return $value
}

proc ::cirfet::passives::coupling {k} {
    set value [number k $k]
    if {$value < 0 || $value >= 1} {
        error "passives: k must lie in \[0, 1): '$k'"
    }
    return $value
}

proc ::cirfet::passives::wire_count {n} {
    if {![regexp {^[0-9]+$} $n]} {
        error "passives: n is not a whole number: '$n'"
    }
    scan $n %d count
    if {$count < 1 || $count > 3} {
        error "passives: n must be 1, 2 or 3: '$n'"
    }
    return $count
}

proc ::cirfet::passives::check_name {name} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "passives: NAME is not a plain SPICE identifier: '$name'"
    }
}

proc ::cirfet::passives::given_frequency {frequency} {
    if {$frequency eq ""} {
        error "passives: no frequency given. The Q of the spirals is stated at the design's band centre, (low + high) / 2, which the caller must pass"
    }
    return [positive frequency $frequency]
}

proc ::cirfet::passives::value {number} {
    return [format %.10g $number]
}

# spiral pi model

# Y11 with B and SUB grounded as {real imaginary}: the series branch
# 1/(R + jwL) beside the shunt branch 1/(Rsub + 1/(jwCox)) at A.
proc ::cirfet::passives::admittance {L R Cox Rsub w} {
    set series [expr {$R * $R + $w * $w * $L * $L}]
    set reactance [expr {1.0 / ($w * $Cox)}]
    set shunt [expr {$Rsub * $Rsub + $reactance * $reactance}]
    set real [expr {$R / $series + $Rsub / $shunt}]
    set imaginary [expr {-$w * $L / $series + $reactance / $shunt}]
    return [list $real $imaginary]
}

proc ::cirfet::passives::q {L R Cox Rsub frequency} {
    set L [positive L $L]
    set R [positive R $R]
    set Cox [positive Cox $Cox]
    set Rsub [positive Rsub $Rsub]
    set frequency [given_frequency $frequency]
    lassign [admittance $L $R $Cox $Rsub [expr {2 * acos(-1) * $frequency}]] real imaginary
    return [expr {-$imaginary / $real}]
}

# The shunt branch at A for a spiral of inductance L at frequency, as
# {Cox Rsub g b} with g + jb = 1/(Rsub + 1/(jwCox)). The silicon is its
# resistance beside the capacitance of time constant tau, Rsi / (1 + jw tau),
# and the oxide's plate capacitance stands in series with it.
proc ::cirfet::passives::shunt {L frequency} {
    variable plate_per_nh
    variable silicon_nh
    variable silicon_tau
    set L [positive L $L]
    set frequency [given_frequency $frequency]
    set w [expr {2 * acos(-1) * $frequency}]
    set nh [expr {$L / 1e-9}]
    set plate [expr {$plate_per_nh * $nh}]
    set silicon [expr {$silicon_nh / $nh}]

    # series form
    set wt [expr {$w * $silicon_tau}]
    set Rsub [expr {$silicon / (1 + $wt * $wt)}]
    set reactance [expr {1.0 / ($w * $plate) + $silicon * $wt / (1 + $wt * $wt)}]
    set Cox [expr {1.0 / ($w * $reactance)}]

    set denominator [expr {$Rsub * $Rsub + $reactance * $reactance}]
    return [list $Cox $Rsub [expr {$Rsub / $denominator}] [expr {$reactance / $denominator}]]
}

# Q = Q0 is
#   c R^2 + Q0 R + c (wL)^2 - wL = 0,  c = b + Q0 g,
# which has exactly one positive root when c wL < 1. That is also the
# condition that Q at R = 0, the shunt branch's own limit, is above Q0.
proc ::cirfet::passives::inductor_values {L Q frequency} {
    set L [positive L $L]
    set Q [positive Q $Q]
    set frequency [given_frequency $frequency]
    set w [expr {2 * acos(-1) * $frequency}]
    lassign [shunt $L $frequency] Cox Rsub g b

    set c [expr {$b + $Q * $g}]
    set k [expr {$w * $L * (1 - $c * $w * $L)}]
    if {$k <= 0} {
        lassign [admittance $L 0 $Cox $Rsub $w] real imaginary
        error [format "passives: no R gives Q %s for L %s at %s Hz, the substrate branch alone limits Q to %.4g" \
            $Q $L $frequency [expr {-$imaginary / $real}]]
    }
    set R [expr {2 * $k / ($Q + sqrt($Q * $Q + 4 * $c * $k))}]
    return [dict create L $L R $R Cox $Cox Rsub $Rsub]
}

# Cox grows as L and Rsub falls as 1/L, so g and b grow as L does, and
# c wL < 1 holds below L = 1/sqrt(w c / L).
proc ::cirfet::passives::largest_inductance {Q frequency} {
    set Q [positive Q $Q]
    set frequency [given_frequency $frequency]
    set w [expr {2 * acos(-1) * $frequency}]
    lassign [shunt 1e-9 $frequency] Cox Rsub g b
    return [expr {sqrt(1e-9 / ($w * ($b + $Q * $g)))}]
}

proc ::cirfet::passives::inductor {name L Q frequency} {
    check_name $name
    set values [inductor_values $L $Q $frequency]
    return [pi_model $name "* pi model of [value $L] H, Q [value $Q] at [value $frequency] Hz" \
        {} [value $L] [value [dict get $values R]] [value [dict get $values Cox]] [value [dict get $values Rsub]]]
}

proc ::cirfet::passives::pi_model {name title params L R Cox Rsub} {
    return [join [list $title ".subckt $name A B SUB" {*}$params \
        "Lseries A series $L" \
        "Rseries series B $R" \
        "CoxA A substrateA $Cox" \
        "RsubA substrateA SUB $Rsub" \
        "CoxB B substrateB $Cox" \
        "RsubB substrateB SUB $Rsub" \
        ".ends $name"] \n]
}

# The same pi model for the benches, with Rseries solved inside ngspice for
# the Q of the global .param named by param, which each corner of the
# specification sets. No default is written, so a deck without the param
# fails rather than falling back on the design's own Q.
proc ::cirfet::passives::stated_inductor {name L param frequency} {
    check_name $name
    check_name $param
    set L [positive L $L]
    set frequency [given_frequency $frequency]
    set w [expr {2 * acos(-1) * $frequency}]
    lassign [shunt $L $frequency] Cox Rsub g b
    set wl [value [expr {$w * $L}]]
    set params [list \
        ".param pi_c = {[value $b] + $param * [value $g]}" \
        ".param pi_k = {$wl * (1 - pi_c * $wl)}"]
    return [pi_model $name "* pi model of [value $L] H at [value $frequency] Hz, Rseries solved for Q = $param" \
        $params [value $L] "{2 * pi_k / ($param + sqrt($param * $param + 4 * pi_c * pi_k))}" \
        [value $Cox] [value $Rsub]]
}

# bond wires

proc ::cirfet::passives::bond_wires {name n L R k} {
    check_name $name
    set count [wire_count $n]
    set L [value [positive L $L]]
    set R [value [positive R $R]]
    set k [value [coupling $k]]
    return [bond_model $name $count "* $count bond wires of $L H and $R ohm, k $k" $L $R $k]
}

# The bond wires for the benches, from the global params bond_l, bond_r and
# bond_k that each corner of the specification sets
proc ::cirfet::passives::stated_bond_wires {name n} {
    check_name $name
    set count [wire_count $n]
    return [bond_model $name $count "* $count bond wires of bond_l H and bond_r ohm, coupled by bond_k" \
        {{bond_l}} {{bond_r}} {{bond_k}}]
}

proc ::cirfet::passives::bond_model {name count title L R k} {
    set lines [list $title ".subckt $name A B"]
    for {set i 1} {$i <= $count} {incr i} {
        lappend lines "R$i A wire$i $R" "L$i wire$i B $L"
    }
    for {set i 1} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j <= $count} {incr j} {
            lappend lines "K$i$j L$i L$j $k"
        }
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

proc ::cirfet::passives::bond_effective {n L R k} {
    set count [wire_count $n]
    set L [positive L $L]
    set R [positive R $R]
    set k [coupling $k]
    return [dict create L [expr {$L * (1 + ($count - 1) * $k) / $count}] R [expr {$R / $count}]]
}

# ngspice checks

# The Q check's deck, on the numeric model or, for form stated, on the
# benches' model with the Q given as the param ind_q
proc ::cirfet::passives::inductor_deck {L Q frequency {form numeric}} {
    set frequency [given_frequency $frequency]
    if {$form eq "stated"} {
        set model "[stated_inductor spiral $L ind_q $frequency]\n.param ind_q=[value [positive Q $Q]]"
    } elseif {$form ne "numeric"} {
        error "passives: no model form '$form'"
    } else {
        set model [inductor spiral $L $Q $frequency]
    }
    set frequency [value $frequency]
    return [join [list "Q of the spiral pi model at $frequency Hz" $model "" \
        "V1 a 0 dc 0 ac 1" "X1 a 0 0 spiral" "" \
        .control "ac lin 1 $frequency $frequency" \
        "* i() of a source is the current into its + terminal, so the port current is -i()" \
        "let y11 = -i(v1)" "let f_ac = real(frequency)" \
        "let q = -imag(y11)/real(y11)" "print f_ac q" .endc .end ""] \n]
}

proc ::cirfet::passives::bond_deck {n L R k frequency {form numeric}} {
    set frequency [given_frequency $frequency]
    if {$form eq "stated"} {
        set model "[stated_bond_wires wires $n]\n[format ".param bond_l=%s bond_r=%s bond_k=%s" \
            [value [positive L $L]] [value [positive R $R]] [value [coupling $k]]]"
    } elseif {$form ne "numeric"} {
        error "passives: no model form '$form'"
    } else {
        set model [bond_wires wires $n $L $R $k]
    }
    set frequency [value $frequency]
    return [join [list "Effective L and R of the bond wires at $frequency Hz" $model "" \
        "V1 a 0 dc 0 ac 1" "X1 a 0 wires" "" \
        .control "ac lin 1 $frequency $frequency" \
        "let z = 1/(-i(v1))" "let f_ac = real(frequency)" \
        "let l_eff = imag(z)/(2*pi*f_ac)" "let r_eff = real(z)" \
        "print f_ac l_eff r_eff" .endc .end ""] \n]
}

proc ::cirfet::passives::check_frequency {printed expected where} {
    set value [dict get $printed f_ac]
    if {abs($value / $expected - 1) > 1e-6} {
        error "passives: AC point is $value Hz, expected $expected in $where"
    }
}

proc ::cirfet::passives::measure_inductor {folder L Q frequency {form numeric}} {
    set frequency [given_frequency $frequency]
    set printed [cirfet::ngspice::run $folder [inductor_deck $L $Q $frequency $form] {f_ac q}]
    check_frequency $printed $frequency $folder
    return [dict get $printed q]
}

proc ::cirfet::passives::measure_bond_wires {folder n L R k frequency {form numeric}} {
    set frequency [given_frequency $frequency]
    set printed [cirfet::ngspice::run $folder [bond_deck $n $L $R $k $frequency $form] {f_ac l_eff r_eff}]
    check_frequency $printed $frequency $folder
    return [dict create L [dict get $printed l_eff] R [dict get $printed r_eff]]
}

# The band as {low high} in Hz
proc ::cirfet::passives::band {band} {
    if {![string is list $band] || [llength $band] != 2} {
        error "passives: the band is not two frequencies, low and high: '$band'"
    }
    set low [given_frequency [lindex $band 0]]
    set high [given_frequency [lindex $band 1]]
    if {$low >= $high} {
        error "passives: the band's low edge must lie under its high edge: '$band'"
    }
    return [list $low $high]
}

proc ::cirfet::passives::gigahertz {frequency} {
    return [format %.4g [expr {$frequency / 1e9}]]
}

# The tables of the note on the passive models at the centre of band, from
# the hand formulas and from ngspice runs in folder
proc ::cirfet::passives::summary {folder band {Q 10} {bond {0.6e-9 0.2 0.25}}} {
    lassign [band $band] low high
    set centre [expr {($low + $high) / 2}]
    set lines [list "At [gigahertz $centre] GHz, the centre of [gigahertz $low] to [gigahertz $high] GHz" "" \
        "| L (nH) | R (ohm) | Cox (fF) | Rsub (ohm) | Q, formula | Q, ngspice |" \
        "|---|---|---|---|---|---|"]
    foreach L {1.2e-9 2.5e-9 4e-9} {
        set values [inductor_values $L $Q $centre]
        set formula [q {*}[dict values $values] $centre]
        set simulated [measure_inductor [file join $folder inductor_[value $L]] $L $Q $centre]
        dict with values {
            lappend lines [format "| %.1f | %.3f | %.2f | %.1f | %.4f | %.4f |" \
                [expr {$L * 1e9}] $R [expr {$Cox * 1e15}] $Rsub $formula $simulated]
        }
    }

    set values [inductor_values 2.5e-9 $Q $centre]
    set edges {}
    foreach frequency [list $low $centre $high] {
        lappend edges [format "%.3f at %s GHz" [q {*}[dict values $values] $frequency] [gigahertz $frequency]]
    }
    lappend lines "" "Q at 2.5 nH: [join $edges {, }]"
    lappend lines [format "largest L for Q %s at %s GHz: %.3f nH" $Q [gigahertz $centre] \
        [expr {[largest_inductance $Q $centre] * 1e9}]]

    lassign $bond L R k
    lappend lines "" "| n | Leff, formula (nH) | Leff, ngspice (nH) | Reff, formula (ohm) | Reff, ngspice (ohm) |" \
        "|---|---|---|---|---|"
    foreach n {1 2 3} {
        set formula [bond_effective $n $L $R $k]
        set simulated [measure_bond_wires [file join $folder bond_$n] $n $L $R $k $centre]
        lappend lines [format "| %d | %.4f | %.4f | %.4f | %.4f |" $n \
            [expr {[dict get $formula L] * 1e9}] [expr {[dict get $simulated L] * 1e9}] \
            [dict get $formula R] [dict get $simulated R]]
    }
    return [join $lines \n]
}

package provide cirfet::passives 0.1
