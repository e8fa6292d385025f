# ----------------------------------------------------------------------
# model_bench.tcl  fit the receiver model at a corner and compare
# ----------------------------------------------------------------------
# Runs from the project's root under signoff, which sets SIGNOFF_HEADER,
# SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD. Any failed simulation or
# unreadable result ends the bench with status 1.

source [file join [file dirname [info script]] model_fit.tcl]

set root [pwd]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set"
        exit 1
    }
}
set work   $env(SIGNOFF_DIR)
set vdd    $env(SIGNOFF_VDD)
set pi     [expr {acos(-1)}]

# ambient levels compared, and the band of the input and feedback fits
set ambients    {0 50u}
set fit_band    {5e6 50e6}
set amp_band    {1e4 1e8}
set step_ps     250

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc in_band {f band} {
    expr {$f >= [lindex $band 0]*0.999 && $f <= [lindex $band 1]*1.001}
}

# ======================================================================
# block runs
# ======================================================================

set channel [open [file join $work .spiceinit] w]
puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
close $channel

proc run_deck {deck substitutions} {
    global root work env
    set map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @ROOT@ $root]
    set channel [open [file join $root benches model $deck.sp]]
    set text [string map [concat $map $substitutions] [read $channel]]
    close $channel
    if {[regexp {@[A-Z0-9_]+@} $text missing]} {
        fail "$deck.sp: $missing not substituted"
    }
    set path [file join $work $deck.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    if {[catch {exec -ignorestderr sh -c "cd '$work' && ngspice -b '$deck.sp' > '$deck.log' 2>&1"} message]} {
        fail "ngspice failed on $deck.sp: $message (see $work/$deck.log)"
    }
    set channel [open [file join $work $deck.log]]
    set log [read $channel]
    close $channel
    foreach pattern {{(?i)\merror\M} {(?i)simulation\s+interrupted} {(?i)doAnalyses:}} {
        if {[regexp $pattern $log line]} {
            fail "$deck.sp: ngspice reported '$line' (see $work/$deck.log)"
        }
    }
}

proc read_data {name} {
    global work
    if {[catch {fit::read_wrdata [file join $work $name]} data]} {
        fail $data
    }
    return $data
}

run_deck core_twoport {}
run_deck loop_dc [list @VDD@ $vdd]
run_deck receiver_ac [list @IAMB1@ [lindex $ambients 0] @IAMB2@ [lindex $ambients 1]]

# the loop's admittances are taken where the sink carries no ambient
set sink [read_data sink.txt]
set gates [dict get $sink v-sweep]
set sink_tables [dict create high [dict get $sink sink_h] low [dict get $sink sink_l]]
foreach range {high low} {
    if {[catch {fit::first_reaching $gates [dict get $sink_tables $range] 0.0} gate]} {
        fail "sink of the $range range: $gate"
    }
    dict set operating $range $gate
}
run_deck loop_ac [list @GATE_H@ [dict get $operating high] @GATE_L@ [dict get $operating low]]

# ======================================================================
# surroundings from the top level and the bench world
# ======================================================================

if {[catch {
    set c_pd     [fit::element_value benches/world.inc rx_world cpd]
    set r_pd     [fit::element_value benches/world.inc rx_world rpd]
    set c_wire_in  [fit::element_value benches/tops.inc arlight_wires CW1]
    set c_wire_out [fit::element_value benches/tops.inc arlight_wires CW2]
} message]} {
    fail $message
}

# ======================================================================
# loop blocks
# ======================================================================

set limits [read_data limits.txt]
set gate_max [lindex [dict get $limits gate_max_h] 0]
set gate_min [lindex [dict get $limits gate_min_h] 0]
set drive    [read_data drive.txt]
set ota_imax [expr {0.5*([lindex [dict get $drive up_h] 0] - [lindex [dict get $drive down_h] 0])}]

set loop [read_data loop_ac.txt]
set loop_f [dict get $loop frequency]
set f0 [lindex $loop_f 0]
set w0 [expr {2.0*$pi*$f0}]

# OTA: current into the integrating node for 1 V on OUT, below the low-pass
set ota_gm [expr {-[lindex [dict get $loop ota] 0 0]}]

foreach range {high low} suffix {h l} {
    dict set loop_parameters $range c_int [expr {[lindex [dict get $loop ygate_$suffix] 0 1]/$w0}]
    dict set loop_parameters $range g_in  [lindex [dict get $loop yin_$suffix] 0 0]
    set c_sum 0.0
    set count 0
    foreach f $loop_f y [dict get $loop yin_$suffix] {
        if {[in_band $f $fit_band]} {
            set c_sum [expr {$c_sum + [lindex $y 1]/(2.0*$pi*$f)}]
            incr count
        }
    }
    dict set loop_parameters $range c_in [expr {$c_sum/$count}]
}

# low-pass from OUT's admittance and LP's transfer near the pole
set best ""
foreach f $loop_f h [dict get $loop lp_h] y [dict get $loop yout_h] {
    if {$best eq "" || abs([complex::abs $h] - sqrt(0.5)) < $best} {
        set best [expr {abs([complex::abs $h] - sqrt(0.5))}]
        set w [expr {2.0*$pi*$f}]
        set time_constant [expr {[lindex [complex::div {1.0 0.0} $h] 1]/$w}]
        set r_lp [lindex [complex::div [complex::sub {1.0 0.0} $h] $y] 0]
    }
}
set c_lp [expr {$time_constant/$r_lp}]

# ======================================================================
# core two-port in each range
# ======================================================================
# Y = Z^-1. Feedback -Y12, input Y11 + Y12, and the amplifier's voltage
# gain Y21 / (Y22 + Y_load) under that range's own load. The block run
# holds the specification's output load, so Y_load is the wiring and the
# loop's low-pass.

set twoport [read_data twoport.txt]
set core_f [dict get $twoport frequency]

# the loop's OUT admittance on the core's frequencies
set loop_out [dict create]
foreach f $loop_f y [dict get $loop yout_h] {
    dict set loop_out [expr {round(20.0*log10($f))}] $y
}

set phase_error 0.0
foreach range {high low} suffix {h l} {
    set fit_f {}
    set gains {}
    set feedback_f {}
    set feedback_z {}
    set c_sum 0.0
    set g_sum 0.0
    set count 0
    foreach f $core_f z11 [dict get $twoport z11_$suffix] z21 [dict get $twoport z21_$suffix] \
            z12 [dict get $twoport z12_$suffix] z22 [dict get $twoport z22_$suffix] {
        set w [expr {2.0*$pi*$f}]
        lassign [complex::inverse2 [list [list $z11 $z12] [list $z21 $z22]]] row1 row2
        lassign $row1 y11 y12
        lassign $row2 y21 y22
        set key [expr {round(20.0*log10($f))}]
        if {![dict exists $loop_out $key]} {
            fail "no loop OUT admittance at $f Hz"
        }
        set y_load [complex::add [list 0.0 [expr {$w*$c_wire_out}]] [dict get $loop_out $key]]
        set gain [complex::div $y21 [complex::add $y22 $y_load]]
        set y_in [complex::add $y11 $y12]
        if {$f == [lindex $core_f 0]} {
            set r_total [complex::abs [complex::div {-1.0 0.0} $y12]]
        }
        if {[in_band $f $amp_band]} {
            lappend fit_f $f
            lappend gains $gain
        }
        if {[in_band $f {1e6 1e8}]} {
            lappend feedback_f $f
            lappend feedback_z [complex::div {-1.0 0.0} $y12]
        }
        if {[in_band $f $fit_band]} {
            set c_sum [expr {$c_sum + [lindex $y_in 1]/$w}]
            set g_sum [expr {$g_sum + [lindex $y_in 0]}]
            incr count
        }
    }
    if {[catch {fit::fit_amplifier $fit_f $gains} amplifier]} {
        fail "amplifier fit, $range range: $amplifier"
    }
    if {[catch {fit::fit_feedback $feedback_f $feedback_z $r_total} feedback]} {
        fail "feedback fit, $range range: $feedback"
    }
    dict set core $range amplifier $amplifier
    dict set core $range feedback $feedback
    dict set core $range c_in [expr {$c_sum/$count}]
    dict set core $range g_in [expr {$g_sum/$count}]

    # open-loop phase of the fit against the block run
    foreach f $fit_f gain $gains {
        set error [complex::arg [complex::div [fit::amplifier $amplifier $f] $gain]]
        set phase_error [expr {max($phase_error, abs($error))}]
    }
}

# ======================================================================
# parameter file
# ======================================================================

set path [file join $work model.par]
set channel [open $path w]
puts $channel "# arlight model parameters at corner $env(SIGNOFF_CORNER), written by model/model_bench.tcl"
foreach {name value} [list vdd $vdd c_pd $c_pd r_pd $r_pd r_lp $r_lp c_lp $c_lp \
        ota_gm $ota_gm ota_imax $ota_imax gate_min $gate_min gate_max $gate_max] {
    puts $channel [format "%-14s %.6e" $name $value]
}
foreach range {high low} {
    lassign [dict get $core $range amplifier] f_n numerator denominator
    lassign [dict get $core $range feedback] r_f r_sw c_f
    set c_in [expr {[dict get $core $range c_in] + [dict get $loop_parameters $range c_in] + $c_wire_in}]
    set g_in [expr {[dict get $core $range g_in] + [dict get $loop_parameters $range g_in]}]
    foreach {name value} [list amp_fn $f_n \
            amp_n0 [lindex $numerator 0] amp_n1 [lindex $numerator 1] amp_n2 [lindex $numerator 2] \
            amp_n3 [lindex $numerator 3] amp_d1 [lindex $denominator 0] amp_d2 [lindex $denominator 1] \
            amp_d3 [lindex $denominator 2] amp_d4 [lindex $denominator 3] c_in $c_in g_in $g_in \
            r_f $r_f r_sw $r_sw c_f $c_f c_int [dict get $loop_parameters $range c_int]] {
        puts $channel [format "%-14s %.6e" ${name}_$range $value]
    }
}
foreach range {high low} {
    foreach gate $gates current [dict get $sink_tables $range] {
        puts $channel [format "%-14s %.6e %.6e" sink_$range $gate $current]
    }
}
close $channel

# ======================================================================
# model against the transistors
# ======================================================================

set vvp [file join $work bw.vvp]
if {[catch {exec iverilog -g2012 -P arlight_bw_tb.STEP_PS=$step_ps -o $vvp \
        model/arlight_model.sv model/arlight_bw_tb.sv} message]} {
    fail "iverilog: $message"
}

set receiver [read_data receiver.txt]
set receiver_f [dict get $receiver frequency]
foreach ambient $ambients index {1 2} {
    foreach range {high low} suffix {h l} {
        if {[catch {fit::bandwidth $receiver_f [dict get $receiver zt_$suffix$index] 1e6} transistors]} {
            fail "receiver, $range range at $ambient: $transistors"
        }
        set amps [fit::spice_number $ambient]
        if {[catch {exec vvp -n $vvp +params=$path +range=$range +iamb=$amps} output]} {
            fail "model, $range range at $ambient: $output"
        }
        if {![regexp -line {^bw_mhz = (\S+)$} $output -> model_mhz] || ![string is double -strict $model_mhz]} {
            fail "model, $range range at $ambient: no bandwidth in '$output'"
        }
        set error [expr {100.0*($model_mhz*1e6 - $transistors)/$transistors}]
        puts [format "# %s range, %s ambient: model %.3f MHz, transistors %.3f MHz" \
                  $range $ambient $model_mhz [expr {$transistors/1e6}]]
        puts [format "bw_error_pct = %.3f" $error]
        puts [format "model_bw_mhz = %.4f" $model_mhz]
    }
}
puts [format "fit_phase_error_deg = %.3f" $phase_error]

# largest ambient the sink carries with the OTA at its ceiling and IN at VREF
foreach range {high low} {
    set table [dict get $sink_tables $range]
    set top [lindex $table end]
    foreach gate $gates current $table {
        if {$gate <= $gate_max} {set top $current}
    }
    puts [format "ambient_max_ua = %.1f" [expr {$top*1e6}]]
}
