# What tests/cases/invariants_make.tcl and tests/cases/mixer_check_make.tcl
# share in writing the trees that signoff leaves: a file writer, the number
# form of a log, and report.json.

proc write {file text} {
    file mkdir [file dirname $file]
    set handle [open $file w]
    puts -nonewline $handle $text
    close $handle
}

# A plain figure in the %e form that ngspice prints; any other text stays
# as it is written
proc number {value} {
    if {[regexp {^[0-9.]+$} $value]} {
        return [format %.10e $value]
    }
    return $value
}

# report.json of the design name, with item the one passing item of its
# spec check; verdict is the verdict's line, empty for none, and spec
# stands in place of the whole spec check where it is given
proc report_json {name item verdict spec} {
    if {$spec eq ""} {
        set spec [string map [list ITEM $item] {"spec": {
            "status": "pass",
            "seconds": 1.0,
            "items": [
                ITEM
            ],
            "figures": {},
            "notes": []
        }}]
    }
    set verdict [expr {$verdict eq "" ? "" : "    $verdict\n"}]
    return [string map [list VERDICT\n $verdict SPEC $spec NAME $name] {{
    "version": "1.6c",
    "name": "NAME",
    "top": null,
VERDICT
    "release": false,
    "not_run": [],
    "figures": {},
    "checks": {
        "lock": {"status": "pass", "seconds": 0.1, "items": [], "figures": {}, "notes": []},
        SPEC
    },
    "inputs": {}
}
}]
}
