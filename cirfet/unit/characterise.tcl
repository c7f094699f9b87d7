# Sweeps one unit finger pair in ngspice at one corner and temperature, and
# writes its gm/ID, fT and capacitance table, plus the table of a cascode of
# two units. Every quantity comes from Y-parameters of four copies of the
# device, each driven at one terminal with the other three on AC ground.
# The device 'pmos' is the bare sg13_lv_pmos unit of the mixer's bleed
# sources, swept in its own sense and written without a cascode table.

package provide cirfet::characterise 0.1
package require cirfet::ngspice

namespace eval ::cirfet::characterise {
    variable vgs_start 0.25
    variable vgs_step 0.025
    variable vgs_count 39
    # VDS reaches down to 0.05 V for the mirror's cascode Mbc, which runs
    # at 0.06 to 0.2 V, and VSB up to 0.75 V for the cascode M2, whose
    # source sits at the VDS of M1 (0.4 to 0.55 V)
    variable vds_grid {0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9}
    variable vsb_grid {0 0.25 0.5 0.75}
    variable cascode_vdd 1.2
    variable kit_corners {tt ss ff sf fs}
    variable temperatures {0 27 85}
    variable low_frequency 100e6
    # Rg = Re(1/Y11) of the unit is flat in frequency (31.713 ohm at 2.4 GHz,
    # 31.712 at 8 GHz, tt 27 C), so the tables, which every design shares,
    # read it at one frequency; the sizer checks it at each band's centre
    variable rf_frequency 5.25e9
    variable columns {VGS VDS VSB ID gm gmb gds Cgs Cgd Cgg Cdb Csd Rg VDSsat fT}
    variable cascode_columns {VGS VDS VSB VDS1 ID gm Cin}

    # The pMOS unit: VGS on the same steps up to 1.3 V, because at ss and
    # 85 C with VBS 0.75 V it needs |VGS| 1.275 V for 500 uA at |VDS| 0.6 V
    # (1.12 V at VBS 0 and |VDS| 0.9 V), and VDS up to 1.2 V, because the
    # bleed source sits at 0.9 V or more. VSB is on the nMOS grid.
    variable pmos_vgs_count 43
    variable pmos_vds_grid {0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2}
    variable devices {extracted bare pmos}
}

proc ::cirfet::characterise::vgs_grid {{device extracted}} {
    variable vgs_start
    variable vgs_step
    variable vgs_count
    variable pmos_vgs_count
    set count [expr {$device eq "pmos" ? $pmos_vgs_count : $vgs_count}]
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values [format %.3f [expr {$vgs_start + $i * $vgs_step}]]
    }
    return $values
}

proc ::cirfet::characterise::vds_values {{device extracted}} {
    variable vds_grid
    variable pmos_vds_grid
    return [expr {$device eq "pmos" ? $pmos_vds_grid : $vds_grid}]
}

proc ::cirfet::characterise::check_device {device} {
    variable devices
    if {$device ni $devices} {
        error "characterise: device '$device' is not one of [join [lrange $devices 0 end-1] {, }]\
            and [lindex $devices end]"
    }
}

proc ::cirfet::characterise::check_point {corner temp} {
    variable kit_corners
    variable temperatures
    if {$corner ni $kit_corners} {
        error "characterise: the kit has no MOS corner '$corner' (it has $kit_corners)"
    }
    if {$temp ni $temperatures} {
        error "characterise: temperature '$temp' is not one of $temperatures C"
    }
}

# device subcircuits

# The bare kit device of the unit's size, as the schematic draws it
proc ::cirfet::characterise::bare_subckt {} {
    return [join {
        ".subckt lna_unit D G S B"
        "XM1 D G S B sg13_lv_nmos w=2u l=0.13u ng=1"
        "XM2 D G S B sg13_lv_nmos w=2u l=0.13u ng=1"
        ".ends"
    } \n]\n
}

# The bare kit pMOS of the same size, bulk a terminal of its own
proc ::cirfet::characterise::pmos_subckt {} {
    return [join {
        ".subckt pmos_unit D G S B"
        "XM1 D G S B sg13_lv_pmos w=2u l=0.13u ng=1"
        "XM2 D G S B sg13_lv_pmos w=2u l=0.13u ng=1"
        ".ends"
    } \n]\n
}

# The first transistor of the subckt, probed for VDSsat
proc ::cirfet::characterise::first_device {text} {
    set inside 0
    foreach line [split $text \n] {
        set word [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$word eq ".subckt"} {
            set inside 1
        } elseif {$word eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $word 0] eq "x"} {
            return $word
        }
    }
    error "characterise: no transistor in the device netlist"
}

# the sweep deck

proc ::cirfet::characterise::copy {drive {unit lna_unit}} {
    set lines [list "* copy driven at [dict get {g gate d drain s source b bulk} $drive]"]
    foreach terminal {g d s b} {
        set ac [expr {$terminal eq $drive ? "dc 0 ac 1" : "0"}]
        lappend lines "v$drive$terminal bias_$terminal $drive$terminal $ac"
    }
    lappend lines "x$drive ${drive}d ${drive}g ${drive}s ${drive}b $unit"
    return [join $lines \n]
}

# The lines that read one grid point: the operating point, then Y at the
# low frequency for gm, gds, gmb and the capacitances, and at the RF for
# Rg. current and vdsat are the expressions of the drain current and of
# VDSsat for the device's polarity.
proc ::cirfet::characterise::point_lines {current vdsat w} {
    variable low_frequency
    variable rf_frequency
    return [list \
        "   op" \
        "   let id = $current" \
        "   let vdsat = $vdsat" \
        "   ac lin 1 $low_frequency $low_frequency" \
        "   let gm = real(-i(vgd))" \
        "   let gds = real(-i(vdd))" \
        "   let gmb = real(-i(vbd))" \
        "   let cgg = imag(-i(vgg))/$w" \
        "   let cgd = -imag(-i(vdg))/$w" \
        "   let cgs = -imag(-i(vsg))/$w" \
        "   let cdb = -imag(-i(vdb))/$w" \
        "   let csd = -imag(-i(vds))/$w" \
        "   ac lin 1 $rf_frequency $rf_frequency" \
        "   let rg = real(1/(-i(vgg)))" \
        "   echo row \$vgs \$vds \$vsb \$&op1.id \$&ac1.gm \$&ac1.gmb \$&ac1.gds\
                \$&ac1.cgs \$&ac1.cgd \$&ac1.cgg \$&ac1.cdb \$&ac1.csd \$&rg \$&op1.vdsat" \
        "   destroy all"]
}

# Each series source runs from the bias node to the terminal, so the driven
# terminal sits at -1 V AC and Y(j, k) = -i(v k j).
proc ::cirfet::characterise::deck {corner temp device_file probe {device extracted}} {
    if {$device eq "pmos"} {
        return [pmos_deck $corner $temp $device_file $probe]
    }
    variable vds_grid
    variable vsb_grid
    variable cascode_vdd
    variable low_frequency

    set w "(2*pi*$low_frequency)"
    set lines [list "unit finger characterisation, mos_$corner, $temp C" \
        ".lib cornerMOSlv.lib mos_$corner" \
        ".include $device_file" \
        ".temp $temp" \
        "" \
        "* bias, source on ground and bulk at -VSB" \
        "vbias_g bias_g 0 0.7" \
        "vbias_d bias_d 0 0.6" \
        "vbias_s bias_s 0 0" \
        "vbias_b bias_b 0 0"]
    foreach drive {g d s b} {
        lappend lines "" [copy $drive]
    }
    lappend lines "" "* cascode of two units" \
        "vcas_dd cas_vdd 0 $cascode_vdd" \
        "vcas_bias cas_bias 0 0.7" \
        "vcas_g cas_bias cas_g dc 0 ac 1" \
        "vcas_d cas_vdd cas_d 0" \
        "xlower cas_mid cas_g 0 0 lna_unit" \
        "xupper cas_d cas_vdd cas_mid 0 lna_unit"

    set vgs [vgs_grid]
    lappend lines "" ".control" \
        "foreach vsb $vsb_grid" \
        " alter vbias_b dc = -\$vsb" \
        " foreach vds $vds_grid" \
        "  alter vbias_d dc = \$vds" \
        "  foreach vgs $vgs" \
        "   alter vbias_g dc = \$vgs" \
        {*}[point_lines "i(vgd)" "@n.xg.$probe.nsg13_lv_nmos\[vdss\]" $w] \
        "  end" \
        " end" \
        "end" \
        "foreach vgs $vgs" \
        " alter vcas_bias dc = \$vgs" \
        " op" \
        " let id = i(vcas_d)" \
        " let vds1 = v(cas_mid)" \
        " ac lin 1 $low_frequency $low_frequency" \
        " let gm = real(-i(vcas_d))" \
        " let cin = imag(-i(vcas_g))/$w" \
        " echo cascode \$vgs $cascode_vdd 0 \$&op1.vds1 \$&op1.id \$&ac1.gm \$&ac1.cin" \
        " destroy all" \
        "end" \
        ".endc" \
        ".end"
    return [join $lines \n]\n
}

# The pMOS deck: the source on ground, the gate and drain at -VGS and -VDS
# and the bulk at +VSB, the grid values being magnitudes in the pMOS's own
# sense, and ID the current out of the drain. The Y-parameters of a pMOS
# have the signs of an nMOS's (gm, gmb, gds and the capacitances positive),
# so they are read as in the nMOS deck. No cascode.
proc ::cirfet::characterise::pmos_deck {corner temp device_file probe} {
    variable vsb_grid
    variable low_frequency

    set w "(2*pi*$low_frequency)"
    set lines [list "pMOS unit characterisation, mos_$corner, $temp C" \
        ".lib cornerMOSlv.lib mos_$corner" \
        ".include $device_file" \
        ".temp $temp" \
        "" \
        "* bias, source on ground, gate at -VSG, drain at -VSD and bulk at +VBS" \
        "vbias_g bias_g 0 -0.7" \
        "vbias_d bias_d 0 -0.6" \
        "vbias_s bias_s 0 0" \
        "vbias_b bias_b 0 0"]
    foreach drive {g d s b} {
        lappend lines "" [copy $drive pmos_unit]
    }

    set vgs [vgs_grid pmos]
    lappend lines "" ".control" \
        "foreach vsb $vsb_grid" \
        " alter vbias_b dc = \$vsb" \
        " foreach vds [vds_values pmos]" \
        "  alter vbias_d dc = -\$vds" \
        "  foreach vgs $vgs" \
        "   alter vbias_g dc = -\$vgs" \
        {*}[point_lines "-i(vgd)" "abs(@n.xg.$probe.nsg13_lv_pmos\[vdss\])" $w] \
        "  end" \
        " end" \
        "end" \
        ".endc" \
        ".end"
    return [join $lines \n]\n
}

# results

proc ::cirfet::characterise::number {text where} {
    if {![::cirfet::ngspice::finite $text]} {
        error "characterise: '$text' is not a number in $where"
    }
    return [expr {double($text)}]
}

# Reads the row and cascode lines of the log into table rows, and fails on
# a count or a field that is not what the deck prints. The pMOS log holds
# no cascode rows.
proc ::cirfet::characterise::parse {log {device extracted}} {
    variable vsb_grid
    variable columns
    variable cascode_columns

    set rows {}
    set cascode {}
    set index 0
    foreach line [split $log \n] {
        incr index
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            row {set fields [lrange $words 1 end]; set width 14; set into rows}
            cascode {set fields [lrange $words 1 end]; set width 7; set into cascode}
            default {continue}
        }
        if {[llength $fields] != $width} {
            error "characterise: log line $index has [llength $fields] fields, not $width: $line"
        }
        set values {}
        foreach field $fields {
            lappend values [number $field "log line $index"]
        }
        if {$into eq "rows"} {
            lassign $values vgs - - id gm - - - - cgg
            if {$cgg <= 0} {
                error "characterise: Cgg is not positive at log line $index: $line"
            }
            lappend values [expr {$gm / (2 * acos(-1) * $cgg)}]
        }
        lappend $into $values
    }
    set expected [expr {[llength [vgs_grid $device]] * [llength [vds_values $device]] * [llength $vsb_grid]}]
    if {[llength $rows] != $expected} {
        error "characterise: the log holds [llength $rows] sweep rows, not $expected"
    }
    set expected [expr {$device eq "pmos" ? 0 : [llength [vgs_grid]]}]
    if {[llength $cascode] != $expected} {
        error "characterise: the log holds [llength $cascode] cascode rows, not $expected"
    }
    return [list $rows $cascode]
}

proc ::cirfet::characterise::write_table {file command header names rows} {
    set channel [open $file w]
    puts $channel "# made by\t$command"
    foreach {key value} $header {
        puts $channel "# $key\t$value"
    }
    puts $channel [join $names \t]
    foreach row $rows {
        set fields {}
        foreach value $row {
            lappend fields [format %.6g $value]
        }
        puts $channel [join $fields \t]
    }
    close $channel
}

proc ::cirfet::characterise::revision {root paths} {
    if {[catch {exec git -C $root log -1 --format=%h -- {*}$paths} hash] || $hash eq ""} {
        error "characterise: no git revision for $paths in $root"
    }
    if {![catch {exec git -C $root status --porcelain -- {*}$paths} changes] && $changes ne ""} {
        append hash +changed
    }
    return $hash
}

# One table: device is 'extracted' (the strapped unit's netlist, with its
# substrate brought out as the body) or 'bare' (the kit device of the same
# size), either one named lna_unit in the deck, or 'pmos' (the bare kit
# pMOS of the same size, named pmos_unit, whose table has no cascode table
# beside it and ignores netlist).
proc ::cirfet::characterise::run {root corner temp device netlist tables runs {subckt lna_unit_strap}} {
    variable columns
    variable cascode_columns

    check_point $corner $temp
    check_device $device
    set folder [file join $runs ${device}_${corner}_$temp]
    file mkdir $folder
    if {$device eq "pmos"} {
        return [run_pmos $root $corner $temp $folder $tables]
    }
    set device_file [file join $folder lna_unit4.spice]
    switch -- $device {
        extracted {
            ::cirfet::ngspice::expose_substrate $netlist $device_file $subckt vss B lna_unit
        }
        bare {
            set channel [open $device_file w]
            puts -nonewline $channel [bare_subckt]
            close $channel
        }
        default {
            error "characterise: device '$device' is neither extracted nor bare"
        }
    }
    set channel [open $device_file]
    set probe [first_device [read $channel]]
    close $channel

    ::cirfet::ngspice::run $folder [deck $corner $temp lna_unit4.spice $probe] {}
    set channel [open [file join $folder ngspice.log]]
    lassign [parse [read $channel]] rows cascode
    close $channel

    set header [list corner mos_$corner temperature $temp leaf lna_unit device $device \
        fixture "$subckt, both gate bars driven" \
        revision [revision $root {cells/lna_unit.tcl cells/lna_unit_strap.tcl cells/draw.tcl}] \
        units "V A S F ohm Hz, per lna_unit (two fingers, W = 2 um each)"]
    file mkdir $tables
    set file [file join $tables ${corner}_$temp.tsv]
    set command "cirfet characterise $corner $temp $device"
    write_table $file $command $header $columns $rows
    write_table [file join $tables ${corner}_$temp.cascode.tsv] $command $header $cascode_columns $cascode
    return $file
}

proc ::cirfet::characterise::run_pmos {root corner temp folder tables} {
    variable columns

    set device_file [file join $folder pmos_unit.spice]
    set channel [open $device_file w]
    puts -nonewline $channel [pmos_subckt]
    close $channel
    set probe [first_device [pmos_subckt]]

    ::cirfet::ngspice::run $folder [deck $corner $temp pmos_unit.spice $probe pmos] {}
    set channel [open [file join $folder ngspice.log]]
    set rows [lindex [parse [read $channel] pmos] 0]
    close $channel

    set header [list corner mos_$corner temperature $temp leaf none device pmos \
        fixture "pmos_unit, two sg13_lv_pmos w=2u l=0.13u ng=1, bulk a terminal of its own" \
        sense "magnitudes in the pMOS's own sense: VGS is VSG, VDS is VSD, VSB is VBS,\
            ID is the current out of the drain, and gm gmb gds and the capacitances\
            are positive Y-parameter figures as for the nMOS" \
        revision [revision $root cirfet/unit/characterise.tcl] \
        units "V A S F ohm Hz, per pmos_unit (two sg13_lv_pmos fingers, W = 2 um each)"]
    file mkdir $tables
    set file [file join $tables ${corner}_$temp.tsv]
    write_table $file "cirfet characterise $corner $temp pmos" $header $columns $rows
    return $file
}
