foreach module {ngspice complex limits design passives after_signoff} {
    package ifneeded cirfet::$module 0.1 [list source [file join $dir $module.tcl]]
}
