arlight loop bench
* ----------------------------------------------------------------------
* loop.sp  cancellation loop gain and phase margin, both ranges
* ----------------------------------------------------------------------
.param iamb=5u
.include ../cells/arlight_core.spice
.include world.inc
.include tops.inc
.include probed.inc


vdd   vdd   0 {vdd}
vref  vrefs 0 {vdd/2}
vhigh rngh  0 {vdd}
vlow  rngl  0 0

xwh  vdd 0 inh outh vrefh ibh rangeh pdkh pdah vrefs rngh rx_world
xrxh vdd 0 inh outh vrefh ibh rangeh senseh rx_probed
iph  pdkh pdah dc {iamb}
vph  senseh outh dc 0 ac 1

xwl  vdd 0 inl outl vrefl ibl rangel pdkl pdal vrefs rngl rx_world
xrxl vdd 0 inl outl vrefl ibl rangel sensel rx_probed
ipl  pdkl pdal dc {iamb}
vpl  sensel outl dc 0 ac 1

.control
set num_threads=1
option klu
ac dec 40 10 100meg

* T = -v(OUT)/v(SENSE) for a series voltage probe into a high-impedance input
foreach side h l
  let loopgain = -v(out$side)/v(sense$side)
  let gain_db = db(loopgain)
  let phase_deg = 180/pi*cph(loopgain)
  meas ac fu_$side when gain_db=0 fall=1
  let crossover = fu_$side
  meas ac ph_$side find phase_deg at=$&crossover
  let pm = 180 + ph_$side
  echo "pm_deg = $&pm"
end
.endc
.end
