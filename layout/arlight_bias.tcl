# ----------------------------------------------------------------------
# arlight_bias.tcl  bias block layout, cascoded reference mirrors
# ----------------------------------------------------------------------

load arlight_bias -force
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

# port label on a square of its own metal in the top cell
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# ======================================================================
# floorplan
# ======================================================================

# Every row keeps one column pitch, so each branch stacks straight up and
# the guard rings of neighbouring units coincide. Column 6 sits 0.6 further
# out, because rings of unequal length do not line up their contacts.
set pitch 3.43
set x0    2.4
for {set k 0} {$k <= 5} {incr k} {set x($k) [expr {$x0 + $k * $pitch}]}
set x(6) [expr {$x0 + 6 * $pitch + 0.6}]

# row centres, rings shared between rows
set switch_y   3.5
set nunit_y    [expr {$switch_y + 5.26}]
set ncascode_y [expr {$nunit_y + 5.26}]
set pcascode_y [expr {$ncascode_y + 17.72}]
set punit_y    [expr {$pcascode_y + 17.31}]

# metal3 tracks in the channel between the nmos and pmos rows
set track_y [expr {$ncascode_y + 3.5}]
foreach net {IBIAS ILOOPP NC PC PB IAMP ILOOPN} {
    set track($net) $track_y
    set track_y [expr {$track_y + 0.8}]
}

# edges and the spines on the right
set left_x  0.0
set pdb_x   [expr {$x(6) + 2.5}]
set vdd_x   [expr {$x(6) + 3.1}]
set right_x [expr {$x(6) + 3.5}]

# column 6 holds the cascode-gate diodes, the pull-ups and the inverter
set ndiode_y   [expr {$switch_y + 3.76}]
set invn_y     [expr {$switch_y + 6.02}]
set invp_y     [expr {$switch_y + 9.77}]
set pd_y       [expr {$switch_y + 7.6}]
set pull_pb_y  [expr {$punit_y + 7.5}]
set pull_pc_y  [expr {$punit_y + 5.19}]
set pdiode_y   [expr {$punit_y + 1.38}]
set pull_nc_y  [expr {$punit_y - 2.43}]

# ======================================================================
# device cells
# ======================================================================

set switch_cell   [device sky130_fd_pr__nfet_01v8 w 4  l 0.5  nf 1 guard 1 viagt 100 topc 0 botc 1]
set nunit_cell    [device sky130_fd_pr__nfet_01v8 w 4  l 2    nf 1 guard 1 viagb 100 topc 1 botc 0]
set ncascode_cell [device sky130_fd_pr__nfet_01v8 w 4  l 0.5  nf 1 guard 1 viagb 100 topc 1 botc 0]
set ndiode_cell   [device sky130_fd_pr__nfet_01v8 w 1  l 2    nf 1 guard 1 viagb 100 topc 1 botc 0]
set invn_cell     [device sky130_fd_pr__nfet_01v8 w 1  l 0.15 nf 1 guard 1 viagb 100 topc 1 botc 0]
set pcascode_cell [device sky130_fd_pr__pfet_01v8 w 16 l 0.5  nf 1 guard 1 viagt 100 topc 0 botc 1]
set punit_cell    [device sky130_fd_pr__pfet_01v8 w 16 l 2    nf 1 guard 1 viagt 100 topc 0 botc 1]
set pdiode_cell   [device sky130_fd_pr__pfet_01v8 w 4  l 2    nf 1 guard 1 viagt 100 topc 0 botc 1]
set pull_cell     [device sky130_fd_pr__pfet_01v8 w 1  l 0.5  nf 1 guard 1 viagt 100 topc 0 botc 1]
set invp_cell     [device sky130_fd_pr__pfet_01v8 w 2  l 0.15 nf 1 guard 1 viagt 100 topc 0 botc 1]

# ======================================================================
# nmos rows
# ======================================================================

# ----------------------------------------------------------------------
# source switches XMS3 XMS1 XMS0 XMS2 XMSC
# ----------------------------------------------------------------------
# Each switch sits under the unit that it feeds, XMSC under the right
# dummy, from where it reaches XMNC in column 6.
for {set k 1} {$k <= 5} {incr k} {
    place $switch_cell $x($k) $switch_y
    vbar metal1 [expr {$x($k) - 0.395}] [expr {$switch_y + 2.1}] [expr {$switch_y + 2.6}] 0.23
    v1 [expr {$x($k) + 0.395}] [expr {$switch_y + 1.5}]
    vbar metal2 [expr {$x($k) + 0.395}] [expr {$switch_y + 1.5}] [expr {$switch_y + 3.6}] 0.3
}
for {set k 1} {$k <= 4} {incr k} {
    hbar metal2 [expr {$x($k) + 0.245}] [expr {$x($k) + 1.295}] [expr {$switch_y + 3.6}] 0.3
    v1 [expr {$x($k) + 1.145}] [expr {$switch_y + 3.6}]
}
hbar metal2 [expr {$x(5) + 0.245}] [expr {$x(6) - 0.995}] [expr {$switch_y + 3.6}] 0.3
v1 [expr {$x(6) - 1.145}] [expr {$switch_y + 3.6}]

# PDB along the gates, XMS0 always on from the VDD rail below
set pdb_y [expr {$switch_y - 2.12}]
set vdd_low_y [expr {$switch_y - 3.3}]
foreach k {1 2 4 5} {v1 $x($k) $pdb_y}
hbar metal2 $left_x [expr {$pdb_x + 0.15}] $pdb_y 0.3
vbar metal1 $x(3) [expr {$vdd_low_y - 0.15}] [expr {$pdb_y + 0.12}] 0.26
v1 $x(3) $vdd_low_y
hbar metal2 [expr {$x(3) - 0.16}] [expr {$vdd_x + 0.15}] $vdd_low_y 0.3

# ----------------------------------------------------------------------
# reference and copies D XMN3 XMN1 XMN0 XMN2 D
# ----------------------------------------------------------------------
# XMN0 sits between the copies that feed the pmos reference and ILOOPP.
for {set k 0} {$k <= 5} {incr k} {place $nunit_cell $x($k) $nunit_y}
hbar metal1 $left_x [expr {$x(6) + 1.69}] [expr {$nunit_y - 2.63}] 0.23

for {set k 1} {$k <= 4} {incr k} {v1 [expr {$x($k) - 1.145}] [expr {$nunit_y + 1.4}]}
hbar metal1 [expr {$x(1) - 0.98}] [expr {$x(4) + 0.98}] [expr {$nunit_y + 2.12}] 0.23

# dummies tied to the ring
foreach k {0 5} {
    foreach dx {-1.145 1.145} {
        vbar metal1 [expr {$x($k) + $dx}] [expr {$nunit_y - 2.6}] [expr {$nunit_y - 2.1}] 0.23
    }
    rect metal1 [expr {$x($k) - 1.26}] [expr {$nunit_y + 1.7}] [expr {$x($k) - 0.5}] [expr {$nunit_y + 2.235}]
}

# PC and PB drains up to the channel
vbar metal2 [expr {$x(1) - 1.145}] [expr {$nunit_y + 1.4}] $track(PC) 0.3
v2 [expr {$x(1) - 1.145}] $track(PC)
vbar metal2 [expr {$x(2) - 1.145}] [expr {$nunit_y + 1.4}] $track(PB) 0.3
v2 [expr {$x(2) - 1.145}] $track(PB)

# IBIAS from the gate bar
set ibias_x [expr {$x(2) + 1.715}]
v1 $ibias_x [expr {$nunit_y + 2.12}]
vbar metal2 $ibias_x [expr {$nunit_y + 2.12}] $track(IBIAS) 0.3
v2 $ibias_x $track(IBIAS)

# ----------------------------------------------------------------------
# XMNC, the nmos cascode-gate diode
# ----------------------------------------------------------------------
place $ndiode_cell $x(6) $ndiode_y
rect metal1 [expr {$x(6) + 0.9}] [expr {$ndiode_y + 0.2}] [expr {$x(6) + 1.26}] [expr {$ndiode_y + 0.735}]
rect metal1 [expr {$x(6) - 1.73}] [expr {$ndiode_y + 0.505}] [expr {$x(6) - 0.9}] [expr {$ndiode_y + 0.735}]
v1 [expr {$x(6) - 1.6}] [expr {$ndiode_y + 0.62}]
vbar metal2 [expr {$x(6) - 1.6}] [expr {$ndiode_y + 0.62}] $track(NC) 0.3
v2 [expr {$x(6) - 1.6}] $track(NC)

# ----------------------------------------------------------------------
# cascodes D XMN0C XMN2C D
# ----------------------------------------------------------------------
for {set k 2} {$k <= 5} {incr k} {place $ncascode_cell $x($k) $ncascode_y}
hbar metal1 [expr {$x(2) - 0.94}] [expr {$x(5) + 0.94}] [expr {$ncascode_y - 2.63}] 0.23

# sources from the unit drains
foreach k {3 4} {
    vbar metal2 [expr {$x($k) - 1.145}] [expr {$nunit_y + 1.4}] [expr {$ncascode_y - 1.6}] 0.3
    hbar metal2 [expr {$x($k) - 1.295}] [expr {$x($k) - 0.245}] [expr {$ncascode_y - 1.6}] 0.3
    v1 [expr {$x($k) - 0.395}] [expr {$ncascode_y - 1.6}]
    v1 [expr {$x($k) + 0.395}] [expr {$ncascode_y + 1.2}]
}

# XMN0C drain to the IBIAS riser, XMN2C drain to ILOOPP
hbar metal2 $ibias_x [expr {$x(3) + 0.395}] [expr {$ncascode_y + 1.2}] 0.3
vbar metal2 [expr {$x(4) + 0.395}] [expr {$ncascode_y + 1.2}] $track(ILOOPP) 0.3
v2 [expr {$x(4) + 0.395}] $track(ILOOPP)

# NC on the gates
hbar metal1 [expr {$x(3) - 0.23}] [expr {$x(4) + 0.23}] [expr {$ncascode_y + 2.12}] 0.23
v1 [expr {$x(3) + 1.715}] [expr {$ncascode_y + 2.12}]
vbar metal2 [expr {$x(3) + 1.715}] [expr {$ncascode_y + 2.12}] $track(NC) 0.3
v2 [expr {$x(3) + 1.715}] $track(NC)

foreach k {2 5} {
    foreach dx {-0.395 0.395} {
        vbar metal1 [expr {$x($k) + $dx}] [expr {$ncascode_y - 2.6}] [expr {$ncascode_y - 2.1}] 0.23
    }
    rect metal1 [expr {$x($k) - 0.51}] [expr {$ncascode_y + 1.7}] [expr {$x($k) - 0.1}] [expr {$ncascode_y + 2.235}]
}

# ----------------------------------------------------------------------
# power-down inverter
# ----------------------------------------------------------------------
# XMIN shares its lower ring with XMNC, so its source reaches VSS there.
place $invn_cell $x(6) $invn_y
place $invp_cell $x(6) $invp_y
vbar metal1 [expr {$x(6) - 0.22}] [expr {$invn_y - 1.1}] [expr {$invn_y - 0.6}] 0.23
vbar metal1 [expr {$x(6) - 0.22}] [expr {$invp_y + 1.1}] [expr {$invp_y + 1.6}] 0.23
hbar metal1 $x(6) [expr {$vdd_x + 0.15}] [expr {$invp_y + 1.655}] 0.23
v1 $vdd_x [expr {$invp_y + 1.655}]

# PD between the gates, out to the right edge
vbar metal1 $x(6) [expr {$invn_y + 0.55}] [expr {$invp_y - 1.08}] 0.29
v1 $x(6) $pd_y
v2 $x(6) $pd_y
hbar metal3 [expr {$x(6) - 0.2}] $right_x $pd_y 0.4

# drains to the PDB spine
foreach y [list [expr {$invn_y - 0.2}] [expr {$invp_y + 0.2}]] {
    v1 [expr {$x(6) + 0.22}] $y
    hbar metal2 [expr {$x(6) + 0.06}] [expr {$pdb_x + 0.15}] $y 0.3
}

# ======================================================================
# channel tracks
# ======================================================================

hbar metal3 $left_x                    [expr {$ibias_x + 0.2}]      $track(IBIAS)  0.4
hbar metal3 [expr {$x(4) + 0.195}]     $right_x                     $track(ILOOPP) 0.4
hbar metal3 [expr {$x(1) + 0.195}]     [expr {$x(6) - 0.8}]         $track(NC)     0.4
hbar metal3 [expr {$x(1) - 1.345}]     [expr {$x(6) - 1.7}]         $track(PC)     0.4
hbar metal3 [expr {$x(2) - 1.345}]     [expr {$x(6) - 2.3}]         $track(PB)     0.4
hbar metal3 [expr {$x(2) + 0.195}]     $right_x                     $track(IAMP)   0.4
hbar metal3 [expr {$x(4) + 0.195}]     $right_x                     $track(ILOOPN) 0.4

# ======================================================================
# pmos rows
# ======================================================================

# one well for every pmos row and column 6
rect nwell [expr {$x(0) - 1.98}] [expr {$pcascode_y - 8.92}] [expr {$x(6) + 1.98}] [expr {$punit_y + 8.92}]

# ----------------------------------------------------------------------
# cascodes D XMP1C XMP2C XMP0C XMP3C D
# ----------------------------------------------------------------------
for {set k 0} {$k <= 5} {incr k} {place $pcascode_cell $x($k) $pcascode_y}
hbar metal1 [expr {$x(0) - 0.94}] [expr {$vdd_x + 0.15}] [expr {$pcascode_y + 8.655}] 0.23
v1 $vdd_x [expr {$pcascode_y + 8.655}]

# drains down to their tracks
foreach k {1 2 3 4} net {NC IAMP PB ILOOPN} {
    v1 [expr {$x($k) + 0.395}] [expr {$pcascode_y - 7.0}]
    vbar metal2 [expr {$x($k) + 0.395}] $track($net) [expr {$pcascode_y - 7.0}] 0.3
    v2 [expr {$x($k) + 0.395}] $track($net)
}

# PC on the gates
hbar metal1 [expr {$x(1) - 0.23}] [expr {$x(4) + 0.23}] [expr {$pcascode_y - 8.14}] 0.23
v1 [expr {$x(1) + 1.715}] [expr {$pcascode_y - 8.14}]
vbar metal2 [expr {$x(1) + 1.715}] $track(PC) [expr {$pcascode_y - 8.14}] 0.3
v2 [expr {$x(1) + 1.715}] $track(PC)

foreach k {0 5} {
    foreach dx {-0.395 0.395} {
        vbar metal1 [expr {$x($k) + $dx}] [expr {$pcascode_y + 8.1}] [expr {$pcascode_y + 8.6}] 0.23
    }
    rect metal1 [expr {$x($k) - 0.51}] [expr {$pcascode_y - 8.255}] [expr {$x($k) - 0.1}] [expr {$pcascode_y - 7.7}]
}

# ----------------------------------------------------------------------
# reference and copies D XMP1 XMP2 XMP0 XMP3 D
# ----------------------------------------------------------------------
# XMP0 sits between the two output copies, IAMP and ILOOPN.
for {set k 0} {$k <= 5} {incr k} {place $punit_cell $x($k) $punit_y}
hbar metal1 $left_x [expr {$vdd_x + 0.15}] [expr {$punit_y + 8.655}] 0.23
v1 $vdd_x [expr {$punit_y + 8.655}]

# sources to the ring, drains down to the cascode sources
for {set k 1} {$k <= 4} {incr k} {
    vbar metal1 [expr {$x($k) + 1.145}] [expr {$punit_y + 8.1}] [expr {$punit_y + 8.6}] 0.23
    v1 [expr {$x($k) - 1.145}] [expr {$punit_y - 7.3}]
    vbar metal2 [expr {$x($k) - 1.145}] [expr {$pcascode_y + 7.5}] [expr {$punit_y - 7.3}] 0.3
    hbar metal2 [expr {$x($k) - 1.295}] [expr {$x($k) - 0.245}] [expr {$pcascode_y + 7.5}] 0.3
    v1 [expr {$x($k) - 0.395}] [expr {$pcascode_y + 7.5}]
}

# PB on the gates
set pb_x [expr {$x(2) + 1.715}]
hbar metal1 [expr {$x(1) - 0.98}] [expr {$x(4) + 0.98}] [expr {$punit_y - 8.14}] 0.23
v1 $pb_x [expr {$punit_y - 8.14}]
vbar metal2 $pb_x $track(PB) [expr {$punit_y - 8.14}] 0.3
v2 $pb_x $track(PB)

foreach k {0 5} {
    foreach dx {-1.145 1.145} {
        vbar metal1 [expr {$x($k) + $dx}] [expr {$punit_y + 8.1}] [expr {$punit_y + 8.6}] 0.23
    }
    rect metal1 [expr {$x($k) - 1.26}] [expr {$punit_y - 8.255}] [expr {$x($k) - 0.5}] [expr {$punit_y - 7.7}]
}

# ----------------------------------------------------------------------
# XMPC and the pull-ups in column 6
# ----------------------------------------------------------------------
# Stacked with shared rings, XMHB's ring on the VDD rail. Drains are on
# the left strips and the gates reach the PDB spine on the right.
set stack_x $x(6)
place $pull_cell   $stack_x $pull_pb_y
place $pull_cell   $stack_x $pull_pc_y
place $pdiode_cell $stack_x $pdiode_y
place $pull_cell   $stack_x $pull_nc_y

foreach y [list $pull_pb_y $pull_pc_y $pull_nc_y] {
    vbar metal1 [expr {$stack_x + 0.395}] [expr {$y + 0.6}] [expr {$y + 1.1}] 0.23
    v1 $stack_x [expr {$y - 0.64}]
    hbar metal2 $stack_x [expr {$pdb_x + 0.15}] [expr {$y - 0.64}] 0.3
    v1 [expr {$stack_x - 0.395}] [expr {$y + 0.2}]
}
foreach y [list [expr {$pull_pc_y + 1.155}] [expr {$pdiode_y + 2.655}] [expr {$pull_nc_y + 1.155}]] {
    hbar metal1 $stack_x [expr {$vdd_x + 0.15}] $y 0.23
    v1 $vdd_x $y
}

# XMPC: gate to its drain
vbar metal1 [expr {$stack_x + 1.145}] [expr {$pdiode_y + 2.1}] [expr {$pdiode_y + 2.6}] 0.23
rect metal1 [expr {$stack_x - 1.26}] [expr {$pdiode_y - 2.255}] [expr {$stack_x - 0.5}] [expr {$pdiode_y - 1.7}]
v1 [expr {$stack_x - 1.145}] [expr {$pdiode_y + 0.12}]

# NC, PC and PB up from the channel
set nc_x   [expr {$x(6) - 1.0}]
set pc_x   [expr {$x(6) - 1.9}]
set pbup_x [expr {$x(6) - 2.5}]
vbar metal2 $nc_x $track(NC) [expr {$pull_nc_y + 0.2}] 0.3
v2 $nc_x $track(NC)
hbar metal2 [expr {$nc_x - 0.15}] [expr {$stack_x - 0.395}] [expr {$pull_nc_y + 0.2}] 0.3
vbar metal2 $pc_x $track(PC) [expr {$pull_pc_y + 0.2}] 0.3
v2 $pc_x $track(PC)
hbar metal2 [expr {$pc_x - 0.15}] [expr {$stack_x - 1.145}] [expr {$pdiode_y + 0.12}] 0.3
hbar metal2 [expr {$pc_x - 0.15}] [expr {$stack_x - 0.395}] [expr {$pull_pc_y + 0.2}] 0.3
vbar metal2 $pbup_x $track(PB) [expr {$pull_pb_y + 0.2}] 0.3
v2 $pbup_x $track(PB)
hbar metal2 [expr {$pbup_x - 0.15}] [expr {$stack_x - 0.395}] [expr {$pull_pb_y + 0.2}] 0.3

# ======================================================================
# spines on the right
# ======================================================================

vbar metal2 $pdb_x $pdb_y [expr {$pull_pb_y - 0.64}] 0.3
vbar metal2 $vdd_x $vdd_low_y [expr {$punit_y + 8.655}] 0.3

# ======================================================================
# ports
# ======================================================================

# supplies and inputs on the left edge, outputs and PD on the right
set vss_y [expr {$nunit_y - 2.63}]
set vdd_y [expr {$punit_y + 8.655}]
v1 [expr {$left_x + 0.2}] $vss_y
v1 [expr {$left_x + 0.2}] $vdd_y

pin VDD    metal2 $left_x [expr {$vdd_y - 0.15}] [expr {$left_x + 0.4}] [expr {$vdd_y + 0.15}]
pin VSS    metal2 $left_x [expr {$vss_y - 0.15}] [expr {$left_x + 0.4}] [expr {$vss_y + 0.15}]
pin IBIAS  metal3 $left_x [expr {$track(IBIAS) - 0.2}] [expr {$left_x + 0.4}] [expr {$track(IBIAS) + 0.2}]
pin PD     metal3 [expr {$right_x - 0.4}] [expr {$pd_y - 0.2}] $right_x [expr {$pd_y + 0.2}]
pin PDB    metal2 $left_x [expr {$pdb_y - 0.15}] [expr {$left_x + 0.4}] [expr {$pdb_y + 0.15}]
pin IAMP   metal3 [expr {$right_x - 0.4}] [expr {$track(IAMP) - 0.2}] $right_x [expr {$track(IAMP) + 0.2}]
pin ILOOPN metal3 [expr {$right_x - 0.4}] [expr {$track(ILOOPN) - 0.2}] $right_x [expr {$track(ILOOPN) + 0.2}]
pin ILOOPP metal3 [expr {$right_x - 0.4}] [expr {$track(ILOOPP) - 0.2}] $right_x [expr {$track(ILOOPP) + 0.2}]

select top cell
gds write arlight_bias
quit -noprompt
