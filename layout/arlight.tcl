# ----------------------------------------------------------------------
# arlight.tcl  receiver top, blocks placed and joined
# ----------------------------------------------------------------------
# Run by make layout in build/layout after the block scripts, whose GDS it
# reads. Coordinates are microns on the 0.005 um grid.

gds read arlight_core.gds
gds read arlight_bias.gds
gds read arlight_loop.gds
load arlight -force
snap internal

# ======================================================================
# drawing helpers
# ======================================================================

proc um {v} {expr {round($v * 200)}}
proc rect {layer x1 y1 x2 y2} {box values [um $x1] [um $y1] [um $x2] [um $y2]; paint $layer}
proc place {cell x y} {box values [um $x] [um $y] [um $x] [um $y]; getcell $cell 0 child 0 0}
proc hbar {layer x1 x2 y w} {rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]}
proc vbar {layer x y1 y2 w} {rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2}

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
# Magic's via4 area includes the metal4 border, so it is drawn 1.2 um for
# one 0.8 um cut.
proc v4 {x y} {
    rect metal4 [expr {$x - 0.6}]   [expr {$y - 0.6}]   [expr {$x + 0.6}]   [expr {$y + 0.6}]
    rect metal5 [expr {$x - 0.8}]   [expr {$y - 0.8}]   [expr {$x + 0.8}]   [expr {$y + 0.8}]
    rect via4   [expr {$x - 0.6}]   [expr {$y - 0.6}]   [expr {$x + 0.6}]   [expr {$y + 0.6}]
}

proc pin {name layer x1 y1 x2 y2 {use signal}} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
    port use $use
}

# ======================================================================
# floorplan
# ======================================================================

# block origins
set core_x 40.0
set core_y 90.0
set bias_x 5.0
set bias_y 20.0
set loop_x 160.0
set loop_y 12.0
set top    [expr {$loop_y + 218.085}]

place arlight_core $core_x $core_y
place arlight_bias $bias_x $bias_y
place arlight_loop $loop_x $loop_y

# loop trunks that end on its lower edge
foreach {net offset} {VREF 187.5 IBN 189.0 IBP 190.5 RANGE 193.5 PD 196.5} {
    set trunk($net) [expr {$loop_x + $offset}]
}

# channel under the loop, one metal2 track a net
foreach {net y} {PD 2.0 RANGE 4.0 VREF 6.0 IBN 8.0 IBP 10.0} {set channel($net) $y}

# bias ports on its right edge
set bias_r [expr {$bias_x + 27.08}]

# ======================================================================
# supplies
# ======================================================================

# VSS along the loop's lower rail, to the core's spine and the bias block
rect metal1 [expr {$bias_x - 1.3}] $loop_y [expr {$loop_x + 0.3}] [expr {$loop_y + 3.0}]
vbar metal1 [expr {$core_x + 1.0}] [expr {$loop_y + 1.0}] [expr {$core_y + 0.4}] 0.6
hbar metal2 [expr {$bias_x - 1.2}] [expr {$bias_x + 0.4}] [expr {$bias_y + 6.13}] 0.4
v1 [expr {$bias_x - 1.0}] [expr {$bias_y + 6.13}]
vbar metal1 [expr {$bias_x - 1.0}] [expr {$loop_y + 1.0}] [expr {$bias_y + 6.3}] 0.6
vbar metal1 20.0 0 [expr {$loop_y + 1.0}] 1.0

# VDD down the left edge from the loop's upper rail
set vdd_x 1.0
rect metal1 [expr {$vdd_x - 0.5}] [expr {$top - 3.0}] [expr {$loop_x + 0.3}] $top
vbar metal1 $vdd_x [expr {$bias_y + 57.5}] $top 1.0
hbar metal2 [expr {$vdd_x - 0.2}] [expr {$bias_x + 0.4}] [expr {$bias_y + 57.705}] 0.4
v1 $vdd_x [expr {$bias_y + 57.705}]
hbar metal1 $vdd_x [expr {$core_x - 0.5}] [expr {$core_y + 50.34}] 1.0
hbar metal1 [expr {$core_x - 0.6}] [expr {$core_x + 0.4}] [expr {$core_y + 50.34}] 0.2

# ======================================================================
# signal joins
# ======================================================================

# OUT down from the core's spine to the loop's low-pass and the lower edge
set out_x [expr {$core_x + 48.2}]
set out_y [expr {$loop_y + 53.145}]
vbar metal3 $out_x 0 [expr {$core_y + 6.0}] 0.6
v2 $out_x $out_y
hbar metal2 $out_x [expr {$loop_x + 0.4}] $out_y 0.4

# IN from the core's switch row, round the core's right side to the loop's
# sink and the upper edge, clear of OUT
set in_drop_x [expr {$core_x + 55.0}]
set in_x      155.0
set in_y      85.0
set in_core_y [expr {$core_y + 3.795}]
set in_loop_y [expr {$loop_y + 186.0}]
v2 $in_drop_x $in_core_y
vbar metal3 $in_drop_x $in_y $in_core_y 0.4
v2 $in_drop_x $in_y
hbar metal2 $in_drop_x $in_x $in_y 0.4
v2 $in_x $in_y
vbar metal3 $in_x $in_y $top 0.4
v2 $in_x $in_loop_y
hbar metal2 $in_x [expr {$loop_x + 0.4}] $in_loop_y 0.4

# GATE and BOOST meet on metal5 over the loop, which lands on the boost's
# spine inside it
set gate_y  [expr {$loop_y + 176.05}]
set gate_x  [expr {$loop_x - 2.4}]
set boost_x [expr {$loop_x + 206.7}]
set boost_y [expr {$loop_y + 100.0}]
hbar metal4 $gate_x [expr {$loop_x + 0.6}] $gate_y 0.5
v4 $gate_x $gate_y
hbar metal5 [expr {$gate_x - 0.8}] [expr {$boost_x + 0.8}] $gate_y 1.6
vbar metal5 $boost_x $boost_y [expr {$gate_y + 0.8}] 1.6
v4 $boost_x $boost_y
v3 $boost_x $boost_y

# RANGE from the core's range input down to the channel and the left edge
set range_x [expr {$core_x + 52.5}]
v2 $range_x [expr {$core_y + 9.095}]
vbar metal3 $range_x $channel(RANGE) [expr {$core_y + 9.095}] 0.4
v2 $range_x $channel(RANGE)

# VREF from the core's left edge down to the channel
set vref_x 36.0
set vref_y [expr {$core_y + 40.59}]
hbar metal2 0 [expr {$core_x + 0.4}] $vref_y 0.4
v2 $vref_x $vref_y
vbar metal3 $vref_x $channel(VREF) $vref_y 0.4
v2 $vref_x $channel(VREF)

# IAMP up to the core's IB spine
set iamp_y [expr {$bias_y + 21.52}]
set ib_x   [expr {$core_x + 2.2}]
hbar metal3 [expr {$bias_r - 0.2}] [expr {$bias_r + 1.1}] $iamp_y 0.4
v2 [expr {$bias_r + 0.9}] $iamp_y
hbar metal2 [expr {$bias_r + 0.9}] $ib_x $iamp_y 0.4
v2 $ib_x $iamp_y
vbar metal3 $ib_x $iamp_y [expr {$core_y + 9.1}] 0.4

# ILOOPN, ILOOPP and PD from the bias block down to the channel
foreach {net port_y stub_x drop_x} [list \
        IBN [expr {$bias_y + 22.32}] [expr {$bias_r + 1.9}] 40.0 \
        IBP [expr {$bias_y + 18.32}] [expr {$bias_r + 0.9}] 38.0 \
        PD  [expr {$bias_y + 11.1}]  [expr {$bias_r + 0.9}] 34.5] {
    hbar metal3 [expr {$bias_r - 0.2}] [expr {$stub_x + 0.2}] $port_y 0.4
    v2 $stub_x $port_y
    hbar metal2 $stub_x $drop_x $port_y 0.4
    v2 $drop_x $port_y
    vbar metal3 $drop_x $channel($net) $port_y 0.4
    v2 $drop_x $channel($net)
}

# channel tracks to the loop's trunks; PD and RANGE run on to the left edge
foreach {net x1} [list PD 0 RANGE 0 VREF $vref_x IBN 40.0 IBP 38.0] {
    hbar metal2 $x1 [expr {$trunk($net) + 0.2}] $channel($net) 0.4
    v2 $trunk($net) $channel($net)
    vbar metal3 $trunk($net) $channel($net) [expr {$loop_y + 0.4}] 0.4
}

# PDB from the bias block's left edge up to the core and the loop
set pdb_x 3.0
set pdb_y [expr {$bias_y + 1.38}]
set pdb_core_y [expr {$core_y + 51.34}]
set pdb_loop_y [expr {$loop_y + 202.8}]
hbar metal2 [expr {$pdb_x - 0.2}] [expr {$bias_x + 0.4}] $pdb_y 0.4
v2 $pdb_x $pdb_y
vbar metal3 $pdb_x $pdb_y $pdb_loop_y 0.4
v2 $pdb_x $pdb_core_y
hbar metal2 $pdb_x [expr {$core_x + 0.4}] $pdb_core_y 0.3
v2 $pdb_x $pdb_loop_y
hbar metal2 $pdb_x [expr {$loop_x + 0.4}] $pdb_loop_y 0.4

# IBIAS out to the left edge
set ibias_y [expr {$bias_y + 17.52}]
hbar metal3 [expr {$bias_x - 0.7}] [expr {$bias_x + 0.2}] $ibias_y 0.4
v2 [expr {$bias_x - 0.5}] $ibias_y
hbar metal2 0 [expr {$bias_x - 0.5}] $ibias_y 0.4

# ======================================================================
# ports
# ======================================================================

pin VDD   metal1 0 [expr {$top - 3.0}] 1.0 $top power
pin VSS   metal1 19.5 0 20.5 1.0 ground
pin IN    metal3 [expr {$in_x - 0.2}] [expr {$top - 0.4}] [expr {$in_x + 0.2}] $top
pin OUT   metal3 [expr {$out_x - 0.3}] 0 [expr {$out_x + 0.3}] 0.6
pin VREF  metal2 0 [expr {$vref_y - 0.2}] 0.4 [expr {$vref_y + 0.2}]
pin IBIAS metal2 0 [expr {$ibias_y - 0.2}] 0.4 [expr {$ibias_y + 0.2}]
pin RANGE metal2 0 [expr {$channel(RANGE) - 0.2}] 0.4 [expr {$channel(RANGE) + 0.2}]
pin PD    metal2 0 [expr {$channel(PD) - 0.2}] 0.4 [expr {$channel(PD) + 0.2}]

select top cell
gds write arlight
lef write arlight
quit -noprompt
