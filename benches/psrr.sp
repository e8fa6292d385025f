arlight psrr bench
* ----------------------------------------------------------------------
* psrr.sp  supply rejection at 100 kHz, both ranges
* ----------------------------------------------------------------------
.param iamb=0
.include ../cells/arlight_core.spice
.include ../cells/arlight.spice
.include tops.inc
.include world.inc

* Ripple reaches the photodiode cathodes and RANGE through VDD. VREF comes
* from its own source and does not follow it.
vdd   vdd   0 dc {vdd} ac 1
vref  vrefs 0 {vdd/2}
vlow  rngl  0 0

xwh  vdd 0 inh outh vrefh ibh rangeh pdkh pdah vrefs vdd rx_world
xrxh vdd 0 inh outh vrefh ibh rangeh 0 arlight_wired
iph  pdkh pdah dc {iamb}

xwl  vdd 0 inl outl vrefl ibl rangel pdkl pdal vrefs rngl rx_world
xrxl vdd 0 inl outl vrefl ibl rangel 0 arlight_wired
ipl  pdkl pdal dc {iamb}

.control
set num_threads=1
option klu
ac dec 10 10k 1meg
meas ac sh find vdb(outh) at=100k
meas ac sl find vdb(outl) at=100k
let ph = -sh
let pl = -sl
echo "psrr_db = $&ph"
echo "psrr_db = $&pl"
.endc
.end
