# Tiles the LNA's layout from the leaf cells and the sized values, in Magic:
# lna_pair, then lna_core around it. The design's folder under build/ comes
# from CIRFET_OUT, which make sets: its sizing.tcl is read, and .mag, GDS and
# LEF are written under it, beside the leaf cells of build/mag.
set root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists env(CIRFET_OUT)] || $env(CIRFET_OUT) eq ""} {
    puts stderr "tile: CIRFET_OUT does not name the design's build folder"
    quit -noprompt
}
set out [file join $root $env(CIRFET_OUT)]
set leaves [file join $root build mag]
set magdir [file join $out mag]
set gdsdir [file join $out gds]
set lefdir [file join $out lef]
file mkdir $magdir $gdsdir $lefdir
cd $magdir
addpath $leaves

source [file join $root cells draw.tcl]
source [file join $root cirfet layout tiler.tcl]
source [file join $root cirfet layout pair.tcl]
source [file join $root cirfet layout core.tcl]

# sized values, comments left out
set handle [open [file join $out sizing.tcl]]
set sizing [join [lsearch -all -inline -not -regexp [split [read $handle] \n] {^\s*#}] \n]
close $handle
set units [dict get $sizing units]

::cirfet::draw::start lna_pair
set geometry [::cirfet::pair::draw [dict get $units m1] [dict get $units m2] [dict get $units mb] \
    [dict get $units mbc] [dict get $sizing current]]
::cirfet::draw::finish lna_pair $magdir

::cirfet::draw::start lna_core
::cirfet::tiler::place lna_pair pair 0 0
::cirfet::core::draw $geometry $sizing
::cirfet::draw::finish lna_core $magdir

# Magic's rules are a quick look only: the kit's KLayout deck in signoff judges
foreach cell {lna_pair lna_core} {
    ::cirfet::draw::write_gds $cell $gdsdir
}
# LEF of the core, its first line naming the step that made it
load lna_core
lef write [file join $lefdir lna_core.lef]
set handle [open [file join $lefdir lna_core.lef]]
set lef [read $handle]
close $handle
set handle [open [file join $lefdir lna_core.lef] w]
puts -nonewline $handle "# made by make layout (cells/tile.tcl, Magic lef write)\n$lef"
close $handle

quit -noprompt
