# ----------------------------------------------------------------------
# manchester.test  Stream generator and link slicer tests
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches manchester.tcl]
source [file join $root tests cases make_cases.tcl]

set tclsh [info nameofexecutable]
set link_errors [file join $root benches link_errors.tcl]

# ----------------------------------------------------------------------
# Work folder
# ----------------------------------------------------------------------

set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $temporary manchester_test_[pid]]
file delete -force $work
file mkdir $work

proc case {name args} {
    return [cases::write [file join $::work $name] {*}$args]
}

# Runs link_errors.tcl and returns {code stdout stderr}.
proc run_link_errors {args} {
    set stderr_path [file join $::work stderr.txt]
    set code [catch {
        exec $::tclsh $::link_errors {*}$args 2> $stderr_path
    } stdout options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 0]
        if {$status eq "CHILDSTATUS"} {
            set code [lindex [dict get $options -errorcode] 2]
        }
        regsub {\n?child process exited abnormally$} $stdout "" stdout
    }
    set channel [open $stderr_path]
    set stderr [read -nonewline $channel]
    close $channel
    return [list $code $stdout $stderr]
}

proc error_counts {stdout} {
    return [regexp -all -inline -line {^errors = (\d+)$} $stdout]
}

proc counts_only {stdout} {
    set counts {}
    foreach {line count} [error_counts $stdout] {
        lappend counts $count
    }
    return $counts
}

# Chip indices at the start of the counted period.
set counted_chip [expr {2 * $manchester::preamble_bits}]

# ----------------------------------------------------------------------
# PRBS-7 and encoder
# ----------------------------------------------------------------------

test prbs7-1 {first 16 bits follow a(n) = a(n-6) xor a(n-7) from ones} -body {
    join [lrange [manchester::prbs7 16] 0 15] ""
} -result 0000001000001100

test prbs7-2 {period is 127} -body {
    set bits [manchester::prbs7 254]
    expr {[lrange $bits 0 126] eq [lrange $bits 127 253]}
} -result 1

test prbs7-3 {64 ones per period} -body {
    tcl::mathop::+ {*}[manchester::prbs7 127]
} -result 64

test prbs7-4 {no shorter period} -body {
    set bits [manchester::prbs7 254]
    set repeats {}
    for {set period 1} {$period < 127} {incr period} {
        if {[lrange $bits 0 126] eq [lrange $bits $period [expr {$period + 126}]]} {
            lappend repeats $period
        }
    }
    set repeats
} -result {}

test encode-1 {bit 1 gives chips 0,1 and bit 0 gives 1,0} -body {
    manchester::encode {1 0 1 1}
} -result {0 1 1 0 0 1 0 1}

test stream-1 {two periods of 508 chips, zero mean} -body {
    set chips [manchester::stream_chips]
    list [llength $chips] [tcl::mathop::+ {*}$chips]
} -result {508 254}

test pwl-1 {stream starts at 200 ns with a 2 ns edge and ends at 0 V} -body {
    set points [manchester::pwl [manchester::stream_chips]]
    list [lrange $points 0 2] [lrange $points end-1 end]
} -result {{{0.0 0} {199.0 0} {201.0 1}} {{25599.0 1} {25601.0 0}}}

# ----------------------------------------------------------------------
# Slicer on synthetic records
# ----------------------------------------------------------------------

test slicer-1 {clean record gives 0 errors at 12 ns} -body {
    set result [manchester::measure [case clean.txt -delay 12.0]]
    list [dict get $result errors] [dict get $result delay]
} -result {0 12.0}

test slicer-2 {clean record at another delay} -body {
    set result [manchester::measure [case clean_21.txt -delay 21.5]]
    list [dict get $result errors] [dict get $result delay]
} -result {0 21.5}

test slicer-3 {k chips flipped in the counted period give k errors} -body {
    set flips {}
    foreach bit {3 40 41 90 126} {
        lappend flips [expr {$counted_chip + 2 * $bit + ($bit % 2)}]
    }
    dict get [manchester::measure [case flips_5.txt -flips $flips]] errors
} -result 5

test slicer-4 {one flipped chip gives one error} -body {
    set flips [list [expr {$counted_chip + 77}]]
    dict get [manchester::measure [case flips_1.txt -flips $flips]] errors
} -result 1

test slicer-5 {both chips of a bit flipped decode to the wrong bit} -body {
    set flips [list [expr {$counted_chip + 20}] [expr {$counted_chip + 21}]]
    dict get [manchester::measure [case flips_pair.txt -flips $flips]] errors
} -result 1

test slicer-6 {flips in the preamble only give 0 errors} -body {
    set flips {5 60 61 130 253}
    set result [manchester::measure [case flips_preamble.txt -flips $flips]]
    list [dict get $result errors] [dict get $result delay]
} -result {0 12.0}

test slicer-7 {inverted record gives 127 errors} -body {
    dict get [manchester::measure [case inverted.txt -sign -1]] errors
} -result 127

test slicer-8 {opposite Manchester convention gives 127 errors} -body {
    dict get [manchester::measure [case swapped.txt -convention swapped]] errors
} -result 127

# ----------------------------------------------------------------------
# Delay search
# ----------------------------------------------------------------------

test delay-1 {fewer chip errors wins, both orders} -body {
    set record [manchester::read_record [case delay_errors.txt -delay 12.0]]
    list [dict get [manchester::find_delay $record {12.0 45.0}] delay] \
        [dict get [manchester::find_delay $record {45.0 12.0}] delay]
} -result {12.0 12.0}

test delay-2 {larger smallest margin wins, both orders} -body {
    set early [manchester::read_record [case delay_slow_12.txt -delay 12.0 -edge 40.0]]
    set late [manchester::read_record [case delay_slow_20.txt -delay 20.0 -edge 40.0]]
    list [dict get [manchester::find_delay $early {12.0 20.0}] delay] \
        [dict get [manchester::find_delay $early {20.0 12.0}] delay] \
        [dict get [manchester::find_delay $late {12.0 20.0}] delay] \
        [dict get [manchester::find_delay $late {20.0 12.0}] delay]
} -result {12.0 12.0 20.0 20.0}

test delay-3 {slow edges still give the right delay on the full grid} -body {
    set record [manchester::read_record [case delay_slow_22.txt -delay 22.0 -edge 40.0]]
    dict get [manchester::find_delay $record] delay
} -result 22.0

test delay-4 {grid is 0 to 25 ns in 0.5 ns steps} -body {
    set grid [manchester::delay_grid]
    list [llength $grid] [lindex $grid 0] [lindex $grid 1] [lindex $grid end]
} -result {51 0.0 0.5 25.0}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

test command-1 {clean record prints errors = 0 and a comment} -body {
    lassign [run_link_errors [case command_clean.txt]] code stdout stderr
    list $code [counts_only $stdout] \
        [regexp -line {^# command_clean.txt: delay 12.0 ns} $stdout]
} -result {0 0 1}

test command-2 {two files come back in the given order} -body {
    set clean [case order_clean.txt]
    set flipped [case order_flipped.txt \
                     -flips [list [expr {$counted_chip + 7}] [expr {$counted_chip + 150}] \
                                  [expr {$counted_chip + 240}]]]
    lassign [run_link_errors $clean $flipped] code_1 stdout_1
    lassign [run_link_errors $flipped $clean] code_2 stdout_2
    list $code_1 [counts_only $stdout_1] $code_2 [counts_only $stdout_2]
} -result {0 {0 3} 0 {3 0}}

test command-3 {no arguments read both ranges' OUT records, then both differential records} -body {
    set folder [file join $work signoff_dir]
    file mkdir $folder
    cases::write [file join $folder link_high.txt] \
        -flips [list [expr {$counted_chip + 9}]]
    cases::write [file join $folder link_low.txt]
    cases::write [file join $folder link_diff_high.txt]
    cases::write [file join $folder link_diff_low.txt] \
        -flips [list [expr {$counted_chip + 9}] [expr {$counted_chip + 30}]]
    set saved [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]
    set env(SIGNOFF_DIR) $folder
    lassign [run_link_errors] code stdout
    if {$saved eq ""} {
        unset env(SIGNOFF_DIR)
    } else {
        set env(SIGNOFF_DIR) $saved
    }
    list $code [regexp -all -inline -line {^\w+ = \d+$} $stdout]
} -result {0 {{errors = 1} {errors = 0} {adc_errors = 0} {adc_errors = 2}}}

test command-4 {no arguments and a missing differential record fail} -body {
    set folder [file join $work signoff_dir_short]
    file mkdir $folder
    foreach name {link_high.txt link_low.txt link_diff_high.txt} {
        cases::write [file join $folder $name]
    }
    set saved [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]
    set env(SIGNOFF_DIR) $folder
    lassign [run_link_errors] code stdout stderr
    if {$saved eq ""} {
        unset env(SIGNOFF_DIR)
    } else {
        set env(SIGNOFF_DIR) $saved
    }
    list [expr {$code != 0}] [expr {[string length $stderr] > 0}]
} -result {1 1}

test command-5 {-figure names the counts of the files after it} -body {
    set clean [case figure_clean.txt]
    set flipped [case figure_flipped.txt -flips [list [expr {$counted_chip + 11}]]]
    lassign [run_link_errors $flipped -figure adc_errors $clean $flipped] code stdout
    list $code [regexp -all -inline -line {^\w+ = \d+$} $stdout]
} -result {0 {{errors = 1} {adc_errors = 0} {adc_errors = 1}}}

test command-6 {-figure without a name is refused} -body {
    lassign [run_link_errors [case figure_name.txt] -figure] code stdout stderr
    list [expr {$code != 0}] [expr {[string length $stderr] > 0}]
} -result {1 1}

# A driver record holds OUTN then OUTP around the output common mode, with
# OUTP - OUTN = VREF - OUT. Written in that order it slices as OUT against
# VREF; written the other way round every chip is inverted.
proc differential_case {name order} {
    set path [file join $::work $name]
    set lines [list [format "%-16s%-16s%-16s" time "v(outnh)" "v(outph)"]]
    foreach row [cases::rows] {
        lassign $row time out vref
        set outp [expr {0.85 + ($vref - $out) / 2}]
        set outn [expr {0.85 - ($vref - $out) / 2}]
        if {$order eq "np"} {
            lappend lines [format "%.8e  %.6f  %.6f" $time $outn $outp]
        } else {
            lappend lines [format "%.8e  %.6f  %.6f" $time $outp $outn]
        }
    }
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    return $path
}

test command-7 {differential record sliced at zero, and its polarity} -body {
    lassign [run_link_errors -figure adc_errors [differential_case diff_np.txt np] \
                 [differential_case diff_pn.txt pn]] code stdout
    list $code [regexp -all -inline -line {^\w+ = \d+$} $stdout]
} -result {0 {{adc_errors = 0} {adc_errors = 127}}}

# ----------------------------------------------------------------------
# Bad records
# ----------------------------------------------------------------------

proc refused {args} {
    lassign [run_link_errors {*}$args] code stdout stderr
    return [list [expr {$code != 0}] [llength [error_counts $stdout]] \
                [expr {[string length $stderr] > 0}]]
}

test bad-1 {missing file} -body {
    refused [file join $work no_such_file.txt]
} -result {1 0 1}

test bad-2 {garbled row} -body {
    refused [case garbled.txt -garble {300 abc}]
} -result {1 0 1}

test bad-3 {NaN value} -body {
    refused [case nan.txt -garble {300 nan}]
} -result {1 0 1}

test bad-4 {record ends before the counted period} -body {
    refused [case truncated.txt -end 20000.0]
} -result {1 0 1}

test bad-5 {missing header} -body {
    refused [case no_header.txt -header 0]
} -result {1 0 1}

test bad-6 {empty file} -body {
    set path [file join $work empty.txt]
    close [open $path w]
    refused $path
} -result {1 0 1}

test bad-7 {header with four columns} -body {
    set path [case four_columns.txt]
    set channel [open $path]
    set lines [split [read -nonewline $channel] "\n"]
    close $channel
    lset lines 0 "time v(outh) v(vrefh) v(extra)"
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    refused $path
} -result {1 0 1}

test bad-8 {time not increasing} -body {
    set path [case backwards.txt]
    set channel [open $path]
    set lines [split [read -nonewline $channel] "\n"]
    close $channel
    set row [lindex $lines 400]
    lset lines 400 [lindex $lines 401]
    lset lines 401 $row
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    refused $path
} -result {1 0 1}

test bad-9 {row with a missing column} -body {
    refused [case short_row.txt -garble {300 ""}]
} -result {1 0 1}

test bad-10 {good file then bad file prints only the first count} -body {
    lassign [run_link_errors [case first_good.txt] [case second_bad.txt -header 0]] \
        code stdout stderr
    list [expr {$code != 0}] [counts_only $stdout]
} -result {1 0}

# ----------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------

file delete -force $work
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
