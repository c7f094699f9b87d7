# ngspice batch runs in their own folders, and the 4-port copy of an extracted subckt

namespace eval ::cirfet::ngspice {
    variable program ngspice
    variable kit ihp-sg13g2
}

proc ::cirfet::ngspice::spiceinit {} {
    variable kit
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "ngspice: PDK_ROOT is not set, so the kit's .spiceinit can't be found"
    }
    set file [file join $::env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]
    if {![file isfile $file]} {
        error "ngspice: kit .spiceinit not found: $file"
    }
    return $file
}

proc ::cirfet::ngspice::run_file {folder deckfile figures} {
    if {$deckfile eq "" || ![file isfile $deckfile]} {
        error "ngspice: deck file not found: '$deckfile'"
    }
    set channel [open $deckfile r]
    set deck [read $channel]
    close $channel
    return [run $folder $deck $figures]
}

# Writes the deck as deck.sp in folder, runs it there and returns the
# printed figures. ngspice prints vector names in lower case, so figures are
# looked up in lower case. environment holds more variables for the child.
proc ::cirfet::ngspice::run {folder deck figures {environment {}}} {
    variable program
    variable kit

    if {$folder eq ""} {
        error "ngspice: no run folder given"
    }
    if {[string trim $deck] eq ""} {
        error "ngspice: empty deck for $folder"
    }
    set executable [auto_execok $program]
    if {$executable eq ""} {
        error "ngspice: '$program' not found on PATH"
    }
    set init [spiceinit]

    set folder [file normalize $folder]
    file mkdir $folder
    file copy -force $init [file join $folder .spiceinit]
    # ngspice 45 runs two threads whatever OMP_NUM_THREADS says, unless told
    set channel [open [file join $folder .spiceinit] a]
    puts $channel "set num_threads=1"
    close $channel
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set log [file join $folder ngspice.log]

    # child environment, restored below. A waiting OpenMP thread spins by
    # default, which made eight decks side by side run eight times slower.
    set saved [dict create]
    foreach {name value} [concat [list PDK $kit OMP_NUM_THREADS 1 OMP_WAIT_POLICY PASSIVE] $environment] {
        if {[info exists ::env($name)]} {
            dict set saved $name [list 1 $::env($name)]
        } else {
            dict set saved $name [list 0 {}]
        }
        set ::env($name) $value
    }
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec {*}$executable -b deck.sp >& $log} message options]
    } finally {
        cd $here
        dict for {name entry} $saved {
            lassign $entry existed value
            if {$existed} {
                set ::env($name) $value
            } else {
                unset -nocomplain ::env($name)
            }
        }
    }

    set output ""
    if {[file isfile $log]} {
        set channel [open $log r]
        set output [read $channel]
        close $channel
    }
    if {$status} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set why "exit status [lindex $code 2]"}
            CHILDKILLED {set why "killed by [lindex $code 2]"}
            default {set why $message}
        }
        error "ngspice: $why in $folder\n[tail $output]"
    }
    return [figures $output $figures $folder]
}

proc ::cirfet::ngspice::tail {text {count 12}} {
    return [join [lrange [split [string trimright $text] \n] end-[expr {$count - 1}] end] \n]
}

proc ::cirfet::ngspice::error_line {line} {
    return [regexp -nocase {^\s*(error|fatal)\M|\maborted\M|^\s*doanalyses:} $line]
}

# A plain decimal number that is finite as a double. ngspice writes nan and
# inf as text, and Tcl would read both, and 1e999 too, as a double. A
# leading zero before a digit is refused, because Tcl reads 010 as octal 8.
proc ::cirfet::ngspice::finite {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
            || [regexp {^[-+]?0[0-9]} $text]} {
        return 0
    }
    return [expr {![catch {expr {double($text)}} value] && abs($value) <= 1e300}]
}

# Every line of the form 'name = value' is a figure and must hold a plain
# finite number.
proc ::cirfet::ngspice::figures {output wanted {where log}} {
    set result [dict create]
    foreach line [split $output \n] {
        if {[error_line $line]} {
            error "ngspice: error in $where: [string trim $line]"
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s+=\s+(\S+)\s*$} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        if {![finite $value]} {
            error "ngspice: figure $name in $where is not a number: '$value'"
        }
        if {[dict exists $result $name]} {
            error "ngspice: figure $name printed twice in $where"
        }
        dict set result $name [expr {double($value)}]
    }
    foreach name $wanted {
        if {![dict exists $result [string tolower $name]]} {
            error "ngspice: figure $name not printed in $where"
        }
    }
    return $result
}

# Joins continuation lines, so that each entry is one SPICE statement
proc ::cirfet::ngspice::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc ::cirfet::ngspice::words {line} {
    return [regexp -all -inline {\S+} $line]
}

# Magic leaves the substrate of a cell without a tie as an internal node.
# The copy renames that node to port and appends it to the .subckt line,
# and gives the subckt the name rename where one is given.
proc ::cirfet::ngspice::expose_substrate {source target subckt {node vss} {port B} {rename {}}} {
    if {![file isfile $source]} {
        error "substrate: extracted netlist not found: $source"
    }
    set channel [open $source r]
    set lines [logical_lines [read $channel]]
    close $channel

    set header -1
    set ending -1
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set words [words [lindex $lines $i]]
        set keyword [string tolower [lindex $words 0]]
        if {$header < 0 && $keyword eq ".subckt"
                && [string equal -nocase [lindex $words 1] $subckt]} {
            set header $i
        } elseif {$header >= 0 && $keyword eq ".ends"} {
            set ending $i
            break
        }
    }
    if {$header < 0 || $ending < 0} {
        error "substrate: subckt $subckt not found in $source"
    }

    set heading [words [lindex $lines $header]]
    set split [llength $heading]
    for {set i 2} {$i < [llength $heading]} {incr i} {
        set word [lindex $heading $i]
        if {[string first = $word] >= 0 || [string equal -nocase $word params:]} {
            set split $i
            break
        }
    }
    set ports [lrange $heading 2 [expr {$split - 1}]]
    foreach name [list $node $port] {
        if {[lsearch -nocase -exact $ports $name] >= 0} {
            error "substrate: $name is already a port of $subckt in $source"
        }
    }
    set heading [linsert $heading $split $port]
    if {$rename ne ""} {
        lset heading 1 $rename
    }

    set found 0
    set body {}
    for {set i [expr {$header + 1}]} {$i < $ending} {incr i} {
        set line [lindex $lines $i]
        if {[string index [string trimleft $line] 0] eq "*"} {
            lappend body $line
            continue
        }
        set renamed {}
        foreach word [words $line] {
            if {[string equal -nocase $word $node]} {
                set word $port
                set found 1
            } elseif {[string equal -nocase $word $port]} {
                error "substrate: node $port already used in $subckt in $source"
            }
            lappend renamed $word
        }
        lappend body [join $renamed " "]
    }
    if {!$found} {
        error "substrate: node $node not found in subckt $subckt in $source"
    }

    set ends [lindex $lines $ending]
    if {$rename ne "" && [llength [words $ends]] > 1} {
        set ends ".ends $rename"
    }
    set copy [list "* made by cirfet::ngspice::expose_substrate from [file normalize $source]"]
    lappend copy {*}[lrange $lines 0 [expr {$header - 1}]]
    lappend copy [join $heading " "] {*}$body $ends
    lappend copy {*}[lrange $lines $ending+1 end]
    file mkdir [file dirname $target]
    set channel [open $target w]
    puts -nonewline $channel [join $copy \n]
    close $channel
    return $target
}

package provide cirfet::ngspice 0.1
