arlight noise bench
* ----------------------------------------------------------------------
* noise.sp  input-referred noise, high range, 10 kHz to 15 MHz
* ----------------------------------------------------------------------
.param iamb=50u
.include ../cells/arlight_core.spice
.include ../cells/arlight.spice
.include ../cells/arlight_diff.spice
.include tops.inc
.include world.inc

vdd   vdd   0 {vdd}
vddo  vddo  0 {vdd}
vref  vrefs 0 {vdd/2}
vocm  vocms 0 {vdd/2}
vhigh rngh  0 {vdd}

xwh  vdd 0 inh outh vrefh ibh rangeh pdkh pdah vrefs rngh rx_world
xah  0 outph outnh vocmh vocms adc_world
xrxh vdd vddo 0 inh outh vrefh ibh rangeh vocmh 0 outph outnh arlight_diff_wired

* The photocurrent source is ideal, so its shot noise stays out of the total.
iph  pdkh pdah dc {iamb} ac 1

.control
set num_threads=1
noise v(outh) iph dec 50 10k 15meg 1
setplot noise2
let irn = inoise_total*1e9
echo "irn_na = $&irn"

* density for the datasheet
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata irn.txt inoise_spectrum

* driver's differential output, referred to IN by the same transfer
noise v(outph,outnh) iph dec 50 10k 15meg 1
setplot noise4
let irn = inoise_total*1e9
echo "adc_irn_na = $&irn"
setplot noise3
wrdata irn_diff.txt inoise_spectrum onoise_spectrum
.endc
.end
