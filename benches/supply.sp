arlight supply bench
* ----------------------------------------------------------------------
* supply.sp  supply current after settling, both ranges
* ----------------------------------------------------------------------
.param iamb=50u
.include ../cells/arlight_core.spice
.include ../cells/arlight.spice
.include ../cells/arlight_diff.spice
.include tops.inc
.include world.inc

* one supply for each receiver and one for each driver
vddh  vddh  0 {vdd}
vddl  vddl  0 {vdd}
vddoh vddoh 0 {vdd}
vddol vddol 0 {vdd}
vref  vrefs 0 {vdd/2}
vocm  vocms 0 {vdd/2}

xwh  vddh 0 inh outh vrefh ibh rangeh pdkh pdah vrefs vddh rx_world
xah  0 outph outnh vocmh vocms adc_world
xrxh vddh vddoh 0 inh outh vrefh ibh rangeh vocmh 0 outph outnh arlight_diff_wired
iph  pdkh pdah dc {iamb}

xwl  vddl 0 inl outl vrefl ibl rangel pdkl pdal vrefs 0 rx_world
xal  0 outpl outnl vocml vocms adc_world
xrxl vddl vddol 0 inl outl vrefl ibl rangel vocml 0 outpl outnl arlight_diff_wired
ipl  pdkl pdal dc {iamb}

.control
set num_threads=1
option klu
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

* driver alone, then receiver and driver together
meas tran doh avg i(vddoh) from=15u to=20u
meas tran dol avg i(vddol) from=15u to=20u
let doh_ma = -doh*1000
let dol_ma = -dol*1000
echo "adc_idd_ma = $&doh_ma"
echo "adc_idd_ma = $&dol_ma"
let th_ma = ih_ma + doh_ma
let tl_ma = il_ma + dol_ma
echo "total_idd_ma = $&th_ma"
echo "total_idd_ma = $&tl_ma"
.endc
.end
