package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root cirfet]
package require cirfet::limits

set cases [file join $root tests cases]
set lna [file join $root signoff lna.limits.toml]

proc case {name} {
    return [file join $::cases limits_$name.toml]
}

proc names {rows} {
    set names {}
    foreach row $rows {
        lappend names [dict get $row name]
    }
    return $names
}

# the specification's file

test limits-1.1 {kind and kit} -body {
    set limits [cirfet::limits::load $lna]
    list [dict get $limits kind] [dict get $limits kit]
} -result {analog ihp-sg13g2}

test limits-1.2 {corners in file order} -body {
    names [dict get [cirfet::limits::load $lna] corners]
} -result {tt_0c tt_85c ss_0c ss_85c ff_0c ff_85c}

test limits-1.3 {a corner's keys} -body {
    lindex [dict get [cirfet::limits::load $lna] corners] 2
} -result {name ss_0c process ss vdd 1.2 temp 0 res wcs cap wcs params {ind_q 10 bond_l 0.6e-9 bond_r 0.2 bond_k 0.25}}

test limits-1.4 {spec rows} -body {
    names [dict get [cirfet::limits::load $lna] specs]
} -result {s11_band s21_center s12_band nf_band iip3 supply_current stability nf_band_stretch s11_yield}

test limits-1.5 {a stretch row with samples} -body {
    lindex [dict get [cirfet::limits::load $lna] specs] end
} -result {name s11_yield figure sparam.s11_pass min 1 about {share of 40 fixed-seed mismatch samples whose worst S11 in band is -10 dB or less} samples 40 statistic mean stretch true}

test limits-1.6 {binding rows leave out the stretch rows} -body {
    names [cirfet::limits::binding $lna]
} -result {s11_band s21_center s12_band nf_band iip3 supply_current stability}

test limits-1.7 {stated passives} -body {
    cirfet::limits::params $lna
} -result {ind_q 10 bond_l 0.6e-9 bond_r 0.2 bond_k 0.25}

test limits-1.8 {comments after values, and a # inside a string} -body {
    set limits [cirfet::limits::load [case comments]]
    list [dict get [lindex [dict get $limits specs] 0] unit] \
        [dict get [lindex [dict get $limits corners] 0] params bond_k]
} -result {{dB # not a comment} 0.25}

# unreadable files

test limits-2.1 {missing file} -body {
    cirfet::limits::load [case absent]
} -returnCodes error -match glob -result {*limits_absent.toml: no such file}

test limits-2.2 {line with no =} -body {
    cirfet::limits::load [case garbled]
} -returnCodes error -match glob -result {*limits_garbled.toml line 7: cannot read 'vdd 1.2'}

test limits-2.3 {number with a unit} -body {
    cirfet::limits::load [case garbled_number]
} -returnCodes error -match glob \
    -result {*limits_garbled_number.toml line 14: min: cannot read value '14dB'}

test limits-2.4 {unterminated string} -body {
    cirfet::limits::load [case open_string]
} -returnCodes error -match glob -result {*limits_open_string.toml line 15: unit: unterminated string}

test limits-2.5 {unterminated inline table} -body {
    cirfet::limits::load [case open_table]
} -returnCodes error -match glob \
    -result {*limits_open_table.toml line 9: params: unterminated inline table}

test limits-2.6 {string where a number belongs} -body {
    cirfet::limits::load [case temp_string]
} -returnCodes error -match glob \
    -result {*limits_temp_string.toml line 8: temp is a string, expected a number}

test limits-2.7 {unknown key} -body {
    cirfet::limits::load [case unknown_key]
} -returnCodes error -match glob \
    -result {*limits_unknown_key.toml line 15: unknown key 'units' in a \[\[spec\]\] row}

test limits-2.8 {table outside the subset} -body {
    cirfet::limits::load [case bench]
} -returnCodes error -match glob -result {*limits_bench.toml line 17: unsupported table \[\[bench\]\]}

test limits-2.9 {spec row with neither min nor max} -body {
    cirfet::limits::load [case no_limit]
} -returnCodes error -match glob \
    -result {*limits_no_limit.toml line 11: \[\[spec\]\] s21_center has neither min nor max}

test limits-2.10 {key given twice} -body {
    cirfet::limits::load [case key_twice]
} -returnCodes error -match glob -result {*limits_key_twice.toml line 8: key vdd given twice}

test limits-2.11 {two corners of one name} -body {
    cirfet::limits::load [case corner_twice]
} -returnCodes error -match glob -result {*limits_corner_twice.toml: two \[\[corner\]\] rows named tt_0c}

test limits-2.12 {values outside the subset} -body {
    set errors {}
    foreach text {{'literal'} {"\u0041"} {{a = {b = 1}}} {{a = 1,}} {1e999} {+inf} {007} {1_000} {[1, 2]}} {
        catch {cirfet::limits::value $text} message
        lappend errors $message
    }
    join $errors \n
} -result [join {
    {cannot read value ''literal''}
    {unsupported escape '\u' in a string}
    {inline table inside an inline table}
    {cannot read a key = value pair in an inline table}
    {'1e999' is not a finite number}
    {cannot read value '+inf'}
    {cannot read value '007'}
    {cannot read value '1_000'}
    {cannot read value '[1'}
} \n]

# stated passives

test limits-3.1 {first corner differs} -body {
    cirfet::limits::params [case first_differs]
} -returnCodes error -match glob \
    -result {*limits_first_differs.toml: corner tt_0c states ind_q 12, where the other 2 corners state 10}

test limits-3.2 {last corner differs} -body {
    cirfet::limits::params [case last_differs]
} -returnCodes error -match glob \
    -result {*limits_last_differs.toml: corner ff_85c states bond_k 0.3, where the other 2 corners state 0.25}

test limits-3.3 {two corners that differ, no majority} -body {
    cirfet::limits::params [case two_differ]
} -returnCodes error -match glob \
    -result {*limits_two_differ.toml: corners tt_0c and ff_85c differ in bond_r, 0.2 and 0.25}

test limits-3.4 {corner without params} -body {
    cirfet::limits::params [case no_params]
} -returnCodes error -match glob -result {*limits_no_params.toml: corner ss_0c states no params}

test limits-3.5 {corner whose params lack one passive} -body {
    cirfet::limits::params [case lacks_bond_k]
} -returnCodes error -match glob -result {*limits_lacks_bond_k.toml: corner ff_85c params lack bond_k}

test limits-3.6 {equal numbers written differently} -body {
    cirfet::limits::params [case same_numbers]
} -result {ind_q 10 bond_l 0.6e-9 bond_r 0.2 bond_k 0.25}

test limits-3.7 {missing file} -body {
    cirfet::limits::params [case absent]
} -returnCodes error -match glob -result {*limits_absent.toml: no such file}

test limits-3.8 {binding rows of a missing file} -body {
    cirfet::limits::binding [case absent]
} -returnCodes error -match glob -result {*limits_absent.toml: no such file}

test limits-3.9 {numbers within the relative tolerance} -body {
    list [cirfet::limits::same 0.6e-9 6.000000001e-10] [cirfet::limits::same 0.6e-9 6.00000001e-10] \
        [cirfet::limits::same 0 0] [cirfet::limits::same 0 1e-30]
} -result {1 0 1 0}

cleanupTests
