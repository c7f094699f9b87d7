# Second simulation of the tables: one point of each table against a direct
# AC simulation of the bare kit device, with the unit's parasitics added by
# hand for the extracted tables.

package provide cirfet::crosscheck 0.1
package require cirfet::tables
package require cirfet::yparam

namespace eval ::cirfet::crosscheck {
    variable point {vgs 0.7 vds 0.6 vsb 0}
    variable limit 0.05
    variable figures {gm Cgg Cgd}
}

# Relative error of each figure, and whether it lies within the limit
proc ::cirfet::crosscheck::compare {tabled measured} {
    variable limit
    variable figures
    set rows {}
    foreach figure $figures {
        foreach {side values} [list table $tabled simulation $measured] {
            if {![dict exists $values $figure]} {
                error "crosscheck: the $side has no $figure"
            }
            if {![::cirfet::ngspice::finite [dict get $values $figure]]} {
                error "crosscheck: $figure of the $side is not a number: '[dict get $values $figure]'"
            }
        }
        set a [dict get $tabled $figure]
        set b [dict get $measured $figure]
        if {$b == 0} {
            error "crosscheck: $figure of the simulation is zero"
        }
        set error [expr {$a / $b - 1}]
        lappend rows [list $figure $a $b $error [expr {abs($error) <= $limit}]]
    }
    return $rows
}

# The table's row at the point, read at a grid point so nothing is interpolated
proc ::cirfet::crosscheck::tabled {table} {
    variable point
    variable figures
    set values [dict create]
    foreach figure $figures {
        dict set values $figure [::cirfet::tables::lookup $table $figure VGS \
            [dict get $point vgs] [dict get $point vds] [dict get $point vsb]]
    }
    return $values
}

proc ::cirfet::crosscheck::one {table device folder} {
    variable point
    set corner [::cirfet::tables::header $table corner]
    set temp [::cirfet::tables::header $table temperature]
    set bias [dict merge $point [list corner $corner temp $temp]]
    set measured [::cirfet::yparam::measure $folder $device $bias]
    return [list [compare [tabled $table] $measured] [dict get $measured Cgd_y21]]
}

# Every table of both devices; returns the report lines and the failures
proc ::cirfet::crosscheck::all {root} {
    set by_hand [::cirfet::yparam::subckt [file join $root tests cases lna_unit_by_hand.spice] lna_unit]
    set bare [::cirfet::yparam::bare 2 2u 1]
    set lines [list "table\tfigure\ttable\tsimulation\terror\tresult"]
    set failed 0
    foreach {folder device kind} [list [file join $root build tables] $by_hand extracted \
            [file join $root build tables bare] $bare bare] {
        foreach corner [::cirfet::tables::corners] {
            foreach temp {0 27 85} {
                set table [::cirfet::tables::load [::cirfet::tables::path $folder $corner $temp]]
                if {[::cirfet::tables::header $table device] ne $kind} {
                    error "crosscheck: the table of $corner $temp in $folder is not of the $kind device"
                }
                set run [file join $root build runs crosscheck ${kind}_${corner}_$temp]
                lassign [one $table $device $run] rows y21
                foreach row $rows {
                    lassign $row figure a b error pass
                    lappend lines [format "%s %s_%s\t%s\t%.4g\t%.4g\t%+.2f%%\t%s" $kind $corner $temp \
                        $figure $a $b [expr {100 * $error}] [expr {$pass ? "pass" : "FAIL"}]]
                    incr failed [expr {!$pass}]
                }
                set cgd [dict get [tabled $table] Cgd]
                lappend lines [format "%s %s_%s\tCgd from Y21\t%.4g\t%.4g\t%+.2f%%\tnot used" \
                    $kind $corner $temp $cgd $y21 [expr {100 * ($cgd / $y21 - 1)}]]
            }
        }
    }
    return [list $lines $failed]
}
