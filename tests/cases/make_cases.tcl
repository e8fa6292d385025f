# ----------------------------------------------------------------------
# make_cases.tcl  Synthetic link records in wrdata format
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. .. benches manchester.tcl]

namespace eval cases {
    variable vref_v        0.9
    variable swing_v       0.25
    variable record_end_ns 26000.0
}

# Chips of the bench stream, optionally with the opposite Manchester
# convention and with chips flipped by index.
proc cases::chips {args} {
    array set option {-convention ieee -flips {}}
    array set option $args
    set chips [manchester::stream_chips]
    if {$option(-convention) eq "swapped"} {
        set chips [lmap chip $chips {expr {1 - $chip}}]
    }
    foreach index $option(-flips) {
        lset chips $index [expr {1 - [lindex $chips $index]}]
    }
    return $chips
}

# Rows {time_s out_v vref_v} of a received record: OUT = VREF - swing *
# stream, delayed. -sign -1 swaps the polarity, and -end cuts the record.
proc cases::rows {args} {
    variable record_end_ns
    array set option {-delay 12.0 -edge 2.0 -sign 1 -convention ieee -flips {}}
    set option(-end) $record_end_ns
    array set option $args

    set chips [chips -convention $option(-convention) -flips $option(-flips)]
    set rows {}
    foreach point [manchester::pwl $chips $option(-edge)] {
        lassign $point time_ns level
        if {$time_ns > 0} {
            set time_ns [expr {$time_ns + $option(-delay)}]
        }
        if {$time_ns > $option(-end)} {
            return $rows
        }
        lappend rows [row $time_ns $level $option(-sign)]
    }
    lappend rows [row $option(-end) 0 $option(-sign)]
    return $rows
}

proc cases::row {time_ns level sign} {
    variable vref_v
    variable swing_v
    return [list [expr {$time_ns * 1e-9}] \
                 [expr {$vref_v - $sign * $swing_v * $level}] $vref_v]
}

proc cases::format_row {row} {
    lassign $row time out vref
    return [format "%.8e  %.6f  %.6f" $time $out $vref]
}

# Writes a record. -garble {INDEX WORD} puts WORD in place of OUT in
# that row, and -header 0 leaves the header line out.
proc cases::write {path args} {
    array set option {-header 1 -garble {}}
    array set option $args
    set row_options {}
    foreach key {-delay -edge -sign -end -convention -flips} {
        if {[info exists option($key)]} {
            lappend row_options $key $option($key)
        }
    }

    set lines {}
    if {$option(-header)} {
        lappend lines [format "%-16s%-16s%-16s" time "v(outh)" "v(vrefh)"]
    }
    foreach row [rows {*}$row_options] {
        lappend lines [format_row $row]
    }
    if {[llength $option(-garble)] == 2} {
        lassign $option(-garble) index word
        set index [expr {$index + ($option(-header) ? 1 : 0)}]
        set fields [regexp -all -inline {\S+} [lindex $lines $index]]
        lset fields 1 $word
        lset lines $index [join $fields "  "]
    }

    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    return $path
}

# ----------------------------------------------------------------------
# Standard set
# ----------------------------------------------------------------------

proc cases::write_all {folder} {
    file mkdir $folder
    set counted [expr {2 * $manchester::preamble_bits}]
    set written {}
    lappend written [write [file join $folder clean.txt]]
    lappend written [write [file join $folder flips_counted.txt] \
                         -flips [list [expr {$counted + 10}] [expr {$counted + 101}] \
                                      [expr {$counted + 200}]]]
    lappend written [write [file join $folder inverted.txt] -sign -1]
    lappend written [write [file join $folder swapped.txt] -convention swapped]
    lappend written [write [file join $folder garbled.txt] -garble {300 abc}]
    lappend written [write [file join $folder nan.txt] -garble {300 nan}]
    lappend written [write [file join $folder truncated.txt] -end 20000.0]
    lappend written [write [file join $folder no_header.txt] -header 0]
    return $written
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tests/cases/make_cases.tcl FOLDER"
        exit 2
    }
    foreach path [cases::write_all [lindex $argv 0]] {
        puts $path
    }
}
