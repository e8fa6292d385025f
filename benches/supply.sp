arlight supply bench
* ----------------------------------------------------------------------
* supply.sp  supply current after settling, both ranges
* ----------------------------------------------------------------------
.param iamb=50u
.include ../cells/arlight_core.spice
.include ../cells/arlight.spice
.include world.inc

* one supply for each receiver
vddh  vddh  0 {vdd}
vddl  vddl  0 {vdd}
vref  vrefs 0 {vdd/2}

xwh  vddh 0 inh outh vrefh ibh rangeh pdkh pdah vrefs vddh rx_world
xrxh vddh 0 inh outh vrefh ibh rangeh arlight
iph  pdkh pdah dc {iamb}

xwl  vddl 0 inl outl vrefl ibl rangel pdkl pdal vrefs 0 rx_world
xrxl vddl 0 inl outl vrefl ibl rangel arlight
ipl  pdkl pdal dc {iamb}

.control
set num_threads=1
tran 10n 20u

* The photocurrent flows through each photodiode's own cathode source and is taken out.
let idd_high = -i(vddh) - i(v.xwh.vpd)
let idd_low  = -i(vddl) - i(v.xwl.vpd)
meas tran ih avg idd_high from=15u to=20u
meas tran il avg idd_low  from=15u to=20u
let ih_ma = ih*1000
let il_ma = il*1000
echo "idd_ma = $&ih_ma"
echo "idd_ma = $&il_ma"
.endc
.end
