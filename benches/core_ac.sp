arlight core ac bench
* ----------------------------------------------------------------------
* core_ac.sp  bandwidth of the core alone in both ranges
* ----------------------------------------------------------------------
.include ../cells/arlight_bias.spice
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
* The bias block's loop outputs are left open. Each is a mirror branch of
* its own, so the amplifier's current does not depend on them.
xwh vdd 0 inh outh vrefh ibh rangeh pdkh pdah vrefs rngh rx_world
xbh vdd 0 ibh 0 pdbh iamph iloopnh iloopph arlight_bias
xch vdd 0 inh outh vrefh iamph rangeh pdbh arlight_core
iph pdkh pdah dc 0 ac 1

* ----------------------------------------------------------------------
* low range
* ----------------------------------------------------------------------
xwl vdd 0 inl outl vrefl ibl rangel pdkl pdal vrefs rngl rx_world
xbl vdd 0 ibl 0 pdbl iampl iloopnl ilooppl arlight_bias
xcl vdd 0 inl outl vrefl iampl rangel pdbl arlight_core
ipl pdkl pdal dc 0 ac 1

.control
set num_threads=1
save v(outh) v(outl)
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
let bwh = fh/1e6
let bwl = fl/1e6
echo "bw_mhz = $&bwh"
echo "bw_mhz = $&bwl"
.endc
.end
