arlight link bench at set swings
* ----------------------------------------------------------------------
* link_full.sp  PRBS-7 Manchester at 0.5 and 1.0 Vpp on OUT, both ranges
* ----------------------------------------------------------------------
.param iamb=0
.include ../cells/arlight_core.spice
.include world.inc
.include link_stream.inc
.include tops.inc
.include probed.inc

* ----------------------------------------------------------------------
* stream amplitudes
* ----------------------------------------------------------------------
* Nominal currents for 1.0 Vpp, replaced before each transient by those
* that give the run's swing at this corner's gain at 1 MHz. Nominal
* currents put 1.25 Vpp on OUT at ss_hot, where the low range clips at VSS.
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

* each range's current per volt on OUT at this corner
ac lin 1 1meg 1meg
let amps_h = 1/mag(v(outh))
let amps_l = 1/mag(v(outl))
setplot const
let amps_h = ac1.amps_h
let amps_l = ac1.amps_l

* One PRBS-7 period and 15 bits more, so that every window of the stream
* that LP remembers is seen once with its history. LP must stay within
* half the dead zone at 0.5 Vpp. The boost bench puts each dead-zone edge
* where the boost's current reaches 20 nA, so a peak under 20 nA at 1.0 Vpp
* keeps LP inside the dead zone.
foreach swing 0.5 1.0
  let dc_h = ambient + $swing*amps_h/2
  let dc_l = ambient + $swing*amps_l/2
  let gain_h = $swing*amps_h/2
  let gain_l = $swing*amps_l/2
  alter iph dc = dc_h
  alter ipl dc = dc_l
  alter gdh gain = gain_h
  alter gdl gain = gain_l
  * A 1 ns ceiling moved every figure by under 0.2 mV and 0.1 nA at
  * ss_hot_low_rc and took 1.5 times as long.
  tran 0.25n 14.4u 0 2n

  let peak_h = vecmax(abs(v(xrxh.xloop.lp) - v(vrefh)))*1e3
  let peak_l = vecmax(abs(v(xrxl.xloop.lp) - v(vrefl)))*1e3
  let boost_h = vecmax(abs(i(v.xrxh.vboost)))*1e9
  let boost_l = vecmax(abs(i(v.xrxl.vboost)))*1e9
  if $swing = 0.5
    echo "lp_peak_mv = $&peak_h"
    echo "lp_peak_mv = $&peak_l"
  else
    echo "lp_peak_full_mv = $&peak_h"
    echo "lp_peak_full_mv = $&peak_l"
    echo "boost_full_na = $&boost_h"
    echo "boost_full_na = $&boost_l"
  end
  setplot const
end
.endc
.end
