# ----------------------------------------------------------------------
# model_fit.tcl  block-run readers and fits for the receiver model
# ----------------------------------------------------------------------
source [file join [file dirname [info script]] complex.tcl]

namespace eval fit {}

# ======================================================================
# files
# ======================================================================

# wrdata file with wr_vecnames and wr_singlescale: a dict of column lists,
# complex vectors as {re im} pairs
proc fit::read_wrdata {path} {
    if {![file exists $path]} {
        error "no $path"
    }
    set channel [open $path]
    set header [regexp -all -inline {\S+} [gets $channel]]
    set rows {}
    while {[gets $channel line] >= 0} {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] == 0} continue
        if {[llength $values] != [llength $header]} {
            close $channel
            error "$path: row of [llength $values] values under [llength $header] names"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                close $channel
                error "$path: not a number: $value"
            }
        }
        lappend rows $values
    }
    close $channel
    if {[llength $rows] == 0} {
        error "$path has no rows"
    }

    # a name written twice is the real and imaginary part of one vector
    set columns [dict create]
    set column 0
    while {$column < [llength $header]} {
        set name [lindex $header $column]
        set complex [expr {$column + 1 < [llength $header] && [lindex $header $column+1] eq $name}]
        set data {}
        foreach row $rows {
            if {$complex} {
                lappend data [list [lindex $row $column] [lindex $row $column+1]]
            } else {
                lappend data [lindex $row $column]
            }
        }
        dict set columns $name $data
        incr column [expr {$complex ? 2 : 1}]
    }
    return $columns
}

# SPICE number with an optional scale suffix
proc fit::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower $text]
    if {![regexp {^([-+0-9.e]+?)(meg|[tgkmunpf])?[a-z]*$} $text -> number suffix]} {
        error "not a SPICE number: $text"
    }
    if {![string is double -strict $number]} {
        error "not a SPICE number: $text"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales $suffix]}]
}

# value of a two-terminal element NAME between nodes in one subcircuit
proc fit::element_value {path subckt name} {
    set channel [open $path]
    set inside 0
    set found {}
    while {[gets $channel line] >= 0} {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt]} {
            set inside [string equal -nocase [lindex $words 1] $subckt]
        } elseif {[string equal -nocase [lindex $words 0] .ends]} {
            set inside 0
        } elseif {$inside && [string equal -nocase [lindex $words 0] $name]} {
            set found [spice_number [lindex $words 3]]
        }
    }
    close $channel
    if {$found eq ""} {
        error "$path: no element $name in $subckt"
    }
    return $found
}

# ======================================================================
# Nelder-Mead minimiser
# ======================================================================
# cost is a command prefix taking the parameter list. A fixed number of
# iterations keeps the run time bounded.

proc fit::minimise {cost start steps {iterations 2000}} {
    set n [llength $start]
    set simplex [list $start]
    for {set i 0} {$i < $n} {incr i} {
        set point $start
        lset point $i [expr {[lindex $start $i] + [lindex $steps $i]}]
        lappend simplex $point
    }
    set values {}
    foreach point $simplex {
        lappend values [{*}$cost $point]
    }

    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set order [lsort -real -indices $values]
        set simplex [lmap i $order {lindex $simplex $i}]
        set values  [lmap i $order {lindex $values $i}]

        # centroid of all but the worst
        set centroid [lrepeat $n 0.0]
        for {set k 0} {$k < $n} {incr k} {
            for {set i 0} {$i < $n} {incr i} {
                lset centroid $i [expr {[lindex $centroid $i] + [lindex $simplex $k $i] / $n}]
            }
        }
        set worst [lindex $simplex end]
        set reflected [lmap c $centroid w $worst {expr {2.0*$c - $w}}]
        set fr [{*}$cost $reflected]
        if {$fr < [lindex $values 0]} {
            set expanded [lmap c $centroid w $worst {expr {3.0*$c - 2.0*$w}}]
            set fe [{*}$cost $expanded]
            if {$fe < $fr} {
                lset simplex end $expanded
                lset values end $fe
            } else {
                lset simplex end $reflected
                lset values end $fr
            }
        } elseif {$fr < [lindex $values end-1]} {
            lset simplex end $reflected
            lset values end $fr
        } else {
            set contracted [lmap c $centroid w $worst {expr {0.5*($c + $w)}}]
            set fc [{*}$cost $contracted]
            if {$fc < [lindex $values end]} {
                lset simplex end $contracted
                lset values end $fc
            } else {
                # shrink toward the best
                set best [lindex $simplex 0]
                for {set k 1} {$k <= $n} {incr k} {
                    set point [lmap b $best p [lindex $simplex $k] {expr {0.5*($b + $p)}}]
                    lset simplex $k $point
                    lset values $k [{*}$cost $point]
                }
            }
        }
    }
    set order [lsort -real -indices $values]
    return [lindex $simplex [lindex $order 0]]
}

# ======================================================================
# fitted forms
# ======================================================================

# amplifier: A(s) = (n0 + n1 x + n2 x^2 + n3 x^3) / (1 + d1 x + ... + d4 x^4),
# x = s / (2 pi f_n), as {f_n {n0 n1 n2 n3} {d1 d2 d3 d4}}
proc fit::amplifier {gain frequency} {
    lassign $gain f_n numerator denominator
    set x [list 0.0 [expr {$frequency/$f_n}]]
    set power {1.0 0.0}
    set top {0.0 0.0}
    set bottom {1.0 0.0}
    for {set k 0} {$k < 5} {incr k} {
        if {$k < [llength $numerator]} {
            set top [complex::add $top [complex::scale $power [lindex $numerator $k]]]
        }
        if {$k > 0 && $k <= [llength $denominator]} {
            set bottom [complex::add $bottom [complex::scale $power [lindex $denominator $k-1]]]
        }
        set power [complex::mul $power $x]
    }
    complex::div $top $bottom
}

# feedback impedance: R_sw + R_f / (1 + s R_f C_f)
proc fit::feedback {r_total r_sw c_f frequency} {
    set w [expr {2.0*acos(-1)*$frequency}]
    set r_f [expr {$r_total - $r_sw}]
    complex::add [list $r_sw 0.0] [complex::div [list $r_f 0.0] [list 1.0 [expr {$w*$r_f*$c_f}]]]
}

# Poles are fitted as log frequencies and held below 10 GHz, where they
# no longer matter and would only stiffen the model.
# least squares by normal equations and Gaussian elimination
proc fit::solve_least_squares {rows values} {
    set n [llength [lindex $rows 0]]
    for {set i 0} {$i < $n} {incr i} {
        set b($i) 0.0
        for {set j 0} {$j < $n} {incr j} {set a($i,$j) 0.0}
    }
    foreach row $rows value $values {
        for {set i 0} {$i < $n} {incr i} {
            set ri [lindex $row $i]
            set b($i) [expr {$b($i) + $ri*$value}]
            for {set j 0} {$j < $n} {incr j} {
                set a($i,$j) [expr {$a($i,$j) + $ri*[lindex $row $j]}]
            }
        }
    }
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $n} {incr i} {
            if {abs($a($i,$column)) > abs($a($pivot,$column))} {set pivot $i}
        }
        for {set j 0} {$j < $n} {incr j} {
            set swap $a($column,$j)
            set a($column,$j) $a($pivot,$j)
            set a($pivot,$j) $swap
        }
        set swap $b($column)
        set b($column) $b($pivot)
        set b($pivot) $swap
        if {$a($column,$column) == 0.0} {
            error "singular least-squares system"
        }
        for {set i [expr {$column + 1}]} {$i < $n} {incr i} {
            set factor [expr {$a($i,$column)/$a($column,$column)}]
            for {set j $column} {$j < $n} {incr j} {
                set a($i,$j) [expr {$a($i,$j) - $factor*$a($column,$j)}]
            }
            set b($i) [expr {$b($i) - $factor*$b($column)}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum $b($i)
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - $a($i,$j)*[lindex $x $j]}]
        }
        lset x $i [expr {$sum/$a($i,$i)}]
    }
    return $x
}

# Rational fit of three zeros and four poles by Sanathanan-Koerner
# iteration: N - A (d1 x + ... + d4 x^4) = A, each row weighted by
# 1 / |A D| from the previous pass, so the error is relative. A fixed
# number of passes keeps the run time bounded. The poles must be stable.
proc fit::fit_amplifier {frequencies gains {f_n 1e7}} {
    set weights [lrepeat [llength $frequencies] 1.0]
    for {set pass 0} {$pass < 12} {incr pass} {
        set rows {}
        set values {}
        foreach f $frequencies gain $gains weight $weights {
            set x [list 0.0 [expr {$f/$f_n}]]
            set powers [list {1.0 0.0}]
            for {set k 1} {$k <= 4} {incr k} {
                lappend powers [complex::mul [lindex $powers end] $x]
            }
            set real {}
            set imaginary {}
            for {set k 0} {$k <= 3} {incr k} {
                lassign [complex::scale [lindex $powers $k] $weight] re im
                lappend real $re
                lappend imaginary $im
            }
            for {set k 1} {$k <= 4} {incr k} {
                lassign [complex::scale [complex::mul $gain [lindex $powers $k]] [expr {-$weight}]] re im
                lappend real $re
                lappend imaginary $im
            }
            lassign [complex::scale $gain $weight] re im
            lappend rows $real $imaginary
            lappend values $re $im
        }
        set solution [solve_least_squares $rows $values]
        set gain_fit [list $f_n [lrange $solution 0 3] [lrange $solution 4 7]]
        set weights {}
        foreach f $frequencies gain $gains {
            set inverse [amplifier [list $f_n {1.0} [lindex $gain_fit 2]] $f]
            lappend weights [expr {[complex::abs $inverse]/[complex::abs $gain]}]
        }
    }

    # Routh-Hurwitz for 1 + d1 x + d2 x^2 + d3 x^3 + d4 x^4
    lassign [lindex $gain_fit 2] d1 d2 d3 d4
    if {!($d1 > 0 && $d2 > 0 && $d3 > 0 && $d4 > 0
          && $d3*$d2 > $d4*$d1 && $d3*$d2*$d1 > $d4*$d1*$d1 + $d3*$d3)} {
        error "fitted amplifier has an unstable pole: [lindex $gain_fit 2]"
    }
    return $gain_fit
}

proc fit::feedback_cost {frequencies impedances r_total parameters} {
    lassign $parameters r_sw c_f_ff
    if {$r_sw < 0.0 || $r_sw >= $r_total || $c_f_ff <= 0.0} {
        return 1e30
    }
    set sum 0.0
    foreach f $frequencies z $impedances {
        set error [complex::sub [feedback $r_total $r_sw [expr {$c_f_ff*1e-15}] $f] $z]
        set sum [expr {$sum + ([complex::abs $error]/[complex::abs $z])**2}]
    }
    return $sum
}

# fit R_sw and C_f to sampled feedback impedance; returns {r_f r_sw c_f}
proc fit::fit_feedback {frequencies impedances r_total} {
    # C_f from the highest sample's reactance, R_sw from its resistance
    set f [lindex $frequencies end]
    set z [lindex $impedances end]
    set w [expr {2.0*acos(-1)*$f}]
    set r_sw [expr {max(0.0, [lindex $z 0])}]
    if {$r_sw >= 0.5*$r_total} {set r_sw [expr {0.05*$r_total}]}
    if {[lindex $z 1] >= 0.0} {
        error "feedback impedance is not capacitive at $f Hz"
    }
    set c_f_ff [expr {1e15/($w*(-[lindex $z 1]))}]
    set best [minimise [list fit::feedback_cost $frequencies $impedances $r_total] \
                  [list $r_sw $c_f_ff] [list [expr {0.02*$r_total}] [expr {0.2*$c_f_ff}]] 600]
    lassign $best r_sw c_f_ff
    list [expr {$r_total - $r_sw}] $r_sw [expr {$c_f_ff*1e-15}]
}

# ======================================================================
# tables
# ======================================================================

# x where a rising sampled curve first reaches y, by linear interpolation
proc fit::first_reaching {xs ys y} {
    if {[lindex $ys 0] >= $y} {
        return [lindex $xs 0]
    }
    for {set k 1} {$k < [llength $xs]} {incr k} {
        if {[lindex $ys $k] >= $y} {
            set x0 [lindex $xs $k-1]
            set y0 [lindex $ys $k-1]
            return [expr {$x0 + ([lindex $xs $k] - $x0)*($y - $y0)/([lindex $ys $k] - $y0)}]
        }
    }
    error "curve never reaches $y"
}

# -3 dB frequency above a midband frequency, from the last fall through
# the level, interpolated in log frequency
proc fit::bandwidth {frequencies gains midband_frequency} {
    set midband ""
    foreach f $frequencies gain $gains {
        if {$f >= $midband_frequency} {
            set midband [complex::abs $gain]
            break
        }
    }
    if {$midband eq ""} {
        error "no sample at $midband_frequency Hz"
    }
    set level [expr {$midband/sqrt(2.0)}]
    set crossing ""
    for {set k 1} {$k < [llength $frequencies]} {incr k} {
        set f0 [lindex $frequencies $k-1]
        set f1 [lindex $frequencies $k]
        if {$f0 < $midband_frequency} continue
        set g0 [complex::abs [lindex $gains $k-1]]
        set g1 [complex::abs [lindex $gains $k]]
        if {$g0 >= $level && $g1 < $level} {
            set share [expr {(log($g0) - log($level))/(log($g0) - log($g1))}]
            set crossing [expr {exp(log($f0) + $share*(log($f1) - log($f0)))}]
        }
    }
    if {$crossing eq ""} {
        error "no -3 dB point"
    }
    return $crossing
}
