# ----------------------------------------------------------------------
# arlight_core.tcl  amplifier and feedback network layout
# ----------------------------------------------------------------------
# Run by make layout in build/layout with the kit's magicrc. Coordinates
# are microns on the 0.005 um grid.

load arlight_core -force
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

# ======================================================================
# amplifier
# ======================================================================

# section origin, row centres and spines
set ax 0.0
set ay 0.0
set xc    [expr {$ax + 25.0}]
set y1    [expr {$ay + 5.0}]
set y2    [expr {$y1 + 10.03}]
set y3    [expr {$y2 + 10.03}]
set py    [expr {$y3 + 9.78}]
set pmy   [expr {$py + 11.2}]
set rzy   [expr {$pmy + 9.5}]
set ccy   [expr {$rzy + 17.6}]
set x_vss [expr {$xc - 24.0}]
set x_ib  [expr {$xc - 22.8}]
set x_out [expr {$xc + 23.2}]
set ccx   [expr {$x_out + 0.2 - 13.43}]

# device cells
set nsrc26 [device sky130_fd_pr__nfet_01v8     w 8    l 1   nf 26 guard 1 viagb 100 topc 1 botc 0]
set nsrc9  [device sky130_fd_pr__nfet_01v8     w 8    l 1   nf 9  guard 1 viagb 100 topc 1 botc 0]
set nsrc1  [device sky130_fd_pr__nfet_01v8     w 8    l 1   nf 1  guard 1 viagb 100 topc 1 botc 0]
set pairu  [device sky130_fd_pr__nfet_01v8_lvt w 7.5  l 0.5 nf 4  guard 1 viagb 100 topc 1 botc 0]
set paird  [device sky130_fd_pr__nfet_01v8_lvt w 7.5  l 0.5 nf 2  guard 1 viagb 100 topc 1 botc 0]
set mirru  [device sky130_fd_pr__pfet_01v8     w 7.25 l 0.5 nf 2  guard 1 viagt 100 topc 0 botc 1]
set outp   [device sky130_fd_pr__pfet_01v8     w 7.3  l 0.5 nf 27 guard 1 viagt 100 topc 0 botc 1]
set pdpull [device sky130_fd_pr__pfet_01v8     w 0.42 l 0.5 nf 1  guard 1 viagt 100 topc 0 botc 1]
set rzero  [device sky130_fd_pr__res_high_po_0p69 w 1 l 2 wmin 1 wmax 1 viagb 100]
# One narrow top-plate contact column, because Magic counts metal4 over the
# bottom plate as stray capacitance although the top plate lies between.
set cmill  [device sky130_fd_pr__cap_mim_m3_1  w 25   l 25   ccov 5]

# ----------------------------------------------------------------------
# current sources, all gates on IB
# ----------------------------------------------------------------------
# XM6 as two rows of 26 units, XMT as 9 + 9 around the XMB diode
set xta [expr {$xc - 8.06}]
set xtb [expr {$xc + 8.06}]
place $nsrc26 $xc  $y1
place $nsrc26 $xc  $y2
place $nsrc9  $xta $y3
place $nsrc1  $xc  $y3
place $nsrc9  $xtb $y3

# sources down to the ring, drains to a metal2 track
foreach {x y nf net} [list $xc $y1 26 out  $xc $y2 26 out  $xta $y3 9 tail  $xc $y3 1 ib  $xtb $y3 9 tail] {
    set k 0
    foreach col [columns $x $nf 1.29] {
        if {$k % 2 == 0} {
            vbar metal1 $col [expr {$y - 4.6}] [expr {$y - 4.0}] 0.23
        } elseif {$net eq "ib"} {
            vbar metal1 $col [expr {$y + 3.7}] [expr {$y + 4.1}] 0.23
        } else {
            v1 $col [expr {$y + 1.0}]
        }
        incr k
    }
}
foreach y [list $y1 $y2] {
    hbar metal2 [expr {$xc - 16.3}] $x_out [expr {$y + 1.0}] 0.4
    v2 $x_out [expr {$y + 1.0}]
}
hbar metal2 [expr {$xta - 5.2}] [expr {$xtb + 5.9}] [expr {$y3 + 1.0}] 0.4

# gate bars out to the IB spine, rings out to the VSS spine
foreach y [list $y1 $y2 $y3] {
    hbar metal1 $x_ib [expr {$xc + 16.75}] [expr {$y + 4.12}] 0.23
    v1 $x_ib [expr {$y + 4.12}]
    v2 $x_ib [expr {$y + 4.12}]
    hbar metal1 $x_vss [expr {$xc + 17.3}] [expr {$y - 4.63}] 0.23
}
vbar metal3 $x_ib  [expr {$y1 + 3.9}] [expr {$y3 + 4.35}] 0.4
vbar metal1 $x_vss [expr {$y1 - 5.0}] [expr {$py - 3.0}] 0.6

# ----------------------------------------------------------------------
# input pair, common centroid A B B A A B B A with dummies
# ----------------------------------------------------------------------
# A is XM1 (IN, DN), B is XM2 (VREF, X)
set pair_x {}
for {set i 0} {$i < 8} {incr i} {lappend pair_x [expr {$xc + ($i - 3.5) * 4.77}]}
set pair_t {A B B A A B B A}
foreach x $pair_x {place $pairu $x $py}
place $paird [expr {$xc - 20.675}] $py
place $paird [expr {$xc + 20.675}] $py

foreach x $pair_x side $pair_t {
    set k 0
    foreach col [columns $x 4 0.79] {
        if {$k % 2 == 0} {
            v1 $col [expr {$py - 2.8}]
        } elseif {$side eq "A"} {
            v1 $col [expr {$py - 0.8}]
        } else {
            v1 $col [expr {$py + 1.2}]
        }
        incr k
    }
    hbar metal1 [expr {$x - 1.415}] [expr {$x + 1.415}] [expr {$py + 3.87}] 0.23
    if {$side eq "A"} {
        vbar metal1 $x [expr {$py + 3.8}] [expr {$py + 5.2}] 0.3
    } else {
        v1 $x [expr {$py + 3.9}]
        vbar metal2 $x [expr {$py + 3.77}] [expr {$py + 5.9}] 0.3
    }
}
set pair_l [expr {[lindex $pair_x 0] - 1.9}]
set pair_r [expr {[lindex $pair_x end] + 1.9}]
hbar metal2 $pair_l $pair_r [expr {$py - 2.8}] 0.4
hbar metal2 $pair_l $pair_r [expr {$py - 0.8}] 0.4
hbar metal2 $pair_l $pair_r [expr {$py + 1.2}] 0.4

# dummies tied to the ring
foreach x [list [expr {$xc - 20.675}] [expr {$xc + 20.675}]] {
    foreach col [columns $x 2 0.79] {vbar metal1 $col [expr {$py - 4.4}] [expr {$py - 3.8}] 0.23}
    hbar metal1 [expr {$x - 0.625}] [expr {$x + 0.625}] [expr {$py + 3.87}] 0.23
    vbar metal1 $x [expr {$py + 3.5}] [expr {$py + 3.9}] 0.23
}
hbar metal1 $x_vss [expr {$xc + 22.0}] [expr {$py - 4.38}] 0.23

# tail from the XMT drains
foreach x [list [expr {$xc - 4.0}] [expr {$xc + 4.0}]] {
    v2 $x [expr {$y3 + 1.0}]
    v2 $x [expr {$py - 2.8}]
    vbar metal3 $x [expr {$y3 + 1.0}] [expr {$py - 2.8}] 0.4
}

# gate tracks, IN on metal1 and VREF on metal2
set in_y   [expr {$py + 5.05}]
set vref_y [expr {$py + 5.75}]
hbar metal1 $pair_l [expr {$x_out + 1.55}] $in_y 0.3
hbar metal2 [expr {$x_vss - 1.0}] $pair_r $vref_y 0.3

# ----------------------------------------------------------------------
# pmos mirror D A B B A D and output device
# ----------------------------------------------------------------------
# A is XM3 (DN), B is XM4 (X)
set mirr_x {}
for {set j 0} {$j < 6} {incr j} {lappend mirr_x [expr {$xc - 18.555 + $j * 3.19}]}
set mirr_t {D A B B A D}
foreach x $mirr_x {place $mirru $x $pmy}
set x5 [expr {$xc + 10.76}]
place $outp $x5 $pmy
rect nwell [expr {$xc - 1.4}] [expr {$pmy - 4.57}] [expr {$xc - 0.4}] [expr {$pmy + 4.57}]

foreach x $mirr_x side $mirr_t {
    foreach col [columns $x 2 0.79] k {0 1 2} {
        if {$k != 1 || $side eq "D"} {
            vbar metal1 $col [expr {$pmy + 3.7}] [expr {$pmy + 4.3}] 0.23
        } elseif {$side eq "A"} {
            v1 $col [expr {$pmy - 1.0}]
        } else {
            v1 $col [expr {$pmy + 1.0}]
        }
    }
    if {$side eq "D"} {
        hbar metal1 [expr {$x - 0.625}] [expr {$x + 0.625}] [expr {$pmy - 3.765}] 0.23
        vbar metal1 $x [expr {$pmy - 3.8}] [expr {$pmy - 3.3}] 0.23
    }
}
set mirr_l [expr {[lindex $mirr_x 1] - 0.625}]
set mirr_r [expr {[lindex $mirr_x 4] + 0.625}]
hbar metal1 $mirr_l $mirr_r [expr {$pmy - 3.765}] 0.23
hbar metal2 [expr {$mirr_l + 0.2}] [expr {$mirr_r - 0.2}] [expr {$pmy - 1.0}] 0.4
hbar metal2 [expr {$mirr_l + 0.2}] [expr {$mirr_r - 0.2}] [expr {$pmy + 1.0}] 0.4

set k 0
foreach col [columns $x5 27 0.79] {
    if {$k % 2 == 0} {
        vbar metal1 $col [expr {$pmy + 3.7}] [expr {$pmy + 4.3}] 0.23
    } else {
        v1 $col [expr {$pmy + 0.2}]
    }
    incr k
}
hbar metal1 [expr {$x5 - 10.5}] [expr {$x5 + 10.5}] [expr {$pmy - 3.79}] 0.23
hbar metal2 [expr {$x5 - 10.3}] $x_out [expr {$pmy + 0.2}] 0.4
v2 $x_out [expr {$pmy + 0.2}]

# vdd along the top of the rings
hbar metal1 [expr {$x_vss - 1.0}] [expr {$x5 + 11.3}] [expr {$pmy + 4.3}] 0.2

# DN to the mirror track and its gates
set x_dn [expr {$xc - 12.0}]
v2 $x_dn [expr {$py - 0.8}]
v2 $x_dn [expr {$pmy - 1.0}]
v1 $x_dn [expr {$pmy - 3.765}]
v2 $x_dn [expr {$pmy - 3.765}]
vbar metal3 $x_dn [expr {$py - 0.8}] [expr {$pmy - 1.0}] 0.4

# X to the mirror track, the output gate and the nulling resistor
set x_x [expr {$xc - 9.3}]
v2 $x_x [expr {$py + 1.2}]
v2 $x_x [expr {$pmy + 1.0}]
vbar metal3 $x_x [expr {$py + 1.2}] [expr {$pmy + 1.0}] 0.4
set x_x2 [expr {$ccx - 0.73}]
v2 $x_x2 [expr {$py + 1.2}]
v1 $x_x2 [expr {$pmy - 3.79}]
v2 $x_x2 [expr {$pmy - 3.79}]
vbar metal3 $x_x2 [expr {$py + 1.2}] [expr {$rzy - 2.03}] 0.4

# ----------------------------------------------------------------------
# power-down pull-up on X
# ----------------------------------------------------------------------
# The well overlaps the mirror's, so the two are one VDD well.
set pdx   [expr {$x_x - 0.395}]
set pdy   [expr {$pmy + 5.65}]
set pdb_y [expr {$pdy - 0.35}]
place $pdpull $pdx $pdy

# source to its ring, ring down to the VDD rail
vbar metal1 [expr {$pdx - 0.395}] [expr {$pdy + 0.3}] [expr {$pdy + 0.85}] 0.23
vbar metal1 [expr {$pdx - 0.97}]  [expr {$pmy + 4.3}] [expr {$pdy + 0.87}] 0.23

# drain up the X spine
v1 $x_x [expr {$pdy + 0.18}]
v2 $x_x [expr {$pdy + 0.18}]
vbar metal3 $x_x [expr {$pmy + 1.0}] [expr {$pdy + 0.18}] 0.4

# gate out to the PDB pin
v1 $pdx $pdb_y
hbar metal2 [expr {$x_vss - 1.0}] $pdx $pdb_y 0.3

# ----------------------------------------------------------------------
# compensation
# ----------------------------------------------------------------------
place $rzero $x_x2 $rzy
v1 $x_x2 [expr {$rzy - 2.03}]
v2 $x_x2 [expr {$rzy - 2.03}]
v1 $x_x2 [expr {$rzy + 2.03}]
v2 $x_x2 [expr {$rzy + 2.03}]
rect metal3 [expr {$x_x2 - 0.3}] [expr {$rzy + 1.73}] [expr {$x_x2 + 0.3}] [expr {$rzy + 2.33}]
v3 $x_x2 [expr {$rzy + 2.03}]
place $cmill $ccx $ccy
vbar metal4 $x_x2 [expr {$rzy + 2.03}] [expr {$ccy - 12.0}] 0.6

# ======================================================================
# feedback network
# ======================================================================

# section origin, right of the OUT spine
set fx [expr {$x_out + 2.8}]
set fy $ay

# ----------------------------------------------------------------------
# device cells
# ----------------------------------------------------------------------

set switch_cell    [device sky130_fd_pr__nfet_03v3_nvt \
                        w 10 l 0.9 nf 13 viagb 100]
set inverter_n     [device sky130_fd_pr__nfet_01v8 \
                        w 1 l 0.15 nf 1 topc 1 botc 0 viagb 100]
set inverter_p     [device sky130_fd_pr__pfet_01v8 \
                        w 2 l 0.15 nf 1 topc 0 botc 1 viagt 100]
set array_cell     [device sky130_fd_pr__res_high_po_1p41 \
                        w 2 l 11.07 wmin 2 wmax 2 nx 13 viagb 100 viagt 100]

# narrow top-plate contacts, as on the Miller capacitor
set xch_cell       [device sky130_fd_pr__cap_mim_m3_1 \
                        w 15 l 15 ccov 7]
set xcl_cell       [device sky130_fd_pr__cap_mim_m3_1 \
                        w 33 l 33 wmax 33 lmax 33 ccov 3]

# ----------------------------------------------------------------------
# floorplan
# ----------------------------------------------------------------------

# switch row, one 13-finger device: dummy, XSH, XSL1 to XSL10, dummy
set finger_pitch   1.19
set switch_x       [expr {$fx + 16.0}]
set switch_y       [expr {$fy + 6.295}]
set gate_x0        [expr {$switch_x - 7.14}]
set strip_x0       [expr {$switch_x - 7.735}]

# range inverter
set inverter_x     [expr {$fx + 3.0}]
set inverter_n_y   [expr {$switch_y + 1.3}]
set inverter_p_y   [expr {$switch_y + 4.82}]

# resistor array: dummy, RH10 to RH1, RL, dummy
set unit_pitch     2.48
set unit_x0        $gate_x0
set array_x        [expr {$unit_x0 + 6 * $unit_pitch}]
set array_y        [expr {$switch_y + 17.2}]
set head_top       [expr {$array_y + 6.53}]
set head_bottom    [expr {$array_y - 6.53}]

# feedback capacitors, top plate contacts 0.73 left of the cell origin
set xch_x          [expr {$fx + 12.0}]
set xch_y          [expr {$array_y + 18.5}]
set xcl_x          [expr {$fx + 38.86}]
set xcl_y          [expr {$xch_y + 9.0}]
set xch_plate_x    [expr {$xch_x - 0.73}]
set xcl_plate_x    [expr {$xcl_x - 0.73}]

# horizontal tracks and stubs (metal2)
set fb_vss_y       [expr {$switch_y - 6.025}]
set fb_in_y        [expr {$switch_y - 2.5}]
set fb_fl_y        [expr {$switch_y + 2.5}]
set fb_range_in_y  [expr {$switch_y + 2.8}]
set fb_range_y     [expr {$switch_y + 7.0}]
set fb_rangeb_y    [expr {$switch_y + 7.9}]
set fb_vdd_y       [expr {$inverter_p_y + 1.655}]
set fb_out_y       $xch_y

# vertical runs
set vss_left_x     [expr {$fx + 1.0}]
set vss_right_x    [expr {$array_x + 17.2}]
set range_x        [expr {$fx + 6.0}]
set rangeb_x       [expr {$inverter_x + 1.35}]
set fh_x           $unit_x0
set fl_x           [expr {$unit_x0 + 12 * $unit_pitch}]
set out_x          [expr {$unit_x0 + 10.5 * $unit_pitch}]
set out_stub_x     [expr {$fx + 2.16}]
set plate_via_y    [expr {$array_y + 9.25}]

# ----------------------------------------------------------------------
# placement
# ----------------------------------------------------------------------

place $switch_cell    $switch_x    $switch_y
place $inverter_n     $inverter_x  $inverter_n_y
place $inverter_p     $inverter_x  $inverter_p_y
place $array_cell     $array_x     $array_y
place $xch_cell       $xch_x       $xch_y
place $xcl_cell       $xcl_x       $xcl_y

# ----------------------------------------------------------------------
# VSS
# ----------------------------------------------------------------------

# switch row guard rail, extended to both sides
rect metal1 [expr {$vss_left_x - 0.25}] [expr {$switch_y - 6.2}] [expr {$vss_right_x + 0.2}] [expr {$switch_y - 5.85}]
v1 $vss_left_x $fb_vss_y
rect metal2 $fx [expr {$fb_vss_y - 0.22}] $vss_left_x [expr {$fb_vss_y + 0.22}]

# inverter NMOS rail and source
rect metal1 [expr {$vss_left_x + 0.6}] [expr {$switch_y - 6.2}] [expr {$vss_left_x + 0.95}] [expr {$inverter_n_y - 1.015}]
rect metal1 [expr {$vss_left_x + 0.6}] [expr {$inverter_n_y - 1.245}] $inverter_x [expr {$inverter_n_y - 1.015}]
rect metal1 [expr {$inverter_x - 0.335}] [expr {$inverter_n_y - 1.05}] [expr {$inverter_x - 0.105}] [expr {$inverter_n_y - 0.655}]

# resistor array guard ring
rect metal1 [expr {$vss_right_x - 0.2}] [expr {$switch_y - 6.2}] [expr {$vss_right_x + 0.2}] [expr {$array_y - 8.065}]
rect metal1 [expr {$array_x + 16.3}] [expr {$array_y - 8.295}] [expr {$vss_right_x + 0.2}] [expr {$array_y - 8.065}]

# dummy resistors, both heads on the ring
foreach unit {0 12} {
    set x [expr {$unit_x0 + $unit * $unit_pitch}]
    rect metal1 [expr {$x - 0.95}] [expr {$array_y + 7.4}] [expr {$x + 0.95}] [expr {$array_y + 8.2}]
    rect metal1 [expr {$x - 0.95}] [expr {$array_y - 8.2}] [expr {$x + 0.95}] [expr {$array_y - 7.4}]
}

# ----------------------------------------------------------------------
# range inverter
# ----------------------------------------------------------------------

# VDD rail and source
rect metal1 [expr {$inverter_x - 0.335}] [expr {$inverter_p_y + 1.18}] [expr {$inverter_x - 0.105}] [expr {$inverter_p_y + 1.56}]
v1 [expr {$inverter_x - 0.4}] $fb_vdd_y
rect metal2 $fx [expr {$fb_vdd_y - 0.22}] [expr {$inverter_x - 0.4}] [expr {$fb_vdd_y + 0.22}]

# RANGE to both gates and on to XSH
rect metal1 [expr {$inverter_x - 0.145}] [expr {$inverter_n_y + 0.505}] [expr {$inverter_x + 0.145}] [expr {$inverter_p_y - 1.025}]
v1 $inverter_x $fb_range_in_y
rect metal2 $fx [expr {$fb_range_in_y - 0.22}] $range_x [expr {$fb_range_in_y + 0.22}]
v1 $range_x $fb_range_in_y
rect metal1 [expr {$range_x - 0.2}] $fb_range_in_y [expr {$range_x + 0.2}] $fb_range_y
v1 $range_x $fb_range_y

# drains to RANGEB
rect metal1 [expr {$inverter_x + 0.105}] [expr {$inverter_n_y - 0.45}] [expr {$rangeb_x + 0.15}] [expr {$inverter_n_y - 0.15}]
rect metal1 [expr {$inverter_x + 0.105}] $inverter_p_y [expr {$rangeb_x + 0.15}] [expr {$inverter_p_y + 0.3}]
rect metal1 [expr {$rangeb_x - 0.15}] [expr {$inverter_n_y - 0.45}] [expr {$rangeb_x + 0.15}] $fb_rangeb_y
v1 $rangeb_x $fb_rangeb_y

# ----------------------------------------------------------------------
# switch row
# ----------------------------------------------------------------------

# Strips 0 and 1 are FH and strips 12 and 13 are IN, each pair with a dummy
# finger between. Each dummy gate is tied to its own strips, so that LVS
# drops it as shorted. Strips 2 to 12 alternate IN and FL.
set xsh_gate_x     [expr {$gate_x0 + $finger_pitch}]
set dummy_gate_x   [expr {$gate_x0 + 12 * $finger_pitch}]
set last_strip_x   [expr {$strip_x0 + 13 * $finger_pitch}]

# IN
for {set strip 2} {$strip <= 12} {incr strip 2} {
    v1 [expr {$strip_x0 + $strip * $finger_pitch}] $fb_in_y
}
rect metal2 $fx [expr {$fb_in_y - 0.22}] [expr {$last_strip_x + 0.22}] [expr {$fb_in_y + 0.22}]
rect metal1 [expr {$dummy_gate_x - 0.2}] [expr {$switch_y - 5.16}] [expr {$dummy_gate_x + 0.2}] $fb_in_y
v1 $dummy_gate_x $fb_in_y
v1 $last_strip_x [expr {$switch_y + 0.9}]
rect metal2 [expr {$last_strip_x - 0.22}] $fb_in_y [expr {$last_strip_x + 0.22}] [expr {$switch_y + 0.9}]

# FL
for {set strip 3} {$strip <= 11} {incr strip 2} {
    v1 [expr {$strip_x0 + $strip * $finger_pitch}] $fb_fl_y
}
rect metal2 [expr {$strip_x0 + 3 * $finger_pitch - 0.22}] [expr {$fb_fl_y - 0.22}] [expr {$fl_x + 0.25}] [expr {$fb_fl_y + 0.22}]

# gates: RANGE to XSH, RANGEB to XSL1 to XSL10
rect metal1 [expr {$xsh_gate_x - 0.2}] [expr {$switch_y + 5.16}] [expr {$xsh_gate_x + 0.2}] $fb_range_y
v1 $xsh_gate_x $fb_range_y
rect metal2 [expr {$range_x - 0.22}] [expr {$fb_range_y - 0.22}] [expr {$xsh_gate_x + 0.22}] [expr {$fb_range_y + 0.22}]
for {set finger 2} {$finger <= 11} {incr finger} {
    set x [expr {$gate_x0 + $finger * $finger_pitch}]
    rect metal1 [expr {$x - 0.2}] [expr {$switch_y + 5.16}] [expr {$x + 0.2}] $fb_rangeb_y
    v1 $x $fb_rangeb_y
}
rect metal2 [expr {$rangeb_x - 0.22}] [expr {$fb_rangeb_y - 0.22}] [expr {$gate_x0 + 11 * $finger_pitch + 0.22}] [expr {$fb_rangeb_y + 0.22}]

# ----------------------------------------------------------------------
# resistor array
# ----------------------------------------------------------------------

# series links of the high range, then the OUT pair of RH1 and RL
foreach {unit y} [list 2 $head_top 4 $head_top 6 $head_top 8 $head_top 10 $head_top \
                       1 $head_bottom 3 $head_bottom 5 $head_bottom 7 $head_bottom 9 $head_bottom] {
    set x [expr {$unit_x0 + $unit * $unit_pitch}]
    rect metal1 [expr {$x - 0.95}] [expr {$y - 0.55}] [expr {$x + $unit_pitch + 0.95}] [expr {$y + 0.55}]
}

# ----------------------------------------------------------------------
# FH: XSH drain, RH10 and the top plate of XCH
# ----------------------------------------------------------------------

set fh_low_y       [expr {$switch_y - 1.5}]
set fh_high_y      [expr {$switch_y + 4.2}]

# strips 0 and 1 and the dummy gate between them
v1 $strip_x0 $fh_low_y
rect metal2 [expr {$strip_x0 - 0.22}] [expr {$fh_low_y - 0.22}] $fh_x [expr {$fh_low_y + 0.22}]
v2 $fh_x $fh_low_y
v1 [expr {$strip_x0 + $finger_pitch}] $fh_high_y
v1 $fh_x [expr {$switch_y + 5.3}]
rect metal2 $fh_x [expr {$fh_high_y - 0.22}] [expr {$strip_x0 + $finger_pitch + 0.22}] [expr {$fh_high_y + 0.22}]
rect metal2 [expr {$fh_x - 0.25}] [expr {$fh_high_y - 0.25}] [expr {$fh_x + 0.25}] [expr {$switch_y + 5.52}]
v2 $fh_x $fh_high_y

# run over the dummy resistor to RH10
rect metal3 [expr {$fh_x - 0.25}] [expr {$fh_low_y - 0.25}] [expr {$fh_x + 0.25}] [expr {$plate_via_y + 0.25}]
v1 [expr {$unit_x0 + $unit_pitch}] [expr {$array_y + 6.2}]
v2 $fh_x [expr {$array_y + 6.2}]
rect metal2 [expr {$fh_x - 0.25}] [expr {$array_y + 5.95}] [expr {$unit_x0 + $unit_pitch + 0.22}] [expr {$array_y + 6.45}]

# top plate
v3 $fh_x $plate_via_y
rect metal4 [expr {$fh_x - 0.25}] [expr {$plate_via_y - 0.25}] [expr {$xch_plate_x + 0.25}] [expr {$plate_via_y + 0.25}]
rect metal4 [expr {$xch_plate_x - 0.25}] [expr {$plate_via_y - 0.25}] [expr {$xch_plate_x + 0.25}] [expr {$xch_y - 6.9}]

# ----------------------------------------------------------------------
# FL: XSL drains, RL and the top plate of XCL
# ----------------------------------------------------------------------

# run over the dummy resistor
v2 $fl_x $fb_fl_y
rect metal3 [expr {$fl_x - 0.25}] [expr {$fb_fl_y - 0.25}] [expr {$fl_x + 0.25}] [expr {$plate_via_y + 0.25}]
v1 [expr {$unit_x0 + 11 * $unit_pitch}] $head_bottom
v2 $fl_x $head_bottom
rect metal2 [expr {$unit_x0 + 11 * $unit_pitch}] [expr {$head_bottom - 0.25}] $fl_x [expr {$head_bottom + 0.25}]

# top plate
v3 $fl_x $plate_via_y
rect metal4 [expr {$xcl_plate_x - 0.25}] [expr {$plate_via_y - 0.25}] [expr {$fl_x + 0.25}] [expr {$plate_via_y + 0.25}]
rect metal4 [expr {$xcl_plate_x - 0.25}] [expr {$plate_via_y - 0.25}] [expr {$xcl_plate_x + 0.25}] [expr {$xcl_y - 15.9}]

# ----------------------------------------------------------------------
# OUT: bottom plates, RH1 and RL
# ----------------------------------------------------------------------

rect metal3 [expr {$xch_x + 8.3}] [expr {$xch_y - 7.7}] [expr {$xcl_x - 17.3}] [expr {$xch_y + 7.7}]

v1 $out_x [expr {$array_y + 6.2}]
rect metal2 [expr {$out_x - 0.25}] [expr {$array_y + 5.98}] [expr {$out_x + 0.25}] [expr {$array_y + 7.1}]
v2 $out_x [expr {$array_y + 6.85}]
rect metal3 [expr {$out_x - 0.25}] [expr {$array_y + 6.6}] [expr {$out_x + 0.25}] [expr {$xcl_y - 16.6}]

rect metal3 [expr {$out_stub_x - 0.26}] [expr {$fb_out_y - 0.25}] [expr {$xch_x - 8.3}] [expr {$fb_out_y + 0.25}]
v2 $out_stub_x $fb_out_y
rect metal2 $fx [expr {$fb_out_y - 0.25}] [expr {$out_stub_x + 0.25}] [expr {$fb_out_y + 0.25}]


# ======================================================================
# joins between the sections
# ======================================================================

# IN drops beside the OUT spine to the switch row, on metal1 so that
# every other join crosses it in another layer
set x_in [expr {$x_out + 1.4}]
vbar metal1 $x_in $fb_in_y [expr {$in_y + 0.15}] 0.3
v1 $x_in $fb_in_y
hbar metal2 $x_in $fx $fb_in_y 0.44

# OUT spine from the output stage to the Miller capacitor
vbar metal3 $x_out [expr {$y1 + 0.7}] $ccy 0.6
v2 $x_out $fb_out_y
hbar metal2 $x_out $fx $fb_out_y 0.5

# VDD down the channel on metal3
set x_vdd [expr {$x_out + 2.1}]
hbar metal1 [expr {$x5 + 11.0}] [expr {$x_vdd + 0.2}] [expr {$pmy + 4.3}] 0.2
v1 $x_vdd [expr {$pmy + 4.3}]
v2 $x_vdd [expr {$pmy + 4.3}]
vbar metal3 $x_vdd $fb_vdd_y [expr {$pmy + 4.3}] 0.4
v2 $x_vdd $fb_vdd_y
hbar metal2 $x_vdd $fx $fb_vdd_y 0.44

# VSS along the bottom ring
set x_vss2 [expr {$x_out + 2.4}]
hbar metal1 [expr {$xc + 17.0}] [expr {$x_vss2 + 0.13}] [expr {$y1 - 4.63}] 0.23
v1 $x_vss2 [expr {$y1 - 4.63}]
hbar metal2 $x_vss2 $fx $fb_vss_y 0.44

# ======================================================================
# ports
# ======================================================================

pin VDD   metal1 [expr {$x_vss - 1.0}] [expr {$pmy + 4.2}]     [expr {$x_vss - 0.6}] [expr {$pmy + 4.4}]
pin VSS   metal1 [expr {$x_vss - 0.3}] [expr {$y1 - 5.0}]      [expr {$x_vss + 0.3}] [expr {$y1 - 4.6}]
pin IN    metal1 [expr {$x_out + 1.0}] [expr {$in_y - 0.15}]   [expr {$x_out + 1.4}] [expr {$in_y + 0.15}]
pin OUT   metal3 [expr {$x_out - 0.3}] [expr {$y1 + 0.7}]      [expr {$x_out + 0.3}] [expr {$y1 + 1.1}]
pin VREF  metal2 [expr {$x_vss - 1.0}] [expr {$vref_y - 0.15}] [expr {$x_vss - 0.6}] [expr {$vref_y + 0.15}]
pin IB    metal3 [expr {$x_ib - 0.2}]  [expr {$y1 + 3.9}]      [expr {$x_ib + 0.2}]  [expr {$y1 + 4.3}]
pin RANGE metal2 $fx [expr {$fb_range_in_y - 0.2}] [expr {$fx + 0.3}] [expr {$fb_range_in_y + 0.2}]
pin PDB   metal2 [expr {$x_vss - 1.0}] [expr {$pdb_y - 0.15}]  [expr {$x_vss - 0.6}] [expr {$pdb_y + 0.15}]

select top cell
gds write arlight_core
quit -noprompt
