# ----------------------------------------------------------------------
# complex.tcl  complex arithmetic on {re im} pairs
# ----------------------------------------------------------------------
namespace eval complex {
    namespace export *
}

proc complex::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc complex::sub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc complex::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc complex::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    if {$d == 0.0} {
        error "complex division by zero"
    }
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}

proc complex::scale {a k} {
    list [expr {[lindex $a 0]*$k}] [expr {[lindex $a 1]*$k}]
}

proc complex::abs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

# phase in degrees
proc complex::arg {a} {
    expr {atan2([lindex $a 1], [lindex $a 0])*180.0/acos(-1)}
}

# inverse of a 2x2 matrix {{a b} {c d}}
proc complex::inverse2 {m} {
    lassign $m row1 row2
    lassign $row1 a b
    lassign $row2 c d
    set det [sub [mul $a $d] [mul $b $c]]
    list [list [div $d $det] [div [scale $b -1] $det]] \
         [list [div [scale $c -1] $det] [div $a $det]]
}
