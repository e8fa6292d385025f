# ----------------------------------------------------------------------
# link_errors.tcl  Bit error count of the link bench records
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] manchester.tcl]

# Arguments are record paths, each counted under the figure name given by
# the last -figure before it (errors by default). With no arguments the
# link bench's four records are read from SIGNOFF_DIR: OUT against VREF in
# each range, then the driver's outputs in each range. Those are written
# as OUTN then OUTP, so that OUTN - OUTP = OUT - VREF is sliced at zero.
set records {}
if {[llength $argv] == 0} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "link_errors: no files given and SIGNOFF_DIR is not set"
        exit 2
    }
    foreach {figure name} {
        errors     link_high.txt
        errors     link_low.txt
        adc_errors link_diff_high.txt
        adc_errors link_diff_low.txt
    } {
        lappend records $figure [file join $env(SIGNOFF_DIR) $name]
    }
} else {
    set figure errors
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set argument [lindex $argv $index]
        if {$argument eq "-figure"} {
            incr index
            if {$index >= [llength $argv] || ![regexp {^[a-z_]+$} [lindex $argv $index]]} {
                puts stderr "link_errors: -figure needs a name of lower-case letters and underscores"
                exit 2
            }
            set figure [lindex $argv $index]
            continue
        }
        lappend records $figure $argument
    }
    if {[llength $records] == 0} {
        puts stderr "link_errors: no files given"
        exit 2
    }
}

# Stop at the first bad file, so that every printed count keeps its place
# in the order of the files.
foreach {figure path} $records {
    if {[catch {manchester::measure $path} result]} {
        puts stderr "link_errors: $path: $result"
        exit 1
    }
    puts [format "# %s: delay %.1f ns, worst eye margin %.1f mV" \
              [file tail $path] [dict get $result delay] \
              [expr {1e3 * [dict get $result margin]}]]
    puts "$figure = [dict get $result errors]"
}
