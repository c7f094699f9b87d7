foreach module {netlist sparam bench prediction invariants accuracy} {
    package ifneeded cirfet::$module 0.1 [list source [file join $dir $module.tcl]]
}

# the node model and the sizer, each in the files of its steps
foreach {module files} {lna {lna intercept} sizer {sizer sizer_rows sizer_search sizer_outputs}} {
    package ifneeded cirfet::$module 0.1 [join [lmap file $files {list source [file join $dir $file.tcl]}] \n]
}
