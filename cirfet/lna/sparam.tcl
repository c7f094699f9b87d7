# Figures of the sparam bench from its wrdata output: the differential
# two-port of the four 50 ohm ports, its reflection, gain, isolation and
# Edwards-Sinsky mu, the input resonance and the peak of S21. Ports 1 and 2
# are the inputs P and N, ports 3 and 4 the outputs P and N.

package provide cirfet::sparam 0.1
package require cirfet::complex
package require cirfet::ngspice
package require cirfet::design

namespace eval ::cirfet::sparam {
    namespace import ::cirfet::complex::*

    # the two sweeps that the bench writes
    variable files {wide sparam_wide.txt fine sparam_fine.txt}

    # where mu is read, in Hz; the S21 peak is read over the design's fine
    # sweep
    variable stability {1e9 20e9}

    # a frequency closer than this share of itself to a band edge is inside
    # it, more than the 8 digits of wrdata's output can miss
    variable grid_tolerance 1e-8

    # differential reference impedance of the four 50 ohm ports
    variable reference 100.0
}

# reading

# One sweep as a list of {frequency matrix}, the matrix a list of four rows
# of complex S. The file must hold the names that wr_vecnames writes, with
# s_i_j in the order of the bench, every value a finite number, and at least
# two frequencies that rise.
proc ::cirfet::sparam::load {file} {
    if {![file isfile $file]} {
        error "sparam: sweep output not found: $file"
    }
    set channel [open $file]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set expected frequency
    for {set i 1} {$i <= 4} {incr i} {
        for {set j 1} {$j <= 4} {incr j} {
            lappend expected s_${i}_$j s_${i}_$j
        }
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $expected} {
        error "sparam: $file does not start with the column names frequency s_1_1 ... s_4_4"
    }

    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 33} {
            error "sparam: $file line $number has [llength $fields] fields, not 33"
        }
        foreach field $fields {
            if {![::cirfet::ngspice::finite $field]} {
                error "sparam: $file line $number: '$field' is not a number"
            }
        }
        set frequency [expr {double([lindex $fields 0])}]
        if {[llength $rows] && $frequency <= [lindex $rows end 0]} {
            error "sparam: $file line $number: frequency $frequency does not rise"
        }
        set matrix {}
        for {set i 0} {$i < 4} {incr i} {
            set row {}
            for {set j 0} {$j < 4} {incr j} {
                set column [expr {1 + 2 * (4 * $i + $j)}]
                lappend row [c [lindex $fields $column] [lindex $fields $column+1]]
            }
            lappend matrix $row
        }
        lappend rows [list $frequency $matrix]
    }
    if {[llength $rows] < 2} {
        error "sparam: $file holds [llength $rows] frequencies, fewer than two"
    }
    return $rows
}

# arithmetic

# The differential-mode 2x2 of a 4-port, Sdd_kl = (S_ab - S_ab' - S_a'b + S_a'b') / 2
# with a, a' the P and N ports of k and b, b' those of l
proc ::cirfet::sparam::differential {matrix} {
    set result {}
    foreach k {0 2} {
        set row {}
        foreach l {0 2} {
            set value [sub [add [lindex $matrix $k $l] [lindex $matrix $k+1 $l+1]] \
                [add [lindex $matrix $k $l+1] [lindex $matrix $k+1 $l]]]
            lappend row [scale 0.5 $value]
        }
        lappend result $row
    }
    return $result
}

proc ::cirfet::sparam::db {z} {
    set magnitude [mag $z]
    if {$magnitude <= 0} {
        error "sparam: |S| is zero, which has no level in dB"
    }
    return [expr {20 * log10($magnitude)}]
}

# Edwards-Sinsky mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|)
proc ::cirfet::sparam::mu {s} {
    lassign [lindex $s 0] s11 s12
    lassign [lindex $s 1] s21 s22
    set delta [sub [mul $s11 $s22] [mul $s12 $s21]]
    set conjugate [list [real $s11] [expr {-[imag $s11]}]]
    set denominator [expr {[mag [sub $s22 [mul $delta $conjugate]]] + [mag [mul $s12 $s21]]}]
    if {$denominator <= 0} {
        error "sparam: mu has a zero denominator"
    }
    return [expr {(1 - [mag $s11] ** 2) / $denominator}]
}

# mu of the differential two-port at each point of a sweep, as
# {frequency mu}
proc ::cirfet::sparam::mu_points {sweep} {
    set points {}
    foreach point $sweep {
        lassign $point frequency matrix
        lappend points [list $frequency [mu [differential $matrix]]]
    }
    return $points
}

# The differential input impedance with the outputs on their ports
proc ::cirfet::sparam::zin {s} {
    variable reference
    set s11 [lindex $s 0 0]
    return [scale $reference [div [add [c 1] $s11] [sub [c 1] $s11]]]
}

proc ::cirfet::sparam::tolerance {frequency} {
    variable grid_tolerance
    return [expr {max(1.0, $grid_tolerance * abs($frequency))}]
}

proc ::cirfet::sparam::inside {frequency range} {
    lassign $range low high
    expr {$frequency >= $low - [tolerance $low] && $frequency <= $high + [tolerance $high]}
}

# A sweep must reach both ends of a range and hold a point at each, so
# that no figure is read outside the design's band or short of it
proc ::cirfet::sparam::holds {points range what} {
    set first [lindex $points 0 0]
    set last [lindex $points end 0]
    foreach edge $range {
        set found 0
        foreach point $points {
            if {abs([lindex $point 0] - $edge) <= [tolerance $edge]} {
                set found 1
                break
            }
        }
        if {!$found} {
            error "sparam: the sweep from $first to $last Hz has no point at $edge Hz, an end of $what\
                [lindex $range 0] to [lindex $range 1] Hz"
        }
    }
}

# The greatest of a quantity over the points inside a range, or the least
# with sense -1, as {value frequency}
proc ::cirfet::sparam::extreme {points range sense} {
    set best {}
    foreach point $points {
        lassign $point frequency value
        if {![inside $frequency $range]} {
            continue
        }
        if {$best eq "" || $sense * ($value - [lindex $best 0]) > 0} {
            set best [list $value $frequency]
        }
    }
    if {$best eq ""} {
        error "sparam: no point of the sweep lies from [lindex $range 0] to [lindex $range 1] Hz"
    }
    return $best
}

# A quantity at one frequency, linear between the two points around it
proc ::cirfet::sparam::at {points frequency} {
    for {set i 0} {$i < [llength $points]} {incr i} {
        lassign [lindex $points $i] f value
        if {abs($f - $frequency) <= [tolerance $frequency]} {
            return $value
        }
        if {$i > 0 && $f > $frequency} {
            lassign [lindex $points $i-1] f0 v0
            if {$f0 < $frequency} {
                return [expr {$v0 + ($value - $v0) * ($frequency - $f0) / ($f - $f0)}]
            }
        }
    }
    error "sparam: $frequency Hz lies outside the sweep"
}

# Where Im(Zin) rises through zero nearest centre, linear between points,
# as {frequency ReZin of one side}
proc ::cirfet::sparam::resonance {impedances centre} {
    set best {}
    for {set i 1} {$i < [llength $impedances]} {incr i} {
        lassign [lindex $impedances $i-1] f0 z0
        lassign [lindex $impedances $i] f1 z1
        set x0 [imag $z0]
        set x1 [imag $z1]
        if {$x0 < 0 && $x1 >= 0} {
            set fraction [expr {-double($x0) / ($x1 - $x0)}]
            set f [expr {$f0 + $fraction * ($f1 - $f0)}]
            set r [expr {[real $z0] + $fraction * ([real $z1] - [real $z0])}]
            if {$best eq "" || abs($f - $centre) < abs([lindex $best 0] - $centre)} {
                set best [list $f [expr {$r / 2}]]
            }
        }
    }
    if {$best eq ""} {
        error "sparam: Im(Zin) does not rise through zero in the sweep"
    }
    return $best
}

# The frequency of the greatest |Sdd21| inside range, refined by a parabola
# through the levels in dB at its point and its neighbours. A greatest value
# at either end of the range is no peak and fails.
proc ::cirfet::sparam::peak {levels range} {
    set inner {}
    foreach point $levels {
        if {[inside [lindex $point 0] $range]} {
            lappend inner $point
        }
    }
    if {[llength $inner] < 3} {
        error "sparam: fewer than three points from [lindex $range 0] to [lindex $range 1] Hz for the S21 peak"
    }
    set top 0
    for {set i 1} {$i < [llength $inner]} {incr i} {
        if {[lindex $inner $i 1] > [lindex $inner $top 1]} {
            set top $i
        }
    }
    if {$top == 0 || $top == [llength $inner] - 1} {
        error "sparam: S21 is greatest at [lindex $inner $top 0] Hz, the end of\
            [lindex $range 0] to [lindex $range 1] Hz, so it has no peak there"
    }
    lassign [lindex $inner $top-1] f0 y0
    lassign [lindex $inner $top] f1 y1
    lassign [lindex $inner $top+1] f2 y2
    set curvature [expr {$y0 - 2 * $y1 + $y2}]
    if {$curvature >= 0 || abs(($f2 - $f1) - ($f1 - $f0)) > 1e-6 * $f1} {
        return $f1
    }
    return [expr {$f1 + 0.5 * ($f2 - $f1) * ($y0 - $y2) / $curvature}]
}

# the figures

# Every figure of the bench from the two sweeps, with band the design's band
# and s11_limit the specification's bound on S11 in dB, as a dict in the
# specification's units
proc ::cirfet::sparam::figures {wide fine band s11_limit} {
    variable stability
    lassign $band low high
    set centre [::cirfet::design::centre $band]
    set peak [lrange [::cirfet::design::sweep $band] 0 1]
    foreach name {s11 s21 s12 zin} {
        set $name {}
    }
    set mu [concat [mu_points $wide] [mu_points $fine]]
    foreach point $fine {
        lassign $point frequency matrix
        set s [differential $matrix]
        lappend s11 [list $frequency [db [lindex $s 0 0]]]
        lappend s21 [list $frequency [db [lindex $s 1 0]]]
        lappend s12 [list $frequency [db [lindex $s 0 1]]]
        lappend zin [list $frequency [zin $s]]
    }
    holds $s11 $band "the band"
    holds $s11 $peak "the fine sweep of the band"
    holds [lmap point $wide {lindex $point 0}] $stability "the stability sweep"
    set s11_max [lindex [extreme $s11 $band 1] 0]
    lassign [resonance $zin $centre] f_res re_zin
    return [dict create \
        s11_max_db $s11_max \
        s21_db [at $s21 $centre] \
        s12_max_db [lindex [extreme $s12 $band 1] 0] \
        mu_min [lindex [extreme $mu $stability -1] 0] \
        s11_pass [expr {$s11_max <= $s11_limit ? 1 : 0}] \
        f_res_ghz [expr {$f_res / 1e9}] \
        zin_re_ohm $re_zin \
        f_peak_ghz [expr {[peak $s21 $peak] / 1e9}]]
}

# The figures of the run in folder, as lines 'name = value'
proc ::cirfet::sparam::report {folder band s11_limit} {
    variable files
    set sweeps {}
    foreach {name file} $files {
        lappend sweeps [load [file join $folder $file]]
    }
    set lines {}
    dict for {name value} [figures {*}$sweeps $band $s11_limit] {
        lappend lines [format "%s = %.6g" $name $value]
    }
    return [join $lines \n]
}
