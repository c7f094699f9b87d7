# Draws one pair fixture in Magic from the leaf cells of build/mag, by the
# pair's own code at the size that cirfet/layout/pair.tcl lists under the
# name in CIRFET_FIXTURE, which make sets, and writes its .mag and GDS.
set root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists env(CIRFET_FIXTURE)] || $env(CIRFET_FIXTURE) eq ""} {
    puts stderr "fixture: CIRFET_FIXTURE does not name a pair fixture"
    quit -noprompt
}
set magdir [file join $root build mag]
set gdsdir [file join $root build gds]
cd $magdir
addpath $magdir

source [file join $root cells draw.tcl]
source [file join $root cirfet layout tiler.tcl]
source [file join $root cirfet layout pair.tcl]

set found 0
foreach fixture [::cirfet::pair::fixture_list] {
    lassign $fixture cell n1 n2 current mirror
    if {$cell eq $env(CIRFET_FIXTURE)} {
        ::cirfet::draw::start $cell
        ::cirfet::pair::draw $n1 $n2 $mirror $mirror $current
        ::cirfet::draw::finish $cell $magdir
        ::cirfet::draw::write_gds $cell $gdsdir
        set found 1
    }
}
if {!$found} {
    puts stderr "fixture: $env(CIRFET_FIXTURE) is no pair fixture of cirfet/layout/pair.tcl"
}
quit -noprompt
