# Prediction check: holds a design's prediction.tsv to ngspice runs of the
# sized LNA at every corner of the specification, without the tables. The
# schematic form runs a copy of the sized netlist in which each unit is the
# extracted strapped unit and each gate net carries the sizer's wiring; the
# core sits in the benches' own fixture, driven through 50 ohm and Lg.

package provide cirfet::prediction 0.1
package require cirfet::ngspice
package require cirfet::yparam
package require cirfet::limits
package require cirfet::bench
package require cirfet::design
package require cirfet::sparam

namespace eval ::cirfet::prediction {
    # quantity, prediction column, kind of limit and limit
    variable checks {
        VGS_M1 VGS_M1 absolute 0.020
        VGS_Mb VGS_Mb absolute 0.020
        gm gm relative 0.10
        Cgs Cgs relative 0.10
        Cgd Cgd relative 0.10
        fT fT relative 0.15
        f_res f_res relative 0.02
        f_peak f_peak relative 0.02
        S21 S21 absolute_db 0.5
    }

    # printed beside the checks, with no limit of the plan's
    variable shown {ID ID VX VDS1 Cin Cin ReZin ReZin ReZin_model ReZin_model}

    # the AC sweep, as fractions of the band centre, and its points
    variable sweep {0.75 1.35 301}

    # Edwards-Sinsky mu of the node model and of the sparam bench must agree
    # within mu_limit wherever either is under mu_watch
    variable mu_limit 0.1
    variable mu_watch 1.5
    variable forms {schematic extracted}

    # M1P's drain inside the core of each form
    variable drains {schematic xcore.xpair.xp extracted xcore.xpair_xp}
}

# inputs

proc ::cirfet::prediction::read_text {file what} {
    if {![file isfile $file]} {
        error "prediction: $what not found: $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# prediction.tsv as corner -> column -> value
proc ::cirfet::prediction::load {file} {
    set columns {}
    set rows [dict create]
    set number 0
    foreach line [split [read_text $file prediction] \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split [string trimright $line \r] \t]
        if {![llength $columns]} {
            set columns $fields
            if {[lindex $columns 0] ne "corner"} {
                error "prediction: $file line $number: the column line must start with corner"
            }
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "prediction: $file line $number: [llength $fields] fields, expected [llength $columns]"
        }
        set corner [lindex $fields 0]
        if {[dict exists $rows $corner]} {
            error "prediction: $file line $number: corner $corner given twice"
        }
        set row [dict create]
        foreach column [lrange $columns 1 end] field [lrange $fields 1 end] {
            if {![::cirfet::ngspice::finite $field]} {
                error "prediction: $file line $number: $column '$field' is not a number"
            }
            dict set row $column [expr {double($field)}]
        }
        dict set rows $corner $row
    }
    if {![dict size $rows]} {
        error "prediction: $file holds no corner"
    }
    return $rows
}

# sizing.tcl as a dict, comments left out
proc ::cirfet::prediction::sizing {file} {
    set lines {}
    foreach line [split [read_text $file sizing] \n] {
        if {[string index [string trimleft $line] 0] ne "#"} {
            lappend lines $line
        }
    }
    set text [join $lines \n]
    if {[catch {dict size $text}]} {
        error "prediction: $file is not a Tcl dict"
    }
    foreach key {units ibias pair_wiring input_wiring output_wiring} {
        if {![dict exists $text $key]} {
            error "prediction: $file has no $key"
        }
    }
    return $text
}

# the netlist under test

proc ::cirfet::prediction::replace_subckt {text name body where} {
    set pattern "(?iw)^\\.subckt\\s+$name\\s.*?^\\.ends\\s+$name\\s*\$"
    if {![regexp $pattern $text]} {
        error "prediction: no subckt $name in $where"
    }
    regsub $pattern $text [string map {\\ \\\\ & \\&} $body] text
    return $text
}

proc ::cirfet::prediction::insert_before {text anchor lines where} {
    set at [string first $anchor $text]
    if {$at < 0} {
        error "prediction: '$anchor' not found in $where"
    }
    return "[string range $text 0 $at-1][join $lines \n]\n[string range $text $at end]"
}

# The schematic form: units as the extracted strapped unit, and the pair's
# wiring as the sizer reads it from the pair fixtures: the gate's and the
# source's spread in front of M1's units, and the capacitances behind them
proc ::cirfet::prediction::schematic {paths sizing folder} {
    set netlist [dict get $paths netlist]
    set unit [dict get $paths unit]
    set text [read_text $netlist netlist]
    set copy [file join $folder lna_unit_bulk.spice]
    ::cirfet::ngspice::expose_substrate $unit $copy lna_unit_strap vss B lna_unit_bulk
    set body [string trim [read_text $copy "exposed unit"]]
    regsub {^\*[^\n]*\n} $body {} body
    set text [replace_subckt $text lna_unit_bulk $body $netlist]
    foreach side {P N} {
        set count [regsub -all -line "^(XM1${side}_\\d+ X$side) G$side S$side " $text "\\1 G${side}W S${side}W " text]
        if {!$count} {
            error "prediction: no unit of M1$side in $netlist"
        }
    }
    set text [insert_before $text ".ends lna_pair" [pair_wiring [dict get $sizing pair_wiring]] $netlist]
    set input [wiring_keys $sizing input_wiring {input gate bridge series}]
    set text [move_behind $text $netlist Cc CC G IN]
    set text [insert_before $text ".ends lna_core" [list \
        "* what Cc, Rb and the gate strap add, from the input fixture" \
        "RWCCP GPC GP [dict get $input series]" \
        "RWCCN GNC GN [dict get $input series]" \
        "CWINP INP VSS [dict get $input input]" \
        "CWINN INN VSS [dict get $input input]" \
        "CWGPC GP VSS [dict get $input gate]" \
        "CWGNC GN VSS [dict get $input gate]" \
        "CWBRP GP INP [dict get $input bridge]" \
        "CWBRN GN INN [dict get $input bridge]"] $netlist]

    set output [wiring_keys $sizing output_wiring {drain same out bridge series}]
    set text [move_behind $text $netlist C1 C1 D OUT]
    set text [insert_before $text ".ends lna_core" [list \
        "* what C1's strap and plates add, from the output fixture" \
        "RWC1P DP DPC [dict get $output series]" \
        "RWC1N DN DNC [dict get $output series]" \
        "CWDP DP VSS [dict get $output drain]" \
        "CWDN DN VSS [dict get $output drain]" \
        "CWDD DP DN [dict get $output same]" \
        "CWOUTP OUTP VSS [dict get $output out]" \
        "CWOUTN OUTN VSS [dict get $output out]" \
        "CWBOP DPC OUTP [dict get $output bridge]" \
        "CWBON DNC OUTN [dict get $output bridge]"] $netlist]
    return $text
}

# One wiring figure set of the sizing, which must hold every key given
proc ::cirfet::prediction::wiring_keys {sizing name keys} {
    set wiring [dict get $sizing $name]
    foreach key $keys {
        if {![dict exists $wiring $key]} {
            error "prediction: the sizing's $name has no $key"
        }
    }
    return $wiring
}

# A capacitor's near end moves behind its series wiring on each side, to
# NEAR plus side plus C, whatever element it is (its name ends in tag and
# the side), and it must be the only element between near and far
proc ::cirfet::prediction::move_behind {text netlist label tag near far} {
    foreach side {P N} {
        set a $near$side
        set b $far$side
        if {[regexp -all -line "^\\S+ ($a $b|$b $a) " $text] != 1
                || [regsub -all -line "^(\\w*$tag$side) $a $b " $text "\\1 ${a}C $b " text] != 1} {
            error "prediction: no single $label from $a to $b in $netlist"
        }
    }
    return $text
}

# The lines of the pair's wiring inside lna_pair, both sides, the gate and
# source of M1's units renamed behind their spread
proc ::cirfet::prediction::pair_wiring {pair} {
    set nets {g {GPW GNW} s {SPW SNW} x {XP XN} d {DP DN}}
    foreach key {rail same own cross gate source} {
        if {![dict exists $pair $key]} {
            error "prediction: the sizing's pair_wiring has no $key"
        }
    }
    set lines [list "* the pair's wiring, as the sizer reads it from the pair fixtures" \
        "RWGP GP GPW [dict get $pair gate]" "RWGN GN GNW [dict get $pair gate]" \
        "RWSP SP SPW [dict get $pair source]" "RWSN SN SNW [dict get $pair source]"]
    set index 0
    dict for {node value} [dict get $pair rail] {
        lassign [dict get $nets $node] p n
        lappend lines "CW[incr index] $p VSS $value" "CW[incr index] $n VSS $value"
    }
    dict for {node value} [dict get $pair same] {
        lassign [dict get $nets $node] p n
        lappend lines "CW[incr index] $p $n $value"
    }
    foreach {kind far} {own 0 cross 1} {
        dict for {key value} [dict get $pair $kind] {
            lassign $key a b
            lassign [dict get $nets $a] ap an
            lassign [dict get $nets $b] bp bn
            if {$far} {
                lappend lines "CW[incr index] $ap $bn $value" "CW[incr index] $an $bp $value"
            } else {
                lappend lines "CW[incr index] $ap $bp $value" "CW[incr index] $an $bn $value"
            }
        }
    }
    return $lines
}

# The extracted form: lna_core as signoff extracts it from the layout, with
# its wiring and Rg
proc ::cirfet::prediction::extracted {paths sizing folder} {
    set netlist [dict get $paths netlist]
    set core [string trim [read_text [dict get $paths core] "extracted core"]]
    regsub {^\*[^\n]*\n} $core {} core
    return [replace_subckt [read_text $netlist netlist] lna_core $core $netlist]
}

# the deck of one corner

# The core in the benches' fixture, which probes each source lead and
# takes the corner's models, params and reference current
proc ::cirfet::prediction::deck {root corner band bench {drain xcore.xpair.xp}} {
    lassign [ac_sweep $band] first last points
    return [join [concat [list "prediction check at [dict get $corner name]"] \
        [::cirfet::bench::header $corner] [list \
        ".include [file normalize $bench]" \
        ".include lna.sp" \
        ".include [file join [file normalize $root] benches lna_fixture.inc]" \
        "" \
        "* 100 ohm differential port through ideal baluns, 50 ohm loads" \
        "vin s 0 dc 0 ac 1" \
        "e1 rfp_s 0 s 0 0.5" \
        "e2 rfn_s 0 s 0 -0.5" \
        "rsp rfp_s rfp 50" \
        "rsn rfn_s rfn 50" \
        "rlp outp 0 50" \
        "rln outn 0 50" \
        "" \
        ".control" \
        "op" \
        "let vgs_m1 = v(xcore.gp) - v(sp)" \
        "let vgs_mb = v(ibias)" \
        "let vds_m1 = v($drain) - v(sp)" \
        "let vsb_m1 = v(sp)" \
        "let id_m1 = i(vprobep)" \
        "print vgs_m1 vgs_mb vds_m1 vsb_m1 id_m1" \
        "ac lin $points $first $last" \
        "* Zin over the differential current, as Sdd11 takes it, because the" \
        "* extracted core's sides differ and the P side's alone reads 0.3 ohm low" \
        "let zin = (v(rfp) - v(rfn)) / (((v(rfp_s) - v(rfp)) - (v(rfn_s) - v(rfn))) / 100)" \
        "let zre = real(zin)" \
        "let zim = imag(zin)" \
        "set wr_singlescale" \
        "wrdata zin.txt zre zim" \
        "* Sdd21 between the 100 ohm differential ports" \
        "let s21 = 2 * (v(outp) - v(outn))" \
        "let s21re = real(s21)" \
        "let s21im = imag(s21)" \
        "wrdata s21.txt s21re s21im" \
        ".endc" \
        ".end"]] \n]\n
}

# The AC sweep {first last points} around a band, which must hold it
proc ::cirfet::prediction::ac_sweep {band} {
    variable sweep
    lassign $band low high
    lassign $sweep below above points
    set centre [::cirfet::design::centre $band]
    set first [expr {$below * $centre}]
    set last [expr {$above * $centre}]
    if {$low < $first || $high > $last} {
        error "prediction: the band $low to $high Hz is wider than the check's sweep,\
            $first to $last Hz"
    }
    return [list $first $last $points]
}

# The rows {f real imaginary} of an AC sweep written by wrdata
proc ::cirfet::prediction::sweep_rows {file} {
    set rows {}
    set number 0
    foreach line [split [read_text $file "AC output"] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != 3} {
            error "prediction: $file line $number has [llength $fields] fields, not 3"
        }
        foreach field $fields {
            if {![::cirfet::ngspice::finite $field]} {
                error "prediction: $file line $number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "prediction: $file holds [llength $rows] points of the AC sweep"
    }
    return $rows
}

# S21 in dB at the frequency centre, by linear interpolation, and the
# frequency of its peak over the sweep, as the sparam bench reads it
proc ::cirfet::prediction::gain {file centre} {
    set levels {}
    foreach row [sweep_rows $file] {
        lassign $row f re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude <= 0} {
            error "prediction: S21 is zero at $f Hz in $file"
        }
        lappend levels [list $f [expr {20 * log10($magnitude)}]]
    }
    set first [lindex $levels 0 0]
    set last [lindex $levels end 0]
    if {$centre < $first || $centre > $last} {
        error "prediction: $centre Hz lies outside the sweep of $file"
    }
    set at {}
    foreach low [lrange $levels 0 end-1] high [lrange $levels 1 end] {
        lassign $low f0 y0
        lassign $high f1 y1
        if {$centre >= $f0 && $centre <= $f1} {
            set at [expr {$y0 + ($centre - $f0) / ($f1 - $f0) * ($y1 - $y0)}]
            break
        }
    }
    return [list $at [::cirfet::sparam::peak $levels [list $first $last]]]
}

# Where Im(Zin) rises through zero nearest the band centre, or the middle of
# the sweep where none is given, by linear interpolation, with the Re(Zin)
# of one side there
proc ::cirfet::prediction::resonance {file {middle {}}} {
    set rows [sweep_rows $file]
    if {$middle eq ""} {
        set middle [expr {([lindex $rows 0 0] + [lindex $rows end 0]) / 2.0}]
    }
    set best {}
    for {set i 1} {$i < [llength $rows]} {incr i} {
        lassign [lindex $rows $i-1] f0 r0 x0
        lassign [lindex $rows $i] f1 r1 x1
        if {$x0 < 0 && $x1 >= 0} {
            set fraction [expr {-double($x0) / ($x1 - $x0)}]
            set f [expr {$f0 + $fraction * ($f1 - $f0)}]
            set r [expr {$r0 + $fraction * ($r1 - $r0)}]
            if {$best eq "" || abs($f - $middle) < abs([lindex $best 0] - $middle)} {
                set best [list $f [expr {$r / 2}]]
            }
        }
    }
    if {$best eq ""} {
        error "prediction: Im(Zin) does not rise through zero from [lindex $rows 0 0] to [lindex $rows end 0] Hz in $file"
    }
    return $best
}

# Measured values of one corner: the operating point and resonance of the
# LNA, then Y-parameters of one unit at M1's bias, scaled to the side
proc ::cirfet::prediction::measure {root folder corner sizing unit band bench {drain xcore.xpair.xp}} {
    set centre [::cirfet::design::centre $band]
    set figures [::cirfet::ngspice::run $folder [deck $root $corner $band $bench $drain] \
        {vgs_m1 vgs_mb vds_m1 vsb_m1 id_m1} [list ROOT [file normalize $root]]]
    lassign [resonance [file join $folder zin.txt] $centre] f_res re_zin
    lassign [gain [file join $folder s21.txt] $centre] s21 f_peak
    set bias [dict create vgs [dict get $figures vgs_m1] vds [dict get $figures vds_m1] \
        vsb [dict get $figures vsb_m1] corner mos_[dict get $corner process] temp [dict get $corner temp]]
    set device [::cirfet::yparam::measure [file join $folder unit] \
        [::cirfet::yparam::extracted $unit lna_unit_strap] $bias]
    set n1 [dict get $sizing units m1]
    set gm [expr {$n1 * [dict get $device gm]}]
    set cgg [expr {$n1 * [dict get $device Cgg]}]
    # the effective Cin: what resonates at f_res with Lg + Ls and Cc
    set ls [expr {[dict get $sizing bond L] * (1 + ([dict get $sizing bond_wires] - 1) \
        * [dict get $sizing bond k]) / [dict get $sizing bond_wires]}]
    set w [expr {2 * acos(-1) * $f_res}]
    set cin [expr {1.0 / ($w ** 2 * ([dict get $sizing lg] + $ls) - 1.0 / [dict get $sizing cc c])}]
    return [dict create VGS_M1 [dict get $figures vgs_m1] VGS_Mb [dict get $figures vgs_mb] \
        ID [dict get $figures id_m1] VX [dict get $figures vds_m1] gm $gm Cgs [expr {$n1 * [dict get $device Cgs]}] \
        Cgd [expr {$n1 * [dict get $device Cgd]}] fT [expr {$gm / (2 * acos(-1) * $cgg)}] \
        f_res $f_res ReZin $re_zin ReZin_model $re_zin Cin $cin S21 $s21 f_peak $f_peak]
}

# stability

# The node model's mu of each corner from the sizer's stability.tsv, as
# corner -> list of {frequency mu}
proc ::cirfet::prediction::stability {file} {
    set columns {}
    set sweeps [dict create]
    set number 0
    foreach line [split [read_text $file "stability prediction"] \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split [string trimright $line \r] \t]
        if {![llength $columns]} {
            if {[lindex $fields 0] ne "frequency" || [llength $fields] < 2} {
                error "prediction: $file line $number: the column line must be frequency and the corners"
            }
            set columns [lrange $fields 1 end]
            foreach corner $columns {
                dict set sweeps $corner {}
            }
            continue
        }
        if {[llength $fields] != [llength $columns] + 1} {
            error "prediction: $file line $number: [llength $fields] fields, expected [expr {[llength $columns] + 1}]"
        }
        foreach field $fields {
            if {![::cirfet::ngspice::finite $field]} {
                error "prediction: $file line $number: '$field' is not a number"
            }
        }
        set f [expr {double([lindex $fields 0])}]
        foreach corner $columns value [lrange $fields 1 end] {
            set sweep [dict get $sweeps $corner]
            if {[llength $sweep] && $f <= [lindex $sweep end 0]} {
                error "prediction: $file line $number: frequency $f does not rise"
            }
            dict lappend sweeps $corner [list $f [expr {double($value)}]]
        }
    }
    if {![llength $columns] || [llength [lindex [dict values $sweeps] 0]] < 2} {
        error "prediction: $file holds fewer than two frequencies"
    }
    return $sweeps
}

# The sparam bench's mu of a run, as {frequency mu}, from its wide sweep
proc ::cirfet::prediction::bench_mu {file} {
    return [::cirfet::sparam::mu_points [::cirfet::sparam::load $file]]
}

# The row of the stability check, {mu predicted measured difference kind
# limit pass}: the least mu of each sweep, and the difference of the
# measured mu from the predicted one, at the frequency where it is worst,
# over every point of the measured sweep at which either lies under
# mu_watch. Each measured frequency must be on the predicted grid.
proc ::cirfet::prediction::mu_row {predicted measured} {
    variable mu_limit
    variable mu_watch
    set at [dict create]
    foreach point $predicted {
        dict set at [format %.0f [lindex $point 0]] [lindex $point 1]
    }
    set worst 0.0
    set least_p {}
    set least_m {}
    foreach point $measured {
        lassign $point f m
        set key [format %.0f $f]
        if {![dict exists $at $key]} {
            error "prediction: the node model's mu has no point at $f Hz"
        }
        set p [dict get $at $key]
        if {$least_p eq "" || $p < $least_p} {
            set least_p $p
        }
        if {$least_m eq "" || $m < $least_m} {
            set least_m $m
        }
        if {min($p, $m) < $mu_watch && abs($m - $p) > abs($worst)} {
            set worst [expr {$m - $p}]
        }
    }
    if {$least_m eq ""} {
        error "prediction: the sparam bench's mu has no point"
    }
    return [list mu $least_p $least_m $worst absolute_mu $mu_limit [expr {abs($worst) <= $mu_limit}]]
}

# The sparam bench on the form's netlist at one corner, in its own folder,
# and its mu
proc ::cirfet::prediction::measure_mu {root folder corner netlist form limits bench} {
    ::cirfet::bench::run $root [file join $root benches sparam.sp] $corner $folder [list $netlist] \
        id_m1_ma [dict create form $form limits $limits bench $bench]
    return [bench_mu [file join $folder sparam_wide.txt]]
}

# comparison

# One row per quantity: {quantity predicted measured difference limit pass},
# where pass is 1, 0, or "shown" for a quantity with no limit
proc ::cirfet::prediction::compare {predicted measured} {
    variable checks
    variable shown
    set rows {}
    foreach {quantity column kind limit} $checks {
        foreach {side values} [list prediction $predicted measurement $measured] {
            set key [expr {$side eq "prediction" ? $column : $quantity}]
            if {![dict exists $values $key]} {
                error "prediction: the $side has no $key"
            }
        }
        set p [dict get $predicted $column]
        set m [dict get $measured $quantity]
        if {$kind in {absolute absolute_db}} {
            set difference [expr {$m - $p}]
            set pass [expr {abs($difference) <= $limit}]
        } else {
            if {$p == 0} {
                error "prediction: predicted $quantity is zero"
            }
            set difference [expr {$m / $p - 1}]
            set pass [expr {abs($difference) <= $limit}]
        }
        lappend rows [list $quantity $p $m $difference $kind $limit $pass]
    }
    foreach {quantity column} $shown {
        if {[dict exists $predicted $column] && [dict exists $measured $quantity]} {
            set p [dict get $predicted $column]
            set m [dict get $measured $quantity]
            lappend rows [list $quantity $p $m [expr {$p == 0 ? 0 : $m / $p - 1}] relative {} shown]
        }
    }
    return $rows
}

proc ::cirfet::prediction::line {corner row} {
    lassign $row quantity p m difference kind limit pass
    if {$kind eq "absolute"} {
        set text [format "%+.1f mV" [expr {1e3 * $difference}]]
        set bound [format "%.0f mV" [expr {1e3 * $limit}]]
    } elseif {$kind eq "absolute_db"} {
        set text [format "%+.2f dB" $difference]
        set bound [format "%.1f dB" $limit]
    } elseif {$kind eq "absolute_mu"} {
        set text [format "%+.3f" $difference]
        set bound [format "%.2f" $limit]
    } else {
        set text [format "%+.2f%%" [expr {100 * $difference}]]
        set bound [expr {$limit eq "" ? "none" : [format "%.0f%%" [expr {100 * $limit}]]}]
    }
    set verdict [expr {$pass eq "shown" ? "shown" : ($pass ? "pass" : "FAIL")}]
    return [format "%s\t%s\t%.5g\t%.5g\t%s\t%s\t%s" $corner $quantity $p $m $text $bound $verdict]
}

# The worst difference of each checked quantity and its corner, as a
# fraction of its limit
proc ::cirfet::prediction::worst {results} {
    set worst [dict create]
    dict for {corner rows} $results {
        foreach row $rows {
            lassign $row quantity p m difference kind limit pass
            if {$pass eq "shown"} {
                continue
            }
            set share [expr {abs($difference) / $limit}]
            if {![dict exists $worst $quantity] || $share > [lindex [dict get $worst $quantity] 0]} {
                dict set worst $quantity [list $share $corner $difference]
            }
        }
    }
    return $worst
}

# every corner

proc ::cirfet::prediction::check {root form {paths {}}} {
    variable forms
    variable drains
    if {$form ni $forms} {
        error "prediction: no form '$form', expected one of $forms"
    }
    if {![dict exists $paths design]} {
        error "prediction: no design input given"
    }
    set design [::cirfet::design::load [dict get $paths design] $root]
    set defaults [dict merge [::cirfet::design::paths $root [dict get $paths design]] [dict create \
        unit [file join $root build extracted lna_unit_strap.spice] \
        runs [file join $root build runs [dict get $design name] prediction $form]]]
    set paths [dict merge $defaults $paths]
    set predicted [load [dict get $paths prediction]]
    set mus [stability [dict get $paths stability]]
    set sized [sizing [dict get $paths sizing]]
    set corners [dict get [::cirfet::limits::load [dict get $paths limits]] corners]
    foreach corner $corners {
        if {![dict exists $predicted [dict get $corner name]]} {
            error "prediction: corner [dict get $corner name] is not in [dict get $paths prediction]"
        }
        if {![dict exists $mus [dict get $corner name]]} {
            error "prediction: corner [dict get $corner name] is not in [dict get $paths stability]"
        }
    }

    set band [dict get [::cirfet::design::load [dict get $paths design] $root] band]
    set folder [dict get $paths runs]
    file mkdir $folder
    set netlist [$form $paths $sized $folder]
    set results [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set run [file join $folder $name]
        file mkdir $run
        set channel [open [file join $run lna.sp] w]
        puts -nonewline $channel $netlist
        close $channel
        set measured [measure $root $run $corner $sized [dict get $paths unit] $band \
            [dict get $paths bench] [dict get $drains $form]]
        set rows [compare [dict get $predicted $name] $measured]
        set mu [measure_mu $root [file join $run sparam] $name [file join $run lna.sp] $form \
            [dict get $paths limits] [dict get $paths bench]]
        lappend rows [mu_row [dict get $mus $name] $mu]
        dict set results $name $rows
    }
    return $results
}

proc ::cirfet::prediction::report {results} {
    set lines [list "corner\tquantity\tpredicted\tmeasured\tdifference\tlimit\tresult"]
    set failed 0
    dict for {corner rows} $results {
        foreach row $rows {
            lappend lines [line $corner $row]
            if {[lindex $row end] eq "0"} {
                incr failed
            }
        }
    }
    dict for {corner rows} $results {
        foreach row $rows {
            if {[lindex $row end] eq "0"} {
                lappend lines "FAIL [lindex $row 0] $corner"
            }
        }
    }
    lappend lines "" "worst difference of each quantity, as a share of its limit:"
    dict for {quantity entry} [worst $results] {
        lassign $entry share corner difference
        lappend lines [format "%s\t%s\t%.2f of the limit" $quantity $corner $share]
    }
    return [list $lines $failed]
}
