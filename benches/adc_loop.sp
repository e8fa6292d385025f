arlight adc_loop bench
* ----------------------------------------------------------------------
* adc_loop.sp  driver loop gains: differential, common mode, follower
* ----------------------------------------------------------------------
.param iamb=0
.include ../cells/arlight_core.spice
.include ../cells/arlight.spice
.include tops.inc
.include world.inc
.include adc_probed.inc

vdd   vdd   0 {vdd}
vddo  vddo  0 {vdd}
vref  vrefs 0 {vdd/2}
vocm  vocms 0 {vdd/2}
vhigh rngh  0 {vdd}
vlow  rngl  0 0

* ----------------------------------------------------------------------
* receivers and opened drivers
* ----------------------------------------------------------------------
* The receiver drives the driver's input, so OUT has its real impedance
* in each range.
xwh  vdd 0 inh outh vrefh ibh rangeh pdkh pdah vrefs rngh rx_world
xrxh vdd 0 inh outh vrefh ibh rangeh 0 arlight_wired
iph  pdkh pdah dc {iamb}
xah  0 outph outnh vocmh vocms adc_world
xdh  vddo 0 outh vrefh vocmh ibh outph outnh spah spbh snah snbh cmah cmbh fah fbh adc_probed

xwl  vdd 0 inl outl vrefl ibl rangel pdkl pdal vrefs rngl rx_world
xrxl vdd 0 inl outl vrefl ibl rangel 0 arlight_wired
ipl  pdkl pdal dc {iamb}
xal  0 outpl outnl vocml vocms adc_world
xdl  vddo 0 outl vrefl vocml ibl outpl outnl spal spbl snal snbl cmal cmbl fal fbl adc_probed

* ----------------------------------------------------------------------
* injection
* ----------------------------------------------------------------------
* Middlebrook's double injection at each break: a series voltage from
* the returning side A to the forward side B, then a current into B with
* the voltage source as ammeter. The differential loop is driven in
* antiphase on its two halves.
.param vdm=0 vcm=0 vbuf=0 idm=0 icm=0 ibuf=0
vsph spbh spah dc 0 ac {vdm/2}
vsnh snbh snah dc 0 ac {-vdm/2}
vcmh cmbh cmah dc 0 ac {vcm}
vbfh fbh  fah  dc 0 ac {vbuf}
isph 0 spbh dc 0 ac {idm/2}
isnh 0 snbh dc 0 ac {-idm/2}
icmh 0 cmbh dc 0 ac {icm}
ibfh 0 fbh  dc 0 ac {ibuf}

vspl spbl spal dc 0 ac {vdm/2}
vsnl snbl snal dc 0 ac {-vdm/2}
vcml cmbl cmal dc 0 ac {vcm}
vbfl fbl  fal  dc 0 ac {vbuf}
ispl 0 spbl dc 0 ac {idm/2}
isnl 0 snbl dc 0 ac {-idm/2}
icml 0 cmbl dc 0 ac {icm}
ibfl 0 fbl  dc 0 ac {ibuf}

.control
set num_threads=1
option klu

* ----------------------------------------------------------------------
* one loop at a time, voltage then current injection
* ----------------------------------------------------------------------
* Tv = -v(A)/v(B), Ti = -i(A to B)/i(into B) and the loop gain is
* T = (Tv*Ti - 1)/(Tv + Ti + 2), exact for any impedances at the break.
foreach loop dm cm buf
  alterparam v$loop = 1
  reset
  ac dec 20 1k 10g
  set voltage_plot = $curplot
  foreach side h l
    strcmp other $loop dm
    if $other = 0
      let tv_$side = -(v(spa$side) - v(sna$side))/(v(spb$side) - v(snb$side))
    end
    strcmp other $loop cm
    if $other = 0
      let tv_$side = -v(cma$side)/v(cmb$side)
    end
    strcmp other $loop buf
    if $other = 0
      let tv_$side = -v(fa$side)/v(fb$side)
    end
  end

  alterparam v$loop = 0
  alterparam i$loop = 1
  reset
  ac dec 20 1k 10g
  foreach side h l
    * i(V) flows from B through the source to A, so A to B is -i(V)
    strcmp other $loop dm
    if $other = 0
      let forward = i(vsp$side) - i(vsn$side)
    end
    strcmp other $loop cm
    if $other = 0
      let forward = i(vcm$side)
    end
    strcmp other $loop buf
    if $other = 0
      let forward = i(vbf$side)
    end
    let ti = forward/(1 - forward)
    let tv = {$voltage_plot}.tv_$side
    let loopgain = (tv*ti - 1)/(tv + ti + 2)
    let gain_db = db(loopgain)
    let phase_deg = 180/pi*cph(loopgain)
    meas ac fu_$side when gain_db=0 fall=1
    let crossover = fu_$side
    meas ac phase_$side find phase_deg at=$&crossover
    let pm = 180 + phase_$side
    let fu_mhz = crossover/1e6
    echo "pm_{$loop}_deg = $&pm"
    echo "fu_{$loop}_mhz = $&fu_mhz"
  end
  alterparam i$loop = 0
end
.endc
.end
