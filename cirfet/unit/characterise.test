package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root cirfet]
package require cirfet::characterise
package require cirfet::tables

set cases [file join $root tests cases]
set runs [file join $root build tests characterise]

proc near {value expected {tolerance 1e-3}} {
    expr {abs($value / $expected - 1) <= $tolerance}
}

proc column {name} {
    lsearch -exact $::cirfet::characterise::columns $name
}

proc cascode_column {name} {
    lsearch -exact $::cirfet::characterise::cascode_columns $name
}

proc row_at {rows vgs {vds {}} {vsb {}}} {
    foreach row $rows {
        if {abs([lindex $row 0] - $vgs) < 1e-9
                && ($vds eq "" || abs([lindex $row 1] - $vds) < 1e-9)
                && ($vsb eq "" || abs([lindex $row 2] - $vsb) < 1e-9)} {
            return $row
        }
    }
    error "no row at VGS $vgs VDS $vds VSB $vsb"
}

# known-answer network

# Rg 50 ohm into Cgs 20 fF, Cgd 3 fF and Cgb 2 fF, so Cgg 25 fF and
# fT = 1 mS / (2 pi 25 fF) = 6.366 GHz. Cdb 7 fF, gm 1 mS, gmb 0.2 mS,
# gds 50 uS, 5 fF more in Y(d,g) only, so Cgd read from Y21 would be 8 fF,
# and 4 fF more in Y(d,b) only, so Cdb read from Y(d,b) would be 11 fF.
# Csd 6 fF from drain to source.
# ID = 1m VGS - 0.2m VSB + 50u VDS. The kit device XM1 has all four
# terminals on B, so its currents cancel at that node and it adds nothing
# to any Y-parameter. It sets only VDSsat, which is not checked here.
set network [file join $cases characterise_network.spice]
set known {}

test characterise-1.0 {network deck runs and parses} -body {
    set handle [open $network]
    set probe [cirfet::characterise::first_device [read $handle]]
    close $handle
    set folder [file join $runs network]
    cirfet::ngspice::run $folder [cirfet::characterise::deck tt 27 $network $probe] {}
    set handle [open [file join $folder ngspice.log]]
    set ::known [cirfet::characterise::parse [read $handle]]
    close $handle
    list $probe [llength [lindex $known 0]] [llength [lindex $known 1]]
} -result {xm1 1560 39}

set hand {
    gm 1e-3 gmb 0.2e-3 gds 50e-6 Cgs 20e-15 Cgd 3e-15 Cgg 25e-15 Cdb 7e-15
    Csd 6e-15 Rg 50.0 fT 6.366198e9
}
set number 1
dict for {name value} $hand {
    test characterise-1.$number "$name of the network against $value" -body {
        near [lindex [row_at [lindex $known 0] 0.7 0.6 0] [column $name]] $value
    } -result 1
    incr number
}

test characterise-1.20 {ID with VSB applied as a negative bulk} -body {
    set rows [lindex $known 0]
    list [near [lindex [row_at $rows 0.7 0.6 0] [column ID]] 0.73e-3] \
        [near [lindex [row_at $rows 0.7 0.6 0.5] [column ID]] 0.63e-3]
} -result {1 1}

# The upper unit has its gate and drain on 1.2 V, so the middle node is
# VDS1 = ((gm + gds) 1.2 - gm VGS) / (gm + gmb + 2 gds) = 0.4308 V at VGS 0.7
# and ID = gm VGS + gds VDS1 = 0.7215 mA. With Y(d,g), Y(d,d) of the lower
# unit and Y(d,s), Y(s,s) of the upper one, gm = Re(-Ydg Yds / (Ydd + Yss))
# = 0.9610 mS and Cin = Cgs + Cgb + Cgd (1 + Re(Ydg / (Ydd + Yss))) = 27.31 fF
# at 100 MHz. Without the capacitive terms gm would be 0.9615 mS.
test characterise-1.21 {cascode row of the network} -body {
    set row [row_at [lindex $known 1] 0.7]
    list [near [lindex $row [cascode_column VDS1]] 0.430769] \
        [near [lindex $row [cascode_column ID]] 0.721538e-3] \
        [near [lindex $row [cascode_column gm]] 0.961002e-3] \
        [near [lindex $row [cascode_column Cin]] 27.3067e-15]
} -result {1 1 1 1}

# parse

# A log of the right shape, every row at gm 1 mS and Cgg 4 fF
proc log_lines {} {
    set lines {{Circuit: unit finger characterisation, mos_tt, 27 c} {}}
    foreach vsb $::cirfet::characterise::vsb_grid {
        foreach vds $::cirfet::characterise::vds_grid {
            foreach vgs [cirfet::characterise::vgs_grid] {
                lappend lines "row $vgs $vds $vsb 1e-04 1e-03 2e-04 5e-05 2e-15 1e-15 4e-15 1e-15 6e-16 30 0.1"
            }
        }
    }
    foreach vgs [cirfet::characterise::vgs_grid] {
        lappend lines "cascode $vgs 1.2 0 0.4 1e-04 1e-03 5e-15"
    }
    return $lines
}

# Line 100 is a sweep row; word 10 of a row is its Cgg
proc with_field {lines index word value} {
    lset lines $index [join [lreplace [split [lindex $lines $index]] $word $word $value]]
    return $lines
}

proc parse_lines {lines} {
    cirfet::characterise::parse [join $lines \n]
}

test characterise-2.1 {good log gives 1560 rows of 15 and 39 of 7} -body {
    lassign [parse_lines [log_lines]] rows cascode
    list [llength $rows] [lsort -unique [lmap row $rows {llength $row}]] \
        [llength $cascode] [lsort -unique [lmap row $cascode {llength $row}]]
} -result {1560 15 39 7}

test characterise-2.2 {fT from gm and Cgg} -body {
    near [lindex [lindex [parse_lines [log_lines]] 0 0] [column fT]] 39.7887e9
} -result 1

test characterise-2.3 {row short by one field} -body {
    set lines [log_lines]
    lset lines 100 [lrange [lindex $lines 100] 0 end-1]
    parse_lines $lines
} -returnCodes error -match glob -result {*log line 101 has 13 fields, not 14*}

test characterise-2.4 {row long by one field} -body {
    set lines [log_lines]
    lset lines 100 "[lindex $lines 100] 0.1"
    parse_lines $lines
} -returnCodes error -match glob -result {*log line 101 has 15 fields, not 14*}

test characterise-2.5 {gm printed as nan} -body {
    parse_lines [with_field [log_lines] 100 5 nan]
} -returnCodes error -match glob -result {*'nan' is not a number in log line 101*}

test characterise-2.6 {gm printed as -nan} -body {
    parse_lines [with_field [log_lines] 100 5 -nan]
} -returnCodes error -match glob -result {*'-nan' is not a number*}

test characterise-2.7 {Cgs printed as 1.2.3} -body {
    parse_lines [with_field [log_lines] 100 8 1.2.3]
} -returnCodes error -match glob -result {*'1.2.3' is not a number*}

test characterise-2.8 {ID too large for a double} -body {
    parse_lines [with_field [log_lines] 100 4 1e999]
} -returnCodes error -match glob -result {*'1e999' is not a number*}

test characterise-2.9 {cascode Cin printed as inf} -body {
    set lines [log_lines]
    parse_lines [with_field $lines end 7 inf]
} -returnCodes error -match glob -result {*'inf' is not a number*}

test characterise-2.10 {one sweep row fewer than the grid} -body {
    parse_lines [lreplace [log_lines] 100 100]
} -returnCodes error -match glob -result {*holds 1559 sweep rows, not 1560*}

test characterise-2.11 {one sweep row more than the grid} -body {
    set lines [log_lines]
    parse_lines [linsert $lines 100 [lindex $lines 100]]
} -returnCodes error -match glob -result {*holds 1561 sweep rows, not 1560*}

test characterise-2.12 {no cascode rows} -body {
    parse_lines [lsearch -all -inline -not -glob [log_lines] cascode*]
} -returnCodes error -match glob -result {*holds 0 cascode rows, not 39*}

test characterise-2.13 {one cascode row fewer} -body {
    parse_lines [lreplace [log_lines] end end]
} -returnCodes error -match glob -result {*holds 38 cascode rows, not 39*}

test characterise-2.14 {one cascode row more} -body {
    set lines [log_lines]
    parse_lines [linsert $lines end [lindex $lines end]]
} -returnCodes error -match glob -result {*holds 40 cascode rows, not 39*}

test characterise-2.15 {Cgg of zero} -body {
    parse_lines [with_field [log_lines] 100 10 0]
} -returnCodes error -match glob -result {*Cgg is not positive at log line 101*}

test characterise-2.16 {negative Cgg} -body {
    parse_lines [with_field [log_lines] 100 10 -4e-15]
} -returnCodes error -match glob -result {*Cgg is not positive at log line 101*}

test characterise-2.17 {Cgg just above zero} -body {
    llength [lindex [parse_lines [with_field [log_lines] 100 10 1e-30]] 0]
} -result 1560

test characterise-2.18 {empty log} -body {
    cirfet::characterise::parse ""
} -returnCodes error -match glob -result {*holds 0 sweep rows*}

# corners and temperatures

test characterise-3.1 {corner not in the kit} -body {
    cirfet::characterise::check_point nokit 27
} -returnCodes error -match glob -result {*no MOS corner 'nokit'*}

test characterise-3.2 {temperature just below 27} -body {
    cirfet::characterise::check_point tt 26
} -returnCodes error -match glob -result {*temperature '26' is not one of*}

test characterise-3.3 {temperature just above 27} -body {
    cirfet::characterise::check_point tt 28
} -returnCodes error -match glob -result {*temperature '28' is not one of*}

test characterise-3.4 {every kit corner at 0, 27 and 85} -body {
    set refused {}
    foreach corner {tt ss ff sf fs} {
        foreach temp {0 27 85} {
            if {[catch {cirfet::characterise::check_point $corner $temp}]} {
                lappend refused ${corner}_$temp
            }
        }
    }
    set refused
} -result {}

# probed device

test characterise-4.1 {netlist without a transistor} -body {
    cirfet::characterise::first_device ".subckt lna_unit D G S B\nR1 D S 1k\nC1 G S 1f\n.ends\n"
} -returnCodes error -match glob -result {*no transistor*}

test characterise-4.2 {X0 before XM1} -body {
    cirfet::characterise::first_device [join {
        {.subckt lna_unit D G S B}
        {X0 D G S B sg13_lv_nmos w=2u l=0.13u}
        {XM1 D G S B sg13_lv_nmos w=2u l=0.13u}
        .ends
    } \n]
} -result x0

test characterise-4.3 {XM1 before X0} -body {
    cirfet::characterise::first_device [join {
        {.subckt lna_unit D G S B}
        {Rw0 S s1 5}
        {XM1 D G s1 B sg13_lv_nmos w=2u l=0.13u}
        {X0 D G S B sg13_lv_nmos w=2u l=0.13u}
        .ends
    } \n]
} -result xm1

test characterise-4.4 {transistor only after .ends} -body {
    cirfet::characterise::first_device [join {
        {.subckt lna_unit D G S B}
        {R1 D S 1k}
        .ends
        {X9 d g s b sg13_lv_nmos w=2u l=0.13u}
    } \n]
} -returnCodes error -match glob -result {*no transistor*}

# bad run inputs

test characterise-5.1 {missing extracted netlist} -body {
    cirfet::characterise::run $root tt 27 extracted [file join $cases characterise_none.spice] \
        [file join $runs missing tables] [file join $runs missing runs]
} -returnCodes error -match glob -result {*not found*characterise_none.spice*}

test characterise-5.2 {device neither extracted, bare nor pmos} -body {
    cirfet::characterise::run $root tt 27 schematic $network \
        [file join $runs kind tables] [file join $runs kind runs]
} -returnCodes error -match glob -result {*device 'schematic' is not one of extracted, bare and pmos*}

test characterise-5.3 {device refused before its run folder is made} -body {
    file delete -force [file join $runs kind runs]
    catch {cirfet::characterise::run $root tt 27 nmos "" [file join $runs kind tables] [file join $runs kind runs]}
    file exists [file join $runs kind runs nmos_tt_27]
} -result 0

# The polarity on the command line, as make tables gives it
test characterise-5.4 {bin/cirfet characterise with no such polarity fails with a message} -body {
    set status [catch {exec [info nameofexecutable] [file join $root bin cirfet] characterise tt 27 nopolarity} message options]
    list $status [lindex [dict get $options -errorcode] 0] [lindex [dict get $options -errorcode] 2] $message
} -result {1 CHILDSTATUS 1 {characterise: device 'nopolarity' is not one of extracted, bare and pmos}}

# bare device, end to end

set tables [file join $runs bare tables]
set table {}

test characterise-6.1 {bare run at tt 27 writes the table} -body {
    file delete -force $tables
    set file [cirfet::characterise::run $root tt 27 bare "" $tables [file join $runs bare runs]]
    set ::table [cirfet::tables::load $file]
    file tail $file
} -result tt_27.tsv

test characterise-6.2 {header names corner, temperature, leaf and device} -body {
    lmap field {corner temperature leaf device} {cirfet::tables::header $table $field}
} -result {mos_tt 27 lna_unit bare}

test characterise-6.3 {revision is a commit of the repository} -body {
    set revision [cirfet::tables::header $table revision]
    regexp {^([0-9a-f]{7,40})(\+changed)?$} $revision -> hash
    exec git -C $root cat-file -t $hash
} -result commit

test characterise-6.4 {15 columns and 1560 rows} -body {
    set count 0
    dict for {group rows} [dict get $table groups] {
        incr count [llength $rows]
    }
    list [dict get $table columns] $count
} -result {{VGS VDS VSB ID gm gmb gds Cgs Cgd Cgg Cdb Csd Rg VDSsat fT} 1560}

test characterise-6.5 {ID and fT at VGS 0.7, VDS 0.6, VSB 0 in a sanity window} -body {
    set row [row_at [dict get $table groups {0.6 0}] 0.7]
    set id [lindex $row [column ID]]
    set fT [lindex $row [column fT]]
    list [expr {150e-6 < $id && $id < 250e-6}] [expr {20e9 < $fT && $fT < 80e9}]
} -result {1 1}

test characterise-6.6 {cascode table beside it with 39 rows} -body {
    set cascode [cirfet::tables::load [file join $tables tt_27.cascode.tsv]]
    list [dict get $cascode columns] [llength [dict get $cascode groups {1.2 0}]]
} -result {{VGS VDS VSB VDS1 ID gm Cin} 39}

# pMOS: grid, deck and log

test characterise-7.1 {pMOS grid reaches 1.3 V in VGS and 1.2 V in VDS, the nMOS grid as before} -body {
    list [llength [cirfet::characterise::vgs_grid pmos]] [lindex [cirfet::characterise::vgs_grid pmos] end] \
        [cirfet::characterise::vds_values pmos] \
        [llength [cirfet::characterise::vgs_grid]] [lindex [cirfet::characterise::vgs_grid] end] \
        [cirfet::characterise::vds_values]
} -result {43 1.300 {0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2} 39 1.200 {0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9}}

test characterise-7.2 {pMOS deck: gate and drain below the source, bulk above it, ID out of the drain, no cascode} -body {
    set text [cirfet::characterise::deck tt 27 pmos_unit.spice xm1 pmos]
    list [regexp -line {^ alter vbias_b dc = \$vsb$} $text] [regexp -line {^  alter vbias_d dc = -\$vds$} $text] \
        [regexp -line {^   alter vbias_g dc = -\$vgs$} $text] [regexp -line {^   let id = -i\(vgd\)$} $text] \
        [regexp -line {nsg13_lv_pmos\[vdss\]} $text] [llength [regexp -all -inline -line {pmos_unit$} $text]] \
        [regexp -nocase {cascode|lna_unit|nmos} $text]
} -result {1 1 1 1 1 4 0}

# A pMOS log of the right shape
proc pmos_log_lines {} {
    set lines {{Circuit: pmos unit characterisation, mos_tt, 27 c} {}}
    foreach vsb $::cirfet::characterise::vsb_grid {
        foreach vds [cirfet::characterise::vds_values pmos] {
            foreach vgs [cirfet::characterise::vgs_grid pmos] {
                lappend lines "row $vgs $vds $vsb 1e-04 1e-03 2e-04 5e-05 2e-15 1e-15 4e-15 1e-15 6e-16 1.2 0.1"
            }
        }
    }
    return $lines
}

test characterise-7.3 {pMOS log gives 2236 rows of 15 and no cascode rows} -body {
    lassign [cirfet::characterise::parse [join [pmos_log_lines] \n] pmos] rows cascode
    list [llength $rows] [lsort -unique [lmap row $rows {llength $row}]] [llength $cascode]
} -result {2236 15 0}

test characterise-7.4 {pMOS log with a cascode row} -body {
    cirfet::characterise::parse [join [linsert [pmos_log_lines] end "cascode 0.7 1.2 0 0.4 1e-04 1e-03 5e-15"] \n] pmos
} -returnCodes error -match glob -result {*holds 1 cascode rows, not 0*}

test characterise-7.5 {nMOS log read as a pMOS log} -body {
    cirfet::characterise::parse [join [log_lines] \n] pmos
} -returnCodes error -match glob -result {*holds 1560 sweep rows, not 2236*}

# pMOS, end to end, against a second simulation

set pmos_tables [file join $runs pmos tables]
set pmos_table {}

test characterise-8.1 {pMOS run at tt 27 writes its table and no cascode table} -body {
    file delete -force $pmos_tables
    set file [cirfet::characterise::run $root tt 27 pmos "" $pmos_tables [file join $runs pmos runs]]
    set ::pmos_table [cirfet::tables::load_pmos $file]
    list [file tail $file] [lsort [glob -tails -directory $pmos_tables *]]
} -result {tt_27.tsv tt_27.tsv}

test characterise-8.2 {pMOS header names corner, temperature, device and the sense} -body {
    list {*}[lmap field {corner temperature device} {cirfet::tables::header $pmos_table $field}] \
        [string match {*VGS is VSG, VDS is VSD, VSB is VBS, ID is the current out of the drain*} \
            [cirfet::tables::header $pmos_table sense]]
} -result {mos_tt 27 pmos 1}

test characterise-8.3 {pMOS columns as the nMOS table's, and 2236 rows} -body {
    set count 0
    dict for {group rows} [dict get $pmos_table groups] {
        incr count [llength $rows]
    }
    list [dict get $pmos_table columns] $count [dict get $pmos_table grid]
} -result {{VGS VDS VSB ID gm gmb gds Cgs Cgd Cgg Cdb Csd Rg VDSsat fT} 2236 {VDS {0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1 1.1 1.2} VSB {0 0.25 0.5 0.75}}}

# The second simulation: the kit pMOS as the bleed source has it, source
# and bulk on VDD = 1.2 V, gate at 0.4 V and drain at 0.6 V, so |VGS| 0.8 V,
# |VDS| 0.6 V and VBS 0. ID is the current out of the drain into vd, gm
# the kit model's own gm of the two fingers at one operating point.
set second {}

test characterise-8.4 {second simulation: one operating point of the bare kit pMOS} -body {
    set deck [join {
        {pmos second simulation, mos_tt, 27 C}
        {.lib cornerMOSlv.lib mos_tt}
        {.temp 27}
        {vdd vdd 0 1.2}
        {vg g 0 0.4}
        {vd d 0 0.6}
        {xm1 d g vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1}
        {xm2 d g vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1}
        .control
        op
        {let id = i(vd)}
        {let gm = @n.xm1.nsg13_lv_pmos[gm] + @n.xm2.nsg13_lv_pmos[gm]}
        {print id gm}
        .endc
        .end
    } \n]\n
    set ::second [cirfet::ngspice::run [file join $runs pmos second] $deck {id gm}]
    list [expr {100e-6 < [dict get $::second id] && [dict get $::second id] < 400e-6}] \
        [expr {0.5e-3 < [dict get $::second gm] && [dict get $::second gm] < 2e-3}]
} -result {1 1}

proc against_second {table} {
    lmap {column figure} {ID id gm gm} {
        near [cirfet::tables::at_vgs $table $column 0.8 0.6 0] [dict get $::second $figure] 0.02
    }
}

test characterise-8.5 {pMOS table at |VGS| 0.8, |VDS| 0.6, VSB 0 within 2% of the second simulation in ID and gm} -body {
    against_second $pmos_table
} -result {1 1}

# What the comparison catches: the pMOS table with its signs swapped, and
# the nMOS table of the same size at the same bias
test characterise-8.6 {swapped sign or polarity misses the second simulation} -body {
    set negated [lmap row [dict get $pmos_table groups {0.6 0}] {
        lreplace $row 3 4 [expr {-[lindex $row 3]}] [expr {-[lindex $row 4]}]
    }]
    set swapped [dict replace $pmos_table groups [dict create {0.6 0} $negated] grid {VDS 0.6 VSB 0}]
    list [against_second $swapped] [against_second $table]
} -result {{0 0} {0 0}}

testConstraint pmos_built [file isfile [cirfet::tables::pmos_path [file join $root build tables] tt 27]]

test characterise-8.7 {the pMOS table make tables built at tt 27 against the second simulation} -constraints pmos_built -body {
    against_second [cirfet::tables::load_pmos [cirfet::tables::pmos_path [file join $root build tables] tt 27]]
} -result {1 1}

cleanupTests
