# Complex arithmetic on {re im} pairs, for the sizer's network equations

package provide cirfet::complex 0.1

namespace eval ::cirfet::complex {
    namespace export c add sub mul div inv mag phase par real imag scale conj
}

proc ::cirfet::complex::c {re {im 0.0}} {
    return [list [expr {double($re)}] [expr {double($im)}]]
}

proc ::cirfet::complex::real {z} {
    return [lindex $z 0]
}

proc ::cirfet::complex::imag {z} {
    return [lindex $z 1]
}

proc ::cirfet::complex::add {args} {
    set re 0.0
    set im 0.0
    foreach z $args {
        set re [expr {$re + [lindex $z 0]}]
        set im [expr {$im + [lindex $z 1]}]
    }
    return [list $re $im]
}

proc ::cirfet::complex::sub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc ::cirfet::complex::mul {args} {
    set re 1.0
    set im 0.0
    foreach z $args {
        lassign $z x y
        set next [expr {$re * $x - $im * $y}]
        set im [expr {$re * $y + $im * $x}]
        set re $next
    }
    return [list $re $im]
}

proc ::cirfet::complex::scale {k z} {
    return [list [expr {$k * [lindex $z 0]}] [expr {$k * [lindex $z 1]}]]
}

proc ::cirfet::complex::inv {z} {
    lassign $z x y
    set d [expr {$x * $x + $y * $y}]
    if {$d == 0} {
        error "complex: division by zero"
    }
    return [list [expr {$x / $d}] [expr {-$y / $d}]]
}

proc ::cirfet::complex::div {a b} {
    return [mul $a [inv $b]]
}

proc ::cirfet::complex::mag {z} {
    return [expr {hypot([lindex $z 0], [lindex $z 1])}]
}

proc ::cirfet::complex::phase {z} {
    return [expr {atan2([lindex $z 1], [lindex $z 0])}]
}

# Two impedances in parallel
proc ::cirfet::complex::par {a b} {
    return [inv [add [inv $a] [inv $b]]]
}

proc ::cirfet::complex::conj {z} {
    return [list [lindex $z 0] [expr {-[lindex $z 1]}]]
}
