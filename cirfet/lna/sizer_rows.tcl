# The sizer's rows and invariants: the DC margins and biases of M1 and M2,
# and what a candidate misses.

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
