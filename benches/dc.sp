arlight dc bench
* ----------------------------------------------------------------------
* dc.sp  output offset against VREF, high range
* ----------------------------------------------------------------------
.param iamb=0
.include ../cells/arlight_core.spice
.include ../cells/arlight.spice
.include world.inc

vdd   vdd   0 {vdd}
vref  vrefs 0 {vdd/2}
vhigh rngh  0 {vdd}

xwh  vdd 0 inh outh vrefh ibh rangeh pdkh pdah vrefs rngh rx_world
xrxh vdd 0 inh outh vrefh ibh rangeh arlight
iph  pdkh pdah dc {iamb}

.control
set num_threads=1
op
let offset = (v(outh) - v(vrefh))*1000
echo "offset_mv = $&offset"
.endc
.end
