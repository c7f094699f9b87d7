# Draws the leaf cells, the leaf test arrays and the input and output
# fixtures in Magic, then writes each as .mag under build/mag and as GDS
# under build/gds.
set root [file normalize [file join [file dirname [info script]] ..]]
set magdir [file join $root build mag]
set gdsdir [file join $root build gds]
file mkdir $magdir $gdsdir
cd $magdir
addpath $magdir

source [file join $root cells draw.tcl]
source [file join $root cirfet layout tiler.tcl]

set leaves {lna_unit lna_dummy lna_tie}
foreach cell $leaves {
    source [file join $root cells $cell.tcl]
}

# the signed-off test array, and a longer one whose extra bus length gives
# the gate wiring per unit
foreach {cell per_side} {lna_leaf_array 2 lna_leaf_array4 4} {
    ::cirfet::draw::start $cell
    ::cirfet::tiler::leaf_array $per_side
    ::cirfet::draw::finish $cell $magdir
}

source [file join $root cells lna_unit_strap.tcl]

# the input fixture: one side's Cc, Rb and gate strap, at the sizer's sizes
lappend auto_path [file join $root cirfet]
package require cirfet::sizer
source [file join $root cirfet layout core.tcl]
::cirfet::draw::start lna_input
::cirfet::core::fixture $::cirfet::sizer::cc_side [dict get $::cirfet::sizer::rb l]
::cirfet::draw::finish lna_input $magdir

# the output fixture: both sides' C1 and straps over pieces of the drain
# buses; the pair fixtures are drawn one to a run by cells/fixture.tcl
source [file join $root cirfet layout pair.tcl]
::cirfet::draw::start lna_output
::cirfet::core::output_fixture $::cirfet::core::c1_fixture
::cirfet::draw::finish lna_output $magdir

# Magic's rules are a quick look only: the kit's KLayout deck in signoff
# judges, and a planted DRC fault must still build.
foreach cell [concat $leaves lna_leaf_array lna_leaf_array4 lna_unit_strap lna_input lna_output] {
    ::cirfet::draw::write_gds $cell $gdsdir
}
quit -noprompt
