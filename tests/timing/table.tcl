# Tables of where a CI run's time went, in Markdown, from the log that
# tests/timing/steptime wrote for each recipe line, the run's output and
# signoff's run folders. Usage: tclsh table.tcl STEPLOG CI_OUTPUT ROOT
lassign $argv steplog output root
foreach file [list $steplog $output] {
    if {![file isfile $file]} {
        puts stderr "timing: no file $file"
        exit 1
    }
}

proc lines {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    return [split [string trimright $text \n] \n]
}

# The step that a recipe line belongs to, or {} for a line too small to
# name. A make under make holds the steps that follow it in the table.
proc step {line} {
    set patterns {
        {^make +(-j\S+ )?(DESIGN=\S+ )?(\S+ \S+)}      {make %s%s%s ...}
        {^bin/cirfet characterise \S+ \S+ (\S+)}       {characterise, %s tables}
        {^CIRFET_FIXTURE=}                              {pair fixtures drawn in Magic}
        {^signoff extract -D leaf=lna_pair_}            {pair fixtures extracted}
        {cells/build.tcl}                               {leaf cells drawn in Magic}
        {^signoff extract -D leaf=(\S+)}                {%s extracted}
        {^signoff extract signoff/(\S+)\.toml (\S+)}    {%2$s of %1$s extracted}
        {^bin/cirfet size designs/(\S+)\.tcl}          {%s sized}
        {^CIRFET_OUT=build/(\S+) magic}                 {%s tiled}
        {extblock.py}                                   {EXTBlock over Rb}
        {^tclsh tests/all.tcl}                          {unit tests}
        {^bin/cirfet check tables}                      {check-tables}
        {check prediction \$form designs/(\S+)\.tcl}   {check-prediction of %s}
        {check guard-ring}                              {check-guard-ring}
        {^bin/cirfet charts}                            {charts}
        {^bin/cirfet fixtures}                          {pair fixtures' schematics}
        {^bin/cirfet check invariants designs/(\S+)\.tcl} {check-invariants of %s}
        {^bin/cirfet check accuracy designs/(\S+)\.tcl} {check-accuracy of %s}
        {^bin/cirfet check mixer}                       {check-mixer}
        {^signoff run signoff/(\S+)\.toml}              {signoff run %s}
    }
    foreach {pattern name} $patterns {
        set match [regexp -inline -- $pattern $line]
        if {[llength $match]} {
            return [format $name {*}[lrange $match 1 end]]
        }
    }
    return {}
}

# make steps, in the project and in signoff's fault copies
set steps [dict create]
foreach entry [lines $steplog] {
    set fields [split $entry \t]
    if {[llength $fields] != 6} {
        puts stderr "timing: a line of $steplog has [llength $fields] fields: $entry"
        exit 1
    }
    lassign $fields start wall cpu code folder line
    set name [step $line]
    if {$name eq ""} {
        set name "other recipe lines"
    }
    set where [expr {[file normalize $folder] eq [file normalize $root] ? "project" : "fault copies"}]
    set key [list $where $name]
    if {![dict exists $steps $key]} {
        dict set steps $key {runs 0 wall 0.0 cpu 0.0 first 0}
        dict set steps $key first $start
    }
    dict with steps $key {
        incr runs
        set wall [expr {$wall + [lindex $fields 1]}]
        set cpu [expr {$cpu + [lindex $fields 2]}]
    }
}
puts "| where | make step | runs | wall s, summed | CPU s |"
puts "|---|---|---|---|---|"
foreach where {project {fault copies}} {
    set keys [lsort -command [list apply {{steps a b} {
        expr {[dict get $steps $a first] < [dict get $steps $b first] ? -1 : 1}
    }} $steps] [lsearch -all -inline -index 0 [dict keys $steps] $where]]
    foreach key $keys {
        dict with steps $key {
            puts [format "| %s | %s | %d | %.0f | %.0f |" $where [lindex $key 1] $runs $wall $cpu]
        }
    }
}

# signoff's checks, each under the run that printed it
puts ""
puts "| signoff run | check | verdict | wall s |"
puts "|---|---|---|---|"
set config ""
foreach line [lines $output] {
    if {[regexp {^signoff \S+: (\S+) \(} $line -> name]} {
        set config $name
    } elseif {[regexp {^(PASS|FAIL|OPEN|ERROR)\s+(\S+)\s+.*, (\d+) s$} $line -> verdict check seconds]} {
        puts "| $config | $check | $verdict | $seconds |"
    }
}

# each bench's runs, one thread each, so their seconds are CPU seconds
puts ""
puts "| signoff run | bench | runs | seconds |"
puts "|---|---|---|---|"
foreach folder [lsort [glob -nocomplain -type d [file join $root build signoff * spec *]]] {
    set config [file tail [file dirname [file dirname $folder]]]
    set runs 0
    set seconds 0
    foreach command [glob -nocomplain [file join $folder * run.log.cmd]] {
        set log [file rootname $command]
        if {[file exists $log]} {
            incr runs
            incr seconds [expr {[file mtime $log] - [file mtime $command]}]
        }
    }
    puts "| $config | [file tail $folder] | $runs | $seconds |"
}
