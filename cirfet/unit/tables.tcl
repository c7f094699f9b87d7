# Reader and lookup for the characterisation tables, one per corner and
# temperature. Rows are grouped by (VDS, VSB) and run in VGS, and lookup
# interpolates one figure against another in the manner of the gm/ID
# starter kit, linearly between rows and between grid values. The pMOS
# tables (device pmos) hold magnitudes in the pMOS's own sense, so they
# are read and looked up as the nMOS tables are.

namespace eval ::cirfet::tables {
    variable corners {tt ss ff sf fs}
    variable required {VGS VDS VSB}

    # Grid values closer than this are the same bias point (V)
    variable grid_tolerance 1e-9

    # Rounding slack at the ends of a figure's range, relative to its size
    variable range_tolerance 1e-9

    # how far above the grid's top VDS smooth_id reads ID on (V)
    variable vds_reach 0.3

    # Columns of a pMOS table that hold magnitudes: biases at or above zero,
    # figures above zero
    variable pmos_biases {VGS VDS VSB}
    variable pmos_positive {ID gm Cgg}
}

proc ::cirfet::tables::corners {} {
    variable corners
    return $corners
}

proc ::cirfet::tables::path {folder corner temp} {
    variable corners
    if {$corner ni $corners} {
        error "tables: unknown corner '$corner', expected one of $corners"
    }
    if {![regexp {^-?(0|[1-9][0-9]*)$} $temp]} {
        error "tables: temperature '$temp' is not a whole number of degrees"
    }
    return [file join $folder ${corner}_$temp.tsv]
}

# The pMOS table of a corner and temperature, in the folder pmos beside the
# nMOS tables
proc ::cirfet::tables::pmos_path {folder corner temp} {
    return [path [file join $folder pmos] $corner $temp]
}

# reading

# A leading zero before a digit is refused, because Tcl reads 010 as octal 8
proc ::cirfet::tables::number {text} {
    expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
        && ![regexp {^[-+]?0[0-9]} $text]}
}

# Canonical text of a grid value, so 0.3 and 0.30000000000000004 are one key
proc ::cirfet::tables::key {value} {
    variable keys
    if {![info exists keys($value)]} {
        set keys($value) [format %.9g $value]
    }
    return $keys($value)
}

proc ::cirfet::tables::read_lines {file} {
    if {![file isfile $file]} {
        error "tables: $file: no such file"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    return [split $text \n]
}

proc ::cirfet::tables::fields {line} {
    set fields {}
    foreach field [split [string trimright $line \r] \t] {
        lappend fields [string trim $field]
    }
    return $fields
}

proc ::cirfet::tables::header_line {file number line header} {
    set text [string trimleft [string range $line 1 end]]
    set tab [string first \t $text]
    if {$tab < 0} {
        return $header
    }
    set field [string trim [string range $text 0 $tab-1]]
    set value [string trim [string range $text $tab+1 end]]
    if {[dict exists $header $field]} {
        error "tables: $file line $number: header field '$field' given twice"
    }
    dict set header $field $value
    return $header
}

proc ::cirfet::tables::column_line {file number line} {
    variable required
    set columns [fields $line]
    if {[number [lindex $columns 0]]} {
        error "tables: $file line $number: no column line before the first row"
    }
    foreach name $columns {
        if {$name eq "" || [string first / $name] >= 0 || [number $name]} {
            error "tables: $file line $number: bad column name '$name'"
        }
        if {[llength [lsearch -exact -all $columns $name]] > 1} {
            error "tables: $file line $number: column $name given twice"
        }
    }
    foreach name $required {
        if {$name ni $columns} {
            error "tables: $file line $number: no $name column"
        }
    }
    return $columns
}

proc ::cirfet::tables::row_line {file number line count} {
    set row [fields $line]
    if {[llength $row] != $count} {
        error "tables: $file line $number: [llength $row] fields, expected $count"
    }
    set values {}
    foreach field $row {
        if {![number $field]} {
            error "tables: $file line $number: '$field' is not a finite number"
        }
        set value [expr {double($field)}]
        if {$value != $value || abs($value) > 1.7976931348623157e308} {
            error "tables: $file line $number: '$field' is not a finite number"
        }
        lappend values $value
    }
    return $values
}

proc ::cirfet::tables::load {file} {
    set header [dict create]
    set columns {}
    set groups [dict create]
    set last [dict create]
    set number 0
    foreach line [read_lines $file] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            if {[llength $columns]} {
                error "tables: $file line $number: header comment after the column line"
            }
            set header [header_line $file $number $line $header]
            continue
        }
        if {![llength $columns]} {
            set columns [column_line $file $number $line]
            set vgs [lsearch -exact $columns VGS]
            set vds [lsearch -exact $columns VDS]
            set vsb [lsearch -exact $columns VSB]
            continue
        }
        set row [row_line $file $number $line [llength $columns]]
        set group [list [key [lindex $row $vds]] [key [lindex $row $vsb]]]
        if {[dict exists $last $group] && [lindex $row $vgs] <= [dict get $last $group]} {
            error "tables: $file line $number: VGS [lindex $row $vgs] does not rise\
                above [dict get $last $group] at VDS [lindex $group 0] VSB [lindex $group 1]"
        }
        dict set last $group [lindex $row $vgs]
        dict lappend groups $group $row
    }

    if {![llength $columns]} {
        error "tables: $file: no column line"
    }
    if {![dict size $groups]} {
        error "tables: $file: no rows"
    }
    set table [dict create file $file header $header columns $columns groups $groups]
    dict set table grid [grid $file $groups]
    if {[dict exists $header device] && [dict get $header device] eq "pmos"} {
        check_pmos $table
    }
    return $table
}

# A pMOS table with a bias below zero or an ID, gm or Cgg at or below zero
# was written in the nMOS's sense, or is not a pMOS table
proc ::cirfet::tables::check_pmos {table} {
    variable pmos_biases
    variable pmos_positive
    set file [dict get $table file]
    set columns [dict get $table columns]
    foreach name [concat $pmos_biases $pmos_positive] {
        if {$name ni $columns} {
            error "tables: $file: the pMOS table has no $name column"
        }
    }
    dict for {group rows} [dict get $table groups] {
        foreach row $rows {
            foreach name [concat $pmos_biases $pmos_positive] {
                set value [lindex $row [lsearch -exact $columns $name]]
                if {$name in $pmos_biases ? $value < 0 : $value <= 0} {
                    set at [lmap bias $pmos_biases {
                        format "%s %.6g" $bias [lindex $row [lsearch -exact $columns $bias]]
                    }]
                    error "tables: $file: $name [format %.6g $value] at [join $at {, }] is\
                        [expr {$name in $pmos_biases ? "below zero" : "not above zero"}],\
                        but a pMOS table holds magnitudes in the pMOS's own sense"
                }
            }
        }
    }
}

# A table that must be of the bare pMOS
proc ::cirfet::tables::load_pmos {file} {
    set table [load $file]
    if {![dict exists $table header device] || [dict get $table header device] ne "pmos"} {
        set device [expr {[dict exists $table header device] ? [dict get $table header device] : "none"}]
        error "tables: $file is not a pMOS table, its device is '$device'"
    }
    return $table
}

# Every (VDS, VSB) pair of the grid must have rows, so lookup never
# meets a hole between two neighbouring grid values.
proc ::cirfet::tables::grid {file groups} {
    set vds {}
    set vsb {}
    foreach group [dict keys $groups] {
        lappend vds [lindex $group 0]
        lappend vsb [lindex $group 1]
    }
    set vds [lsort -real -unique $vds]
    set vsb [lsort -real -unique $vsb]
    foreach d $vds {
        foreach s $vsb {
            if {![dict exists $groups [list $d $s]]} {
                error "tables: $file: no rows at VDS $d VSB $s"
            }
        }
    }
    return [dict create VDS $vds VSB $vsb]
}

proc ::cirfet::tables::header {table field} {
    if {![dict exists $table header $field]} {
        error "tables: [dict get $table file]: no header field '$field'"
    }
    return [dict get $table header $field]
}

# lookup

# A column name or a ratio A/B, as column indices
proc ::cirfet::tables::figure {table expression} {
    set columns [dict get $table columns]
    set parts [split $expression /]
    if {[llength $parts] > 2} {
        error "tables: figure '$expression' is neither a column nor a ratio A/B"
    }
    set indices {}
    foreach name $parts {
        set index [lsearch -exact $columns [string trim $name]]
        if {$index < 0} {
            error "tables: [dict get $table file]: no column '[string trim $name]'\
                (in '$expression'), the table has $columns"
        }
        lappend indices $index
    }
    return $indices
}

proc ::cirfet::tables::series {table expression indices rows where} {
    set values {}
    foreach row $rows {
        set value [lindex $row [lindex $indices 0]]
        if {[llength $indices] == 2} {
            set divisor [lindex $row [lindex $indices 1]]
            if {$divisor == 0} {
                error "tables: [dict get $table file]: $expression divides by zero\
                    at VGS [lindex $row [lsearch -exact [dict get $table columns] VGS]] $where"
            }
            set value [expr {$value / $divisor}]
        }
        lappend values $value
    }
    return $values
}

# Weights of the grid values around one bias, one pair for a grid value
# and two for a bias between two of them
proc ::cirfet::tables::weights {table axis value} {
    variable grid_tolerance
    set values [dict get $table grid $axis]
    set low [lindex $values 0]
    set high [lindex $values end]
    if {$value < $low - $grid_tolerance || $value > $high + $grid_tolerance} {
        error "tables: [dict get $table file]: $axis $value is outside the grid, $low to $high"
    }
    foreach grid $values {
        if {abs($value - $grid) <= $grid_tolerance} {
            return [list $grid 1.0]
        }
    }
    for {set i 1} {$i < [llength $values]} {incr i} {
        set upper [lindex $values $i]
        if {$value < $upper} {
            set lower [lindex $values $i-1]
            set fraction [expr {double($value - $lower) / ($upper - $lower)}]
            return [list $lower [expr {1.0 - $fraction}] $upper $fraction]
        }
    }
}

# Index of the gm/ID peak, the last of equal peaks
proc ::cirfet::tables::peak {values} {
    set best 0
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] >= [lindex $values $best]} {
            set best $i
        }
    }
    return $best
}

proc ::cirfet::tables::monotonic {values} {
    set rising 1
    set falling 1
    for {set i 1} {$i < [llength $values]} {incr i} {
        set step [expr {[lindex $values $i] - [lindex $values $i-1]}]
        if {$step <= 0} {
            set rising 0
        }
        if {$step >= 0} {
            set falling 0
        }
    }
    return [expr {[llength $values] == 1 || $rising || $falling}]
}

# Linear interpolation of y at x = value between the bracketing points
proc ::cirfet::tables::bracket {xs ys value} {
    if {[llength $xs] == 1} {
        return [lindex $ys 0]
    }
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x0 [lindex $xs $i-1]
        set x1 [lindex $xs $i]
        if {($value - $x0) * ($value - $x1) <= 0} {
            set fraction [expr {double($value - $x0) / ($x1 - $x0)}]
            set y0 [lindex $ys $i-1]
            set y1 [lindex $ys $i]
            return [expr {$y0 + $fraction * ($y1 - $y0)}]
        }
    }
    error "tables: no bracket for $value"
}

proc ::cirfet::tables::at_group {table quantity against value vds vsb} {
    variable range_tolerance
    set file [dict get $table file]
    set where "at VDS $vds VSB $vsb"
    set rows [dict get $table groups [list $vds $vsb]]
    set xs [series $table $against [figure $table $against] $rows $where]
    set ys [series $table $quantity [figure $table $quantity] $rows $where]

    # strong-inversion branch only
    if {[string map {" " ""} $against] eq "gm/ID"} {
        set first [peak $xs]
        set xs [lrange $xs $first end]
        set ys [lrange $ys $first end]
    }
    if {![monotonic $xs]} {
        error "tables: $file: $against is not monotonic in VGS $where"
    }

    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    set slack [expr {$range_tolerance * max(abs($low), abs($high))}]
    if {$value < $low - $slack || $value > $high + $slack} {
        error "tables: $file: $against $value is outside the range\
            [format %.6g $low] to [format %.6g $high] $where"
    }
    set value [expr {min(max($value, $low), $high)}]
    return [bracket $xs $ys $value]
}

proc ::cirfet::tables::lookup {table quantity against value vds vsb} {
    foreach {name bias} [list $against $value VDS $vds VSB $vsb] {
        if {![string is double -strict $bias] || $bias != $bias} {
            error "tables: $name '$bias' is not a number"
        }
    }
    figure $table $quantity
    figure $table $against

    set result 0.0
    foreach {d vds_weight} [weights $table VDS $vds] {
        foreach {s vsb_weight} [weights $table VSB $vsb] {
            set part [at_group $table $quantity $against $value $d $s]
            set result [expr {$result + $vds_weight * $vsb_weight * $part}]
        }
    }
    return $result
}

# One column at a gate voltage, found by bisection in VGS, which the reader
# holds rising in every group. Faster than lookup against VGS, for the
# sizer's mirror and search, and it gives the same value.
proc ::cirfet::tables::at_vgs {table quantity vgs vds vsb} {
    foreach {name bias} [list VGS $vgs VDS $vds VSB $vsb] {
        if {![string is double -strict $bias] || $bias != $bias} {
            error "tables: $name '$bias' is not a number"
        }
    }
    set column [figure $table $quantity]
    if {[llength $column] != 1} {
        error "tables: at_vgs reads one column, not '$quantity'"
    }
    set column [lindex $column 0]
    set index [lsearch -exact [dict get $table columns] VGS]
    set result 0.0
    foreach {d vds_weight} [weights $table VDS $vds] {
        foreach {s vsb_weight} [weights $table VSB $vsb] {
            set rows [dict get $table groups [list $d $s]]
            set first [lindex $rows 0 $index]
            set last [lindex $rows end $index]
            if {$vgs < $first || $vgs > $last} {
                error "tables: [dict get $table file]: VGS $vgs is outside the range\
                    $first to $last at VDS $d VSB $s"
            }
            # the last row at or under vgs, short of the last row, so that
            # a bias on the top row reads the top step as a bisection would
            set top [expr {[llength $rows] - 1}]
            set low [expr {min([lsearch -sorted -real -bisect -index $index $rows $vgs], max($top - 1, 0))}]
            set high [expr {min($low + 1, $top)}]
            set x0 [lindex $rows $low $index]
            set x1 [lindex $rows $high $index]
            set y0 [lindex $rows $low $column]
            set y1 [lindex $rows $high $column]
            set part [expr {$x1 == $x0 ? $y0 : $y0 + double($vgs - $x0) / ($x1 - $x0) * ($y1 - $y0)}]
            set result [expr {$result + $vds_weight * $vsb_weight * $part}]
        }
    }
    return $result
}

# smooth reading of ID

# ID at a bias between the grid's points by cubic Hermite interpolation
# along each axis, with the table's own gm, gds and gmb as the slopes, so
# that ID and its first derivatives are continuous across the cells: what
# a waveform spanning many cells must read, where at_vgs, linear in VDS
# and VSB, would put its curvature in kinks at the grid's values. gds and
# gmb between VGS rows are the cubic through the four nearest rows.
#
# A cascode's drain swings above the grid's top VDS at the tones' peaks,
# in saturation, so up to vds_reach beyond the top ID goes on from the top
# along gds and its change over the last step. A bias beyond that, or off
# the grid elsewhere, fails with the error code CIRFET TABLES REACH.
proc ::cirfet::tables::smooth_id {table vgs vds vsb} {
    variable grid_tolerance
    variable vds_reach
    foreach {name bias} [list VGS $vgs VDS $vds VSB $vsb] {
        if {![string is double -strict $bias] || $bias != $bias} {
            error "tables: $name '$bias' is not a number"
        }
    }
    set top [lindex [dict get $table grid VDS] end]
    if {$vds > $top + $grid_tolerance && $vds <= $top + $vds_reach} {
        set below [lindex [dict get $table grid VDS] end-1]
        set at_top [smooth_id $table $vgs $top $vsb]
        set slopes {}
        foreach d [list $below $top] {
            set slope 0.0
            foreach {s weight} [smooth_weights $table $vsb] {
                lassign [group_columns $table [list [key $d] [key $s]] {VGS gds}] gates gdss
                set slope [expr {$slope + $weight * [cubic $gates $gdss $vgs]}]
            }
            lappend slopes $slope
        }
        lassign $slopes gds_below gds_top
        set change [expr {($gds_top - $gds_below) / ($top - $below)}]
        set step [expr {$vds - $top}]
        return [expr {$at_top + $gds_top * $step + 0.5 * $change * $step ** 2}]
    }
    foreach {axis value} [list VDS $vds VSB $vsb] {
        set values [dict get $table grid $axis]
        if {$value < [lindex $values 0] - $grid_tolerance || $value > [lindex $values end] + $grid_tolerance} {
            return -code error -errorcode {CIRFET TABLES REACH} "tables: [dict get $table file]:\
                $axis $value is outside the grid, [lindex $values 0] to [lindex $values end]"
        }
        set i [cell $values $value]
        set cells($axis) [lrange $values $i $i+1]
    }

    # along VGS at the four (VDS, VSB) points around the bias
    foreach d $cells(VDS) {
        foreach s $cells(VSB) {
            lassign [group_columns $table [list [key $d] [key $s]] {VGS ID gm gds gmb}] gates ids gms gdss gmbs
            if {$vgs < [lindex $gates 0] - $grid_tolerance || $vgs > [lindex $gates end] + $grid_tolerance} {
                return -code error -errorcode {CIRFET TABLES REACH} "tables: [dict get $table file]:\
                    VGS $vgs is outside the range [lindex $gates 0] to [lindex $gates end] at VDS $d VSB $s"
            }
            set i [cell $gates $vgs]
            set node($d,$s,ID) [hermite [lindex $gates $i] [lindex $gates $i+1] \
                [lindex $ids $i] [lindex $ids $i+1] [lindex $gms $i] [lindex $gms $i+1] $vgs]
            lassign [cubic_weights $gates $vgs $i] first weights
            set last [expr {$first + [llength $weights] - 1}]
            foreach {name column} [list gds $gdss gmb $gmbs] {
                set sum 0.0
                foreach weight $weights y [lrange $column $first $last] {
                    set sum [expr {$sum + $weight * $y}]
                }
                set node($d,$s,$name) $sum
            }
        }
    }

    # along VDS at each VSB, gmb linear between the two
    lassign $cells(VDS) d0 d1
    foreach s $cells(VSB) {
        set along($s,ID) [hermite $d0 $d1 $node($d0,$s,ID) $node($d1,$s,ID) \
            $node($d0,$s,gds) $node($d1,$s,gds) $vds]
        set fraction [expr {double($vds - $d0) / ($d1 - $d0)}]
        set along($s,gmb) [expr {$node($d0,$s,gmb) + $fraction * ($node($d1,$s,gmb) - $node($d0,$s,gmb))}]
    }

    # along VSB, where ID falls by gmb
    lassign $cells(VSB) s0 s1
    return [hermite $s0 $s1 $along($s0,ID) $along($s1,ID) [expr {-$along($s0,gmb)}] \
        [expr {-$along($s1,gmb)}] $vsb]
}

# Linear weights of the VSB grid's values around vsb, {value weight ...}
proc ::cirfet::tables::smooth_weights {table vsb} {
    set values [dict get $table grid VSB]
    set i [cell $values $vsb]
    lassign [lrange $values $i $i+1] low high
    set fraction [expr {double($vsb - $low) / ($high - $low)}]
    return [list $low [expr {1.0 - $fraction}] $high $fraction]
}

# Columns of one (VDS, VSB) group as lists in VGS, read once for each
# table, file and group
proc ::cirfet::tables::group_columns {table group names} {
    variable columns_read
    set key [list [dict get $table file] $group $names]
    if {[info exists columns_read] && [dict exists $columns_read $key]} {
        return [dict get $columns_read $key]
    }
    set columns [dict get $table columns]
    set result {}
    foreach name $names {
        set index [lsearch -exact $columns $name]
        if {$index < 0} {
            error "tables: [dict get $table file]: no column '$name', the table has $columns"
        }
        lappend result [lmap row [dict get $table groups $group] {lindex $row $index}]
    }
    dict set columns_read $key $result
    return $result
}

# The index of the grid's cell that holds value, the last cell for its top
proc ::cirfet::tables::cell {values value} {
    set last [expr {[llength $values] - 2}]
    if {$last < 0} {
        error "tables: a grid of [llength $values] value has no cell"
    }
    set low 0
    set high $last
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {$value < [lindex $values $middle]} {
            set high [expr {$middle - 1}]
        } else {
            set low $middle
        }
    }
    return $low
}

# The cubic Hermite curve from (x0, y0) to (x1, y1) with slopes s0 and s1
proc ::cirfet::tables::hermite {x0 x1 y0 y1 s0 s1 x} {
    set h [expr {double($x1 - $x0)}]
    set t [expr {($x - $x0) / $h}]
    return [expr {(2 * $t ** 3 - 3 * $t ** 2 + 1) * $y0 + ($t ** 3 - 2 * $t ** 2 + $t) * $h * $s0
        + (3 * $t ** 2 - 2 * $t ** 3) * $y1 + ($t ** 3 - $t ** 2) * $h * $s1}]
}

# The cubic through the four points of xs nearest x, three at the ends
# of a short list
proc ::cirfet::tables::cubic {xs ys x} {
    lassign [cubic_weights $xs $x] first weights
    set sum 0.0
    foreach weight $weights y [lrange $ys $first [expr {$first + [llength $weights] - 1}]] {
        set sum [expr {$sum + $weight * $y}]
    }
    return $sum
}

# The Lagrange weights of that cubic as {first weights}, first the index
# of the first of its points, so that two columns over one VGS row read
# them once; i is x's cell of xs where the caller has it
proc ::cirfet::tables::cubic_weights {xs x {i {}}} {
    set count [llength $xs]
    if {$count < 2} {
        error "tables: a cubic needs two points or more, not $count"
    }
    if {$i eq ""} {
        set i [cell $xs $x]
    }
    set first [expr {max(0, min($i - 1, $count - 4))}]
    set last [expr {min($count - 1, $first + 3)}]
    set weights {}
    for {set k $first} {$k <= $last} {incr k} {
        set weight 1.0
        for {set m $first} {$m <= $last} {incr m} {
            if {$m != $k} {
                set weight [expr {$weight * ($x - [lindex $xs $m]) / ([lindex $xs $k] - [lindex $xs $m])}]
            }
        }
        lappend weights $weight
    }
    return [list $first $weights]
}

package provide cirfet::tables 0.1
