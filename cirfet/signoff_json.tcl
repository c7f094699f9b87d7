# Reader of signoff's report.json for the checks that run after `signoff
# run`: the run finished with a verdict and its spec check ran with items.
# Each message begins with the caller's name.

package provide cirfet::signoff_json 0.1
package require json

namespace eval ::cirfet::signoff_json {}

proc ::cirfet::signoff_json::read_text {prefix file what} {
    if {![file isfile $file]} {
        error "$prefix: $what $file: no such file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# whether the nested dict value holds the path of keys
proc ::cirfet::signoff_json::holds {value path} {
    foreach key $path {
        if {![string is list $value] || [llength $value] % 2 || ![dict exists $value $key]} {
            return 0
        }
        set value [dict get $value $key]
    }
    return 1
}

proc ::cirfet::signoff_json::read_report {prefix file} {
    set text [read_text $prefix $file report]
    if {![::json::validate $text] || [catch {::json::many-json2dict $text} values]} {
        error "$prefix: report $file is not JSON"
    }
    if {[llength $values] != 1} {
        error "$prefix: report $file holds [llength $values] JSON values, not one"
    }
    set report [lindex $values 0]
    if {[string index [string trim $text] 0] ne "\{"} {
        error "$prefix: report $file is not a JSON object"
    }
    if {![holds $report verdict] || [dict get $report verdict] in {"" null}} {
        error "$prefix: report $file has no verdict"
    }
    if {![holds $report {checks spec}]} {
        error "$prefix: report $file has no checks.spec, so the spec check did not run"
    }
    if {![holds $report {checks spec items}] || ![llength [dict get $report checks spec items]]} {
        error "$prefix: report $file has no items in checks.spec"
    }
    foreach item [dict get $report checks spec items] {
        if {![holds $item name] || ![holds $item status]} {
            error "$prefix: report $file has an item without name or status in checks.spec"
        }
    }
    return $report
}
