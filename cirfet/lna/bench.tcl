# Our own runs of the bench decks under benches/, for their known answers
# and second simulations. A deck is made as signoff makes it: the corner's
# models, temperature and params ahead of the deck, $ROOT set for ngspice,
# and the circuit under test in place of the one line that includes the
# fixture.

package provide cirfet::bench 0.1
package require cirfet::ngspice
package require cirfet::limits
package require cirfet::design
package require cirfet::sparam

namespace eval ::cirfet::bench {
    variable fixture {.include $ROOT/benches/lna_fixture.inc}

    # the core's instance in the fixture
    variable core xcore
}

proc ::cirfet::bench::read_text {file what} {
    if {![file isfile $file]} {
        error "bench: $what not found: $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# The corner of the specification named name, as the limits reader gives it
proc ::cirfet::bench::corner {limits name} {
    foreach corner [dict get [::cirfet::limits::load $limits] corners] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "bench: the specification $limits has no corner $name"
}

# Models, temperature and params of a corner. The passives follow the
# corner's res and cap, typical where it sets none, as in signoff's runs.
proc ::cirfet::bench::header {corner} {
    set lines [list ".lib cornerMOSlv.lib mos_[dict get $corner process]"]
    foreach {key lib} {res cornerRES.lib cap cornerCAP.lib} {
        set value [expr {[dict exists $corner $key] ? [dict get $corner $key] : "typ"}]
        lappend lines ".lib $lib ${key}_$value"
    }
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    if {[dict exists $corner params]} {
        dict for {name value} [dict get $corner params] {
            lappend lines ".param $name=$value"
        }
    }
    return $lines
}

# An extracted cell is flat, so the inner node xcore.xpair.xp of the
# schematic is xcore.xpair_xp there: the instance names under the core's
# instance are joined to the net with underscores.
proc ::cirfet::bench::flatten {text instance} {
    set pattern "(^|\[^\\w.\])([string map {. \\.} $instance]\\.)((x\\w*\\.)+)"
    while {[regexp -nocase -indices $pattern $text -> - - tail]} {
        set text [string replace $text {*}$tail [string map {. _} [string range $text {*}$tail]]]
    }
    return $text
}

# The text of a bench deck at a corner with cells, a list of files to
# include ahead of it (the circuit under test), and the fixture's line
# replaced by dut, a file, where one is given. line is the fixture's line,
# the LNA's where it is empty. bench is the sized design's bench.sp (its
# models, reference current and band), which signoff's configuration
# includes in the same place, or empty. ngspice reads $ROOT in a path from
# the environment, which run sets.
proc ::cirfet::bench::deck {root file corner cells {dut {}} {form schematic} {line {}} {bench {}}} {
    variable fixture
    variable core
    if {$line eq ""} {
        set line $fixture
    }
    set text [read_text $file "bench deck"]
    set lines [split $text \n]
    set title [lindex $lines 0]
    if {$title eq "" || [string index $title 0] eq "."} {
        error "bench: $file has no title line"
    }
    set body [join [lrange $lines 1 end] \n]
    if {$dut ne ""} {
        set count [regexp -all -line "^[string map {. \\. $ \\$} $line]\\s*\$" $body]
        if {$count != 1} {
            error "bench: $file includes the fixture $count times, not once"
        }
        regsub -line "^[string map {. \\. $ \\$} $line]\\s*\$" $body ".include [file normalize $dut]" body
    }
    if {$form eq "extracted"} {
        set body [flatten $body $core]
    } elseif {$form ne "schematic"} {
        error "bench: no form '$form', expected schematic or extracted"
    }
    set includes {}
    if {$bench ne ""} {
        read_text $bench "bench models"
        lappend includes ".include [file normalize $bench]"
    }
    foreach cell $cells {
        read_text $cell "netlist"
        lappend includes ".include [file normalize $cell]"
    }
    return [join [concat [list $title] [header $corner] $includes [list $body]] \n]
}

# Runs a bench deck at the named corner of the specification in folder and
# returns every figure that it prints, with those of wanted required. cells
# holds the netlists of the core. options may give dut (see deck), form
# (schematic or extracted, as cells hold the core), fixture (the line that
# dut replaces, the mixer's for its benches), limits (another
# specification), bench (the design's bench.sp, see deck), and temp and
# params that replace the corner's own.
proc ::cirfet::bench::run {root file corner_name folder cells wanted {options {}}} {
    set options [dict merge [dict create dut {} form schematic fixture {} bench {} \
        limits [file join $root signoff lna.limits.toml]] $options]
    dict for {key value} $options {
        if {$key ni {dut form fixture limits temp params bench}} {
            error "bench: no option $key"
        }
    }
    set corner [corner [dict get $options limits] $corner_name]
    if {[dict exists $options temp]} {
        dict set corner temp [dict get $options temp]
    }
    if {[dict exists $options params]} {
        dict for {name value} [dict get $options params] {
            if {![dict exists $corner params $name]} {
                error "bench: corner $corner_name has no param $name to replace"
            }
            dict set corner params $name $value
        }
    }
    set text [deck $root $file $corner $cells [dict get $options dut] [dict get $options form] \
        [dict get $options fixture] [dict get $options bench]]
    return [::cirfet::ngspice::run $folder $text $wanted [list ROOT [file normalize $root]]]
}

# The sparam bench's post step: the figures of the sweeps that a run wrote
# in folder, with the band of the design input and the S11 bound of its
# specification
proc ::cirfet::bench::sparam_post {root design_file folder} {
    set design [::cirfet::design::load $design_file $root]
    set limits [file join $root [dict get $design specification]]
    set bound {}
    foreach row [::cirfet::limits::binding $limits] {
        if {[dict get $row name] eq "s11_band"} {
            if {![dict exists $row max]} {
                error "bench: the s11_band row of $limits has no max"
            }
            set bound [dict get $row max]
        }
    }
    if {$bound eq ""} {
        error "bench: $limits has no binding row s11_band"
    }
    return [::cirfet::sparam::report $folder [dict get $design band] $bound]
}

# A second reading of NF at one frequency: the noise bench's circuit with
# its analysis replaced by one point whose device contributions ngspice
# lists. F is the sum of every device's output noise over the source's.
proc ::cirfet::bench::noise_contributions {root corner_name folder cells frequency {options {}}} {
    set options [dict merge [dict create form schematic bench {} \
        limits [file join $root signoff lna.limits.toml]] $options]
    dict for {key value} $options {
        if {$key ni {form limits bench}} {
            error "bench: no option $key"
        }
    }
    set corner [corner [dict get $options limits] $corner_name]
    set lines [split [deck $root [file join $root benches noise.sp] $corner $cells {} \
        [dict get $options form] {} [dict get $options bench]] \n]
    set first [lsearch -regexp $lines {^noise\s}]
    set last [lsearch -exact $lines .endc]
    if {$first < 0 || $last < $first} {
        error "bench: the noise bench has no noise analysis before .endc"
    }
    set lines [lreplace $lines $first $last-1 \
        "noise v(outp, outn) vsource lin 1 $frequency $frequency 1" \
        "setplot noise1" \
        "print all > contributions.txt"]
    ::cirfet::ngspice::run $folder [join $lines \n] {} [list ROOT [file normalize $root]]
    return [contributions [file join $folder contributions.txt] $frequency]
}

# The listed contributions as {nf_db sum spectrum source}, in V^2/Hz. A
# device's parts (onoise_x_thermal and the like) are left out of the sum,
# because its own total already holds them.
proc ::cirfet::bench::contributions {file frequency} {
    set values [dict create]
    foreach line [split [read_text $file "noise contributions"] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S.*?)\s+=\s+(\S+)\s*$} $line -> name value]} {
            error "bench: $file: unread line '$line'"
        }
        if {![::cirfet::ngspice::finite $value]} {
            error "bench: $file: $name is not a number: '$value'"
        }
        dict lappend values $name [expr {double($value)}]
    }
    foreach name {frequency onoise_spectrum onoise_rsource} {
        if {![dict exists $values $name]} {
            error "bench: $file lists no $name"
        }
    }
    if {abs([dict get $values frequency] / $frequency - 1) > 1e-9} {
        error "bench: $file is at [dict get $values frequency] Hz, not $frequency"
    }
    set names [lsearch -all -inline -glob [dict keys $values] onoise_*]
    set sum 0.0
    foreach name $names {
        if {$name eq "onoise_spectrum"} {
            continue
        }
        set part 0
        foreach other $names {
            if {$other ne $name && [string match "${other}\[_ \]*" $name]} {
                set part 1
                break
            }
        }
        if {!$part} {
            foreach value [dict get $values $name] {
                set sum [expr {$sum + $value ** 2}]
            }
        }
    }
    set spectrum [expr {[dict get $values onoise_spectrum] ** 2}]
    set source [expr {[dict get $values onoise_rsource] ** 2}]
    if {abs($sum / $spectrum - 1) > 0.01} {
        error "bench: the contributions in $file sum to [format %.4g $sum] V^2/Hz,\
            not the [format %.4g $spectrum] of the whole output"
    }
    return [dict create nf_db [expr {10 * log10($sum / $source)}] sum $sum spectrum $spectrum source $source]
}
