# Y-parameter figures of one device at one bias, from ngspice AC analyses.
# Three copies of the device sit in one deck at the same bias, driven at the
# gate, the drain and the source, so a single AC run gives Y(g,g), Y(d,g),
# Y(g,d) and Y(g,s).

package require cirfet::ngspice

namespace eval ::cirfet::yparam {
    variable corners {mos_tt mos_ss mos_ff mos_sf mos_fs}
    variable capacitance_frequency 100e6
    # Rg's frequency of the characterisation's tables, which the sizer's
    # check at each design's band centre replaces
    variable resistance_frequency 5.25e9
    variable figures {ID gm Cgg Cgd Cgs Cgd_y21 Rg}
}

# The kit device as the schematic of the unit has it, one instance per
# finger. The kit divides the outer fringe term by ng, so 1 4u 2 (one
# instance of two fingers) gives less Cgg and Cgd at the same size.
proc ::cirfet::yparam::bare {{count 2} {w 2u} {ng 1} {options {}}} {
    return [dict create kind bare model sg13_lv_nmos count $count w $w l 0.13u ng $ng \
        options $options]
}

proc ::cirfet::yparam::extracted {file {subckt lna_unit} {node vss}} {
    return [dict create kind extracted file $file subckt $subckt node $node]
}

# A subckt that already has the ports D G S B
proc ::cirfet::yparam::subckt {file subckt} {
    return [dict create kind subckt file $file subckt $subckt]
}

proc ::cirfet::yparam::check_bias {bias} {
    variable corners
    foreach key {vgs vds vsb temp} {
        if {![dict exists $bias $key]} {
            error "yparam: bias has no $key"
        }
        if {![string is double -strict [dict get $bias $key]]} {
            error "yparam: bias $key is not a number: '[dict get $bias $key]'"
        }
    }
    if {![dict exists $bias corner]} {
        error "yparam: bias has no corner"
    }
    if {[dict get $bias corner] ni $corners} {
        error "yparam: unknown corner '[dict get $bias corner]', expected one of $corners"
    }
}

proc ::cirfet::yparam::instance {device name drain gate source bulk} {
    switch -- [dict get $device kind] {
        bare {
            set size [list w=[dict get $device w] l=[dict get $device l] ng=[dict get $device ng]]
            if {[dict exists $device options]} {
                lappend size {*}[dict get $device options]
            }
            set lines {}
            for {set i 1} {$i <= [dict get $device count]} {incr i} {
                lappend lines "${name}_$i $drain $gate $source $bulk [dict get $device model] [join $size]"
            }
            return [join $lines \n]
        }
        subckt {
            return "$name $drain $gate $source $bulk [dict get $device subckt]"
        }
        default {
            error "yparam: device kind [dict get $device kind] has no instance"
        }
    }
}

proc ::cirfet::yparam::deck {device bias {resistance_frequency {}}} {
    variable capacitance_frequency
    if {$resistance_frequency eq ""} {
        set resistance_frequency $::cirfet::yparam::resistance_frequency
    }
    check_bias $bias
    foreach key {vgs vds vsb corner temp} {
        set $key [dict get $bias $key]
    }
    set vb [expr {-$vsb}]
    set title "Y-parameters"
    if {[dict exists $device subckt]} {
        append title " of [dict get $device subckt]"
    } else {
        append title " of [dict get $device model]"
    }

    set lines [list "$title at VGS $vgs V, VDS $vds V, VSB $vsb V, $corner, $temp C"]
    lappend lines ".lib cornerMOSlv.lib $corner"
    if {[dict get $device kind] eq "subckt"} {
        lappend lines ".include [file normalize [dict get $device file]]"
    }
    lappend lines ".temp $temp" ""

    lappend lines "* gate drive, drain on AC ground"
    lappend lines "Vg1 g1 0 dc $vgs ac 1" "Vd1 d1 0 dc $vds" "Vb1 b1 0 dc $vb"
    lappend lines [instance $device X1 d1 g1 0 b1] ""
    lappend lines "* drain drive, gate on AC ground"
    lappend lines "Vg2 g2 0 dc $vgs" "Vd2 d2 0 dc $vds ac 1" "Vb2 b2 0 dc $vb"
    lappend lines [instance $device X2 d2 g2 0 b2] ""
    lappend lines "* source drive, gate and drain on AC ground"
    lappend lines "Vg3 g3 0 dc $vgs" "Vd3 d3 0 dc $vds" "Vs3 s3 0 dc 0 ac 1" "Vb3 b3 0 dc $vb"
    lappend lines [instance $device X3 d3 g3 s3 b3] ""

    lappend lines .control op "let id = -i(vd1)" "print id"
    lappend lines "ac lin 1 $capacitance_frequency $capacitance_frequency"
    lappend lines \
        "* i() of a source is the current into its + terminal, so a port current is -i()" \
        "let y11 = -i(vg1)" "let y21 = -i(vd1)" "let y12 = -i(vg2)" "let ygs = -i(vg3)" \
        "let f_cap = real(frequency)" "let w = 2*pi*f_cap" \
        "let gm = real(y21)" "let cgg = imag(y11)/w" \
        "let cgd = -imag(y12)/w" "let cgs = -imag(ygs)/w" "let cgd_y21 = -imag(y21)/w" \
        "print f_cap gm cgg cgd cgs cgd_y21"
    lappend lines "ac lin 1 $resistance_frequency $resistance_frequency"
    lappend lines "let f_rg = real(frequency)" "let rg = real(1/(-i(vg1)))" \
        "print f_rg rg" .endc .end
    return "[join $lines \n]\n"
}

# Port currents are taken into the device. gm is Re(Y21), and Cgg = Im(Y11)/w,
# Cgd = -Im(Y12)/w, Cgs = -Im(Y(g,s))/w and Cgd_y21 = -Im(Y21)/w, all at the capacitance
# frequency with the undriven port on AC ground. Note that Cgg has no minus
# sign here: -Im/w holds for the source current i(vg1), not for Y11.
# Rg = Re(1/Y11) at the resistance frequency with the drain on AC ground, the
# series real part of the gate input impedance, so it also holds the source
# resistance of the device and any wiring resistance.
proc ::cirfet::yparam::measure {folder device bias {resistance_frequency {}}} {
    variable capacitance_frequency
    variable figures
    if {$resistance_frequency eq ""} {
        set resistance_frequency $::cirfet::yparam::resistance_frequency
    }
    if {$folder eq ""} {
        error "yparam: no run folder given"
    }
    if {[dict get $device kind] eq "extracted"} {
        set copy [file join $folder [dict get $device subckt]_4port.spice]
        cirfet::ngspice::expose_substrate [dict get $device file] $copy \
            [dict get $device subckt] [dict get $device node]
        set device [subckt $copy [dict get $device subckt]]
    }

    set names {id f_cap gm cgg cgd cgs cgd_y21 f_rg rg}
    set printed [cirfet::ngspice::run $folder [deck $device $bias $resistance_frequency] $names]
    check_frequency $printed f_cap $capacitance_frequency $folder
    check_frequency $printed f_rg $resistance_frequency $folder
    set result [dict create]
    foreach figure $figures {
        dict set result $figure [dict get $printed [string tolower $figure]]
    }
    return $result
}

proc ::cirfet::yparam::check_frequency {printed name expected where} {
    set value [dict get $printed $name]
    if {abs($value / $expected - 1) > 1e-9} {
        error "yparam: AC point $name is $value, expected $expected in $where"
    }
}

package provide cirfet::yparam 0.1
