arlight full-swing link bench
* ----------------------------------------------------------------------
* link_full.sp  PRBS-7 Manchester at 1.0 Vpp through both ranges
* ----------------------------------------------------------------------
.param iamb=0
.include ../cells/arlight_core.spice
.include world.inc
.include link_stream.inc
.include probed.inc

* ----------------------------------------------------------------------
* stream amplitudes
* ----------------------------------------------------------------------
* Nominal currents, replaced before the transient by those that give
* 1.0 Vpp at OUT at this corner's gain at 1 MHz. Nominal currents put
* 1.25 Vpp on OUT at ss_hot and clip the low range at VSS.
.param ipp_high=50u
.param ipp_low=500u
.csparam ambient={iamb}

vdd   vdd   0 {vdd}
vref  vrefs 0 {vdd/2}
vhigh rngh  0 {vdd}
vlow  rngl  0 0
xdata stream 0 link_stream

* high range
xwh  vdd 0 inh outh vrefh ibh rangeh pdkh pdah vrefs rngh rx_world
xrxh vdd 0 inh outh vrefh ibh rangeh outh rx_probed
iph  pdkh pdah dc {iamb + ipp_high/2} ac 1
gdh  pdkh pdah stream 0 {ipp_high/2}

* low range
xwl  vdd 0 inl outl vrefl ibl rangel pdkl pdal vrefs rngl rx_world
xrxl vdd 0 inl outl vrefl ibl rangel outl rx_probed
ipl  pdkl pdal dc {iamb + ipp_low/2} ac 1
gdl  pdkl pdal stream 0 {ipp_low/2}

.control
set num_threads=1
option klu
save v(outh) v(outl) v(vrefh) v(vrefl) v(xrxh.xloop.lp) v(xrxl.xloop.lp)
+    i(v.xrxh.vboost) i(v.xrxl.vboost)

* each range's current for 1.0 Vpp at OUT at this corner
ac lin 1 1meg 1meg
let ipp_h = 1.0/mag(v(outh))
let ipp_l = 1.0/mag(v(outl))
let dc_h = ambient + ipp_h/2
let dc_l = ambient + ipp_l/2
let gain_h = ipp_h/2
let gain_l = ipp_l/2
alter iph dc = dc_h
alter ipl dc = dc_l
alter gdh gain = gain_h
alter gdl gain = gain_l
let ipp_ua = ipp_h*1e6
echo "drive_ua = $&ipp_ua"
let ipp_ua = ipp_l*1e6
echo "drive_ua = $&ipp_ua"

* the whole stream, as in the link bench
tran 0.25n 25.7u 0 1n

* largest excursion of LP from VREF over the whole run, which the boost's
* dead zone must hold
let peak = vecmax(abs(v(xrxh.xloop.lp) - v(vrefh)))*1e3
echo "lp_peak_full_mv = $&peak"
let peak = vecmax(abs(v(xrxl.xloop.lp) - v(vrefl)))*1e3
echo "lp_peak_full_mv = $&peak"

* The boost bench puts each dead-zone edge where the boost's current
* reaches 20 nA, so a peak under 20 nA keeps LP inside the dead zone.
let peak = vecmax(abs(i(v.xrxh.vboost)))*1e9
echo "boost_full_na = $&peak"
let peak = vecmax(abs(i(v.xrxl.vboost)))*1e9
echo "boost_full_na = $&peak"
.endc
.end
