arlight leak bench
* ----------------------------------------------------------------------
* leak.sp  sink leakage with the error OTA at its floor
* ----------------------------------------------------------------------
.include ../cells/arlight_core.spice
.include world.inc
.include tops.inc
.include probed.inc

vdd   vdd   0 {vdd}
vref  vrefs 0 {vdd/2}
vhigh rngh  0 {vdd}

* The sense input sits 10 mV above OUT, so the OTA sees more than enough
* output and rests at its floor, as it does in the dark. The loop's
* current out of IN is the sink's, since the low-range injection is off.
xwh  vdd 0 inh outh vrefh ibh rangeh pdkh pdah vrefs rngh rx_world
xrxh vdd 0 inh outh vrefh ibh rangeh senseh rx_probed
vsh  senseh outh 10m

.control
set num_threads=1
op
let floor = v(xrxh.gate)
let leak = i(v.xrxh.vsink)*1e6
echo "ota_floor_v = $&floor"
echo "sink_leak_ua = $&leak"
.endc
.end
