# Writes the made-up tables report_bare, report_extracted, report_narrow
# and report_garbled beside this script.

set folder [file dirname [file normalize [info script]]]
set pi [expr {acos(-1)}]

proc write {folder name device lines} {
    set handle [open [file join $folder $name.tsv] w]
    puts $handle "# made by\ttclsh tests/cases/report_make.tcl"
    puts $handle "# corner\tmos_tt"
    puts $handle "# temperature\t27"
    puts $handle "# leaf\tlna_unit"
    puts $handle "# device\t$device"
    puts $handle [join {VGS VDS VSB ID gm Cgd Cgg Rg fT} \t]
    foreach line $lines {
        puts $handle $line
    }
    close $handle
}

# One group at VDS 0.5, VSB 0. gm/ID falls from 25 to 4 S/A, so 8, 10
# and 12 are rows. The extracted unit has 0.96 ID, 0.8 Cgg, 0.9 Cgd and
# 1.5 Rg, so 1.2 fT and 1.125 Cgd/Cgg.
proc rows {densities id_scale cgg_scale cgd_scale rg} {
    global pi
    set lines {}
    set k 0
    foreach density $densities {
        set g [expr {0.3 + 0.1 * $k}]
        set id [expr {$id_scale * [lindex {2e-6 5e-6 1e-5 2e-5 4e-5 8e-5 1.6e-4 3.2e-4} $k]}]
        set gm [expr {$density * $id}]
        set Cgg [expr {$cgg_scale * 1e-15 * (4 + 0.5 * $k)}]
        set Cgd [expr {$cgd_scale * 1e-15 * (1.52 + 0.1 * $k)}]
        set fields {}
        foreach value [list $g 0.5 0 $id $gm $Cgd $Cgg $rg [expr {$gm / (2 * $pi * $Cgg)}]] {
            lappend fields [format %.9g $value]
        }
        lappend lines [join $fields \t]
        incr k
    }
    return $lines
}

set densities {25 20 16 12 10 8 6 4}
write $folder report_bare bare [rows $densities 1 1 1 25]
write $folder report_extracted extracted [rows $densities 0.96 0.8 0.9 37.5]

# gm/ID covers 9 to 14 S/A only
write $folder report_narrow extracted [rows {14 12 10 9} 0.96 0.8 0.9 37.5]

set lines [rows $densities 0.96 0.8 0.9 37.5]
lset lines 4 [string map {37.5 37.5x} [lindex $lines 4]]
write $folder report_garbled extracted $lines
