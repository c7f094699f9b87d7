package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root cirfet]
package require cirfet::passives

set runs [file join $root build tests passives]
set frequency 5.25e9
set bond {0.6e-9 0.2 0.25}

proc near {value expected {tolerance 0.01}} {
    expr {abs($value / $expected - 1) <= $tolerance}
}

proc formula_q {L Q frequency} {
    set values [cirfet::passives::inductor_values $L $Q $frequency]
    cirfet::passives::q {*}[dict values $values] $frequency
}

# Q with R = 0, the most that the substrate branch leaves
proc limit_q {L frequency} {
    lassign [cirfet::passives::shunt $L $frequency] Cox Rsub
    lassign [cirfet::passives::admittance $L 0 $Cox $Rsub [expr {2 * acos(-1) * $frequency}]] real imaginary
    expr {-$imaginary / $real}
}

proc elements {text} {
    set count 0
    foreach line [split $text \n] {
        if {[regexp {^[RLCK]} $line]} {
            incr count
        }
    }
    return $count
}

# A stand-in for ngspice that writes script into its log
proc fake_ngspice {name script} {
    set file [file join $::runs fake $name]
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts $channel "#!/bin/sh\n$script"
    close $channel
    file attributes $file -permissions 0755
    return $file
}

# hand formula

test passives-1.1 {Q by formula at 2.5 nH} -body {
    near [formula_q 2.5e-9 10 $frequency] 10
} -result 1

test passives-1.2 {Q by formula at 1.2 nH} -body {
    near [formula_q 1.2e-9 10 $frequency] 10
} -result 1

test passives-1.3 {Q by formula at 4 nH} -body {
    near [formula_q 4e-9 10 $frequency] 10
} -result 1

# w = 1e9, wL = 10, R = 1, 1/(wCox) = 1, Rsub = 1: Y11 = (1 - 10j)/101 + (1 + j)/2
test passives-1.4 {known answer of the complex arithmetic} -body {
    near [cirfet::passives::q 10e-9 1 1e-9 1 [expr {1e9 / (2 * acos(-1))}]] [expr {-81.0 / 103}] 1e-12
} -result 1

test passives-1.5 {a negligible shunt branch leaves wL / R} -body {
    near [cirfet::passives::q 2.5e-9 5 1e-21 1e12 $frequency] \
        [expr {2 * acos(-1) * $frequency * 2.5e-9 / 5}] 1e-6
} -result 1

# the shunt's hand figures are those of passives-9.4
test passives-1.6 {element values at 2.5 nH} -body {
    set values [cirfet::passives::inductor_values 2.5e-9 10 $frequency]
    list [dict keys $values] [near [dict get $values Cox] 14.82e-15 1e-3] \
        [near [dict get $values Rsub] 591.6 1e-3] [expr {[dict get $values R] > 0}]
} -result {{L R Cox Rsub} 1 1 1}

test passives-1.7 {Cox scales with L and Rsub inversely} -body {
    set small [cirfet::passives::inductor_values 1.2e-9 10 $frequency]
    set large [cirfet::passives::inductor_values 4e-9 10 $frequency]
    list [near [expr {[dict get $large Cox] / [dict get $small Cox]}] [expr {4 / 1.2}] 1e-12] \
        [near [expr {[dict get $small Rsub] / [dict get $large Rsub]}] [expr {4 / 1.2}] 1e-12]
} -result {1 1}

# substrate limit

test passives-2.1 {Q 0.1% under the substrate limit is solved} -body {
    set Q [expr {[limit_q 6e-9 $frequency] * 0.999}]
    set values [cirfet::passives::inductor_values 6e-9 $Q $frequency]
    list [expr {[dict get $values R] > 0}] [near [formula_q 6e-9 $Q $frequency] $Q 1e-9]
} -result {1 1}

test passives-2.2 {Q 0.1% over the substrate limit fails} -body {
    cirfet::passives::inductor_values 6e-9 [expr {[limit_q 6e-9 $frequency] * 1.001}] $frequency
} -returnCodes error -match glob -result {*no R gives Q*substrate branch alone limits Q*}

test passives-2.3 {Q 10 at 7 nH fails} -body {
    cirfet::passives::inductor Ld 7e-9 10 $frequency
} -returnCodes error -match glob -result {*no R gives Q 10*}

foreach Q {10 20} {
    test passives-2.4.$Q "L 0.1% under the largest for Q $Q is solved" -body {
        set L [expr {[cirfet::passives::largest_inductance $Q $frequency] * 0.999}]
        near [formula_q $L $Q $frequency] $Q 1e-9
    } -result 1

    test passives-2.5.$Q "L 0.1% over the largest for Q $Q fails" -body {
        cirfet::passives::inductor_values [expr {[cirfet::passives::largest_inductance $Q $frequency] * 1.001}] $Q \
            $frequency
    } -returnCodes error -match glob -result "*no R gives Q $Q.0*"
}

test passives-2.6 {largest L with a garbled Q} -body {
    cirfet::passives::largest_inductance 10x $frequency
} -returnCodes error -match glob -result {passives: Q *}

# ngspice

test passives-3.1 {Q by ngspice at 2.5 nH} -body {
    near [cirfet::passives::measure_inductor [file join $runs q_2.5n] 2.5e-9 10 $frequency] 10
} -result 1

test passives-3.2 {Q by ngspice at 1.2 nH} -body {
    near [cirfet::passives::measure_inductor [file join $runs q_1.2n] 1.2e-9 10 $frequency] 10
} -result 1

test passives-3.3 {Q by ngspice at 4 nH} -body {
    near [cirfet::passives::measure_inductor [file join $runs q_4n] 4e-9 10 $frequency] 10
} -result 1

foreach n {1 2 3} {
    test passives-3.4.$n "bond wires by ngspice, n = $n" -body {
        lassign $bond L R k
        set effective [cirfet::passives::measure_bond_wires [file join $runs bond_$n] $n $L $R $k \
            $frequency]
        list [near [dict get $effective L] [expr {$L * (1 + ($n - 1) * $k) / $n}]] \
            [near [dict get $effective R] [expr {$R / $n}]]
    } -result {1 1}
}

test passives-3.5 {bond-wire formula} -body {
    set values {}
    foreach n {1 2 3} {
        lappend values [format %.4g [dict get [cirfet::passives::bond_effective $n {*}$bond] L]]
    }
    set values
} -result {6e-10 3.75e-10 3e-10}

# subckt text

test passives-4.1 {pi model: header, six elements, no m=} -body {
    set text [cirfet::passives::inductor Lg 2.5e-9 10 $frequency]
    list [regexp -line {^\.subckt Lg A B SUB$} $text] [regexp -line {^\.ends Lg$} $text] \
        [elements $text] [regexp -nocase {\mm=} $text]
} -result {1 1 6 0}

test passives-4.2 {pi model holds the solved values} -body {
    set values [cirfet::passives::inductor_values 2.5e-9 10 $frequency]
    set text [cirfet::passives::inductor Lg 2.5e-9 10 $frequency]
    regexp -line {^Rseries series B (\S+)$} $text -> R
    regexp -line {^RsubB substrateB SUB (\S+)$} $text -> Rsub
    list [near $R [dict get $values R] 1e-9] [near $Rsub [dict get $values Rsub] 1e-9]
} -result {1 1}

test passives-4.3 {bond wires: elements for n = 1, 2, 3, no m=} -body {
    set result {}
    foreach n {1 2 3} {
        set text [cirfet::passives::bond_wires Ls $n {*}$bond]
        lappend result [elements $text] [regexp -nocase {\mm=} $text]
    }
    lappend result [regexp -line {^\.subckt Ls A B$} $text]
} -result {2 0 5 0 9 0 1}

test passives-4.4 {bond wires: every pair coupled} -body {
    regexp -all -line {^K[0-9]+ L[0-9] L[0-9] 0.25$} [cirfet::passives::bond_wires Ls 3 {*}$bond]
} -result 3

# bad inputs

foreach {case value} {zero 0 negative -2.5e-9 unit 2.5n word abc infinite Inf huge 1e999 empty {}} {
    test passives-5.L.$case "L $case" -body {
        cirfet::passives::inductor Lg $value 10 $frequency
    } -returnCodes error -match glob -result {passives: L *}
}

foreach {case value} {zero 0 negative -10 word abc infinite inf} {
    test passives-5.Q.$case "Q $case" -body {
        cirfet::passives::inductor Lg 2.5e-9 $value $frequency
    } -returnCodes error -match glob -result {passives: Q *}
}

test passives-5.frequency {frequency zero} -body {
    cirfet::passives::inductor Lg 2.5e-9 10 0
} -returnCodes error -match glob -result {passives: frequency *}

foreach {case value} {zero 0 negative -0.2 unit 0.2ohm infinite 1e999} {
    test passives-5.R.$case "bond R $case" -body {
        cirfet::passives::bond_wires Ls 2 0.6e-9 $value 0.25
    } -returnCodes error -match glob -result {passives: R *}
}

test passives-5.Lbond {bond L garbled} -body {
    cirfet::passives::bond_wires Ls 2 0.6n 0.2 0.25
} -returnCodes error -match glob -result {passives: L *}

foreach {case value} {one 1 negative -0.001 word abc infinite inf} {
    test passives-5.k.$case "k $case" -body {
        cirfet::passives::bond_wires Ls 2 0.6e-9 0.2 $value
    } -returnCodes error -match glob -result {passives: k *}
}

test passives-5.k.edges {k 0 and 0.999 are taken} -body {
    list [elements [cirfet::passives::bond_wires Ls 2 0.6e-9 0.2 0]] \
        [elements [cirfet::passives::bond_wires Ls 2 0.6e-9 0.2 0.999]]
} -result {5 5}

foreach {case value} {zero 0 four 4 negative -1 decimal 2.0 word two} {
    test passives-5.n.$case "n $case" -body {
        cirfet::passives::bond_wires Ls $value 0.6e-9 0.2 0.25
    } -returnCodes error -match glob -result {passives: n *}
}

test passives-5.n.edges {n 1 and 3 are taken} -body {
    list [elements [cirfet::passives::bond_wires Ls 1 {*}$bond]] \
        [elements [cirfet::passives::bond_wires Ls 3 {*}$bond]]
} -result {2 9}

foreach {case value} {digit 1Lg space {L g} dash L-g empty {} dot L.g} {
    test passives-5.name.$case "NAME $case" -body {
        cirfet::passives::inductor $value 2.5e-9 10 $frequency
    } -returnCodes error -match glob -result {passives: NAME *}
    test passives-5.bondname.$case "bond NAME $case" -body {
        cirfet::passives::bond_wires $value 2 {*}$bond
    } -returnCodes error -match glob -result {passives: NAME *}
}

test passives-5.q {garbled Rsub in the formula} -body {
    cirfet::passives::q 2.5e-9 7 15e-15 600x $frequency
} -returnCodes error -match glob -result {passives: Rsub *}

# failed runs

test passives-6.1 {ngspice that prints nothing} -setup {
    set saved $cirfet::ngspice::program
    set cirfet::ngspice::program [fake_ngspice silent {exit 0}]
} -body {
    cirfet::passives::measure_inductor [file join $runs silent] 2.5e-9 10 $frequency
} -cleanup {
    set cirfet::ngspice::program $saved
} -returnCodes error -match glob -result {*not printed*}

test passives-6.2 {ngspice that fails} -setup {
    set saved $cirfet::ngspice::program
    set cirfet::ngspice::program [fake_ngspice failing {echo "Error: no such analysis"; exit 1}]
} -body {
    cirfet::passives::measure_bond_wires [file join $runs failing] 2 {*}$bond $frequency
} -cleanup {
    set cirfet::ngspice::program $saved
} -returnCodes error -match glob -result {*exit status 1*}

test passives-6.3 {ngspice that prints a figure that is not a number} -setup {
    set saved $cirfet::ngspice::program
    set cirfet::ngspice::program [fake_ngspice garbled {echo "f_ac = 5.25e9"; echo "q = nan"}]
} -body {
    cirfet::passives::measure_inductor [file join $runs garbled] 2.5e-9 10 $frequency
} -cleanup {
    set cirfet::ngspice::program $saved
} -returnCodes error -match glob -result {*figure q*not a number*}

test passives-6.4 {AC point 2e-6 off fails} -body {
    cirfet::passives::check_frequency {f_ac 5.25001e9} 5.25e9 here
} -returnCodes error -match glob -result {*AC point*}

test passives-6.5 {AC point 5e-7 off passes} -body {
    cirfet::passives::check_frequency {f_ac 5.2500026e9} 5.25e9 here
} -result {}

# the benches' models, which follow the corner's params

foreach L {1.2e-9 2.5e-9 4e-9} {
    foreach Q {10 20} {
        test passives-8.1.$L.$Q "stated pi model of $L H at ind_q $Q: Q by ngspice" -body {
            near [cirfet::passives::measure_inductor [file join $runs stated_${L}_$Q] $L $Q $frequency stated] $Q
        } -result 1
    }
}

foreach n {1 2 3} {
    test passives-8.2.$n "stated bond wires by ngspice, n = $n, at two values of each param" -body {
        set result {}
        foreach values [list $bond {0.9e-9 0.3 0.5}] {
            lassign $values L R k
            set effective [cirfet::passives::measure_bond_wires [file join $runs stated_bond_${n}_$k] \
                $n $L $R $k $frequency stated]
            lappend result [near [dict get $effective L] [expr {$L * (1 + ($n - 1) * $k) / $n}]] \
                [near [dict get $effective R] [expr {$R / $n}]]
        }
        set result
    } -result {1 1 1 1}
}

test passives-8.3 {the stated pi model holds no number for Q and the bond wires none for L, R, k} -body {
    list [regexp -line {^Rseries series B \{.*ind_q.*\}$} [cirfet::passives::stated_inductor Lg 2.5e-9 ind_q $frequency]] \
        [regexp -all -line {\{bond_[lrk]\}$} [cirfet::passives::stated_bond_wires Ls 2]]
} -result {1 5}

test passives-8.4 {a deck that sets no ind_q fails} -body {
    set deck [string map {".param ind_q=10" ""} [cirfet::passives::inductor_deck 2.5e-9 10 $frequency stated]]
    cirfet::ngspice::run [file join $runs stated_no_q] $deck q
} -returnCodes error -match glob -result {ngspice:*}

foreach {case value} {digit 1q space {ind q} empty {}} {
    test passives-8.5.$case "stated pi model with the param name $case" -body {
        cirfet::passives::stated_inductor Lg 2.5e-9 $value $frequency
    } -returnCodes error -match glob -result {passives: NAME *}
}

test passives-8.6 {a model form that is not known} -body {
    cirfet::passives::inductor_deck 2.5e-9 10 $frequency nokit
} -returnCodes error -match glob -result {*no model form 'nokit'*}

# the frequency, which every caller passes

foreach {name command} {
    q {cirfet::passives::q 2.5e-9 7 15e-15 600 {}}
    shunt {cirfet::passives::shunt 2.5e-9 {}}
    inductor_values {cirfet::passives::inductor_values 2.5e-9 10 {}}
    largest_inductance {cirfet::passives::largest_inductance 10 {}}
    inductor {cirfet::passives::inductor Lg 2.5e-9 10 {}}
    stated_inductor {cirfet::passives::stated_inductor Lg 2.5e-9 ind_q {}}
    inductor_deck {cirfet::passives::inductor_deck 2.5e-9 10 {} stated}
    bond_deck {cirfet::passives::bond_deck 2 0.6e-9 0.2 0.25 {}}
    measure_inductor {cirfet::passives::measure_inductor [file join $runs no_frequency] 2.5e-9 10 {}}
    measure_bond_wires {cirfet::passives::measure_bond_wires [file join $runs no_frequency] 2 0.6e-9 0.2 0.25 {}}
    summary {cirfet::passives::summary [file join $runs no_frequency] {{} 5.35e9}}
} {
    test passives-9.1.$name "$name with an empty frequency fails" -body $command \
        -returnCodes error -match glob -result {passives: no frequency given*stated at the design's band centre*}
}

foreach {name command} {
    inductor_values {cirfet::passives::inductor_values 2.5e-9 10}
    largest_inductance {cirfet::passives::largest_inductance 10}
    inductor {cirfet::passives::inductor Lg 2.5e-9 10}
    stated_inductor {cirfet::passives::stated_inductor Lg 2.5e-9 ind_q}
    measure_inductor {cirfet::passives::measure_inductor [file join $runs no_frequency] 2.5e-9 10}
    summary {cirfet::passives::summary [file join $runs no_frequency]}
} {
    test passives-9.2.$name "$name without a frequency fails" -body $command \
        -returnCodes error -match glob -result {wrong # args*}
}

foreach {case value} {unit 5.25GHz word abc negative -5.25e9 infinite inf zero 0} {
    test passives-9.3.$case "shunt at a frequency $case" -body {
        cirfet::passives::shunt 2.5e-9 $value
    } -returnCodes error -match glob -result {passives: frequency *}
}

# Hand figures for 2.5 nH: 30 fF of plate under each half, 2.4 kohm of
# silicon and tau = 53 ps. The silicon is Rsi / (1 + jw tau).
#   5.25 GHz: w = 3.299e10, w tau = 1.748, 1 + (w tau)^2 = 4.057,
#     Rsub = 2400 / 4.057 = 591.6 ohm, Xsi = 2400 x 1.748 / 4.057 = 1034 ohm,
#     Xox = 1 / (w 30 fF) = 1010 ohm, Cox = 1 / (w (1010 + 1034)) = 14.82 fF
#   3.5 GHz: w = 2.199e10, w tau = 1.166, 1 + (w tau)^2 = 2.359,
#     Rsub = 2400 / 2.359 = 1017.6 ohm, Xsi = 2400 x 1.166 / 2.359 = 1186 ohm,
#     Xox = 1 / (w 30 fF) = 1516 ohm, Cox = 1 / (w (1516 + 1186)) = 16.83 fF
foreach {f Cox Rsub} {5.25e9 14.82e-15 591.6 3.5e9 16.83e-15 1017.6} {
    test passives-9.4.$f "shunt at 2.5 nH and $f Hz against the hand figures" -body {
        lassign [cirfet::passives::shunt 2.5e-9 $f] computed_cox computed_rsub g b
        set w [expr {2 * acos(-1) * $f}]
        set z [expr {1.0 / ($w * $computed_cox)}]
        list [near $computed_cox $Cox] [near $computed_rsub $Rsub] \
            [near $g [expr {$computed_rsub / ($computed_rsub ** 2 + $z ** 2)}] 1e-12] \
            [near $b [expr {$z / ($computed_rsub ** 2 + $z ** 2)}] 1e-12]
    } -result {1 1 1 1}
}

test passives-9.5 {the shunt's Cox and Rsub are larger at 3.5 GHz than at 5.25 GHz, and scale with L at both} -body {
    lassign [cirfet::passives::shunt 2.5e-9 3.5e9] low_cox low_rsub
    lassign [cirfet::passives::shunt 2.5e-9 5.25e9] high_cox high_rsub
    lassign [cirfet::passives::shunt 5e-9 3.5e9] double_cox double_rsub
    list [expr {$low_cox > $high_cox}] [expr {$low_rsub > $high_rsub}] \
        [near $double_cox [expr {2 * $low_cox}] 1e-12] [near $double_rsub [expr {$low_rsub / 2}] 1e-12]
} -result {1 1 1 1}

foreach L {1.2e-9 2.5e-9 4e-9} {
    test passives-9.6.$L "Q by formula at $L H and 3.5 GHz" -body {
        near [formula_q $L 10 3.5e9] 10 1e-9
    } -result 1
}

test passives-9.7 {Q by ngspice at 2.5 nH and 3.5 GHz} -body {
    near [cirfet::passives::measure_inductor [file join $runs q_2.5n_3.5g] 2.5e-9 10 3.5e9] 10
} -result 1

foreach L {1.2e-9 4e-9} {
    test passives-9.8.$L "stated pi model of $L H at ind_q 10 and 3.5 GHz: Q by ngspice" -body {
        near [cirfet::passives::measure_inductor [file join $runs stated_${L}_3.5g] $L 10 3.5e9 stated] 10
    } -result 1
}

# The same 2.5 nH solved at 5.25 GHz and run at 3.5 GHz misses Q 10 by far
# more than 1%, so 9.7 would catch a solve that ignored the frequency.
test passives-9.9 {the model solved at 5.25 GHz misses Q 10 at 3.5 GHz} -body {
    set values [cirfet::passives::inductor_values 2.5e-9 10 5.25e9]
    near [cirfet::passives::q {*}[dict values $values] 3.5e9] 10
} -result 0

foreach Q {10 20} {
    test passives-9.10.$Q "largest L for Q $Q at 3.5 GHz is above that at 5.25 GHz, because w and the shunt's b + Q g both fall with the frequency in c wL < 1" -body {
        expr {[cirfet::passives::largest_inductance $Q 3.5e9] > [cirfet::passives::largest_inductance $Q 5.25e9]}
    } -result 1

    test passives-9.11.$Q "L 0.1% under and over the largest for Q $Q at 3.5 GHz" -body {
        set largest [cirfet::passives::largest_inductance $Q 3.5e9]
        list [near [formula_q [expr {0.999 * $largest}] $Q 3.5e9] $Q 1e-9] \
            [catch {cirfet::passives::inductor_values [expr {1.001 * $largest}] $Q 3.5e9}]
    } -result {1 1}
}

# The substrate's limit on Q at R = 0 falls as the frequency rises, so at a
# given L and Q there is a highest frequency. Bisected on the limit itself.
proc highest_frequency {L Q} {
    set low 1e9
    set high 40e9
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[limit_q $L $middle] > $Q} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

test passives-9.12 {6 nH at Q 10: 0.1% under the highest frequency is solved, 0.1% over fails} -body {
    set f [highest_frequency 6e-9 10]
    list [expr {$f > 5.25e9 && $f < 7e9}] [near [formula_q 6e-9 10 [expr {0.999 * $f}]] 10 1e-9] \
        [catch {cirfet::passives::inductor_values 6e-9 10 [expr {1.001 * $f}]} message] \
        [string match {*no R gives Q 10*} $message]
} -result {1 1 1 1}

# Sized for 3.4 to 3.6 GHz, Ld is 7.13 nH. Solved at 5.25 GHz it is beyond
# the largest that holds Q 10 there.
test passives-9.13 {the 7.13 nH Ld of the 3.4 to 3.6 GHz design holds Q 10 at 3.5 GHz and fails at 5.25 GHz} -body {
    list [expr {[dict get [cirfet::passives::inductor_values 7.13e-9 10 3.5e9] R] > 0}] \
        [catch {cirfet::passives::inductor_values 7.13e-9 10 5.25e9} message] \
        [string match {*no R gives Q 10*} $message]
} -result {1 1 1}

# summary

test passives-7.1 {summary: three spirals at Q 10 and three bond-wire counts} -body {
    set text [cirfet::passives::summary [file join $runs summary] {5.15e9 5.35e9}]
    list [regexp -all -line {^\| [0-9.]+ \|.* \| 10\.0000 \| 10\.0000 \|$} $text] \
        [regexp -all -line {^\| [123] \| } $text]
} -result {3 3}


test passives-7.2 {summary of a 3.4 to 3.6 GHz band: its centre, and Q at both edges in order} -body {
    set text [cirfet::passives::summary [file join $runs summary_3.5g] {3.4e9 3.6e9}]
    set values [cirfet::passives::inductor_values 2.5e-9 10 3.5e9]
    set expected {}
    foreach f {3.4e9 3.5e9 3.6e9} {
        lappend expected [format %.3f [cirfet::passives::q {*}[dict values $values] $f]]
    }
    regexp -line {^Q at 2.5 nH: (\S+) at 3.4 GHz, (\S+) at 3.5 GHz, (\S+) at 3.6 GHz$} $text -> low centre high
    list [regexp -line {^At 3.5 GHz, the centre of 3.4 to 3.6 GHz$} $text] \
        [regexp -all -line {^\| [0-9.]+ \|.* \| 10\.0000 \| 10\.0000 \|$} $text] \
        [expr {[list $low $centre $high] eq $expected}] [expr {$low < $centre && $centre < $high}] $centre
} -result {1 3 1 1 10.000}

foreach {case band} {swapped {5.35e9 5.15e9} equal {5.25e9 5.25e9} one 5.25e9 three {5.15e9 5.25e9 5.35e9}
        garbled {5.15e9 5.35GHz} unbalanced "\{5.15e9 5.35e9" empty {}} {
    test passives-7.3.$case "summary of a band $case fails" -body {
        cirfet::passives::summary [file join $runs summary_bad] $band
    } -returnCodes error -match glob -result {passives: *}
}

cleanupTests
