arlight link bench
* ----------------------------------------------------------------------
* link.sp  PRBS-7 Manchester at 10 Mb/s through both ranges
* ----------------------------------------------------------------------
.param iamb=0
.include ../cells/arlight_core.spice
.include ../cells/arlight.spice
.include ../cells/arlight_diff.spice
.include tops.inc
.include world.inc
.include link_stream.inc

* ----------------------------------------------------------------------
* stream amplitudes
* ----------------------------------------------------------------------
* 0.5 Vpp at OUT in each range. The data source has zero mean and the DC
* source carries ambient plus the stream's mean, so the operating point is
* already the settled one.
.param ipp_high=25u
.param ipp_low=250u

vdd   vdd   0 {vdd}
vddo  vddo  0 {vdd}
vref  vrefs 0 {vdd/2}
vocm  vocms 0 {vdd/2}
vhigh rngh  0 {vdd}
vlow  rngl  0 0
xdata stream 0 link_stream

* high range
xwh  vdd 0 inh outh vrefh ibh rangeh pdkh pdah vrefs rngh rx_world
xah  0 outph outnh vocmh vocms adc_world
xrxh vdd vddo 0 inh outh vrefh ibh rangeh vocmh 0 outph outnh arlight_diff_wired
iph  pdkh pdah dc {iamb + ipp_high/2}
gdh  pdkh pdah stream 0 {ipp_high/2}

* low range
xwl  vdd 0 inl outl vrefl ibl rangel pdkl pdal vrefs rngl rx_world
xal  0 outpl outnl vocml vocms adc_world
xrxl vdd vddo 0 inl outl vrefl ibl rangel vocml 0 outpl outnl arlight_diff_wired
ipl  pdkl pdal dc {iamb + ipp_low/2}
gdl  pdkl pdal stream 0 {ipp_low/2}

.control
set num_threads=1
* KLU takes about 15% less time than the default solver on this deck.
option klu
save v(outh) v(vrefh) v(outl) v(vrefl) v(outph) v(outnh) v(outpl) v(outnl)
* Step at most 2 ns, 1/25 of a chip; the stream's 2 ns edges are breakpoints
* of its PWL. With the loop drawn, a 1 ns ceiling gave the same eye margins
* to 0.1 mV at tt and took 1.5 times as long (signoff sim of commit
* cdbd76b), and 0.25 ns against 1 ns did the same before (commit 8d19d66).
tran 0.25n 25.7u 0 2n
set wr_singlescale
set wr_vecnames
wrdata link_high.txt v(outh) v(vrefh)
wrdata link_low.txt v(outl) v(vrefl)

* driver outputs, OUTN first: the slicer reads OUTN - OUTP = OUT - VREF
wrdata link_diff_high.txt v(outnh) v(outph)
wrdata link_diff_low.txt v(outnl) v(outpl)
.endc
.end
