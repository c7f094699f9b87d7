foreach module {draw tiler pair ngspice yparam tables characterise crosscheck report limits design wiring passives complex lna sizer netlist prediction sparam bench invariants accuracy mixer mixer_check after_signoff} {
    set file [file join $dir $module.tcl]
    if {[file exists $file]} {
        package ifneeded cirfet::$module 0.1 [list source $file]
    }
}
