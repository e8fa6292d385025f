arlight dc bench
* ----------------------------------------------------------------------
* dc.sp  output offset against VREF, both ranges
* ----------------------------------------------------------------------
.param iamb=0
.include ../cells/arlight_core.spice
.include ../cells/arlight.spice
.include world.inc

vdd   vdd   0 {vdd}
vref  vrefs 0 {vdd/2}
vhigh rngh  0 {vdd}
vlow  rngl  0 0

xwh  vdd 0 inh outh vrefh ibh rangeh pdkh pdah vrefs rngh rx_world
xrxh vdd 0 inh outh vrefh ibh rangeh arlight
iph  pdkh pdah dc {iamb}

xwl  vdd 0 inl outl vrefl ibl rangel pdkl pdal vrefs rngl rx_world
xrxl vdd 0 inl outl vrefl ibl rangel arlight
ipl  pdkl pdal dc {iamb}

.control
set num_threads=1
op

* high range first, then low
foreach side h l
  let offset = (v(out$side) - v(vref$side))*1000
  echo "offset_mv = $&offset"
end
.endc
.end
