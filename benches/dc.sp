arlight dc bench
* ----------------------------------------------------------------------
* dc.sp  output offset against VREF and driver DC, both ranges
* ----------------------------------------------------------------------
.param iamb=0
.param vocm_shift=0
.include ../cells/arlight_core.spice
.include ../cells/arlight.spice
.include ../cells/arlight_diff.spice
.include tops.inc
.include world.inc

vdd   vdd   0 {vdd}
vddo  vddo  0 {vdd}
vref  vrefs 0 {vdd/2}
vocm  vocms 0 {vdd/2 + vocm_shift}
vhigh rngh  0 {vdd}
vlow  rngl  0 0

xwh  vdd 0 inh outh vrefh ibh rangeh pdkh pdah vrefs rngh rx_world
xah  0 outph outnh vocmh vocms adc_world
xrxh vdd vddo 0 inh outh vrefh ibh rangeh vocmh 0 outph outnh arlight_diff_wired
iph  pdkh pdah dc {iamb}

xwl  vdd 0 inl outl vrefl ibl rangel pdkl pdal vrefs rngl rx_world
xal  0 outpl outnl vocml vocms adc_world
xrxl vdd vddo 0 inl outl vrefl ibl rangel vocml 0 outpl outnl arlight_diff_wired
ipl  pdkl pdal dc {iamb}

.control
set num_threads=1
* KLU takes about a third less time than the default solver on this
* deck, with the same figures.
option klu
op

* receiver offset, driver offset and common mode at this VOCM
foreach side h l
  let offset = (v(out$side) - v(vref$side))*1000
  echo "offset_mv = $&offset"
end
foreach side h l
  let offset = (v(outp$side) - v(outn$side))*1000
  echo "adc_offset_mv = $&offset"
end
foreach side h l
  let error = ((v(outp$side) + v(outn$side))/2 - v(vocm$side))*1000
  echo "adc_cm_mv = $&error"
end
.endc
.end
