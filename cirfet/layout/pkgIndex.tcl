foreach module {tiler pair} {
    package ifneeded cirfet::$module 0.1 [list source [file join $dir $module.tcl]]
}
