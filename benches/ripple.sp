arlight ripple bench
* ----------------------------------------------------------------------
* ripple.sp  120 Hz rejection against midband, both ranges
* ----------------------------------------------------------------------
.param iamb=5u
.include ../cells/arlight_core.spice
.include ../cells/arlight.spice
.include tops.inc
.include world.inc

vdd   vdd   0 {vdd}
vref  vrefs 0 {vdd/2}
vhigh rngh  0 {vdd}
vlow  rngl  0 0

xwh  vdd 0 inh outh vrefh ibh rangeh pdkh pdah vrefs rngh rx_world
xrxh vdd 0 inh outh vrefh ibh rangeh 0 arlight_wired
iph  pdkh pdah dc {iamb} ac 1

xwl  vdd 0 inl outl vrefl ibl rangel pdkl pdal vrefs rngl rx_world
xrxl vdd 0 inl outl vrefl ibl rangel 0 arlight_wired
ipl  pdkl pdal dc {iamb} ac 1

.control
set num_threads=1
option klu
ac dec 20 100 2meg
meas ac rh120 find vdb(outh) at=120
meas ac rl120 find vdb(outl) at=120
meas ac zh find vdb(outh) at=1meg
meas ac zl find vdb(outl) at=1meg
let rejh = zh - rh120
let rejl = zl - rl120
echo "rejection_high_db = $&rejh"
echo "rejection_low_db = $&rejl"
.endc
.end
