# ----------------------------------------------------------------------
# link_errors.tcl  Bit error count of the link bench records
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] manchester.tcl]

set paths $argv
if {[llength $paths] == 0} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "link_errors: no files given and SIGNOFF_DIR is not set"
        exit 2
    }
    foreach name {link_high.txt link_low.txt} {
        lappend paths [file join $env(SIGNOFF_DIR) $name]
    }
}

# Stop at the first bad file, so that every printed count keeps its place
# in the order of the files.
foreach path $paths {
    if {[catch {manchester::measure $path} result]} {
        puts stderr "link_errors: $path: $result"
        exit 1
    }
    puts [format "# %s: delay %.1f ns, worst eye margin %.1f mV" \
              [file tail $path] [dict get $result delay] \
              [expr {1e3 * [dict get $result margin]}]]
    puts "errors = [dict get $result errors]"
}
