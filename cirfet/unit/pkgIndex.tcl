foreach module {yparam tables characterise crosscheck report wiring} {
    package ifneeded cirfet::$module 0.1 [list source [file join $dir $module.tcl]]
}
