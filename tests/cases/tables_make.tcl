# Writes the made-up tables tables_linear, tables_peak, tables_rising,
# tables_dip, tables_plateau and tables_replica beside this script.

set folder [file dirname [file normalize [info script]]]
set pi [expr {acos(-1)}]

proc write {folder name header columns rows} {
    set handle [open [file join $folder $name.tsv] w]
    puts $handle "# made by\ttclsh tests/cases/tables_make.tcl"
    foreach {field value} $header {
        puts $handle "# $field\t$value"
    }
    puts $handle [join $columns \t]
    foreach row $rows {
        set fields {}
        foreach value $row {
            lappend fields [format %.6g $value]
        }
        puts $handle [join $fields \t]
    }
    close $handle
}

set header {corner mos_tt temperature 27 leaf lna_unit revision 0000000 device extracted}
set device {VGS VDS VSB ID gm gmb gds Cgs Cgd Cgg Cdb Rg VDSsat fT}

# linear in each bias, except Rg, which dips and rises again
set rows {}
foreach s {0 0.5} {
    foreach d {0.5 0.6} {
        foreach g {0.4 0.5 0.6 0.7} {
            set gm [expr {1e-3 * (1 + $d) * (1 - $s)}]
            set Cgg [expr {1e-15 * (50 + 100 * $g + 10 * $d + 20 * $s)}]
            lappend rows [list $g $d $s \
                [expr {1e-4 * (10 * $g - 3) * (1 + $d) * (1 - $s)}] \
                $gm \
                [expr {2e-4 * (1 + $d)}] \
                [expr {1e-4 * (2 - $g) * (1 + $d)}] \
                [expr {1e-15 * (40 + 100 * $g)}] \
                [expr {1e-15 * (10 + 10 * $d)}] \
                $Cgg \
                [expr {1e-15 * (20 + 5 * $d)}] \
                [expr {10 + 100 * ($g - 0.55) ** 2}] \
                [expr {$g - 0.35}] \
                [expr {$gm / (2 * $pi * $Cgg)}]]
        }
    }
}
write $folder tables_linear $header $device $rows

# gm/ID over VGS for one group each
proc density {folder name header values} {
    set rows {}
    set g 0.3
    foreach gmid $values {
        set id [expr {1e-5 * (10 * $g - 2) ** 2}]
        lappend rows [list $g 0.6 0 $id [expr {$gmid * $id}]]
        set g [expr {$g + 0.1}]
    }
    write $folder $name $header {VGS VDS VSB ID gm} $rows
}
density $folder tables_peak $header {8 12 16 12 8}
density $folder tables_rising $header {8 12 16}
density $folder tables_dip $header {8 16 12 14}
density $folder tables_plateau $header {8 16 16 12}

# cascode replica
set rows {}
foreach g {0.4 0.5 0.6 0.7} {
    lappend rows [list $g 1.2 0 0.6 [expr {1e-4 * (10 * $g - 3)}] 1e-3 \
        [expr {1e-15 * (100 + 100 * $g)}]]
}
write $folder tables_replica $header {VGS VDS VSB VDS1 ID gm Cin} $rows
