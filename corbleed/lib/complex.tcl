# Complex numbers as {real imaginary}

namespace eval complex {}

# Sum of two
proc complex::add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

# Product of two
proc complex::multiply {a b} {
    lassign $a x y
    lassign $b u v
    return [list [expr {$x * $u - $y * $v}] [expr {$x * $v + $y * $u}]]
}

# Reciprocal
proc complex::invert {a} {
    lassign $a x y
    set m [expr {$x * $x + $y * $y}]
    if {$m == 0} {
        error "no reciprocal of zero"
    }
    return [list [expr {$x / $m}] [expr {-$y / $m}]]
}

# Magnitude
proc complex::magnitude {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# Quotient of two
proc complex::divide {a b} {
    return [multiply $a [invert $b]]
}

package provide corbleed::complex 0.1
