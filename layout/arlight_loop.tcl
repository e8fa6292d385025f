# ----------------------------------------------------------------------
# arlight_loop.tcl  ambient-light cancellation loop layout
# ----------------------------------------------------------------------
# Run by make layout in build/layout with the kit's magicrc. Coordinates
# are microns on the 0.005 um grid.

load arlight_loop -force
snap internal

# ======================================================================
# drawing helpers
# ======================================================================

proc um {v} {expr {round($v * 200)}}
proc rect {layer x1 y1 x2 y2} {box values [um $x1] [um $y1] [um $x2] [um $y2]; paint $layer}
proc place {cell x y {orient 0}} {box values [um $x] [um $y] [um $x] [um $y]; getcell $cell $orient child 0 0}
proc device {name args} {magic::gencell_makecell sky130::$name {*}$args}
proc hbar {layer x1 x2 y w} {rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]}
proc vbar {layer x y1 y2 w} {rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2}

# vias, metals first so that the cut lands on both
proc v1 {x y} {
    rect metal1 [expr {$x - 0.13}]  [expr {$y - 0.16}]  [expr {$x + 0.13}]  [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}]  [expr {$y - 0.13}]  [expr {$x + 0.16}]  [expr {$y + 0.13}]
    rect via1   [expr {$x - 0.13}]  [expr {$y - 0.13}]  [expr {$x + 0.13}]  [expr {$y + 0.13}]
}
proc v2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}]  [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2   [expr {$x - 0.14}]  [expr {$y - 0.14}]  [expr {$x + 0.14}]  [expr {$y + 0.14}]
}
proc v3 {x y} {
    rect metal3 [expr {$x - 0.19}]  [expr {$y - 0.16}]  [expr {$x + 0.19}]  [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3   [expr {$x - 0.16}]  [expr {$y - 0.16}]  [expr {$x + 0.16}]  [expr {$y + 0.16}]
}

# Metal3 between a via2 and a via3 needs its own 0.24 um2.
proc v23 {x y} {
    v2 $x $y
    v3 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.3}] [expr {$x + 0.25}] [expr {$y + 0.3}]
}

# source and drain column centres of an nf-finger device centred on x
proc columns {x nf pitch} {
    set list {}
    for {set k 0} {$k <= $nf} {incr k} {lappend list [expr {$x + ($k - $nf / 2.0) * $pitch}]}
    return $list
}

# port label on a square of its own metal in the top cell
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# pmos source column up to its ring under the VDD rail
proc to_vdd {x} {
    global row_p
    vbar metal1 $x [expr {$row_p - 0.6}] $row_p 0.23
}

# metal3 drop from a device terminal at (x, y1) to a metal2 track at y2
proc drop {x y1 y2} {
    v1 $x $y1
    v2 $x $y1
    vbar metal3 $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] 0.33
    v2 $x $y2
}

# ======================================================================
# device cells
# ======================================================================

# nmos with gate contacts on top and the ring on metal1 below
set n_bias      [device sky130_fd_pr__nfet_01v8     w 4  l 2    nf 7 guard 1 viagb 100 topc 1 botc 0]
set n_tail      [device sky130_fd_pr__nfet_01v8     w 4  l 2    nf 5 guard 1 viagb 100 topc 1 botc 0]
set n_vbnc      [device sky130_fd_pr__nfet_01v8     w 1  l 11   nf 1 guard 1 viagb 100 topc 1 botc 0]
set n_cascode   [device sky130_fd_pr__nfet_01v8     w 4  l 1    nf 1 guard 1 viagb 100 topc 1 botc 0]
set n_mirror    [device sky130_fd_pr__nfet_01v8     w 1  l 20   nf 4 guard 1 viagb 100 topc 1 botc 0]
set n_pulls     [device sky130_fd_pr__nfet_01v8     w 1  l 0.5  nf 2 guard 1 viagb 100 topc 1 botc 0]
set n_pull      [device sky130_fd_pr__nfet_01v8     w 1  l 0.5  nf 1 guard 1 viagb 100 topc 1 botc 0]
set n_sink      [device sky130_fd_pr__nfet_01v8     w 10 l 1    nf 6 guard 1 viagb 100 topc 1 botc 0]
set n_switch    [device sky130_fd_pr__nfet_01v8     w 10 l 0.15 nf 1 guard 1 viagb 100 topc 1 botc 0]
set n_inverter  [device sky130_fd_pr__nfet_01v8     w 1  l 0.15 nf 1 guard 1 viagb 100 topc 1 botc 0]
# the pair's gates are reached from both ends, A from the top, B from below
set n_pair      [device sky130_fd_pr__nfet_01v8_lvt w 5  l 4    nf 4 guard 1 viagb 100 topc 1 botc 1]
set n_dummy     [device sky130_fd_pr__nfet_01v8_lvt w 5  l 4    nf 1 guard 1 viagb 100 topc 1 botc 0]

# pmos with gate contacts below and the ring on metal1 above
set p_bias      [device sky130_fd_pr__pfet_01v8_lvt w 8  l 4    nf 7 guard 1 viagt 100 topc 0 botc 1]
set p_fold      [device sky130_fd_pr__pfet_01v8_lvt w 8  l 4    nf 1 guard 1 viagt 100 topc 0 botc 1]
set p_cascode   [device sky130_fd_pr__pfet_01v8_lvt w 4  l 1    nf 1 guard 1 viagt 100 topc 0 botc 1]
set p_vbpc      [device sky130_fd_pr__pfet_01v8_lvt w 1  l 3    nf 1 guard 1 viagt 100 topc 0 botc 1]
set p_inject    [device sky130_fd_pr__pfet_01v8_lvt w 11 l 4    nf 6 guard 1 viagt 100 topc 0 botc 1]
set p_switch    [device sky130_fd_pr__pfet_01v8     w 10 l 1    nf 2 guard 1 viagt 100 topc 0 botc 1]
set p_inverter  [device sky130_fd_pr__pfet_01v8     w 2  l 0.15 nf 1 guard 1 viagt 100 topc 0 botc 1]
set p_pulls     [device sky130_fd_pr__pfet_01v8     w 1  l 0.5  nf 2 guard 1 viagt 100 topc 0 botc 1]
set p_pull      [device sky130_fd_pr__pfet_01v8     w 1  l 0.5  nf 1 guard 1 viagt 100 topc 0 botc 1]

# Degeneration units of 5 and 4.94 um. Eight units cannot make exactly
# 39.5 um on the grid, so XRSB is drawn 39.52 um long.
set r_sink_a    [device sky130_fd_pr__res_high_po_5p73 w 4 l 5    wmin 4 wmax 4 nx 2  viagb 100]
set r_sink_b    [device sky130_fd_pr__res_high_po_5p73 w 4 l 4.94 wmin 4 wmax 4 nx 8  viagb 100]
# low-pass, four 46 um units a section and a dummy at each end
set r_lowpass   [device sky130_fd_pr__res_high_po_1p41 w 2 l 46   wmin 2 wmax 2 nx 10 viagb 100 viagt 100]

# narrow top-plate contacts, as on the core's capacitors
set c_integ     [device sky130_fd_pr__cap_mim_m3_1 w 55   l 55   wmax 55   lmax 55   ccov 3]
set c_lowpass   [device sky130_fd_pr__cap_mim_m3_1 w 49.5 l 49.5 wmax 49.5 lmax 49.5 ccov 3]

# ======================================================================
# floorplan
# ======================================================================

set right       200.0

# rows: ring line of each transistor row, low-pass row centre
set lp_y        29.145
set integ_y1    88.7
set integ_y2    146.1
set cb_y        175.3
set gate_y      176.05
set row_b       177.0
set row_a       193.7
set row_p       215.2
set top         [expr {$row_p + 2.885}]

# metal2 tracks between rows B and A, and between rows A and P
foreach {net level} {IBN 1 VBNC 2 PD 3 CG 4 LP 5 RANGEB 6 RANGE 7} {
    set c1($net) [expr {$row_a - 0.3 - (7 - $level) * 0.8}]
}
foreach {net level} {NR 1 PD 1 DL 2 IBN 2 VBPC 3 VREF 3 PDB 4 FL 4 FR 5 VBNC 6 IBP 7} {
    set c2($net) [expr {$row_p - 14.8 + ($level - 1) * 0.8}]
}

# trunks for the boost section, left to right
set k 0
foreach net {LP VREF IBN IBP VBNC RANGE RANGEB PD} {
    set trunk($net) [expr {$right - 14.0 + $k * 1.5}]
    incr k
}

# ======================================================================
# supplies and trunks
# ======================================================================

rect metal1 0 0 $right 3.0
rect metal1 0 [expr {$row_p - 0.115}] $right $top

# VSS up both sides to the nmos rows, and along under each row
rect metal1 0.4 0 1.6 [expr {$row_b + 0.115}]
rect metal1 180.0 0 182.5 [expr {$row_a + 0.115}]
rect metal1 0.4 [expr {$row_b - 0.5}] 182.5 [expr {$row_b + 0.115}]
rect metal1 38.4 [expr {$row_a - 0.115}] 182.5 [expr {$row_a + 0.115}]

foreach net [array names trunk] {
    vbar metal3 $trunk($net) 0 $top 0.4
}

# ======================================================================
# low-pass filter
# ======================================================================

set rl_x        14.725
set cl1_x       54.18
set cl2_x       107.54
set cl1_plate_x [expr {$cl1_x - 0.73}]
set cl2_plate_x [expr {$cl2_x - 0.73}]
set rl_top      [expr {$lp_y + 24.0}]
set rl_bottom   [expr {$lp_y - 24.0}]
set lp1_y       56.0
set lp_track_y  57.0

place $r_lowpass $rl_x  $lp_y
place $c_lowpass $cl1_x $lp_y
place $c_lowpass $cl2_x $lp_y

set rl_units {}
for {set i 0} {$i < 10} {incr i} {lappend rl_units [expr {$rl_x + ($i - 4.5) * 2.48}]}

# ring to the rail, dummies on the ring
rect metal1 3.0 2.9 26.4 3.6
foreach i {0 9} {
    set x [lindex $rl_units $i]
    rect metal1 [expr {$x - 0.95}] [expr {$rl_top + 0.95}] [expr {$x + 0.95}] [expr {$lp_y + 25.7}]
    rect metal1 [expr {$x - 0.95}] [expr {$lp_y - 25.7}] [expr {$x + 0.95}] [expr {$rl_bottom - 0.95}]
}

# series links: OUT, LP1 and LP all on top heads
foreach {a b y} [list 2 3 $rl_top 4 5 $rl_top 6 7 $rl_top \
                      1 2 $rl_bottom 3 4 $rl_bottom 5 6 $rl_bottom 7 8 $rl_bottom] {
    rect metal1 [expr {[lindex $rl_units $a] - 0.95}] [expr {$y - 0.55}] \
                [expr {[lindex $rl_units $b] + 0.95}] [expr {$y + 0.55}]
}

# OUT in from the left edge
set out_x [lindex $rl_units 1]
v1 $out_x $rl_top
hbar metal2 0 $out_x $rl_top 0.4

# LP1 to the top plate of XCLP1
set lp1_x [expr {([lindex $rl_units 4] + [lindex $rl_units 5]) / 2.0}]
v1 $lp1_x $rl_top
v23 $lp1_x $rl_top
vbar metal4 $lp1_x $rl_top $lp1_y 0.6
hbar metal4 [expr {$lp1_x - 0.3}] [expr {$cl1_plate_x + 0.3}] $lp1_y 0.6
vbar metal4 $cl1_plate_x [expr {$lp_y + 24.4}] $lp1_y 0.6

# LP to the top plate of XCLP2 and out to its trunk
set lp_x [lindex $rl_units 8]
v1 $lp_x $rl_top
vbar metal2 $lp_x $rl_top $lp_track_y 0.4
hbar metal2 [expr {$lp_x - 0.2}] [expr {$trunk(LP) + 0.2}] $lp_track_y 0.4
v2 $trunk(LP) $lp_track_y
v23 $cl2_plate_x $lp_track_y
vbar metal4 $cl2_plate_x [expr {$lp_y + 24.4}] $lp_track_y 0.6

# Bottom plates of both capacitors and of the integrating array's fixed
# units meet in one metal3 strap that drops to the rail.
rect metal3 79.86 1.0 81.86 61.5
foreach x {80.36 81.36} {
    v1 $x 1.5
    v2 $x 1.5
}

# ======================================================================
# integrating capacitor
# ======================================================================

# B A B over B A B: the fixed units (A, XCIA) in the middle column share
# the centroid of the four that RANGE switches out (B, XCIB).
set integ_x {30.43 89.29 148.15}
foreach x $integ_x {
    place $c_integ $x $integ_y1
    place $c_integ $x $integ_y2

    # bottom plates and top-plate contacts across the row gap
    rect metal3 [expr {$x - 20.0}] 116.0 [expr {$x + 20.0}] 118.8
    vbar metal4 [expr {$x - 0.73}] 115.9 118.9 0.6
    vbar metal4 [expr {$x - 0.73}] 173.3 [expr {$gate_y + 0.25}] 0.6
}

# CB bus over the array, GATE bar above it. The bus keeps 1.34 um from
# every plate but those of the B units, which reach up to it.
foreach x [list [lindex $integ_x 0] [lindex $integ_x 2]] {
    rect metal3 [expr {$x - 20.0}] 173.5 [expr {$x + 20.0}] [expr {$cb_y + 0.3}]
}
hbar metal3 [expr {[lindex $integ_x 0] - 20.0}] [expr {[lindex $integ_x 2] + 20.0}] $cb_y 0.6
hbar metal4 0 [expr {[lindex $integ_x 2] - 0.43}] $gate_y 0.5

# ======================================================================
# row B: sink, range switches and bias references
# ======================================================================

set sink_x      8.94
set ra_x        18.985
set rb_x        42.835
set xmsr_x      {62.67 64.85}
set xmrn_x      67.03
set xmsc_x      69.21
set nbias_x     151.035
set xmbn_x      166.435
set pulls_b_x   174.61
set xmpn7_x     177.535

place $n_sink     $sink_x [expr {$row_b + 5.63}]
place $r_sink_a   $ra_x   [expr {$row_b + 5.145}]
place $r_sink_b   $rb_x   [expr {$row_b + 5.115}]
foreach x $xmsr_x {place $n_switch $x [expr {$row_b + 5.63}]}
place $n_inverter $xmrn_x [expr {$row_b + 1.13}]
place $n_switch   $xmsc_x [expr {$row_b + 5.63}]
place $n_bias     $nbias_x [expr {$row_b + 2.63}]
place $n_vbnc     $xmbn_x [expr {$row_b + 1.13}]
place $n_pulls    $pulls_b_x [expr {$row_b + 1.13}]
place $n_pull     $xmpn7_x [expr {$row_b + 1.13}]

set head_low    [expr {$row_b + 1.65}]

# ----------------------------------------------------------------------
# sink and degeneration
# ----------------------------------------------------------------------

# XMS: SRC on even columns, IN on odd ones
set k 0
foreach col [columns $sink_x 6 1.29] {
    if {$k % 2 == 0} {
        v1 $col $head_low
    } else {
        v1 $col [expr {$row_b + 9.0}]
    }
    incr k
}
hbar metal2 [expr {$sink_x - 4.07}] [expr {$ra_x - 2.04}] $head_low 0.4
v1 [expr {$ra_x - 2.24}] $head_low
hbar metal2 0 [expr {$sink_x + 2.78}] [expr {$row_b + 9.0}] 0.4

# gate strap, and GATE from the array's bar
hbar metal1 [expr {$sink_x - 3.705}] [expr {$sink_x + 3.705}] [expr {$row_b + 10.75}] 0.23
set sink_gate_x [expr {$sink_x - 0.645}]
v1 $sink_gate_x [expr {$row_b + 10.75}]
v23 $sink_gate_x [expr {$row_b + 10.75}]
vbar metal4 $sink_gate_x [expr {$gate_y - 0.25}] [expr {$row_b + 10.75}] 0.6

# XRSA from SRC to MID, both ends on bottom heads
rect metal1 [expr {$ra_x - 2.24}] [expr {$row_b + 8.142}] [expr {$ra_x + 2.24}] [expr {$row_b + 9.142}]
rect metal1 [expr {$ra_x + 2.24}] [expr {$head_low - 0.5}] [expr {$rb_x - 15.68}] [expr {$head_low + 0.5}]

# XRSB from MID at unit 1 to VSS at unit 8, both below
set rb_units {}
for {set i 0} {$i < 8} {incr i} {lappend rb_units [expr {$rb_x + ($i - 3.5) * 4.48}]}
set rb_high [expr {$row_b + 8.58}]
foreach {a b y} [list 0 1 $rb_high 2 3 $rb_high 4 5 $rb_high 6 7 $rb_high \
                      1 2 $head_low 3 4 $head_low 5 6 $head_low] {
    rect metal1 [lindex $rb_units $a] [expr {$y - 0.5}] [lindex $rb_units $b] [expr {$y + 0.5}]
}
vbar metal1 [lindex $rb_units 7] $row_b [expr {$row_b + 1.0}] 1.0

# MID to the XMSR drains
lassign $xmsr_x xmsr_a xmsr_b
v1 [lindex $rb_units 0] $head_low
v1 [expr {$xmsr_a + 0.22}] $head_low
v1 [expr {$xmsr_b - 0.22}] $head_low
hbar metal2 [expr {[lindex $rb_units 0] - 0.2}] [expr {$xmsr_b - 0.02}] $head_low 0.4

# ----------------------------------------------------------------------
# range switches and inverter
# ----------------------------------------------------------------------

# sources to the ring
foreach x [list [expr {$xmsr_a - 0.22}] [expr {$xmsr_b + 0.22}] [expr {$xmrn_x - 0.22}] [expr {$xmsc_x - 0.22}]] {
    vbar metal1 $x $row_b [expr {$row_b + 0.6}] 0.23
}

# Single-finger switches take their gate through a pad raised above
# the ring, clear of the drain's via.
foreach x [concat $xmsr_x $xmsc_x] {
    rect metal1 [expr {$x - 0.145}] [expr {$row_b + 10.635}] [expr {$x + 0.145}] [expr {$row_b + 11.25}]
}
foreach x $xmsr_x {drop $x [expr {$row_b + 11.05}] $c1(RANGEB)}
drop $xmsc_x [expr {$row_b + 11.05}] $c1(RANGE)

# XMRN: RANGEB drain up, gate led left to its own drop
drop [expr {$xmrn_x + 0.22}] [expr {$row_b + 1.0}] $c1(RANGEB)
rect metal1 [expr {$xmrn_x - 0.145}] [expr {$row_b + 1.635}] [expr {$xmrn_x + 0.145}] [expr {$row_b + 2.45}]
rect metal1 [expr {$xmrn_x - 1.08}] [expr {$row_b + 2.15}] [expr {$xmrn_x + 0.145}] [expr {$row_b + 2.45}]
drop [expr {$xmrn_x - 0.93}] [expr {$row_b + 2.3}] $c1(RANGE)

# XMSC: CB down to the bus over the array
set cb_x [expr {$xmsc_x + 0.22}]
v1 $cb_x [expr {$row_b + 1.0}]
v2 $cb_x [expr {$row_b + 1.0}]
vbar metal3 $cb_x $cb_y [expr {$row_b + 1.0}] 0.33

# ----------------------------------------------------------------------
# bias references and their power-down pulls
# ----------------------------------------------------------------------

# XMBP1, XMBP2, then five IBN diodes: VBPC bp1 VSS IBN VSS IBN VSS IBN
set cols [columns $nbias_x 7 2.29]
hbar metal1 [expr {$nbias_x - 7.85}] [expr {[lindex $cols 7] + 0.115}] [expr {$row_b + 4.75}] 0.23
foreach k {3 5 7} {vbar metal1 [lindex $cols $k] [expr {$row_b + 4.3}] [expr {$row_b + 4.865}] 0.23}
foreach k {2 4 6} {vbar metal1 [lindex $cols $k] $row_b [expr {$row_b + 0.6}] 0.23}
set vbpc_x [lindex $cols 0]
v1 $vbpc_x [expr {$row_b + 3.5}]
v2 $vbpc_x [expr {$row_b + 3.5}]
vbar metal3 $vbpc_x [expr {$row_b + 3.5}] $c2(VBPC) 0.33
v2 $vbpc_x $c2(VBPC)
drop [expr {$nbias_x + 2.29}] [expr {$row_b + 4.75}] $c1(IBN)

# XMBN diode
vbar metal1 [expr {$xmbn_x - 5.645}] $row_b [expr {$row_b + 0.6}] 0.23
rect metal1 [expr {$xmbn_x + 5.415}] [expr {$row_b + 1.4}] [expr {$xmbn_x + 5.76}] [expr {$row_b + 1.865}]
drop [expr {$xmbn_x + 5.645}] [expr {$row_b + 1.0}] $c1(VBNC)

# XMPN1 and XMPN2 (IBN VSS VBNC), XMPN7 (CG VSS), one PD strap
vbar metal1 $pulls_b_x $row_b [expr {$row_b + 0.6}] 0.23
vbar metal1 [expr {$xmpn7_x + 0.395}] $row_b [expr {$row_b + 0.6}] 0.23
hbar metal1 [expr {$pulls_b_x - 0.625}] [expr {$xmpn7_x + 0.23}] [expr {$row_b + 1.75}] 0.23
drop [expr {$pulls_b_x - 0.79}] [expr {$row_b + 1.0}] $c1(IBN)
drop [expr {$pulls_b_x + 0.79}] [expr {$row_b + 1.0}] $c1(VBNC)
drop $pulls_b_x [expr {$row_b + 1.88}] $c1(PD)
drop [expr {$xmpn7_x - 0.395}] [expr {$row_b + 1.0}] $c1(CG)

# ======================================================================
# row A: error amplifier nmos
# ======================================================================

set mirror_x    79.56
set xmc3_x      122.525
set xmc4_x      125.555
set pulls_a_x   128.73
set tail_x      136.985
set pair_x      159.46
set dummy_x     {146.995 171.925}
set pulls_f_x   177.0

place $n_mirror  $mirror_x  [expr {$row_a + 1.13}]
place $n_cascode $xmc3_x    [expr {$row_a + 2.63}]
place $n_cascode $xmc4_x    [expr {$row_a + 2.63}]
place $n_pulls   $pulls_a_x [expr {$row_a + 1.13}]
place $n_tail    $tail_x    [expr {$row_a + 2.63}]
place $n_pair    $pair_x    [expr {$row_a + 3.285}]
foreach x $dummy_x {place $n_dummy $x [expr {$row_a + 3.13}]}
place $n_pulls   $pulls_f_x [expr {$row_a + 1.13}]

set nl_y [expr {$row_a + 0.75}]
set nr_y [expr {$row_a + 1.25}]

# ----------------------------------------------------------------------
# mirror NL VSS NR VSS NL and its cascodes
# ----------------------------------------------------------------------

set cols [columns $mirror_x 4 20.29]
foreach k {1 3} {vbar metal1 [lindex $cols $k] $row_a [expr {$row_a + 0.6}] 0.23}
foreach k {0 4} {v1 [lindex $cols $k] $nl_y}
v1 [lindex $cols 2] $nr_y

# DL strap from the mirror gates on to the XMC3 drain
hbar metal1 [expr {$mirror_x - 40.415}] [expr {$xmc3_x - 0.53}] [expr {$row_a + 1.75}] 0.23

# NL to the XMC3 source and XMPN4, NR to the XMC4 source
v1 [expr {$xmc3_x + 0.645}] $nl_y
v1 [expr {$pulls_a_x + 0.79}] $nl_y
hbar metal2 [expr {[lindex $cols 0] - 0.2}] [expr {$pulls_a_x + 0.99}] $nl_y 0.3
hbar metal2 [expr {[lindex $cols 2] - 0.2}] [expr {$xmc4_x - 0.445}] $nr_y 0.3
drop [expr {$xmc4_x - 0.645}] $nr_y $c2(NR)

# cascode gates, DL and GATE
hbar metal1 [expr {$xmc3_x - 0.48}] [expr {$xmc4_x + 0.48}] [expr {$row_a + 4.75}] 0.23
drop $xmc3_x [expr {$row_a + 4.75}] $c2(VBNC)
drop [expr {$xmc3_x - 0.645}] [expr {$row_a + 3.5}] $c2(DL)
set xmc4_gate_x [expr {$xmc4_x + 0.645}]
v1 $xmc4_gate_x [expr {$row_a + 3.5}]
v23 $xmc4_gate_x [expr {$row_a + 3.5}]

# XMPN3 and XMPN4: DL VSS NL
vbar metal1 $pulls_a_x $row_a [expr {$row_a + 0.6}] 0.23
hbar metal1 [expr {$pulls_a_x - 0.625}] [expr {$pulls_a_x + 0.625}] [expr {$row_a + 1.75}] 0.23
drop [expr {$pulls_a_x - 0.79}] $nr_y $c2(DL)
drop $pulls_a_x [expr {$row_a + 1.88}] $c2(PD)

# ----------------------------------------------------------------------
# tail VSS t4 t3 t2 t1 TAIL
# ----------------------------------------------------------------------

set cols [columns $tail_x 5 2.29]
vbar metal1 [lindex $cols 0] $row_a [expr {$row_a + 0.6}] 0.23
hbar metal1 [expr {$tail_x - 5.56}] [expr {$tail_x + 5.56}] [expr {$row_a + 4.75}] 0.23
drop [expr {$tail_x + 4.58}] [expr {$row_a + 4.75}] $c2(IBN)
set tail_y [expr {$row_a + 2.0}]
v1 [lindex $cols 5] $tail_y

# ----------------------------------------------------------------------
# input pair A B B A with a dummy at each end
# ----------------------------------------------------------------------
# A is XMI1 (VREF, FL), B is XMI2 (LP, FR)

set cols [columns $pair_x 4 4.29]
foreach k {1 3} {v1 [lindex $cols $k] $tail_y}
hbar metal2 [expr {$tail_x + 5.525}] [expr {[lindex $cols 3] + 0.2}] $tail_y 0.4
foreach k {0 4} {drop [lindex $cols $k] [expr {$row_a + 5.0}] $c2(FL)}
drop [lindex $cols 2] [expr {$row_a + 5.0}] $c2(FR)

# VREF over the top of the B fingers, LP strapped below
set a_left  [expr {$pair_x - 6.435}]
set a_right [expr {$pair_x + 6.435}]
set vref_y  [expr {$row_a + 6.06}]
v1 $a_left $vref_y
v1 $a_right $vref_y
hbar metal2 $a_left $a_right $vref_y 0.4
v2 $a_left $vref_y
vbar metal3 $a_left $vref_y $c2(VREF) 0.33
v2 $a_left $c2(VREF)
hbar metal1 [expr {$pair_x - 4.125}] [expr {$pair_x + 4.125}] [expr {$row_a + 0.51}] 0.23
set lp_gate_x [expr {$pair_x - 2.145}]
v1 $lp_gate_x [expr {$row_a + 0.51}]
v2 $lp_gate_x [expr {$row_a + 0.51}]
vbar metal3 $lp_gate_x $c1(LP) [expr {$row_a + 0.51}] 0.33
v2 $lp_gate_x $c1(LP)

# dummies: both columns on the ring, gate to a column
foreach x $dummy_x {
    set cy [expr {$row_a + 3.13}]
    foreach col [list [expr {$x - 2.145}] [expr {$x + 2.145}]] {
        vbar metal1 $col $row_a [expr {$row_a + 0.6}] 0.23
    }
    rect metal1 [expr {$x - 2.26}] [expr {$cy + 2.2}] [expr {$x - 1.9}] [expr {$cy + 2.735}]
}

# XMPN5 and XMPN6: FL VSS FR
vbar metal1 $pulls_f_x $row_a [expr {$row_a + 0.6}] 0.23
hbar metal1 [expr {$pulls_f_x - 0.625}] [expr {$pulls_f_x + 0.625}] [expr {$row_a + 1.75}] 0.23
drop [expr {$pulls_f_x - 0.79}] [expr {$row_a + 1.0}] $c2(FL)
drop [expr {$pulls_f_x + 0.79}] [expr {$row_a + 1.0}] $c2(FR)
drop $pulls_f_x [expr {$row_a + 1.88}] $c2(PD)

# ======================================================================
# row P: pmos, hung from the VDD rail
# ======================================================================

set inject_x    17.94
set switch_x    34.24
set xmrp_x      37.49
set xmpp3_x     94.775
set pulls_p_x   97.7
set xmbp_x      102.275
set pbias_x     120.675
set xmc1_x      138.075
set xmc2_x      141.105
set fold_x      {145.635 151.665 157.695 163.725 169.755 175.785}

place $p_inject   $inject_x  [expr {$row_p - 6.155}]
place $p_switch   $switch_x  [expr {$row_p - 5.655}]
place $p_inverter $xmrp_x    [expr {$row_p - 1.655}]
place $p_pull     $xmpp3_x   [expr {$row_p - 1.155}]
place $p_pulls    $pulls_p_x [expr {$row_p - 1.155}]
place $p_vbpc     $xmbp_x    [expr {$row_p - 1.155}]
place $p_bias     $pbias_x   [expr {$row_p - 4.655}]
place $p_cascode  $xmc1_x    [expr {$row_p - 2.655}]
place $p_cascode  $xmc2_x    [expr {$row_p - 2.655}]
foreach x $fold_x {place $p_fold $x [expr {$row_p - 4.655}]}

# one well for the row
rect nwell 4.0 [expr {$row_p - 12.6}] 179.0 [expr {$row_p + 0.3}]

# ----------------------------------------------------------------------
# low-range injection and range inverter
# ----------------------------------------------------------------------

# XMJ: INJ on even columns, IN on odd ones
set in_y  [expr {$row_p - 3.0}]
set inj_y [expr {$row_p - 5.0}]
set k 0
foreach col [columns $inject_x 6 4.29] {
    if {$k % 2 == 0} {v1 $col $inj_y} else {v1 $col $in_y}
    incr k
}
hbar metal2 3.0 [expr {$inject_x + 8.78}] $in_y 0.4
hbar metal2 [expr {$inject_x - 13.07}] [expr {$switch_x + 0.2}] $inj_y 0.4
hbar metal1 [expr {$inject_x - 12.705}] [expr {$inject_x + 12.705}] [expr {$row_p - 11.795}] 0.23
drop [expr {$inject_x - 2.145}] [expr {$row_p - 11.795}] $c2(IBP)

# IN from the sink up the left edge
v2 3.0 [expr {$row_b + 9.0}]
vbar metal3 3.0 [expr {$row_b + 9.0}] $in_y 0.33
v2 3.0 $in_y

# XMJS: VDD INJ VDD
to_vdd [expr {$switch_x - 1.29}]
to_vdd [expr {$switch_x + 1.29}]
v1 $switch_x $inj_y
hbar metal1 [expr {$switch_x - 1.125}] [expr {$switch_x + 1.125}] [expr {$row_p - 10.795}] 0.23
drop [expr {$switch_x - 0.645}] [expr {$row_p - 10.795}] $c1(RANGE)

# XMRP: gate pad extended down to its drop, drain led right to its own
to_vdd [expr {$xmrp_x - 0.22}]
rect metal1 [expr {$xmrp_x - 0.145}] [expr {$row_p - 3.45}] [expr {$xmrp_x + 0.145}] [expr {$row_p - 2.68}]
drop $xmrp_x [expr {$row_p - 3.25}] $c1(RANGE)
set rangeb_x [expr {$xmrp_x + 1.11}]
v1 [expr {$xmrp_x + 0.22}] [expr {$row_p - 1.0}]
hbar metal2 [expr {$xmrp_x + 0.22}] $rangeb_x [expr {$row_p - 1.0}] 0.3
v2 $rangeb_x [expr {$row_p - 1.0}]
vbar metal3 $rangeb_x $c1(RANGEB) [expr {$row_p - 1.0}] 0.33
v2 $rangeb_x $c1(RANGEB)

# ----------------------------------------------------------------------
# power-down pull-ups and the VBPC diode
# ----------------------------------------------------------------------

# XMPP3 (VDD NR), XMPP1 and XMPP2 (IBP VDD VBPC), one PDB strap
to_vdd [expr {$xmpp3_x - 0.395}]
to_vdd $pulls_p_x
hbar metal1 [expr {$xmpp3_x - 0.23}] [expr {$pulls_p_x + 0.625}] [expr {$row_p - 1.795}] 0.23
drop [expr {$xmpp3_x + 0.395}] [expr {$row_p - 1.0}] $c2(NR)
drop [expr {$pulls_p_x - 0.79}] [expr {$row_p - 1.0}] $c2(IBP)
drop [expr {$pulls_p_x + 0.79}] [expr {$row_p - 1.0}] $c2(VBPC)
drop $pulls_p_x [expr {$row_p - 1.925}] $c2(PDB)

# XMBP: VDD VBPC, drain to gate
to_vdd [expr {$xmbp_x - 1.645}]
rect metal1 [expr {$xmbp_x + 1.425}] [expr {$row_p - 1.91}] [expr {$xmbp_x + 1.76}] [expr {$row_p - 1.4}]
drop [expr {$xmbp_x + 1.645}] [expr {$row_p - 1.0}] $c2(VBPC)

# ----------------------------------------------------------------------
# pmos bias: XMBN1, XMBN2, then five IBP diodes
# ----------------------------------------------------------------------
# VBNC bn1 VDD IBP VDD IBP VDD IBP

set cols [columns $pbias_x 7 4.29]
foreach k {2 4 6} {to_vdd [lindex $cols $k]}
foreach k {3 5 7} {vbar metal1 [lindex $cols $k] [expr {$row_p - 8.91}] [expr {$row_p - 8.4}] 0.23}
set vbnc_x [lindex $cols 0]
drop $vbnc_x [expr {$row_p - 7.8}] $c2(VBNC)

# One IBP strap runs under the cascodes to the folding sources.
hbar metal1 [expr {$pbias_x - 14.85}] [expr {[lindex $fold_x 5] + 1.98}] [expr {$row_p - 8.795}] 0.23
drop [expr {$pbias_x + 12.87}] [expr {$row_p - 8.795}] $c2(IBP)

# ----------------------------------------------------------------------
# cascodes XMC1 (FL, DL) and XMC2 (FR, GATE)
# ----------------------------------------------------------------------

hbar metal1 [expr {$xmc1_x - 0.48}] [expr {$xmc2_x + 0.48}] [expr {$row_p - 4.795}] 0.23
drop [expr {($xmc1_x + $xmc2_x) / 2.0}] [expr {$row_p - 4.795}] $c2(VBPC)
drop [expr {$xmc1_x - 0.645}] [expr {$row_p - 3.5}] $c2(FL)
drop [expr {$xmc1_x + 0.645}] [expr {$row_p - 3.5}] $c2(DL)
drop [expr {$xmc2_x - 0.645}] [expr {$row_p - 3.5}] $c2(FR)
set xmc2_gate_x [expr {$xmc2_x + 0.645}]
v1 $xmc2_gate_x [expr {$row_p - 2.5}]
v23 $xmc2_gate_x [expr {$row_p - 2.5}]

# ----------------------------------------------------------------------
# folding sources XMF1 XMF4 XMF2 XMF5 XMF3 XMF6
# ----------------------------------------------------------------------
# Each unit has its FL or FR side on the left column.

set fl_link_y [expr {$row_p - 3.0}]
set fr_link_y [expr {$row_p - 4.5}]
set fold_y    [expr {$row_p - 7.8}]
lassign $fold_x u1 u2 u3 u4 u5 u6
drop [expr {$u1 - 2.145}] $fold_y $c2(FL)
drop [expr {$u2 - 2.145}] $fold_y $c2(FR)
foreach {a b y} [list $u1 $u3 $fl_link_y $u3 $u5 $fl_link_y $u2 $u4 $fr_link_y $u4 $u6 $fr_link_y] {
    v1 [expr {$a + 2.145}] $y
    v1 [expr {$b - 2.145}] $y
    hbar metal2 [expr {$a + 1.945}] [expr {$b - 1.945}] $y 0.4
}
to_vdd [expr {$u5 + 2.145}]
to_vdd [expr {$u6 + 2.145}]

# ======================================================================
# GATE: array bar, XMC4 and XMC2 drains on metal4
# ======================================================================

set gate_x $xmc4_gate_x
vbar metal4 $gate_x [expr {$gate_y - 0.25}] [expr {$row_p - 2.5}] 0.6
hbar metal4 [expr {$gate_x - 0.3}] [expr {$xmc2_gate_x + 0.3}] [expr {$row_p - 2.5}] 0.6

# ======================================================================
# tracks between the rows
# ======================================================================

# rows B and A, each net out to its trunk
hbar metal2 [expr {$nbias_x + 2.09}]   [expr {$trunk(IBN) + 0.2}]    $c1(IBN)    0.4
hbar metal2 [expr {$xmbn_x + 5.445}]   [expr {$trunk(VBNC) + 0.2}]   $c1(VBNC)   0.4
hbar metal2 [expr {$pulls_b_x - 0.2}]  [expr {$trunk(PD) + 0.2}]     $c1(PD)     0.4
hbar metal2 [expr {$lp_gate_x - 0.2}]  [expr {$trunk(LP) + 0.2}]     $c1(LP)     0.4
hbar metal2 [expr {$rangeb_x - 0.2}]   [expr {$trunk(RANGEB) + 0.2}] $c1(RANGEB) 0.4
hbar metal2 [expr {$switch_x - 0.845}] [expr {$trunk(RANGE) + 0.2}]  $c1(RANGE)  0.4
foreach net {IBN VBNC PD LP RANGEB RANGE} {v2 $trunk($net) $c1($net)}

# CG of XMPN7 leaves at the right edge, for the boost section to join
hbar metal2 [expr {$xmpn7_x - 0.595}]  $right $c1(CG) 0.4

# rows A and P
hbar metal2 [expr {$xmpp3_x + 0.195}] [expr {$xmc4_x - 0.445}]     $c2(NR)   0.4
hbar metal2 [expr {$pulls_a_x - 0.2}] [expr {$trunk(PD) + 0.2}]    $c2(PD)   0.4
hbar metal2 [expr {$xmc3_x - 0.845}]  [expr {$xmc1_x + 0.845}]     $c2(DL)   0.4
hbar metal2 [expr {$tail_x + 4.38}]   [expr {$trunk(IBN) + 0.2}]   $c2(IBN)  0.4
hbar metal2 [expr {$pulls_p_x + 0.59}] [expr {$vbpc_x + 0.2}]      $c2(VBPC) 0.4
hbar metal2 [expr {$a_left - 0.2}]    [expr {$trunk(VREF) + 0.2}]  $c2(VREF) 0.4
hbar metal2 0                         [expr {$pulls_p_x + 0.2}]    $c2(PDB)  0.4
hbar metal2 [expr {$xmc1_x - 0.845}]  [expr {$pulls_f_x - 0.59}]   $c2(FL)   0.4
hbar metal2 [expr {$xmc2_x - 0.845}]  [expr {$pulls_f_x + 0.99}]   $c2(FR)   0.4
hbar metal2 [expr {$vbnc_x - 0.2}]    [expr {$trunk(VBNC) + 0.2}]  $c2(VBNC) 0.4
hbar metal2 [expr {$inject_x - 2.345}] [expr {$trunk(IBP) + 0.2}]  $c2(IBP)  0.4
foreach net {PD IBN VREF VBNC IBP} {v2 $trunk($net) $c2($net)}

# ======================================================================
# acquisition boost and enable
# ======================================================================

# The boost sits right of the trunks. Its names live in the array boost,
# and x, y, k and cols are scratch there.
set bx [expr {$right + 3.0}]
set by 0.0

# ======================================================================
# floorplan
# ======================================================================

set boost(width)     126.5
set boost(height)    207.3

# rails, supply runs and the resistor array
set boost(vdd_y)     [expr {$by + 206.8}]
set boost(vss_x)     [expr {$bx + 75.0}]
set boost(vdd_x)     [expr {$bx + 73.6}]
set boost(res_x)     [expr {$bx + 101.16}]
set boost(res_y)     [expr {$by + 103.2}]

# metal3 spines, left channel. IBP runs between VREF and BOOST over the
# whole of VREF's run, as a shield, because VREF carries the data's edges
# and BOOST's current is read at the top.
set boost(lp_x)      [expr {$bx + 1.0}]
set boost(vref_x)    [expr {$bx + 1.9}]
set boost(ibp_x)     [expr {$bx + 2.8}]
set boost(boost_x)   [expr {$bx + 3.7}]
set boost(dda_x)     [expr {$bx + 4.6}]
set boost(cda_x)     [expr {$bx + 5.5}]
set boost(cg_x)      [expr {$bx + 6.4}]
set boost(ramp_x)    [expr {$bx + 8.2}]
set boost(en_x)      [expr {$bx + 9.1}]
set boost(enb_x)     [expr {$bx + 10.0}]

# metal3 spines over and right of the transistors
set boost(csa_x)     [expr {$bx + 14.0}]
set boost(cth_x)     [expr {$bx + 66.0}]
set boost(csb_x)     [expr {$bx + 70.625}]
set boost(dsa_x)     [expr {$bx + 72.3}]
set boost(dsb_x)     [expr {$bx + 73.2}]
set boost(vddr_x)    [expr {$bx + 73.2}]
set boost(dth_x)     [expr {$bx + 74.1}]

# interface stubs on metal2 from the left edge
set boost(pd_y)      [expr {$by + 8.6}]
set boost(ibn_y)     [expr {$by + 16.04}]
set boost(lp_y)      [expr {$by + 47.62}]
set boost(vref_y)    [expr {$by + 49.2}]
set boost(rangeb_y)  [expr {$by + 56.3}]
set boost(vbnc_y)    [expr {$by + 63.9}]
set boost(boost_y)   [expr {$by + 85.0}]
set boost(range_y)   [expr {$by + 127.755}]
set boost(ibp_y)     [expr {$by + 164.0}]

# device rows, bottom to top. The bottom row of units sits 3.4 up so that
# its strips clear the VSS rail, and XMCP2 is placed with its last source
# strip under the CSB spine.
set boost(unit_x)    [expr {$bx + 57.3}]
set boost(unit_y)    [expr {$by + 3.4}]
set boost(ibn_x)     [expr {$bx + 42.0}]
set boost(dp1_x)     [expr {$bx + 28.0}]
set boost(dp2_x)     [expr {$bx + 45.0}]
set boost(dp_y)      [expr {$by + 45.0}]
set boost(do_x)      [expr {$bx + 49.26}]
set boost(ds_x)      [expr {$bx + 66.94}]
set boost(de_x)      [expr {$bx + 70.0}]
set boost(do_y)      [expr {$by + 54.0}]
set boost(cm_x)      [expr {$bx + 40.0}]
set boost(cm_y)      [expr {$by + 70.9}]
set boost(ck1_x)     [expr {$bx + 17.3}]
set boost(ck1_y)     [expr {$by + 62.0}]
set boost(ck2_x)     [expr {$bx + 62.7}]
set boost(ck2_y)     [expr {$by + 63.0}]
set boost(dm_x)      [expr {$bx + 50.0}]
set boost(dm_y)      [expr {$by + 99.715}]
set boost(er_x)      [expr {$bx + 40.0}]
set boost(er_y)      [expr {$by + 120.555}]
set boost(ep1_x)     [expr {$bx + 16.0}]
set boost(ep1_y)     [expr {$by + 117.955}]
set boost(ep2_x)     [expr {$bx + 20.5}]
set boost(ep2_y)     [expr {$by + 122.955}]
set boost(co_x)      [expr {$bx + 40.0}]
set boost(cs_x)      [expr {$bx + 58.48}]
set boost(ce_x)      [expr {$bx + 62.34}]
set boost(co_y)      [expr {$by + 131.395}]
set boost(cyf_x)     [expr {$bx + 40.0}]
set boost(cyf_y)     [expr {$by + 142.235}]
set boost(cz_x)      [expr {$bx + 52.0}]
set boost(cz_y)      [expr {$by + 152.575}]
set boost(tail_x)    [expr {$bx + 22.48}]
set boost(tail_y)    [expr {$by + 170.915}]
set boost(cp1_x)     [expr {$bx + 18.0}]
set boost(cp2_x)     [expr {$bx + 66.675}]
set boost(cp_y)      [expr {$by + 192.755}]
set boost(ez_x)      [expr {$bx + 20.0}]
set boost(ez_y)      [expr {$by + 6.0}]
set boost(en1_y)     [expr {$by + 22.0}]
set boost(en2_y)     [expr {$by + 30.0}]
set boost(cer_y)     [expr {$by + 120.0}]

# ----------------------------------------------------------------------
# device cells
# ----------------------------------------------------------------------

set boost(unit)  [device sky130_fd_pr__nfet_01v8     w 4  l 2   nf 12 guard 1 viagb 100 topc 1 botc 0]
set boost(pair)  [device sky130_fd_pr__nfet_01v8_lvt w 5  l 1   nf 8  guard 1 viagb 100 topc 1 botc 0]
set boost(out)   [device sky130_fd_pr__nfet_01v8     w 2  l 4   nf 7  guard 1 viagb 100 topc 1 botc 0]
set boost(nsw)   [device sky130_fd_pr__nfet_01v8     w 1  l 0.5 nf 1  guard 1 viagb 100 topc 1 botc 0]
set boost(ninv)  [device sky130_fd_pr__nfet_01v8     w 1  l 1   nf 1  guard 1 viagb 100 topc 1 botc 0]
set boost(cm)    [device sky130_fd_pr__nfet_01v8     w 24 l 18  nf 2  guard 1 viagb 100 topc 1 botc 0]
set boost(ck1)   [device sky130_fd_pr__nfet_01v8     w 1  l 4   nf 1  guard 1 viagb 100 topc 1 botc 0]
set boost(ck2)   [device sky130_fd_pr__nfet_01v8     w 4  l 4   nf 1  guard 1 viagb 100 topc 1 botc 0]
set boost(dm)    [device sky130_fd_pr__pfet_01v8_lvt w 24 l 18  nf 2  guard 1 viagt 100 topc 0 botc 1]
set boost(ramp)  [device sky130_fd_pr__pfet_01v8_lvt w 8  l 4   nf 5  guard 1 viagt 100 topc 0 botc 1]
set boost(pinv)  [device sky130_fd_pr__pfet_01v8     w 1  l 1   nf 1  guard 1 viagt 100 topc 0 botc 1]
set boost(co)    [device sky130_fd_pr__pfet_01v8     w 4  l 4   nf 7  guard 1 viagt 100 topc 0 botc 1]
set boost(cs)    [device sky130_fd_pr__pfet_01v8     w 2  l 0.5 nf 1  guard 1 viagt 100 topc 0 botc 1]
set boost(ce)    [device sky130_fd_pr__pfet_01v8     w 1  l 0.5 nf 1  guard 1 viagt 100 topc 0 botc 1]
set boost(cyf)   [device sky130_fd_pr__pfet_01v8_lvt w 8  l 20  nf 2  guard 1 viagt 100 topc 0 botc 1]
set boost(cz)    [device sky130_fd_pr__pfet_01v8_lvt w 3  l 18  nf 1  guard 1 viagt 100 topc 0 botc 1]
set boost(tail)  [device sky130_fd_pr__pfet_01v8_lvt w 24 l 18  nf 1  guard 1 viagt 100 topc 0 botc 1]
set boost(cp)    [device sky130_fd_pr__pfet_01v8_lvt w 10 l 0.5 nf 10 guard 1 viagt 100 topc 0 botc 1]
set boost(res)   [device sky130_fd_pr__res_high_po_1p41 w 1.41 l 200 wmin 1.41 wmax 1.41 nx 26 viagb 100 viagt 100]
set boost(cer)   [device sky130_fd_pr__cap_mim_m3_1  w 35 l 35]

# ======================================================================
# rails and supply runs
# ======================================================================

rect metal1 $bx $by [expr {$bx + $boost(width)}] [expr {$by + 1.0}]
rect metal1 $bx [expr {$boost(vdd_y) - 0.5}] [expr {$bx + $boost(width)}] [expr {$by + $boost(height)}]

# VSS runs up beside the resistors to their top ring, VDD down to the
# discharge mirror, and XMDP2's drain reaches VDD on metal3 above the DSB
# spine
vbar metal1 $boost(vss_x) $by [expr {$by + 205.96}] 0.6
hbar metal1 $boost(vss_x) [expr {$boost(res_x) - 24.0}] [expr {$boost(res_y) + 102.645}] 0.23
vbar metal1 $boost(vdd_x) [expr {$by + 112.0}] [expr {$boost(vdd_y) + 0.5}] 0.6
vbar metal3 $boost(vddr_x) [expr {$boost(dp_y) + 1.5}] [expr {$boost(dm_y) + 12.655}] 0.4

# ======================================================================
# degeneration resistors
# ======================================================================

# dummy, XRD1 to XRD12, XRC1 to XRC12, dummy
place $boost(res) $boost(res_x) $boost(res_y)
set boost(res_bottom) [expr {$boost(res_y) - 101.0}]
set boost(res_top)    [expr {$boost(res_y) + 101.0}]

# series links, XRD from the bottom of unit 1 and XRC from the top of unit 13
foreach {first y} [list 1 $boost(res_top) 3 $boost(res_top) 5 $boost(res_top) 7 $boost(res_top) \
                       9 $boost(res_top) 11 $boost(res_top) 2 $boost(res_bottom) 4 $boost(res_bottom) \
                       6 $boost(res_bottom) 8 $boost(res_bottom) 10 $boost(res_bottom) \
                       13 $boost(res_bottom) 15 $boost(res_bottom) 17 $boost(res_bottom) \
                       19 $boost(res_bottom) 21 $boost(res_bottom) 23 $boost(res_bottom) \
                       14 $boost(res_top) 16 $boost(res_top) 18 $boost(res_top) 20 $boost(res_top) \
                       22 $boost(res_top)] {
    set x [expr {$boost(res_x) + ($first - 12.5) * 1.89}]
    rect metal1 [expr {$x - 0.655}] [expr {$y - 0.6}] [expr {$x + 1.89 + 0.655}] [expr {$y + 0.6}]
}

# dummies, both heads on the ring
foreach i {0 25} {
    set x [expr {$boost(res_x) + ($i - 12.5) * 1.89}]
    rect metal1 [expr {$x - 0.655}] [expr {$by + 0.5}] [expr {$x + 0.655}] [expr {$by + 1.5}]
    rect metal1 [expr {$x - 0.655}] [expr {$boost(res_top) + 0.5}] [expr {$x + 0.655}] [expr {$boost(res_top) + 1.7}]
}

# ends of the chains to their spines
foreach {i y spine} [list 1 [expr {$by + 1.6}] $boost(dsa_x)  12 [expr {$by + 2.6}] $boost(dsb_x) \
                         13 [expr {$by + 203.6}] $boost(csa_x) 24 [expr {$by + 204.8}] $boost(csb_x)] {
    set x [expr {$boost(res_x) + ($i - 12.5) * 1.89}]
    v1 $x $y
    hbar metal2 [expr {$spine - 0.2}] [expr {$x + 0.16}] $y 0.4
    v2 $spine $y
}

# ======================================================================
# ramp capacitor
# ======================================================================

# Drawn over the resistor bodies, which carry no wiring there. The bottom
# plate goes to the VSS run on metal3 and the top plate to RAMP on metal4.
place $boost(cer) $boost(res_x) $boost(cer_y)
hbar metal3 [expr {$boost(vss_x) - 0.2}] [expr {$boost(res_x) - 18.0}] [expr {$by + 104.0}] 0.6
v2 $boost(vss_x) [expr {$by + 104.0}]
v1 $boost(vss_x) [expr {$by + 104.0}]
hbar metal4 [expr {$boost(ramp_x) - 0.2}] [expr {$boost(res_x) - 17.5}] [expr {$by + 119.0}] 0.6
v3 $boost(ramp_x) [expr {$by + 119.0}]

# ======================================================================
# discharge tails and thresholds
# ======================================================================

# One array of W=4 L=2 units, rows from the bottom XMDA, XMDH, XMDB, XMDZ,
# XMDB, XMDH, XMDA, so that every group is centred on the middle row. A row
# holds two chains of six that meet at a VSS strip in its middle, except
# XMDZ, one chain of twelve. The rings overlap, so the rows share taps.
set k 0
foreach net {dsa dth dsb dz dsb dth dsa} {
    set y    [expr {$boost(unit_y) + $k * 5.26}]
    set yt   [expr {$y - 0.155}]
    set cols [columns $boost(unit_x) 12 2.29]
    place $boost(unit) $boost(unit_x) $y
    if {$net eq "dz"} {
        set spine  $boost(dth_x)
        set taps   [list [lindex $cols 0]]
        set ground [lindex $cols 12]
    } else {
        set spine  $boost(${net}_x)
        set taps   [list [lindex $cols 0] [lindex $cols 12]]
        set ground [lindex $cols 6]
    }
    foreach x $taps {v1 $x $yt}
    hbar metal2 [expr {[lindex $cols 0] - 0.2}] [expr {$spine + 0.2}] $yt 0.4
    v2 $spine $yt
    vbar metal1 $ground [expr {$y - 2.7}] [expr {$y - 2.1}] 0.23
    hbar metal1 [expr {$boost(ibn_x) - 0.13}] [expr {$boost(unit_x) + 13.575}] [expr {$y + 2.12}] 0.23
    v1 $boost(ibn_x) [expr {$y + 2.12}]
    hbar metal1 [expr {$boost(unit_x) + 14.0}] [expr {$boost(vss_x) + 0.3}] [expr {$y - 2.63}] 0.23
    incr k
}

# IBN gates
vbar metal2 $boost(ibn_x) [expr {$boost(unit_y) + 1.9}] [expr {$boost(unit_y) + 6 * 5.26 + 2.34}] 0.4
hbar metal2 $bx [expr {$boost(ibn_x) + 0.2}] $boost(ibn_y) 0.4

# ======================================================================
# ramp reset and inverter nmos
# ======================================================================

place $boost(nsw)  $boost(ez_x) $boost(ez_y)
place $boost(ninv) $boost(ez_x) $boost(en1_y)
place $boost(ninv) $boost(ez_x) $boost(en2_y)

# XMEZ: RAMP, gate PD
set x [expr {$boost(ez_x) - 0.395}]
v1 $x [expr {$boost(ez_y) - 0.15}]
hbar metal2 [expr {$boost(ramp_x) - 0.2}] [expr {$x + 0.16}] [expr {$boost(ez_y) - 0.15}] 0.4
v2 $boost(ramp_x) [expr {$boost(ez_y) - 0.15}]
vbar metal1 $boost(ez_x) [expr {$boost(ez_y) + 0.62}] $boost(pd_y) 0.23
v1 $boost(ez_x) $boost(pd_y)
hbar metal2 $bx [expr {$boost(ez_x) + 0.16}] $boost(pd_y) 0.4
vbar metal1 [expr {$boost(ez_x) + 0.395}] [expr {$boost(ez_y) - 1.2}] [expr {$boost(ez_y) - 0.6}] 0.23

# XMEN1 and XMEN2, drains to ENB and EN
foreach {y drain gate} [list $boost(en1_y) enb ramp  $boost(en2_y) en enb] {
    set x [expr {$boost(ez_x) - 0.645}]
    v1 $x [expr {$y - 0.15}]
    hbar metal2 [expr {$boost(${drain}_x) - 0.2}] [expr {$x + 0.16}] [expr {$y - 0.15}] 0.4
    v2 $boost(${drain}_x) [expr {$y - 0.15}]
    vbar metal1 $boost(ez_x) [expr {$y + 0.62}] [expr {$y + 2.2}] 0.23
    v1 $boost(ez_x) [expr {$y + 2.2}]
    hbar metal2 [expr {$boost(${gate}_x) - 0.2}] [expr {$boost(ez_x) + 0.16}] [expr {$y + 2.2}] 0.4
    v2 $boost(${gate}_x) [expr {$y + 2.2}]
    vbar metal1 [expr {$boost(ez_x) + 0.645}] [expr {$y - 1.2}] [expr {$y - 0.6}] 0.23
}

# rings down to the rail
set x [expr {$boost(ez_x) + 1.6}]
vbar metal1 $x [expr {$by + 0.5}] [expr {$boost(en2_y) - 1.0}] 0.3
foreach y [list $boost(ez_y) $boost(en1_y) $boost(en2_y)] {
    hbar metal1 $boost(ez_x) [expr {$x + 0.15}] [expr {$y - 1.13}] 0.23
}

# ======================================================================
# discharge pair
# ======================================================================

place $boost(pair) $boost(dp1_x) $boost(dp_y)
place $boost(pair) $boost(dp2_x) $boost(dp_y)

# sources to DSA and DSB on their own tracks, drains to DDA and VDD
set boost(dp1_source_y) [expr {$boost(dp_y) - 1.9}]
set boost(dp2_source_y) [expr {$boost(dp_y) - 1.1}]
set boost(drain_y)      [expr {$boost(dp_y) + 1.5}]
set boost(gate_y)       [expr {$boost(dp_y) + 2.62}]
foreach side {1 2} {
    set cols [columns $boost(dp${side}_x) 8 1.29]
    set k 0
    foreach x $cols {
        if {$k % 2 == 0} {v1 $x $boost(dp${side}_source_y)} else {v1 $x $boost(drain_y)}
        incr k
    }
    hbar metal1 [expr {[lindex $cols 0] + 0.165}] [expr {[lindex $cols 8] - 0.165}] $boost(gate_y) 0.23
}

set cols [columns $boost(dp1_x) 8 1.29]
set boost(gate_x) [expr {[lindex $cols 0] + 0.645}]
hbar metal2 [expr {[lindex $cols 0] - 0.2}] [expr {$boost(dsa_x) + 0.2}] $boost(dp1_source_y) 0.4
v2 $boost(dsa_x) $boost(dp1_source_y)
hbar metal2 [expr {$boost(dda_x) - 0.2}] [expr {[lindex $cols 7] + 0.2}] $boost(drain_y) 0.4
v2 $boost(dda_x) $boost(drain_y)
v1 $boost(gate_x) $boost(gate_y)
hbar metal2 $bx [expr {$boost(gate_x) + 0.16}] $boost(lp_y) 0.4
v2 $boost(lp_x) $boost(lp_y)

set cols [columns $boost(dp2_x) 8 1.29]
set boost(gate_x) [expr {[lindex $cols 0] + 0.645}]
hbar metal2 [expr {[lindex $cols 0] - 0.2}] [expr {$boost(dsb_x) + 0.2}] $boost(dp2_source_y) 0.4
v2 $boost(dsb_x) $boost(dp2_source_y)
hbar metal2 [expr {[lindex $cols 1] - 0.2}] [expr {$boost(vddr_x) + 0.2}] $boost(drain_y) 0.4
v2 $boost(vddr_x) $boost(drain_y)
v1 $boost(gate_x) $boost(gate_y)
vbar metal2 $boost(gate_x) $boost(gate_y) $boost(vref_y) 0.3
hbar metal2 $bx [expr {$boost(gate_x) + 0.15}] $boost(vref_y) 0.4
v2 $boost(vref_x) $boost(vref_y)

# rings to the VSS run
hbar metal1 [expr {$boost(dp1_x) - 5.5}] [expr {$boost(vss_x) + 0.3}] [expr {$boost(dp_y) - 3.13}] 0.23

# ======================================================================
# discharge output mirror
# ======================================================================

# strips BOOST VSS BOOST VSS BOOST VSS DTH dls: XMDO1 to XMDO5, XMDO0, XMDL
place $boost(out) $boost(do_x) $boost(do_y)
place $boost(nsw) $boost(ds_x) $boost(do_y)
place $boost(nsw) $boost(de_x) $boost(do_y)
set cols [columns $boost(do_x) 7 4.29]
set boost(out_y) [expr {$boost(do_y) - 0.7}]
set boost(dth_y) [expr {$boost(do_y) - 0.15}]

foreach j {0 2 4} {v1 [lindex $cols $j] $boost(out_y)}
hbar metal2 [expr {$boost(boost_x) - 0.2}] [expr {[lindex $cols 4] + 0.2}] $boost(out_y) 0.4
v2 $boost(boost_x) $boost(out_y)
foreach j {1 3 5} {vbar metal1 [lindex $cols $j] [expr {$boost(do_y) - 1.7}] [expr {$boost(do_y) - 1.1}] 0.23}

# gates and the diode strip on the DTH track, which also takes XMDE
set boost(gate_x) [expr {[lindex $cols 5] + 2.145}]
hbar metal1 [expr {[lindex $cols 0] + 0.165}] [expr {[lindex $cols 7] - 0.165}] [expr {$boost(do_y) + 1.12}] 0.23
v1 $boost(gate_x) [expr {$boost(do_y) + 1.12}]
vbar metal2 $boost(gate_x) $boost(dth_y) [expr {$boost(do_y) + 1.12}] 0.32
v1 [lindex $cols 6] $boost(dth_y)
v1 [expr {$boost(de_x) - 0.395}] $boost(dth_y)
hbar metal2 [expr {$boost(gate_x) - 0.16}] [expr {$boost(dth_x) + 0.2}] $boost(dth_y) 0.4
v2 $boost(dth_x) $boost(dth_y)

# XMDS on the XMDL source, gate RANGEB
hbar metal1 [expr {[lindex $cols 7] - 0.115}] [expr {$boost(ds_x) - 0.28}] $boost(dth_y) 0.23
vbar metal1 [expr {$boost(ds_x) + 0.395}] [expr {$boost(do_y) - 1.2}] [expr {$boost(do_y) - 0.6}] 0.23
vbar metal1 $boost(ds_x) [expr {$boost(do_y) + 0.62}] $boost(rangeb_y) 0.23
v1 $boost(ds_x) $boost(rangeb_y)
hbar metal2 $bx [expr {$boost(ds_x) + 0.16}] $boost(rangeb_y) 0.4

# XMDE, gate ENB
set y [expr {$boost(do_y) + 3.0}]
vbar metal1 [expr {$boost(de_x) + 0.395}] [expr {$boost(do_y) - 1.2}] [expr {$boost(do_y) - 0.6}] 0.23
vbar metal1 $boost(de_x) [expr {$boost(do_y) + 0.62}] $y 0.23
v1 $boost(de_x) $y
hbar metal2 [expr {$boost(enb_x) - 0.2}] [expr {$boost(de_x) + 0.16}] $y 0.4
v2 $boost(enb_x) $y

# rings to the VSS run
set y [expr {$boost(do_y) - 1.63}]
hbar metal1 [expr {$boost(do_x) + 15.0}] [expr {$boost(vss_x) + 0.3}] $y 0.23
foreach x [list $boost(ds_x) $boost(de_x)] {vbar metal1 $x $y [expr {$boost(do_y) - 1.13}] 0.23}

# ======================================================================
# charge mirror and its cascodes
# ======================================================================

# strips CDA VSS CX for XMCM1 and XMCM2, with XMCK1 left and XMCK2 right
place $boost(cm)  $boost(cm_x)  $boost(cm_y)
place $boost(ck1) $boost(ck1_x) $boost(ck1_y)
place $boost(ck2) $boost(ck2_x) $boost(ck2_y)
set cols [columns $boost(cm_x) 2 18.29]
set boost(gate_y) [expr {$boost(cm_y) + 12.12}]

vbar metal1 [lindex $cols 1] [expr {$boost(cm_y) - 12.7}] [expr {$boost(cm_y) - 12.1}] 0.23
hbar metal1 [expr {[lindex $cols 0] + 0.165}] [expr {[lindex $cols 2] - 0.165}] $boost(gate_y) 0.23

# CDA: XMCK1 source, XMCM1 drain, up the spine to XMCP1
set y [expr {$by + 66.0}]
hbar metal1 [expr {$boost(ck1_x) + 2.03}] [expr {[lindex $cols 0] + 0.115}] [expr {$by + 61.8}] 0.23
v1 [lindex $cols 0] $y
hbar metal2 [expr {$boost(cda_x) - 0.2}] [expr {[lindex $cols 0] + 0.16}] $y 0.4
v2 $boost(cda_x) $y

# CG: XMCK1 drain and the mirror gates
set x [expr {$boost(ck1_x) - 2.145}]
set y [expr {$boost(ck1_y) - 0.15}]
v1 $x $y
hbar metal2 [expr {$boost(cg_x) - 0.2}] [expr {$x + 0.16}] $y 0.4
v2 $boost(cg_x) $y
set x [expr {[lindex $cols 0] + 0.8}]
v1 $x $boost(gate_y)
hbar metal2 [expr {$boost(cg_x) - 0.2}] [expr {$x + 0.16}] $boost(gate_y) 0.4
v2 $boost(cg_x) $boost(gate_y)

# CX, and XMCK2 drain to CTH
hbar metal1 [expr {[lindex $cols 2] - 0.115}] [expr {$boost(ck2_x) - 2.03}] [expr {$by + 62.0}] 0.23
set x [expr {$boost(ck2_x) + 2.145}]
v1 $x $boost(ck2_y)
hbar metal2 [expr {$x - 0.16}] [expr {$boost(cth_x) + 0.2}] $boost(ck2_y) 0.4
v2 $boost(cth_x) $boost(ck2_y)

# VBNC to both cascode gates
vbar metal1 $boost(ck1_x) [expr {$boost(ck1_y) + 0.62}] $boost(vbnc_y) 0.23
v1 $boost(ck1_x) $boost(vbnc_y)
v1 $boost(ck2_x) [expr {$boost(ck2_y) + 2.12}]
vbar metal2 $boost(ck2_x) $boost(vbnc_y) [expr {$boost(ck2_y) + 2.12}] 0.3
hbar metal2 $bx [expr {$boost(ck2_x) + 0.15}] $boost(vbnc_y) 0.4

# rings to the VSS run
set y [expr {$boost(cm_y) - 12.63}]
hbar metal1 [expr {$boost(ck1_x) - 0.3}] [expr {$boost(vss_x) + 0.3}] $y 0.23
vbar metal1 $boost(ck1_x) $y [expr {$boost(ck1_y) - 1.13}] 0.23
vbar metal1 [expr {$boost(ck2_x) + 2.3}] $y [expr {$boost(ck2_y) - 2.63}] 0.23

# ======================================================================
# discharge mirror
# ======================================================================

# strips DDA VDD DTH: XMDM1, XMDM2
place $boost(dm) $boost(dm_x) $boost(dm_y)
set cols [columns $boost(dm_x) 2 18.29]
set y [expr {$by + 95.0}]
hbar metal1 [expr {[lindex $cols 0] - 0.115}] [expr {[lindex $cols 2] - 0.165}] [expr {$boost(dm_y) - 12.14}] 0.23
vbar metal1 [lindex $cols 0] [expr {$boost(dm_y) - 12.2}] [expr {$boost(dm_y) - 11.7}] 0.23
vbar metal1 [lindex $cols 1] [expr {$boost(dm_y) + 12.1}] [expr {$boost(dm_y) + 12.7}] 0.23
v1 [lindex $cols 0] $y
hbar metal2 [expr {$boost(dda_x) - 0.2}] [expr {[lindex $cols 0] + 0.16}] $y 0.4
v2 $boost(dda_x) $y
v1 [lindex $cols 2] $y
hbar metal2 [expr {[lindex $cols 2] - 0.16}] [expr {$boost(dth_x) + 0.2}] $y 0.4
v2 $boost(dth_x) $y

# ring to the VDD runs
set y [expr {$boost(dm_y) + 12.655}]
hbar metal1 [lindex $cols 2] [expr {$boost(vdd_x) + 0.3}] $y 0.23
v1 $boost(vddr_x) $y
v2 $boost(vddr_x) $y

# ======================================================================
# boost enable ramp and inverter pmos
# ======================================================================

# XMER1 to XMER5 share diffusion from RAMP at strip 0 to VDD at strip 5
place $boost(ramp) $boost(er_x)  $boost(er_y)
place $boost(pinv) $boost(ep1_x) $boost(ep1_y)
place $boost(pinv) $boost(ep2_x) $boost(ep2_y)
set cols [columns $boost(er_x) 5 4.29]

set y [expr {$boost(er_y) + 0.445}]
v1 [lindex $cols 0] $y
hbar metal2 [expr {$boost(ramp_x) - 0.2}] [expr {[lindex $cols 0] + 0.16}] $y 0.4
v2 $boost(ramp_x) $y
vbar metal1 [lindex $cols 5] [expr {$boost(er_y) + 4.1}] [expr {$boost(er_y) + 4.7}] 0.23

set y [expr {$boost(er_y) - 4.14}]
set x [expr {$boost(er_x) - 12.7}]
hbar metal1 [expr {$x - 0.3}] [expr {[lindex $cols 5] - 0.165}] $y 0.23
v1 $x $y
hbar metal2 [expr {$boost(ibp_x) - 0.2}] [expr {$x + 0.16}] $y 0.4
v2 $boost(ibp_x) $y

# XMEP1: ENB, gate RAMP
set x [expr {$boost(ep1_x) - 0.645}]
set y [expr {$boost(ep1_y) + 0.2}]
v1 $x $y
hbar metal2 [expr {$boost(enb_x) - 0.2}] [expr {$x + 0.16}] $y 0.4
v2 $boost(enb_x) $y
set y [expr {$boost(ep1_y) - 2.6}]
vbar metal1 $boost(ep1_x) $y [expr {$boost(ep1_y) - 0.64}] 0.23
v1 $boost(ep1_x) $y
hbar metal2 [expr {$boost(ramp_x) - 0.2}] [expr {$boost(ep1_x) + 0.16}] $y 0.4
v2 $boost(ramp_x) $y

# XMEP2: EN, gate ENB
set x [expr {$boost(ep2_x) - 0.645}]
set y [expr {$boost(ep2_y) + 0.2}]
v1 $x $y
hbar metal2 [expr {$boost(en_x) - 0.2}] [expr {$x + 0.16}] $y 0.4
v2 $boost(en_x) $y
set y [expr {$boost(ep2_y) - 1.3}]
vbar metal1 $boost(ep2_x) $y [expr {$boost(ep2_y) - 0.64}] 0.23
v1 $boost(ep2_x) $y
hbar metal2 [expr {$boost(enb_x) - 0.2}] [expr {$boost(ep2_x) + 0.16}] $y 0.4
v2 $boost(enb_x) $y

# sources and rings to the VDD run
set y [expr {$boost(er_y) + 4.655}]
foreach {x0 y0} [list $boost(ep1_x) $boost(ep1_y)  $boost(ep2_x) $boost(ep2_y)] {
    vbar metal1 [expr {$x0 + 0.645}] [expr {$y0 + 0.6}] [expr {$y0 + 1.2}] 0.23
    vbar metal1 [expr {$x0 + 1.06}] [expr {$y0 + 1.155}] $y 0.23
}
hbar metal1 [expr {$boost(ep1_x) + 0.9}] [expr {$boost(vdd_x) + 0.3}] $y 0.23

# ======================================================================
# charge output mirror
# ======================================================================

# strips BOOST VDD BOOST VDD BOOST VDD CTH cls: XMCO1 to XMCO5, XMCO0, XMCL
place $boost(co) $boost(co_x) $boost(co_y)
place $boost(cs) $boost(cs_x) $boost(co_y)
place $boost(ce) $boost(ce_x) $boost(co_y)
set cols [columns $boost(co_x) 7 4.29]

set y [expr {$boost(co_y) - 0.44}]
foreach j {0 2 4} {v1 [lindex $cols $j] $y}
hbar metal2 [expr {$boost(boost_x) - 0.2}] [expr {[lindex $cols 4] + 0.2}] $y 0.4
v2 $boost(boost_x) $y
foreach j {1 3 5} {vbar metal1 [lindex $cols $j] [expr {$boost(co_y) + 2.1}] [expr {$boost(co_y) + 2.7}] 0.23}

# gates, the diode strip and XMCE on the CTH track
set x [expr {[lindex $cols 6] + 2.145}]
set y [expr {$boost(co_y) + 0.76}]
hbar metal1 [expr {[lindex $cols 0] + 0.165}] [expr {[lindex $cols 7] - 0.165}] [expr {$boost(co_y) - 2.14}] 0.23
v1 $x [expr {$boost(co_y) - 2.14}]
vbar metal2 $x [expr {$boost(co_y) - 2.14}] $y 0.32
v1 [lindex $cols 6] $y
hbar metal2 [expr {[lindex $cols 6] - 0.16}] [expr {$boost(cth_x) + 0.2}] $y 0.4
v2 $boost(cth_x) $y
set x [expr {$boost(ce_x) + 0.395}]
v1 $x [expr {$boost(co_y) + 0.16}]
vbar metal2 $x [expr {$boost(co_y) + 0.16}] $y 0.32

# XMCS on the XMCL source, gate RANGE
set y $boost(range_y)
hbar metal1 [expr {[lindex $cols 7] - 0.115}] [expr {$boost(cs_x) - 0.28}] [expr {$boost(co_y) + 0.16}] 0.23
vbar metal1 [expr {$boost(cs_x) + 0.395}] [expr {$boost(co_y) + 1.1}] [expr {$boost(co_y) + 1.7}] 0.23
vbar metal1 $boost(cs_x) $y [expr {$boost(co_y) - 1.14}] 0.23
v1 $boost(cs_x) $y
hbar metal2 $bx [expr {$boost(cs_x) + 0.16}] $y 0.4

# XMCE, gate EN
set y [expr {$boost(co_y) - 4.54}]
vbar metal1 [expr {$boost(ce_x) - 0.395}] [expr {$boost(co_y) + 0.6}] [expr {$boost(co_y) + 1.2}] 0.23
vbar metal1 $boost(ce_x) $y [expr {$boost(co_y) - 0.64}] 0.23
v1 $boost(ce_x) $y
hbar metal2 [expr {$boost(en_x) - 0.2}] [expr {$boost(ce_x) + 0.16}] $y 0.4
v2 $boost(en_x) $y

# rings to the VDD run
set y [expr {$boost(co_y) + 2.655}]
hbar metal1 [expr {$boost(co_x) + 15.0}] [expr {$boost(vdd_x) + 0.3}] $y 0.23
vbar metal1 [expr {$boost(cs_x) - 0.6}] [expr {$boost(co_y) + 1.655}] $y 0.23
vbar metal1 [expr {$boost(ce_x) + 0.7}] [expr {$boost(co_y) + 1.155}] $y 0.23

# ======================================================================
# charge threshold sources
# ======================================================================

# XMCF and XMCY share a VDD strip: CG, VDD, CTH
place $boost(cyf) $boost(cyf_x) $boost(cyf_y)
set cols [columns $boost(cyf_x) 2 20.29]
set y [expr {$boost(cyf_y) - 0.235}]
v1 [lindex $cols 0] $y
hbar metal2 [expr {$boost(cg_x) - 0.2}] [expr {[lindex $cols 0] + 0.16}] $y 0.4
v2 $boost(cg_x) $y
v1 [lindex $cols 2] $y
hbar metal2 [expr {[lindex $cols 2] - 0.16}] [expr {$boost(cth_x) + 0.2}] $y 0.4
v2 $boost(cth_x) $y
vbar metal1 [lindex $cols 1] [expr {$boost(cyf_y) + 4.1}] [expr {$boost(cyf_y) + 4.7}] 0.23

set y [expr {$boost(cyf_y) - 4.14}]
set x [expr {$boost(cyf_x) - 22.2}]
hbar metal1 [expr {$x - 0.3}] [expr {[lindex $cols 2] - 0.165}] $y 0.23
v1 $x $y
hbar metal2 [expr {$boost(ibp_x) - 0.2}] [expr {$x + 0.16}] $y 0.4
v2 $boost(ibp_x) $y
hbar metal1 [lindex $cols 2] [expr {$boost(vdd_x) + 0.3}] [expr {$boost(cyf_y) + 4.655}] 0.23

# XMCZ: VDD, CTH
place $boost(cz) $boost(cz_x) $boost(cz_y)
set cols [columns $boost(cz_x) 1 18.29]
set y [expr {$boost(cz_y) + 0.18}]
v1 [lindex $cols 1] $y
hbar metal2 [expr {[lindex $cols 1] - 0.16}] [expr {$boost(cth_x) + 0.2}] $y 0.4
v2 $boost(cth_x) $y
vbar metal1 [lindex $cols 0] [expr {$boost(cz_y) + 1.6}] [expr {$boost(cz_y) + 2.2}] 0.23

set y [expr {$boost(cz_y) - 1.64}]
set x [expr {$boost(cz_x) - 11.7}]
hbar metal1 [expr {$x - 0.3}] [expr {[lindex $cols 1] - 0.165}] $y 0.23
v1 $x $y
hbar metal2 [expr {$boost(ibp_x) - 0.2}] [expr {$x + 0.16}] $y 0.4
v2 $boost(ibp_x) $y
hbar metal1 [lindex $cols 1] [expr {$boost(vdd_x) + 0.3}] [expr {$boost(cz_y) + 2.155}] 0.23

# ======================================================================
# charge tails
# ======================================================================

# XMCA, XMCH, XMCB side by side with overlapping rings, one well. Strips
# CSA VDD, VDD CTH, VDD CSB. The 19.5 pitch keeps the ring contacts of
# neighbours 0.19 apart (mcon.2) and the shared tap clear of the drains.
set cols {}
for {set i 0} {$i < 3} {incr i} {
    set x [expr {$boost(tail_x) + $i * 19.5}]
    place $boost(tail) $x $boost(tail_y)
    lappend cols [expr {$x - 9.145}] [expr {$x + 9.145}]
}
foreach j {1 2 4} {
    vbar metal1 [lindex $cols $j] [expr {$boost(tail_y) + 12.1}] [expr {$boost(tail_y) + 12.7}] 0.23
}

set y [expr {$boost(tail_y) + 3.085}]
v1 [lindex $cols 0] $y
hbar metal2 [expr {[lindex $cols 0] - 0.16}] [expr {$boost(csa_x) + 0.2}] $y 0.4
v2 $boost(csa_x) $y
v1 [lindex $cols 5] $y
v2 $boost(csb_x) $y
set y [expr {$boost(tail_y) + 0.085}]
v1 [lindex $cols 3] $y
hbar metal2 [expr {[lindex $cols 3] - 0.16}] [expr {$boost(cth_x) + 0.2}] $y 0.4
v2 $boost(cth_x) $y

# gates to IBP, rings to VDD
set y [expr {$boost(tail_y) - 12.14}]
set x [expr {$boost(tail_x) - 10.88}]
hbar metal1 [expr {$x - 0.2}] [expr {[lindex $cols 5] - 0.165}] $y 0.23
v1 $x $y
hbar metal2 [expr {$boost(ibp_x) - 0.2}] [expr {$x + 0.16}] $y 0.4
v2 $boost(ibp_x) $y
hbar metal1 [expr {$boost(tail_x) - 9.69}] [expr {$boost(vdd_x) + 0.3}] [expr {$boost(tail_y) + 12.655}] 0.23
hbar metal2 $bx [expr {$boost(ibp_x) + 0.2}] $boost(ibp_y) 0.4
v2 $boost(ibp_x) $boost(ibp_y)

# ======================================================================
# charge pair
# ======================================================================

# each in its own well, the ring tied to its sources (CSA, CSB)
place $boost(cp) $boost(cp1_x) $boost(cp_y)
place $boost(cp) $boost(cp2_x) $boost(cp_y)
set boost(drain_y) [expr {$boost(cp_y) - 2.255}]
set boost(gate_y)  [expr {$boost(cp_y) - 5.14}]
set boost(ring_y)  [expr {$boost(cp_y) + 5.655}]
foreach side {1 2} {
    set cols [columns $boost(cp${side}_x) 10 0.79]
    set k 0
    foreach x $cols {
        if {$k % 2 == 0} {
            vbar metal1 $x [expr {$boost(cp_y) + 5.1}] [expr {$boost(cp_y) + 5.7}] 0.23
        } else {
            v1 $x $boost(drain_y)
        }
        incr k
    }
    hbar metal1 [expr {$boost(cp${side}_x) - 5.5}] [expr {[lindex $cols 10] - 0.165}] $boost(gate_y) 0.23
    v1 [expr {$boost(cp${side}_x) - 5.3}] $boost(gate_y)
}

# XMCP1: CDA, gate LP, ring on the CSA spine
set cols [columns $boost(cp1_x) 10 0.79]
hbar metal2 [expr {$boost(cda_x) - 0.2}] [expr {[lindex $cols 9] + 0.16}] $boost(drain_y) 0.4
v2 $boost(cda_x) $boost(drain_y)
set x [expr {$boost(cp1_x) - 5.3}]
hbar metal2 [expr {$boost(lp_x) - 0.2}] [expr {$x + 0.16}] $boost(gate_y) 0.4
v2 $boost(lp_x) $boost(gate_y)
v1 $boost(csa_x) $boost(ring_y)
v2 $boost(csa_x) $boost(ring_y)

# XMCP2: drain to the VSS run, gate VREF, ring on the CSB spine
set cols [columns $boost(cp2_x) 10 0.79]
hbar metal2 [expr {[lindex $cols 1] - 0.16}] [expr {$boost(vss_x) + 0.2}] $boost(drain_y) 0.4
v1 $boost(vss_x) $boost(drain_y)
set x [expr {$boost(cp2_x) - 5.3}]
set y [expr {$boost(cp_y) - 7.255}]
vbar metal2 $x $y $boost(gate_y) 0.3
hbar metal2 [expr {$boost(vref_x) - 0.2}] [expr {$x + 0.15}] $y 0.4
v2 $boost(vref_x) $y
v1 $boost(csb_x) $boost(ring_y)
v2 $boost(csb_x) $boost(ring_y)

# ======================================================================
# spines
# ======================================================================

hbar metal2 $bx [expr {$boost(boost_x) + 0.2}] $boost(boost_y) 0.4
v2 $boost(boost_x) $boost(boost_y)

foreach {x y1 y2} [list \
        $boost(lp_x)    $boost(lp_y)                    $boost(gate_y) \
        $boost(vref_x)  $boost(vref_y)                  [expr {$boost(cp_y) - 7.255}] \
        $boost(boost_x) [expr {$boost(do_y) - 0.7}]     [expr {$boost(co_y) - 0.44}] \
        $boost(ibp_x)   $boost(vref_y)                  [expr {$boost(cp_y) - 7.255}] \
        $boost(dda_x)   [expr {$boost(dp_y) + 1.5}]     [expr {$by + 95.0}] \
        $boost(cda_x)   [expr {$by + 66.0}]             $boost(drain_y) \
        $boost(cg_x)    [expr {$boost(ck1_y) - 0.15}]   [expr {$boost(cyf_y) - 0.235}] \
        $boost(ramp_x)  [expr {$boost(ez_y) - 0.15}]    [expr {$boost(er_y) + 0.445}] \
        $boost(en_x)    [expr {$boost(en2_y) - 0.15}]   [expr {$boost(co_y) - 4.54}] \
        $boost(enb_x)   [expr {$boost(en1_y) - 0.15}]   [expr {$boost(ep2_y) - 1.3}] \
        $boost(csa_x)   [expr {$boost(tail_y) + 3.085}] [expr {$by + 203.6}] \
        $boost(cth_x)   $boost(ck2_y)                   [expr {$boost(tail_y) + 0.085}] \
        $boost(csb_x)   [expr {$boost(tail_y) + 3.085}] [expr {$by + 204.8}] \
        $boost(dsa_x)   [expr {$by + 1.6}]              [expr {$boost(dp_y) - 1.9}] \
        $boost(dsb_x)   [expr {$by + 2.6}]              [expr {$boost(dp_y) - 1.1}] \
        $boost(dth_x)   [expr {$boost(unit_y) + 5.105}] [expr {$by + 95.0}]] {
    vbar metal3 $x [expr {$y1 - 0.165}] [expr {$y2 + 0.165}] 0.4
}

# CG of XMPN7 leaves the boost's spine for the gap
hbar metal2 $bx [expr {$boost(cg_x) + 0.2}] [expr {$by + 88.0}] 0.4
v2 $boost(cg_x) [expr {$by + 88.0}]

# ======================================================================
# joins between the main part and the boost
# ======================================================================

# each stub back to its trunk on metal2. BOOST has no trunk, so that the
# node that the top joins to GATE carries as little wire as it can.
foreach net {LP VREF IBN IBP VBNC RANGE RANGEB PD} {
    set y $boost([string tolower $net]_y)
    hbar metal2 [expr {$trunk($net) - 0.2}] $bx $y 0.4
    v2 $trunk($net) $y
}

# CG down the gap on metal3
set gap_x [expr {$right + 1.5}]
hbar metal2 [expr {$right - 0.2}] [expr {$gap_x + 0.2}] $c1(CG) 0.4
v2 $gap_x $c1(CG)
v2 $gap_x [expr {$by + 88.0}]
hbar metal2 [expr {$gap_x - 0.2}] $bx [expr {$by + 88.0}] 0.4
vbar metal3 $gap_x [expr {$by + 88.0}] $c1(CG) 0.4

# rails across the gap
rect metal1 $right 0 $bx [expr {$by + 1.0}]
rect metal1 $right [expr {$boost(vdd_y) - 0.5}] $bx $top

# ======================================================================
# ports
# ======================================================================

pin VSS    metal1 0 0 0.6 3.0
pin VDD    metal1 0 [expr {$row_p - 0.115}] 0.6 $top
pin OUT    metal2 0 [expr {$rl_top - 0.2}] 0.4 [expr {$rl_top + 0.2}]
pin IN     metal2 0 [expr {$row_b + 8.8}] 0.4 [expr {$row_b + 9.2}]
pin GATE   metal4 0 [expr {$gate_y - 0.25}] 0.6 [expr {$gate_y + 0.25}]
pin PDB    metal2 0 [expr {$c2(PDB) - 0.2}] 0.4 [expr {$c2(PDB) + 0.2}]
foreach net {VREF IBN IBP RANGE PD} {
    pin $net metal3 [expr {$trunk($net) - 0.2}] 0 [expr {$trunk($net) + 0.2}] 0.4
}
pin BOOST metal3 [expr {$boost(boost_x) - 0.2}] 99.8 [expr {$boost(boost_x) + 0.2}] 100.2

# LP is labelled without a port, so that benches can probe it by name
# even when a layout fault breaks the match.
box values [um [expr {$trunk(LP) - 0.2}]] [um 0] [um [expr {$trunk(LP) + 0.2}]] [um 0.4]
label LP c metal3

select top cell
gds write arlight_loop
quit -noprompt
