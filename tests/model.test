# ----------------------------------------------------------------------
# model.test  receiver model and model-bench fit tests
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model_fit.tcl]

set pi [expr {acos(-1)}]

# ----------------------------------------------------------------------
# Work folder and model build
# ----------------------------------------------------------------------

set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $temporary model_test_[pid]]
file delete -force $work
file mkdir $work

set vvp [file join $work bw.vvp]
if {[catch {exec iverilog -g2012 -o $vvp [file join $root model arlight_model.sv] \
        [file join $root model arlight_bw_tb.sv]} message]} {
    puts stderr "model.test: iverilog failed: $message"
    exit 1
}

# runs the bandwidth testbench; returns {status output}
proc run_model {params range {ambient 0}} {
    global vvp
    set status [catch {exec vvp -n $vvp +params=$params +range=$range +iamb=$ambient} output]
    list $status $output
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# parameter file as a dict, sink rows left out
proc read_params {path} {
    set channel [open $path]
    set params [dict create]
    while {[gets $channel line] >= 0} {
        if {[string match "#*" $line] || [string match "sink_*" $line] || [string trim $line] eq ""} continue
        dict set params [lindex $line 0] [lindex $line 1]
    }
    close $channel
    return $params
}

proc copy_with {source target map} {
    set channel [open $source]
    set text [read $channel]
    close $channel
    set channel [open $target w]
    puts -nonewline $channel [string map $map $text]
    close $channel
    return $target
}

# ----------------------------------------------------------------------
# Closed-loop transimpedance of the model's equations
# ----------------------------------------------------------------------
# Nodal solution in the frequency domain, written apart from the model:
# photodiode anode, IN, and OUT = -A(s) IN.

proc analytic_zt {params range frequency} {
    global pi
    set w [expr {2.0*$pi*$frequency}]
    foreach name {c_in g_in r_f r_sw c_f} {
        set $name [dict get $params ${name}_$range]
    }
    set c_pd [dict get $params c_pd]
    set r_pd [dict get $params r_pd]
    set numerator   [lmap k {0 1 2 3} {dict get $params amp_n${k}_$range}]
    set denominator [lmap k {1 2 3 4} {dict get $params amp_d${k}_$range}]
    set gain [fit::amplifier [list [dict get $params amp_fn_$range] $numerator $denominator] $frequency]
    set z_f  [fit::feedback [expr {$r_f + $r_sw}] $r_sw $c_f $frequency]
    set y_f  [complex::div {1.0 0.0} $z_f]
    set y_pd [complex::div {1.0 0.0} [complex::add [list $r_pd 0.0] \
                                          [complex::div {1.0 0.0} [list 0.0 [expr {$w*$c_pd}]]]]]
    # current into IN from the source across C_pd
    set share [complex::div {1.0 0.0} [complex::add {1.0 0.0} [list 0.0 [expr {$w*$c_pd*$r_pd}]]]]
    # IN: (Y_in + Y_pd + Y_f) V_in - Y_f V_out = I share, V_out = -A V_in
    set y_node [complex::add [complex::add [list $g_in [expr {$w*$c_in}]] $y_pd] \
                    [complex::mul $y_f [complex::add {1.0 0.0} $gain]]]
    set v_in [complex::div $share $y_node]
    complex::abs [complex::mul $gain $v_in]
}

proc analytic_bandwidth {params range} {
    set midband [analytic_zt $params $range 1e6]
    set target [expr {$midband/sqrt(2.0)}]
    set low 1e6
    set high 1e6
    while {[analytic_zt $params $range $high] >= $target} {
        set low $high
        set high [expr {$high*1.05}]
    }
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {sqrt($low*$high)}]
        if {[analytic_zt $params $range $middle] >= $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {sqrt($low*$high)}
}

# ----------------------------------------------------------------------
# Model against known answers
# ----------------------------------------------------------------------

set q07      [file join $root tests cases model_q07.par]
set typical  [file join $root tests cases model_typical.par]

test model-1 {Q = 0.7 loop: textbook and model bandwidths within 1%} -body {
    set params [read_params $q07]
    set r   [dict get $params r_f_high]
    set c_f [dict get $params c_f_high]
    set c_t [expr {[dict get $params c_pd] + [dict get $params c_in_high] + $c_f}]
    # A0 f1 = n0 f_n / d1 for one dominant pole
    set w_t [expr {2.0*$pi*[dict get $params amp_n0_high]*[dict get $params amp_fn_high] \
                   /[dict get $params amp_d1_high]}]
    set w0  [expr {sqrt($w_t/($r*$c_t))}]
    set q   [expr {1.0/($w0*($r*$c_f + 1.0/$w_t))}]
    set f0  [expr {$w0/(2.0*$pi)}]
    set shape [expr {1.0 - 1.0/(2.0*$q*$q)}]
    set textbook [expr {$f0*sqrt($shape + sqrt($shape*$shape + 1.0))}]
    lassign [run_model $q07 high] status output
    set model [expr {[figure $output bw_mhz]*1e6}]
    list [format %.2f $q] [expr {abs($model/$textbook - 1.0) < 0.01}] \
         [expr {abs([analytic_bandwidth $params high]/$textbook - 1.0) < 0.01}]
} -result {0.70 1 1}

test model-2 {fitted typical corner: model bandwidth within 1% of its own equations, high range} -body {
    set params [read_params $typical]
    lassign [run_model $typical high] status output
    set model [expr {[figure $output bw_mhz]*1e6}]
    expr {abs($model/[analytic_bandwidth $params high] - 1.0) < 0.01}
} -result 1

# The analytic solution leaves out the loop, which in the low range moves
# the bandwidth by about 2% through the sink, so the OTA is turned off.
test model-3 {fitted typical corner: model bandwidth within 1% of its own equations, low range} -body {
    set params [read_params $typical]
    set path [copy_with $typical [file join $work no_loop.par] [list "\nota_gm " "\nota_gm 0\n# ota_gm "]]
    lassign [run_model $path low] status output
    set model [expr {[figure $output bw_mhz]*1e6}]
    expr {abs($model/[analytic_bandwidth $params low] - 1.0) < 0.01}
} -result 1

# The loop removes DC, so the flat transimpedance is read at 1 MHz, far
# above the loop and below the front end's pole.
test model-4 {transimpedance of each range within 0.1 dB of R_f + R_sw} -body {
    set params [read_params $typical]
    set result {}
    foreach range {high low} {
        lassign [run_model $typical $range] status output
        set expected [expr {20.0*log10([dict get $params r_f_$range] + [dict get $params r_sw_$range])}]
        lappend result [expr {abs([figure $output zt_dbohm] - $expected) < 0.1}]
    }
    set result
} -result {1 1}

test model-5 {50 uA of ambient moves the high range's bandwidth by under 5%} -body {
    lassign [run_model $typical high 0] status dark
    lassign [run_model $typical high 50e-6] status lit
    expr {abs([figure $lit bw_mhz]/[figure $dark bw_mhz] - 1.0) < 0.05}
} -result 1

# ----------------------------------------------------------------------
# Parameter files that must be refused
# ----------------------------------------------------------------------

test refuse-1 {missing parameter file} -body {
    lassign [run_model [file join $work absent.par] high] status output
    list $status [string match "*cannot open*" $output]
} -result {1 1}

test refuse-2 {garbled value} -body {
    set path [copy_with $typical [file join $work garbled.par] {"c_f_high       4" "c_f_high       x4"}]
    lassign [run_model $path high] status output
    list $status [string match "*bad line*" $output]
} -result {1 1}

test refuse-3 {parameter left out} -body {
    set path [copy_with $typical [file join $work short.par] [list "\nr_sw_low" "\n# r_sw_low"]]
    lassign [run_model $path high] status output
    list $status [string match "*r_sw_low missing*" $output]
} -result {1 1}

test refuse-4 {negative feedback capacitance} -body {
    set path [copy_with $typical [file join $work negative.par] {"c_f_high       4" "c_f_high       -4"}]
    lassign [run_model $path high] status output
    list $status [string match "*out of range*" $output]
} -result {1 1}

test refuse-5 {unknown parameter} -body {
    set path [copy_with $typical [file join $work unknown.par] [list "\nvdd" "\nvcc 1.8\nvdd"]]
    lassign [run_model $path high] status output
    list $status [string match "*unknown parameter vcc*" $output]
} -result {1 1}

# ----------------------------------------------------------------------
# Fit and measurement code of the model bench
# ----------------------------------------------------------------------

# samples of 1 / (1 + j f/fp), 20 a decade
proc single_pole {fp} {
    set frequencies {}
    set gains {}
    for {set k 0} {$k <= 100} {incr k} {
        set f [expr {1e4*10**($k/20.0)}]
        lappend frequencies $f
        lappend gains [complex::div {1000.0 0.0} [list 1.0 [expr {$f/$fp}]]]
    }
    list $frequencies $gains
}

test fit-1 {single pole: -3 dB point within 0.5%} -body {
    lassign [single_pole 23.0e6] frequencies gains
    expr {abs([fit::bandwidth $frequencies $gains 1e6]/23.0e6 - 1.0) < 0.005}
} -result 1

test fit-2 {single pole at twice the frequency reads twice} -body {
    lassign [single_pole 46.0e6] frequencies gains
    expr {abs([fit::bandwidth $frequencies $gains 1e6]/46.0e6 - 1.0) < 0.005}
} -result 1

test fit-3 {amplifier fit recovers a known amplifier within 0.2% and 0.2 degrees} -body {
    set known {1e7 {800.0 900.0 60.0 -2.0} {50.0 55.0 5.0 0.1}}
    set frequencies {}
    set gains {}
    for {set k 0} {$k <= 80} {incr k} {
        set f [expr {1e4*10**($k/20.0)}]
        lappend frequencies $f
        lappend gains [fit::amplifier $known $f]
    }
    set fitted [fit::fit_amplifier $frequencies $gains]
    set worst 0.0
    foreach f $frequencies gain $gains {
        set ratio [complex::div [fit::amplifier $fitted $f] $gain]
        set worst [expr {max($worst, abs([complex::arg $ratio]), 100.0*abs([complex::abs $ratio] - 1.0))}]
    }
    expr {$worst < 0.2}
} -result 1

test fit-3b {amplifier fit refuses an unstable result} -body {
    # a right-half-plane pole pair: 1 - 0.2 x + x^2 is not Hurwitz
    set frequencies {}
    set gains {}
    for {set k 0} {$k <= 80} {incr k} {
        set f [expr {1e4*10**($k/20.0)}]
        lappend frequencies $f
        lappend gains [fit::amplifier {1e7 {100.0} {-0.2 1.0 0.001 0.0001}} $f]
    }
    catch {fit::fit_amplifier $frequencies $gains} message
    string match "*unstable*" $message
} -result 1

test fit-4 {feedback fit recovers R_sw and C_f} -body {
    set frequencies {}
    set impedances {}
    for {set k 0} {$k <= 40} {incr k} {
        set f [expr {1e6*10**($k/20.0)}]
        lappend frequencies $f
        lappend impedances [fit::feedback 20600.0 650.0 0.46e-12 $f]
    }
    lassign [fit::fit_feedback $frequencies $impedances 20600.0] r_f r_sw c_f
    list [expr {abs($r_sw/650.0 - 1.0) < 0.01}] [expr {abs($c_f/0.46e-12 - 1.0) < 0.01}] \
         [expr {abs($r_f/19950.0 - 1.0) < 0.01}]
} -result {1 1 1}

test fit-5 {SPICE numbers} -body {
    lmap text {15f 1.8p 10k 2meg 50} {format %.4g [fit::spice_number $text]}
} -result {1.5e-14 1.8e-12 1e+04 2e+06 50}

test fit-6 {wrdata file with a garbled number is refused} -body {
    set path [file join $work garbled.txt]
    set channel [open $path w]
    puts $channel " frequency       z11_h           z11_h"
    puts $channel " 1.0e+04  1.27e+01  9.44e-01"
    puts $channel " 1.1e+04  1.27e+01  abc"
    close $channel
    catch {fit::read_wrdata $path} message
    string match "*not a number*" $message
} -result 1

test fit-7 {wrdata complex columns pair up} -body {
    set path [file join $work pair.txt]
    set channel [open $path w]
    puts $channel " frequency       z11_h           z11_h           gate"
    puts $channel " 1.0e+04  1.5e+01  -2.0e+00  0.5"
    close $channel
    set data [fit::read_wrdata $path]
    list [dict get $data z11_h] [dict get $data gate]
} -result {{{1.5e+01 -2.0e+00}} 0.5}

# ----------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------

file delete -force $work
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
