arlight ac bench
* ----------------------------------------------------------------------
* ac.sp  transimpedance and bandwidth in both ranges
* ----------------------------------------------------------------------
.param iamb=0
.include ../cells/arlight_core.spice
.include ../cells/arlight.spice
.include world.inc

* ----------------------------------------------------------------------
* supplies and references
* ----------------------------------------------------------------------
vdd   vdd   0 {vdd}
vref  vrefs 0 {vdd/2}
vhigh rngh  0 {vdd}
vlow  rngl  0 0

* ----------------------------------------------------------------------
* high range
* ----------------------------------------------------------------------
xwh  vdd 0 inh outh vrefh ibh rangeh pdkh pdah vrefs rngh rx_world
xrxh vdd 0 inh outh vrefh ibh rangeh arlight
iph  pdkh pdah dc {iamb} ac 1

* ----------------------------------------------------------------------
* low range
* ----------------------------------------------------------------------
xwl  vdd 0 inl outl vrefl ibl rangel pdkl pdal vrefs rngl rx_world
xrxl vdd 0 inl outl vrefl ibl rangel arlight
ipl  pdkl pdal dc {iamb} ac 1

.control
set num_threads=1
ac dec 40 1k 1G

* midband at 1 MHz, -3 dB point above it
meas ac zh find vdb(outh) at=1meg
meas ac zl find vdb(outl) at=1meg
let zh3 = zh - 3
let zl3 = zl - 3
meas ac fh when vdb(outh)=$&zh3 fall=last
meas ac fl when vdb(outl)=$&zl3 fall=last

echo "zt_high_dbohm = $&zh"
echo "zt_low_dbohm = $&zl"
let step = zh - zl
echo "zt_step_db = $&step"
let bwh = fh/1e6
let bwl = fl/1e6
echo "bw_mhz = $&bwh"
echo "bw_mhz = $&bwl"

* curves for the datasheet
set wr_singlescale
set wr_vecnames
wrdata zt.txt vdb(outh) vdb(outl)
.endc
.end
