# The sizer's search over density, cascode ratio, bond wires, loading and
# M1's units, and what bounded it when it finds nothing.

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
