# The sizer's outputs: the sized values, the prediction and the node
# model's mu as text, and the run that writes them with the netlists.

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
