# ----------------------------------------------------------------------
# manchester.tcl  PRBS-7 Manchester stream and link slicer
# ----------------------------------------------------------------------

namespace eval manchester {

    # ------------------------------------------------------------------
    # Stream timing
    # ------------------------------------------------------------------

    variable start_ns        200.0
    variable chip_ns          50.0
    variable edge_ns           2.0
    variable preamble_bits   127
    variable counted_bits    127

    # ------------------------------------------------------------------
    # Delay search
    # ------------------------------------------------------------------

    # The search stops short of half a chip. An inverted stream agrees with
    # a copy of itself one chip away on most chips, so a wider search can
    # lock onto that alias and hide the inversion.
    variable delay_step_ns     0.5
    variable delay_steps      51

    # Margins closer than this count as equal in the delay search.
    variable margin_tie_v      1e-6
}

# ----------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------

# PRBS-7, x^7 + x^6 + 1, register seeded with ones. The output bit is the
# feedback bit, so the sequence follows a(n) = a(n-6) xor a(n-7).
proc manchester::prbs7 {count} {
    set register 0x7f
    set bits {}
    for {set index 0} {$index < $count} {incr index} {
        set bit [expr {(($register >> 6) ^ ($register >> 5)) & 1}]
        set register [expr {(($register << 1) | $bit) & 0x7f}]
        lappend bits $bit
    }
    return $bits
}

# IEEE 802.3 convention: bit 0 is chips 1,0 and bit 1 is chips 0,1.
proc manchester::encode {bits} {
    set chips {}
    foreach bit $bits {
        if {$bit} {
            lappend chips 0 1
        } else {
            lappend chips 1 0
        }
    }
    return $chips
}

proc manchester::stream_bits {} {
    variable preamble_bits
    variable counted_bits
    return [prbs7 [expr {$preamble_bits + $counted_bits}]]
}

proc manchester::stream_chips {} {
    return [encode [stream_bits]]
}

proc manchester::counted_bits {} {
    variable preamble_bits
    return [lrange [stream_bits] $preamble_bits end]
}

# Normalised stream as {time_ns level} points: chip 1 is +1, chip 0 is -1,
# and the level is 0 outside the stream. Edges are centred on boundaries.
proc manchester::pwl {chips {edge ""}} {
    variable start_ns
    variable chip_ns
    variable edge_ns
    if {$edge eq ""} {
        set edge $edge_ns
    }
    set half [expr {$edge / 2.0}]

    set levels {0}
    foreach chip $chips {
        lappend levels [expr {$chip ? 1 : -1}]
    }
    lappend levels 0

    set points [list [list 0.0 0]]
    set previous 0
    for {set index 1} {$index < [llength $levels]} {incr index} {
        set level [lindex $levels $index]
        if {$level == $previous} {
            continue
        }
        set boundary [expr {$start_ns + ($index - 1) * $chip_ns}]
        lappend points [list [expr {$boundary - $half}] $previous]
        lappend points [list [expr {$boundary + $half}] $level]
        set previous $level
    }
    return $points
}

# ----------------------------------------------------------------------
# Record reader
# ----------------------------------------------------------------------

# Reads an ngspice wrdata file (wr_singlescale, wr_vecnames) holding time,
# OUT and VREF. Returns a dict with times in ns and OUT - VREF in volts.
proc manchester::read_record {path} {
    if {![file exists $path]} {
        error "file not found"
    }
    if {[catch {open $path r} channel]} {
        error "cannot open: $channel"
    }
    set text [read $channel]
    close $channel

    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set times {}
    set diffs {}
    set header ""
    set line_number 0
    foreach line [split $text "\n"] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }

        # header
        if {$header eq ""} {
            if {[regexp $number [lindex $fields 0]]} {
                error "line $line_number: header line of vector names is missing"
            }
            if {[llength $fields] != 3} {
                error "line $line_number: header has [llength $fields] columns, expected 3 (time, out, vref)"
            }
            set header $fields
            continue
        }

        # data rows
        if {[llength $fields] != 3} {
            error "line $line_number: row has [llength $fields] columns, expected 3"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "line $line_number: value '$field' is not a finite number"
            }
        }
        lassign $fields time out vref
        set time_ns [expr {$time * 1e9}]
        if {[llength $times] > 0 && $time_ns <= [lindex $times end]} {
            error "line $line_number: time $time does not increase"
        }
        lappend times $time_ns
        lappend diffs [expr {$out - $vref}]
    }

    if {$header eq ""} {
        error "file is empty"
    }
    if {[llength $times] == 0} {
        error "no data rows after the header"
    }
    return [dict create header $header times $times diffs $diffs]
}

# ----------------------------------------------------------------------
# Sampling
# ----------------------------------------------------------------------

# Linear interpolation of OUT - VREF at one time.
proc manchester::sample {record time_ns} {
    set times [dict get $record times]
    set diffs [dict get $record diffs]
    set last [expr {[llength $times] - 1}]
    if {$time_ns < [lindex $times 0] || $time_ns > [lindex $times $last]} {
        error [format "sample at %.1f ns is outside the record" $time_ns]
    }

    # bisection, bounded by the list length
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time_ns} {
            set low $middle
        } else {
            set high $middle
        }
    }

    set t0 [lindex $times $low]
    set v0 [lindex $diffs $low]
    if {$high == $low} {
        return $v0
    }
    set t1 [lindex $times $high]
    set v1 [lindex $diffs $high]
    return [expr {$v0 + ($v1 - $v0) * ($time_ns - $t0) / ($t1 - $t0)}]
}

proc manchester::chip_time {index delay_ns} {
    variable start_ns
    variable chip_ns
    return [expr {$start_ns + ($index + 0.5) * $chip_ns + $delay_ns}]
}

# Received chip is 1 when OUT is below VREF.
proc manchester::slice {diff} {
    return [expr {$diff < 0 ? 1 : 0}]
}

# Times where OUT crosses VREF, within the given window.
proc manchester::crossings {record from_ns to_ns} {
    set times [dict get $record times]
    set diffs [dict get $record diffs]
    set found {}
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set t1 [lindex $times $index]
        if {$t1 < $from_ns} {
            continue
        }
        set t0 [lindex $times [expr {$index - 1}]]
        if {$t0 > $to_ns} {
            break
        }
        set v0 [lindex $diffs [expr {$index - 1}]]
        set v1 [lindex $diffs $index]
        if {($v0 < 0) != ($v1 < 0)} {
            lappend found [expr {$t0 + ($t1 - $t0) * $v0 / ($v0 - $v1)}]
        }
    }
    return $found
}

# Distance from a time to the nearest crossing in a sorted list.
proc manchester::nearest_distance {crossings time_ns} {
    set count [llength $crossings]
    if {$count == 0} {
        return Inf
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $crossings $middle] <= $time_ns} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {min(abs($time_ns - [lindex $crossings $low]),
                      abs($time_ns - [lindex $crossings $high]))}]
}

# ----------------------------------------------------------------------
# Delay search
# ----------------------------------------------------------------------

proc manchester::delay_grid {} {
    variable delay_step_ns
    variable delay_steps
    set grid {}
    for {set step 0} {$step < $delay_steps} {incr step} {
        lappend grid [expr {$step * $delay_step_ns}]
    }
    return $grid
}

# Scores one delay against the preamble chips: chip errors, smallest
# |OUT - VREF| and smallest time to a crossing.
proc manchester::score_delay {record chips crossings delay_ns} {
    set errors 0
    set margin Inf
    set opening Inf
    set index 0
    foreach chip $chips {
        set time_ns [chip_time $index $delay_ns]
        set diff [sample $record $time_ns]
        if {[slice $diff] != $chip} {
            incr errors
        }
        set margin [expr {min($margin, abs($diff))}]
        set opening [expr {min($opening, [nearest_distance $crossings $time_ns])}]
        incr index
    }
    return [dict create delay $delay_ns errors $errors margin $margin opening $opening]
}

# Picks the delay with the fewest preamble chip errors, then the largest
# smallest margin. Flat-topped records tie on margin across most of the
# chip, so the last tie goes to the delay farthest in time from any
# crossing, which is the eye centre. The result does not depend on the
# order of the candidates.
proc manchester::find_delay {record {candidates ""}} {
    variable preamble_bits
    variable chip_ns
    variable margin_tie_v
    if {$candidates eq ""} {
        set candidates [delay_grid]
    }
    set chips [lrange [stream_chips] 0 [expr {2 * $preamble_bits - 1}]]

    set from_ns [expr {[chip_time 0 [tcl::mathfunc::min {*}$candidates]] - $chip_ns}]
    set to_ns [expr {[chip_time [expr {[llength $chips] - 1}] \
                         [tcl::mathfunc::max {*}$candidates]] + $chip_ns}]
    set crossings [crossings $record $from_ns $to_ns]

    set scores {}
    foreach delay_ns $candidates {
        lappend scores [score_delay $record $chips $crossings $delay_ns]
    }

    set fewest [tcl::mathfunc::min {*}[lmap score $scores {dict get $score errors}]]
    set scores [lmap score $scores {
        if {[dict get $score errors] != $fewest} continue
        set score
    }]

    set widest [tcl::mathfunc::max {*}[lmap score $scores {dict get $score margin}]]
    set scores [lmap score $scores {
        if {[dict get $score margin] < $widest - $margin_tie_v} continue
        set score
    }]

    set best ""
    foreach score $scores {
        if {$best eq ""} {
            set best $score
            continue
        }
        set opening [dict get $score opening]
        set best_opening [dict get $best opening]
        if {$opening > $best_opening
            || ($opening == $best_opening
                && [dict get $score delay] < [dict get $best delay])} {
            set best $score
        }
    }
    return $best
}

# ----------------------------------------------------------------------
# Error count
# ----------------------------------------------------------------------

# Counts bit errors in the counted period at the given delay. A pair of
# equal chips is an error, as is a pair that decodes to the wrong bit.
# Margin is signed, negative for a chip received wrong.
proc manchester::count_errors {record delay_ns} {
    variable preamble_bits
    variable counted_bits
    variable start_ns
    variable chip_ns

    set stream_end [expr {$start_ns + 2 * ($preamble_bits + $counted_bits) * $chip_ns}]
    set first_chip [expr {2 * $preamble_bits}]
    set last_chip [expr {2 * ($preamble_bits + $counted_bits) - 1}]
    set needed [expr {max($stream_end, [chip_time $last_chip $delay_ns])}]
    set record_end [lindex [dict get $record times] end]
    if {$record_end < $needed} {
        error [format "record ends at %.1f ns, before the counted period ends at %.1f ns" \
                   $record_end $needed]
    }

    set chips [stream_chips]
    set bits [counted_bits]
    set errors 0
    set margin Inf
    for {set bit_index 0} {$bit_index < $counted_bits} {incr bit_index} {
        set pair {}
        foreach offset {0 1} {
            set chip_index [expr {$first_chip + 2 * $bit_index + $offset}]
            set diff [sample $record [chip_time $chip_index $delay_ns]]
            set expected [lindex $chips $chip_index]
            lappend pair [slice $diff]
            set margin [expr {min($margin, $expected ? -$diff : $diff)}]
        }
        switch -- $pair {
            {0 1}   {set decoded 1}
            {1 0}   {set decoded 0}
            default {set decoded ""}
        }
        if {$decoded ne [lindex $bits $bit_index]} {
            incr errors
        }
    }
    return [dict create errors $errors margin $margin]
}

# Full measurement of one record.
proc manchester::measure {path} {
    variable preamble_bits
    variable counted_bits
    variable start_ns
    variable chip_ns

    set record [read_record $path]
    set stream_end [expr {$start_ns + 2 * ($preamble_bits + $counted_bits) * $chip_ns}]
    set record_end [lindex [dict get $record times] end]
    if {$record_end < $stream_end} {
        error [format "record ends at %.1f ns, before the counted period ends at %.1f ns" \
                   $record_end $stream_end]
    }

    set search [find_delay $record]
    set delay_ns [dict get $search delay]
    set result [count_errors $record $delay_ns]
    dict set result delay $delay_ns
    dict set result preamble_errors [dict get $search errors]
    return $result
}
