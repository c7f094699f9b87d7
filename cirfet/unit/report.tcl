# Extracted lna_unit against the bare kit device at fixed gm/ID, as a
# markdown table and as gnuplot charts of fT and Cgd/Cgg.

package require cirfet::tables

namespace eval ::cirfet::report {
    variable gnuplot gnuplot

    # M1 operating region
    variable vds 0.5
    variable vsb 0
    variable densities {8 10 12}

    variable rows {
        fT      {fT (GHz)}  1e-9 %.2f
        Cgg     {Cgg (fF)}  1e15 %.2f
        Cgd     {Cgd (fF)}  1e15 %.2f
        Cgd/Cgg {Cgd/Cgg}   1    %.3f
        Rg      {Rg (ohm)}  1    %.1f
        ID      {ID (uA)}   1e6  %.1f
    }

    # chart sweep in gm/ID (S/A)
    variable chart_first 5.0
    variable chart_last 20.0
    variable chart_step 0.25
}

proc ::cirfet::report::files {folder corner temp} {
    return [list \
        [::cirfet::tables::path [file join $folder bare] $corner $temp] \
        [::cirfet::tables::path $folder $corner $temp]]
}

proc ::cirfet::report::value {table quantity density} {
    variable vds
    variable vsb
    return [::cirfet::tables::lookup $table $quantity gm/ID $density $vds $vsb]
}

proc ::cirfet::report::quotient {bare extracted what} {
    if {$bare == 0} {
        error "report: bare $what is zero"
    }
    return [expr {double($extracted) / $bare}]
}

proc ::cirfet::report::change {bare extracted {what value}} {
    return [format %+.1f%% [expr {100.0 * ([quotient $bare $extracted $what] - 1)}]]
}

proc ::cirfet::report::compare {bare_file extracted_file} {
    variable densities
    variable rows
    set bare [::cirfet::tables::load $bare_file]
    set extracted [::cirfet::tables::load $extracted_file]

    set lines {
        "| gm/ID (S/A) | figure | bare | extracted | change |"
        "|---|---|---|---|---|"
    }
    foreach density $densities {
        foreach {quantity label scale format} $rows {
            set b [value $bare $quantity $density]
            set e [value $extracted $quantity $density]
            set cells [list $density $label \
                [format $format [expr {$b * $scale}]] \
                [format $format [expr {$e * $scale}]] \
                [change $b $e "$quantity at gm/ID $density"]]
            lappend lines "| [join $cells { | }] |"
        }
    }
    return [join $lines \n]
}

proc ::cirfet::report::table {folder} {
    return [compare {*}[files $folder tt 27]]
}

# extracted against bare at one gm/ID, per corner

proc ::cirfet::report::ratio {bare extracted quantity density} {
    return [quotient [value $bare $quantity $density] [value $extracted $quantity $density] \
        "$quantity at gm/ID $density"]
}

proc ::cirfet::report::corner_row {folder corner density} {
    set columns [dict create]
    set cells [list mos_$corner]
    foreach {temp quantities} {0 fT 27 {fT Cgg Cgd Rg} 85 fT} {
        set pair [lmap file [files $folder $corner $temp] {::cirfet::tables::load $file}]
        foreach quantity $quantities {
            dict set columns $quantity,$temp [format %.3f [ratio {*}$pair $quantity $density]]
        }
    }
    foreach column {fT,0 fT,27 fT,85 Cgg,27 Cgd,27 Rg,27} {
        lappend cells [dict get $columns $column]
    }
    return "| [join $cells { | }] |"
}

proc ::cirfet::report::corners {folder {density 10}} {
    set lines [list \
        "| corner | fT, 0 C | fT, 27 C | fT, 85 C | Cgg, 27 C | Cgd, 27 C | Rg, 27 C |" \
        "|---|---|---|---|---|---|---|"]
    foreach corner [::cirfet::tables::corners] {
        lappend lines [corner_row $folder $corner $density]
    }
    return [join $lines \n]
}

# charts

proc ::cirfet::report::program {} {
    variable gnuplot
    set path [auto_execok $gnuplot]
    if {$path eq ""} {
        error "report: gnuplot program '$gnuplot' not found, install the Debian package gnuplot-nox"
    }
    return $path
}

proc ::cirfet::report::sweep {bare extracted} {
    variable chart_first
    variable chart_last
    variable chart_step
    set lines [list "# made by\tcirfet charts" "# gm/ID\tfT bare\tfT extracted\tCgd/Cgg bare\tCgd/Cgg extracted"]
    set count [expr {int(round(($chart_last - $chart_first) / $chart_step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set density [format %.6g [expr {$chart_first + $i * $chart_step}]]
        set fields [list $density]
        foreach quantity {fT Cgd/Cgg} scale {1e-9 1} {
            foreach table [list $bare $extracted] {
                lappend fields [format %.6g [expr {[value $table $quantity $density] * $scale}]]
            }
        }
        lappend lines [join $fields \t]
    }
    return [join $lines \n]
}

proc ::cirfet::report::script {data title charts} {
    variable vds
    variable vsb
    lassign $charts fT ratio
    return [join [list \
        "# made by\tcirfet charts" \
        "set terminal pngcairo noenhanced size 800,560" \
        "set datafile separator tab" \
        "set grid" \
        "set key top right" \
        "set xlabel 'gm/ID (S/A)'" \
        "" \
        "set output '$fT'" \
        "set title 'fT, $title, VDS = $vds V, VSB = $vsb V'" \
        "set ylabel 'fT (GHz)'" \
        "plot '$data' using 1:2 with lines lw 2 title 'bare', '' using 1:3 with lines lw 2 title 'extracted'" \
        "" \
        "set output '$ratio'" \
        "set title 'Cgd/Cgg, $title, VDS = $vds V, VSB = $vsb V'" \
        "set ylabel 'Cgd/Cgg'" \
        "plot '$data' using 1:4 with lines lw 2 title 'bare', '' using 1:5 with lines lw 2 title 'extracted'" \
        "unset output"] \n]
}

proc ::cirfet::report::write {file text} {
    set handle [open $file w]
    puts $handle $text
    close $handle
}

proc ::cirfet::report::png {file} {
    if {![file isfile $file]} {
        return 0
    }
    set handle [open $file rb]
    set magic [read $handle 8]
    close $handle
    return [expr {$magic eq "\x89PNG\r\n\x1a\n"}]
}

# One pair of tables: NAME.tsv, NAME.gp, NAME_fT.png and NAME_cgd_cgg.png in output
proc ::cirfet::report::chart {bare_file extracted_file output name title} {
    set gnuplot [program]
    set bare [::cirfet::tables::load $bare_file]
    set extracted [::cirfet::tables::load $extracted_file]
    set text [sweep $bare $extracted]

    # gnuplot quotes with ' and has no escape inside them
    set output [file normalize $output]
    if {[string first ' $output] >= 0} {
        error "report: chart folder '$output' contains a quote"
    }
    file mkdir $output
    set data [file join $output $name.tsv]
    set gp [file join $output $name.gp]
    set charts [list [file join $output ${name}_fT.png] [file join $output ${name}_cgd_cgg.png]]
    file delete {*}$charts
    write $data $text
    write $gp [script $data $title $charts]

    if {[catch {exec {*}$gnuplot $gp 2>@1} message options]} {
        error "report: gnuplot failed on $gp: $message"
    }
    foreach file $charts {
        if {![png $file]} {
            error "report: gnuplot wrote no PNG $file from $gp"
        }
    }
    return $charts
}

proc ::cirfet::report::charts {folder output} {
    set written {}
    foreach corner [::cirfet::tables::corners] {
        lassign [files $folder $corner 27] bare extracted
        lappend written {*}[chart $bare $extracted $output ${corner}_27 "mos_$corner, 27 C"]
    }
    return $written
}

package provide cirfet::report 0.1
