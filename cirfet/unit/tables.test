package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root cirfet]
package require cirfet::tables

set cases [file join $root tests cases]

proc case {name} {
    return [file join $::cases tables_$name.tsv]
}

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

set linear [cirfet::tables::load [case linear]]
set peak [cirfet::tables::load [case peak]]

# The linear table: per (VDS, VSB) group, with g = VGS, d = VDS, s = VSB,
# ID = 1e-4 (10 g - 3)(1 + d)(1 - s), gm = 1e-3 (1 + d)(1 - s),
# gmb = 2e-4 (1 + d), gds = 1e-4 (2 - g)(1 + d) falling,
# Cgg = (50 + 100 g + 10 d + 20 s) fF rising, Rg = 10 + 100 (g - 0.55)^2,
# at VGS 0.4 to 0.7, VDS 0.5 and 0.6, VSB 0 and 0.5.

# paths and corners

test tables-1.1 {kit corners} -body {
    cirfet::tables::corners
} -result {tt ss ff sf fs}

test tables-1.2 {path of a corner and temperature} -body {
    cirfet::tables::path build/tables ss 85
} -result build/tables/ss_85.tsv

test tables-1.3 {negative temperature} -body {
    cirfet::tables::path build/tables ff -40
} -result build/tables/ff_-40.tsv

test tables-1.4 {corner not in the kit} -body {
    cirfet::tables::path build/tables nokit 27
} -returnCodes error -match glob -result {*unknown corner 'nokit'*}

test tables-1.5 {kit library name is not a corner name} -body {
    cirfet::tables::path build/tables mos_tt 27
} -returnCodes error -match glob -result {*unknown corner 'mos_tt'*}

test tables-1.6 {fractional temperature} -body {
    cirfet::tables::path build/tables tt 27.5
} -returnCodes error -match glob -result {*temperature '27.5' is not a whole number*}

test tables-1.7 {temperature not a number} -body {
    cirfet::tables::path build/tables tt warm
} -returnCodes error -match glob -result {*temperature 'warm'*}

# reading

test tables-2.1 {header fields} -body {
    list [cirfet::tables::header $linear corner] [cirfet::tables::header $linear temperature] \
        [cirfet::tables::header $linear leaf] [cirfet::tables::header $linear device] \
        [cirfet::tables::header $linear {made by}]
} -result {mos_tt 27 lna_unit extracted {tclsh tests/cases/tables_make.tcl}}

test tables-2.2 {missing header field} -body {
    cirfet::tables::header $linear humidity
} -returnCodes error -match glob -result {*tables_linear.tsv: no header field 'humidity'}

test tables-2.3 {device columns read from the file} -body {
    dict get $linear columns
} -result {VGS VDS VSB ID gm gmb gds Cgs Cgd Cgg Cdb Rg VDSsat fT}

test tables-2.4 {rows grouped by VDS and VSB} -body {
    set counts {}
    dict for {group rows} [dict get $linear groups] {
        lappend counts $group [llength $rows]
    }
    set counts
} -result {{0.5 0} 4 {0.6 0} 4 {0.5 0.5} 4 {0.6 0.5} 4}

test tables-2.5 {grid} -body {
    dict get $linear grid
} -result {VDS {0.5 0.6} VSB {0 0.5}}

test tables-2.6 {replica columns read from the file} -body {
    dict get [cirfet::tables::load [case replica]] columns
} -result {VGS VDS VSB VDS1 ID gm Cin}

test tables-2.7 {missing file} -body {
    cirfet::tables::load [case absent]
} -returnCodes error -match glob -result {*tables_absent.tsv: no such file}

test tables-2.8 {garbled number} -body {
    cirfet::tables::load [case garbled]
} -returnCodes error -match glob \
    -result {*tables_garbled.tsv line 4: '2.0e-4x' is not a finite number}

test tables-2.8b {a leading zero, which Tcl would read as octal} -body {
    cirfet::tables::load [case octal]
} -returnCodes error -match glob \
    -result {*tables_octal.tsv line 4: '010' is not a finite number}

test tables-2.9 {infinite number} -body {
    cirfet::tables::load [case infinite]
} -returnCodes error -match glob \
    -result {*tables_infinite.tsv line 4: 'inf' is not a finite number}

test tables-2.10 {short row} -body {
    cirfet::tables::load [case short_row]
} -returnCodes error -match glob -result {*tables_short_row.tsv line 4: 3 fields, expected 4}

test tables-2.11 {long row} -body {
    cirfet::tables::load [case long_row]
} -returnCodes error -match glob -result {*tables_long_row.tsv line 4: 5 fields, expected 4}

test tables-2.12 {missing column} -body {
    cirfet::tables::load [case no_vsb]
} -returnCodes error -match glob -result {*tables_no_vsb.tsv line 2: no VSB column}

test tables-2.13 {rows with no column line} -body {
    cirfet::tables::load [case no_columns]
} -returnCodes error -match glob \
    -result {*tables_no_columns.tsv line 2: no column line before the first row}

test tables-2.14 {empty file} -body {
    cirfet::tables::load [case blank]
} -returnCodes error -match glob -result {*tables_blank.tsv: no column line}

test tables-2.15 {column line and no rows} -body {
    cirfet::tables::load [case empty]
} -returnCodes error -match glob -result {*tables_empty.tsv: no rows}

test tables-2.16 {repeated VGS in one group, another group between} -body {
    cirfet::tables::load [case vgs_repeat]
} -returnCodes error -match glob \
    -result {*tables_vgs_repeat.tsv line 6: VGS 0.5 does not rise above 0.5 at VDS 0.6 VSB 0}

test tables-2.17 {falling VGS} -body {
    cirfet::tables::load [case vgs_falling]
} -returnCodes error -match glob \
    -result {*tables_vgs_falling.tsv line 5: VGS 0.45 does not rise above 0.5 *}

test tables-2.18 {hole in the grid} -body {
    cirfet::tables::load [case grid_gap]
} -returnCodes error -match glob -result {*tables_grid_gap.tsv: no rows at VDS 0.7 VSB 0.5}

test tables-2.19 {header comment after the column line} -body {
    cirfet::tables::load [case comment_late]
} -returnCodes error -match glob -result {*tables_comment_late.tsv line 3: header comment after*}

test tables-2.20 {header field given twice} -body {
    cirfet::tables::load [case header_twice]
} -returnCodes error -match glob -result {*tables_header_twice.tsv line 2: header field 'corner' given twice}

test tables-2.21 {column given twice} -body {
    cirfet::tables::load [case column_twice]
} -returnCodes error -match glob -result {*tables_column_twice.tsv line 2: column VGS given twice}

# interpolation in VGS

test tables-3.1 {at a row} -body {
    near [cirfet::tables::lookup $linear ID VGS 0.5 0.6 0] 3.2e-4
} -result 1

test tables-3.2 {between rows} -body {
    near [cirfet::tables::lookup $linear ID VGS 0.55 0.6 0] 4e-4
} -result 1

test tables-3.3 {ratio against VGS} -body {
    near [cirfet::tables::lookup $linear gm/Cgg VGS 0.5 0.6 0] [expr {1.6e-3 / 106e-15}]
} -result 1

test tables-3.4 {VGS at a gm/ID of a row} -body {
    near [cirfet::tables::lookup $linear VGS gm/ID 5 0.6 0] 0.5
} -result 1

test tables-3.5 {VGS between two gm/ID rows} -body {
    near [cirfet::tables::lookup $linear VGS gm/ID 7.5 0.5 0] 0.45
} -result 1

test tables-3.6 {bracket search on a rising column} -body {
    near [cirfet::tables::lookup $linear VGS Cgg 101e-15 0.5 0] 0.46
} -result 1

test tables-3.7 {bracket search on a falling column} -body {
    near [cirfet::tables::lookup $linear VGS gds 2.48e-4 0.6 0] 0.45
} -result 1

test tables-3.8 {column that dips and rises is not monotonic} -body {
    cirfet::tables::lookup $linear ID Rg 11 0.6 0
} -returnCodes error -match glob -result {*Rg is not monotonic in VGS at VDS 0.6 VSB 0}

test tables-3.9 {replica Cin at a density} -body {
    near [cirfet::tables::lookup [cirfet::tables::load [case replica]] Cin gm/ID 5 1.2 0] 150e-15
} -result 1

test tables-3.10 {replica has one VDS} -body {
    cirfet::tables::lookup [cirfet::tables::load [case replica]] Cin gm/ID 5 1.1 0
} -returnCodes error -match glob -result {*VDS 1.1 is outside the grid, 1.2 to 1.2}

# interpolation in VDS and VSB

test tables-4.1 {between VDS and between VSB} -body {
    near [cirfet::tables::lookup $linear ID VGS 0.55 0.55 0.25] 2.90625e-4
} -result 1

test tables-4.2 {ratio between VSB} -body {
    near [cirfet::tables::lookup $linear gm/gmb VGS 0.5 0.6 0.25] 3.75
} -result 1

# At VDS 0.5 Cgg = 100 fF at VGS 0.45 (ID 2.25e-4), at VDS 0.6 at VGS 0.44
# (ID 2.24e-4). Interpolating Cgg in VDS first would give 2.2475e-4.
test tables-4.3 {each VDS evaluated at its own grid value first} -body {
    near [cirfet::tables::lookup $linear ID Cgg 100e-15 0.55 0] 2.245e-4
} -result 1

test tables-4.4 {gm/ID between VDS and VSB} -body {
    near [cirfet::tables::lookup $linear VGS gm/ID 7.5 0.55 0.25] 0.45
} -result 1

test tables-4.5 {a quarter of the way in VDS and in VSB} -body {
    near [cirfet::tables::lookup $linear ID VGS 0.55 0.525 0.125] 3.3359375e-4
} -result 1

test tables-4.6 {three quarters of the way in VDS and in VSB} -body {
    near [cirfet::tables::lookup $linear ID VGS 0.55 0.575 0.375] 2.4609375e-4
} -result 1

# grid edges

test tables-5.1 {VGS at the top} -body {
    near [cirfet::tables::lookup $linear ID VGS 0.7 0.6 0] 6.4e-4
} -result 1

test tables-5.2 {VGS just above the top} -body {
    cirfet::tables::lookup $linear ID VGS 0.7001 0.6 0
} -returnCodes error -match glob -result {*VGS 0.7001 is outside the range 0.4 to 0.7 at VDS 0.6 VSB 0}

test tables-5.3 {VGS at the bottom} -body {
    near [cirfet::tables::lookup $linear ID VGS 0.4 0.6 0] 1.6e-4
} -result 1

test tables-5.4 {VGS just below the bottom} -body {
    cirfet::tables::lookup $linear ID VGS 0.3999 0.6 0
} -returnCodes error -match glob -result {*VGS 0.3999 is outside the range 0.4 to 0.7*}

test tables-5.5 {VDS at the top} -body {
    near [cirfet::tables::lookup $linear ID VGS 0.5 0.6 0] 3.2e-4
} -result 1

test tables-5.6 {VDS just above the top} -body {
    cirfet::tables::lookup $linear ID VGS 0.5 0.6001 0
} -returnCodes error -match glob -result {*tables_linear.tsv: VDS 0.6001 is outside the grid, 0.5 to 0.6}

test tables-5.7 {VDS at the bottom} -body {
    near [cirfet::tables::lookup $linear ID VGS 0.5 0.5 0] 3e-4
} -result 1

test tables-5.8 {VDS just below the bottom} -body {
    cirfet::tables::lookup $linear ID VGS 0.5 0.4999 0
} -returnCodes error -match glob -result {*VDS 0.4999 is outside the grid, 0.5 to 0.6}

test tables-5.9 {VSB at the top} -body {
    near [cirfet::tables::lookup $linear ID VGS 0.5 0.6 0.5] 1.6e-4
} -result 1

test tables-5.10 {VSB just above the top} -body {
    cirfet::tables::lookup $linear ID VGS 0.5 0.6 0.5001
} -returnCodes error -match glob -result {*VSB 0.5001 is outside the grid, 0 to 0.5}

test tables-5.11 {VSB at the bottom} -body {
    near [cirfet::tables::lookup $linear ID VGS 0.5 0.6 0] 3.2e-4
} -result 1

test tables-5.12 {VSB just below the bottom} -body {
    cirfet::tables::lookup $linear ID VGS 0.5 0.6 -0.0001
} -returnCodes error -match glob -result {*VSB -0.0001 is outside the grid, 0 to 0.5}

test tables-5.13 {VDS a rounding error above the top} -body {
    near [cirfet::tables::lookup $linear ID VGS 0.5 0.6000000000001 0] 3.2e-4
} -result 1

# ends of the range of against

test tables-6.1 {gm/ID at its top} -body {
    near [cirfet::tables::lookup $linear VGS gm/ID 10 0.6 0] 0.4
} -result 1

test tables-6.2 {gm/ID just above its top} -body {
    cirfet::tables::lookup $linear VGS gm/ID 10.001 0.6 0
} -returnCodes error -match glob -result {*gm/ID 10.001 is outside the range 2.5 to 10* at VDS 0.6 VSB 0}

test tables-6.3 {gm/ID at its bottom} -body {
    near [cirfet::tables::lookup $linear VGS gm/ID 2.5 0.6 0] 0.7
} -result 1

test tables-6.4 {gm/ID just below its bottom} -body {
    cirfet::tables::lookup $linear VGS gm/ID 2.499 0.6 0
} -returnCodes error -match glob -result {*gm/ID 2.499 is outside the range 2.5 to 10*}

test tables-6.5 {Cgg just above its top} -body {
    cirfet::tables::lookup $linear ID Cgg 126.01e-15 0.6 0
} -returnCodes error -match glob -result {*Cgg 126.01e-15 is outside the range 9.6e-14 to 1.26e-13*}

test tables-6.6 {Cgg just below its bottom} -body {
    cirfet::tables::lookup $linear ID Cgg 95.99e-15 0.6 0
} -returnCodes error -match glob -result {*Cgg 95.99e-15 is outside the range 9.6e-14 to 1.26e-13*}

test tables-6.8 {gm/ID a rounding error above its top} -body {
    near [cirfet::tables::lookup $linear VGS gm/ID 10.0000000000001 0.6 0] 0.4
} -result 1

# One VDS neighbour covers 95.5 fF and the other does not, so no extrapolation
test tables-6.7 {against inside one VDS neighbour only} -body {
    cirfet::tables::lookup $linear ID Cgg 95.5e-15 0.55 0
} -returnCodes error -match glob -result {*Cgg 95.5e-15 is outside the range 9.6e-14 to 1.26e-13 at VDS 0.6 VSB 0}

# gm/ID branch

test tables-7.1 {gm/ID that rises then falls: strong-inversion side} -body {
    near [cirfet::tables::lookup $peak VGS gm/ID 12 0.6 0] 0.6
} -result 1

test tables-7.2 {between rows above the peak} -body {
    near [cirfet::tables::lookup $peak VGS gm/ID 10 0.6 0] 0.65
} -result 1

test tables-7.3 {at the peak} -body {
    near [cirfet::tables::lookup $peak VGS gm/ID 16 0.6 0] 0.5
} -result 1

test tables-7.4 {just above the peak} -body {
    cirfet::tables::lookup $peak VGS gm/ID 16.001 0.6 0
} -returnCodes error -match glob -result {*gm/ID 16.001 is outside the range 8 to 16*}

test tables-7.5 {just below the last row} -body {
    cirfet::tables::lookup $peak VGS gm/ID 7.999 0.6 0
} -returnCodes error -match glob -result {*gm/ID 7.999 is outside the range 8 to 16*}

test tables-7.6 {ID at a density, from the upper branch} -body {
    near [cirfet::tables::lookup $peak ID gm/ID 12 0.6 0] 1.6e-4
} -result 1

test tables-7.7 {gm/ID that only rises keeps its last row} -body {
    near [cirfet::tables::lookup [cirfet::tables::load [case rising]] VGS gm/ID 16 0.6 0] 0.5
} -result 1

test tables-7.8 {gm/ID that only rises covers no range below its peak} -body {
    cirfet::tables::lookup [cirfet::tables::load [case rising]] VGS gm/ID 12 0.6 0
} -returnCodes error -match glob -result {*gm/ID 12 is outside the range 16 to 16*}

test tables-7.9 {gm/ID that rises again above the peak} -body {
    cirfet::tables::lookup [cirfet::tables::load [case dip]] VGS gm/ID 13 0.6 0
} -returnCodes error -match glob -result {*gm/ID is not monotonic in VGS at VDS 0.6 VSB 0}

test tables-7.10 {equal peaks: the branch starts at the higher VGS} -body {
    near [cirfet::tables::lookup [cirfet::tables::load [case plateau]] VGS gm/ID 16 0.6 0] 0.5
} -result 1

test tables-7.11 {other figures use every row} -body {
    near [cirfet::tables::lookup $peak VGS ID 1e-5 0.6 0] 0.3
} -result 1

# bad lookups

test tables-8.1 {unknown quantity} -body {
    cirfet::tables::lookup $linear Vth VGS 0.5 0.6 0
} -returnCodes error -match glob -result {*no column 'Vth'*}

test tables-8.2 {unknown against} -body {
    cirfet::tables::lookup $linear ID gm/IDS 5 0.6 0
} -returnCodes error -match glob -result {*no column 'IDS' (in 'gm/IDS')*}

test tables-8.3 {figure with two slashes} -body {
    cirfet::tables::lookup $linear gm/ID/ID VGS 0.5 0.6 0
} -returnCodes error -match glob -result {*'gm/ID/ID' is neither a column nor a ratio*}

test tables-8.4 {value not a number} -body {
    cirfet::tables::lookup $linear ID VGS half 0.6 0
} -returnCodes error -match glob -result {*VGS 'half' is not a number}

test tables-8.5 {VDS not a number} -body {
    cirfet::tables::lookup $linear ID VGS 0.5 {} 0
} -returnCodes error -match glob -result {*VDS '' is not a number}

test tables-8.6 {VSB not a number} -body {
    cirfet::tables::lookup $linear ID VGS 0.5 0.6 NaN
} -returnCodes error -match glob -result {*VSB 'NaN' is not a number}

test tables-8.7 {VDS as against is constant in a group} -body {
    cirfet::tables::lookup $linear ID VDS 0.6 0.6 0
} -returnCodes error -match glob -result {*VDS is not monotonic*}

# at_vgs, the sizer's lookup against VGS

test tables-9.1 {at_vgs gives what lookup gives, between rows and grid values} -body {
    set a [cirfet::tables::lookup $linear gm VGS 0.55 0.55 0.25]
    set b [cirfet::tables::at_vgs $linear gm 0.55 0.55 0.25]
    expr {abs($a - $b) <= 1e-12 * abs($a)}
} -result 1

test tables-9.2 {at_vgs at the first and the last row} -body {
    list [expr {[cirfet::tables::at_vgs $linear VGS 0.4 0.5 0] == 0.4}] \
        [expr {[cirfet::tables::at_vgs $linear VGS 0.7 0.5 0] == 0.7}]
} -result {1 1}

test tables-9.3 {at_vgs just past either end of VGS fails} -body {
    list [catch {cirfet::tables::at_vgs $linear ID 0.399 0.5 0}] [catch {cirfet::tables::at_vgs $linear ID 0.701 0.5 0}]
} -result {1 1}

test tables-9.4 {at_vgs reads one column, not a ratio} -body {
    cirfet::tables::at_vgs $linear gm/ID 0.5 0.5 0
} -returnCodes error -match glob -result {*reads one column*}

test tables-9.5 {at_vgs with a garbled bias} -body {
    cirfet::tables::at_vgs $linear ID 0.5V 0.5 0
} -returnCodes error -match glob -result {*VGS '0.5V' is not a number*}

test tables-9.6 {whole-number biases between grid values interpolate as real numbers} -body {
    set table [dict create file whole columns {VGS VDS VSB ID} \
        groups [dict create {0 0} {{0 0 0 10.0} {2 0 0 20.0}} {2 0} {{0 2 0 30.0} {2 2 0 40.0}}] \
        grid {VDS {0 2} VSB 0}]
    list [cirfet::tables::at_vgs $table ID 1 1 0] [cirfet::tables::lookup $table ID VGS 1 1 0]
} -result {25.0 25.0}

# pMOS tables, written here from the linear table with the device pmos

set pmos_folder [file join $root build tests tables pmos]
file delete -force $pmos_folder
file mkdir $pmos_folder
set handle [open [case linear]]
set linear_text [read $handle]
close $handle

proc pmos_case {name text} {
    set file [file join $::pmos_folder $name.tsv]
    set handle [open $file w]
    puts -nonewline $handle $text
    close $handle
    return $file
}

proc as_pmos {text} {
    string map [list "# device\textracted\n" "# device\tpmos\n"] $text
}

# The text with one field of every row changed by script, the value in v
proc rows_map {text index script} {
    set lines {}
    foreach line [split $text \n] {
        set fields [split $line \t]
        if {[string is double -strict [lindex $fields 0]]} {
            set v [lindex $fields $index]
            lset fields $index [eval $script]
        }
        lappend lines [join $fields \t]
    }
    join $lines \n
}

test tables-10.1 {pMOS path beside the nMOS tables} -body {
    cirfet::tables::pmos_path build/tables ss 85
} -result build/tables/pmos/ss_85.tsv

test tables-10.2 {pMOS path of a corner not in the kit} -body {
    cirfet::tables::pmos_path build/tables nokit 27
} -returnCodes error -match glob -result {*unknown corner 'nokit'*}

test tables-10.3 {pMOS table read and looked up as the nMOS table is} -body {
    set table [cirfet::tables::load_pmos [pmos_case tt_27 [as_pmos $linear_text]]]
    list [cirfet::tables::header $table device] \
        [expr {[cirfet::tables::lookup $table ID VGS 0.55 0.55 0.25]
            == [cirfet::tables::lookup $linear ID VGS 0.55 0.55 0.25]}]
} -result {pmos 1}

test tables-10.4 {pMOS table missing} -body {
    cirfet::tables::load_pmos [cirfet::tables::pmos_path [file join $root build tests tables] ff 85]
} -returnCodes error -match glob -result {*tables/pmos/ff_85.tsv: no such file}

test tables-10.5 {pMOS table with a garbled number} -body {
    cirfet::tables::load_pmos [pmos_case garbled [string map {0.00045 0.00045x} [as_pmos $linear_text]]]
} -returnCodes error -match glob -result {*garbled.tsv line 10: '0.00045x' is not a finite number}

test tables-10.6 {pMOS table with ID in the nMOS sense} -body {
    cirfet::tables::load [pmos_case id_signed [rows_map [as_pmos $linear_text] 3 {expr {-$v}}]]
} -returnCodes error -match glob \
    -result {*id_signed.tsv: ID -0.00015 at VGS 0.4, VDS 0.5, VSB 0 is not above zero, but a pMOS table holds magnitudes*}

test tables-10.7 {pMOS table with VDS in the nMOS sense} -body {
    cirfet::tables::load [pmos_case vds_signed [rows_map [as_pmos $linear_text] 1 {expr {-$v}}]]
} -returnCodes error -match glob -result {*vds_signed.tsv: VDS -0.5 at * is below zero*}

test tables-10.8 {pMOS table with a gm of zero} -body {
    cirfet::tables::load [pmos_case gm_zero [rows_map [as_pmos $linear_text] 4 {expr {0}}]]
} -returnCodes error -match glob -result {*gm_zero.tsv: gm 0 at * is not above zero*}

test tables-10.9 {pMOS table with no Cgg column} -body {
    cirfet::tables::load [pmos_case no_cgg [string map {\tCgg\t \tCgX\t} [as_pmos $linear_text]]]
} -returnCodes error -match glob -result {*no_cgg.tsv: the pMOS table has no Cgg column}

test tables-10.10 {nMOS table where a pMOS table is wanted} -body {
    cirfet::tables::load_pmos [case linear]
} -returnCodes error -match glob -result {*tables_linear.tsv is not a pMOS table, its device is 'extracted'}

test tables-10.11 {table with no device where a pMOS table is wanted} -body {
    cirfet::tables::load_pmos [pmos_case no_device [string map [list "# device\textracted\n" ""] $linear_text]]
} -returnCodes error -match glob -result {*no_device.tsv is not a pMOS table, its device is 'none'}

test tables-10.12 {an nMOS table keeps its signs unchecked} -body {
    set table [cirfet::tables::load [pmos_case nmos_signed [rows_map $linear_text 3 {expr {-$v}}]]]
    cirfet::tables::header $table device
} -result extracted

# smooth reading of ID

# A table of ID = f(g, d, s) cubic along each axis, with gm, gds and gmb
# its exact derivatives and gmb linear in VDS: the Hermite reading along
# VGS, VDS and VSB gives f itself between the grid's points.
proc smooth_f {g d s} {
    expr {1e-4 * (1 + $g ** 3 - 2 * $g ** 2 + $d ** 3 + 0.5 * $d ** 2 + $s ** 3 + $g * $d + $g ** 2 * $d
        + $d * $s + $g * $s + $g ** 2 * $s)}
}
proc smooth_gm {g d s} {expr {1e-4 * (3 * $g ** 2 - 4 * $g + $d + 2 * $g * $d + $s + 2 * $g * $s)}}
proc smooth_gds {g d s} {expr {1e-4 * (3 * $d ** 2 + $d + $g + $g ** 2 + $s)}}
proc smooth_gmb {g d s} {expr {-1e-4 * (3 * $s ** 2 + $d + $g + $g ** 2)}}
proc smooth_table {{file smooth.tsv} {columns {VGS VDS VSB ID gm gds gmb}}} {
    set vds {0.05 0.1 0.2 0.3 0.4 0.5}
    set vsb {0 0.25 0.5}
    set groups [dict create]
    foreach d $vds {
        foreach s $vsb {
            set rows {}
            for {set i 0} {$i <= 16} {incr i} {
                set g [expr {0.4 + 0.025 * $i}]
                set values [dict create VGS $g VDS $d VSB $s ID [smooth_f $g $d $s] gm [smooth_gm $g $d $s] \
                    gds [smooth_gds $g $d $s] gmb [smooth_gmb $g $d $s]]
                lappend rows [lmap name $columns {dict get $values $name}]
            }
            dict set groups [list [cirfet::tables::key $d] [cirfet::tables::key $s]] $rows
        }
    }
    dict create file $file columns $columns groups $groups grid [dict create VDS $vds VSB $vsb]
}
set smooth [smooth_table]

test tables-11.1 {smooth_id between the grid's points is the cubic itself} -body {
    set result {}
    foreach {g d s} {0.4375 0.07 0.1 0.61 0.15 0.33 0.7 0.45 0.49 0.5 0.3 0.25 0.8 0.5 0.5} {
        lappend result [near [cirfet::tables::smooth_id $smooth $g $d $s] [smooth_f $g $d $s] 1e-9]
    }
    set result
} -result {1 1 1 1 1}

# above the top VDS, ID goes on along gds and its change over the last
# step: f(0.5) + gds(0.5) 0.1 + 0.5 (gds(0.5) - gds(0.4)) / 0.1 0.01
test tables-11.2 {smooth_id above the top VDS, by hand, up to 0.3 V beyond and no further} -body {
    set g 0.55; set s 0.2
    set top [smooth_gds $g 0.5 $s]
    set expected [expr {[smooth_f $g 0.5 $s] + $top * 0.1 + 0.5 * ($top - [smooth_gds $g 0.4 $s]) / 0.1 * 0.01}]
    list [near [cirfet::tables::smooth_id $smooth $g 0.6 $s] $expected 1e-9] \
        [string is double [cirfet::tables::smooth_id $smooth $g 0.8 $s]] \
        [catch {cirfet::tables::smooth_id $smooth $g 0.8001 $s} message] $message
} -result {1 1 1 {tables: smooth.tsv: VDS 0.8001 is outside the grid, 0.05 to 0.5}}

test tables-11.3 {smooth_id at each edge of the grid holds, just past it fails} -body {
    set result {}
    foreach {g d s} {0.4 0.05 0 0.8 0.5 0.5} {
        lappend result [near [cirfet::tables::smooth_id $smooth $g $d $s] [smooth_f $g $d $s] 1e-9]
    }
    foreach {g d s} {0.399 0.2 0.1 0.801 0.2 0.1 0.6 0.049 0.1 0.6 0.2 -0.001 0.6 0.2 0.501} {
        lappend result [catch {cirfet::tables::smooth_id $smooth $g $d $s}]
    }
    set result
} -result {1 1 1 1 1 1 1}

test tables-11.4 {a table without gmb can't be read smoothly} -body {
    cirfet::tables::smooth_id [smooth_table no_gmb.tsv {VGS VDS VSB ID gm gds}] 0.6 0.2 0.1
} -returnCodes error -result {tables: no_gmb.tsv: no column 'gmb', the table has VGS VDS VSB ID gm gds}

test tables-11.5 {a bias that is no number fails} -body {
    cirfet::tables::smooth_id $smooth 0.6 0.2x 0.1
} -returnCodes error -result {tables: VDS '0.2x' is not a number}

# The cubic through the four nearest points, three where only three are
test tables-11.6 {cubic through four points is exact for a cubic, through three for a parabola} -body {
    set xs {0 1 2 3 4 5}
    set ys [lmap x $xs {expr {$x ** 3 - 2 * $x}}]
    list [near [cirfet::tables::cubic $xs $ys 2.5] [expr {2.5 ** 3 - 5}]] \
        [near [cirfet::tables::cubic $xs $ys 4.75] [expr {4.75 ** 3 - 9.5}]] \
        [near [cirfet::tables::cubic {0 1 2} {0 1 4} 1.5] 2.25] [catch {cirfet::tables::cubic {1} {1} 1}]
} -result {1 1 1 1}

cleanupTests
