arlight powerup bench
* ----------------------------------------------------------------------
* powerup.sp  power-up, ambient steps and wake from power-down
* ----------------------------------------------------------------------
.include ../cells/arlight_core.spice
.include ../cells/arlight.spice
.include ../cells/arlight_diff.spice
.include tops.inc
.include world.inc

* ----------------------------------------------------------------------
* power-up with 50 uA of ambient
* ----------------------------------------------------------------------
* VDD and VREF ramp together over 2 us. IBIAS and the ambient light are
* already there, so the bias block must start from IBIAS alone.
vddp  vddp  0 pwl(0 0 2u {vdd})
vrefp vrefsp 0 pwl(0 0 2u {vdd/2})
vlowp rnglp 0 0

xwph  vddp 0 inph outph vrefph ibph rangeph pdkph pdaph vrefsp vddp rx_world
xrxph vddp 0 inph outph vrefph ibph rangeph 0 arlight_wired
iphp  pdkph pdaph dc 50u

xwpl  vddp 0 inpl outpl vrefpl ibpl rangepl pdkpl pdapl vrefsp rnglp rx_world
xrxpl vddp 0 inpl outpl vrefpl ibpl rangepl 0 arlight_wired
iplp  pdkpl pdapl dc 50u

* ----------------------------------------------------------------------
* ambient steps with 1 us edges
* ----------------------------------------------------------------------
* From the dark to 50 uA at 10 us, and from 50 uA to the dark at 10 us,
* each from its settled operating point.
vdda  vdda  0 {vdd}
vrefa vrefsa 0 {vdd/2}
vlowa rngla 0 0

xwah  vdda 0 inah outah vrefah ibah rangeah pdkah pdaah vrefsa vdda rx_world
xrxah vdda 0 inah outah vrefah ibah rangeah 0 arlight_wired
ipha  pdkah pdaah pwl(0 0 10u 0 11u 50u)

xwal  vdda 0 inal outal vrefal ibal rangeal pdkal pdaal vrefsa rngla rx_world
xrxal vdda 0 inal outal vrefal ibal rangeal 0 arlight_wired
ipla  pdkal pdaal pwl(0 0 10u 0 11u 50u)

xwdh  vdda 0 indh outdh vrefdh ibdh rangedh pdkdh pdadh vrefsa vdda rx_world
xrxdh vdda 0 indh outdh vrefdh ibdh rangedh 0 arlight_wired
iphd  pdkdh pdadh pwl(0 50u 10u 50u 11u 0)

xwdl  vdda 0 indl outdl vrefdl ibdl rangedl pdkdl pdadl vrefsa rngla rx_world
xrxdl vdda 0 indl outdl vrefdl ibdl rangedl 0 arlight_wired
ipld  pdkdl pdadl pwl(0 50u 10u 50u 11u 0)

* ----------------------------------------------------------------------
* power-down for 100 us with 50 uA of ambient
* ----------------------------------------------------------------------
* PD is asserted from 10 us to 110 us through 1 kOhm. Each receiver and
* driver pair has its own supply source, so that its current is read
* alone. IBIAS and the photodiode hang on the bench's supply, as the
* chip's bias generator would feed IBIAS.
vpdw  pdw   0 pwl(0 0 10u 0 10.001u {vdd} 110u {vdd} 110.001u 0)
vocmw vocmw 0 {vdd/2}

vipwh vipwh 0 {vdd}
xwwh  vdda 0 inwh outwh vrefwh ibwh rangewh pdkwh pdawh vrefsa vdda rx_world
xawh  0 outpwh outnwh vocmwh vocmw adc_world
rpdwh pdw pdwh 1k noisy=0
xrxwh vipwh vipwh 0 inwh outwh vrefwh ibwh rangewh vocmwh pdwh outpwh outnwh arlight_diff_wired
iphw  pdkwh pdawh dc 50u

vipwl vipwl 0 {vdd}
xwwl  vdda 0 inwl outwl vrefwl ibwl rangewl pdkwl pdawl vrefsa rngla rx_world
xawl  0 outpwl outnwl vocmwl vocmw adc_world
rpdwl pdw pdwl 1k noisy=0
xrxwl vipwl vipwl 0 inwl outwl vrefwl ibwl rangewl vocmwl pdwl outpwl outnwl arlight_diff_wired
iplw  pdkwl pdawl dc 50u

.control
set num_threads=1
* KLU takes about a third less time than the default solver on this deck.
option klu
save v(outph) v(vrefph) v(outpl) v(vrefpl) v(outah) v(vrefah) v(outal) v(vrefal)
+    v(outdh) v(vrefdh) v(outdl) v(vrefdl) v(outwh) v(vrefwh) v(outwl) v(vrefwl)
+    v(outpwh) v(outnwh) v(outpwl) v(outnwl) v(ibwh) v(ibwl) v(vipwh) v(vipwl)
+    i(vipwh) i(vipwl)
* Step at most 100 ns. A 20 ns ceiling gave the same settling times to
* 3 ns on the earlier form of this bench (signoff sim at tt, commit 8d19d66).
tran 20n 250u 0 100n

* ----------------------------------------------------------------------
* settling times
* ----------------------------------------------------------------------
* Each time runs from the event to the last sample outside the band, so
* a later excursion counts. A receiver that never leaves the band reads
* 0, and one that ends outside it reads the rest of the run. abs() turns
* the product's -0 into 0.

* power-up, 30 mV
foreach run ph pl
  let outside = abs(v(out$run) - v(vref$run)) gt 0.03
  let settle = vecmax(outside*time)*1e6
  echo "powerup_us = $&settle"
end

* ambient steps at 10 us, 30 mV and 0.2 V
foreach run ah al
  let outside = (abs(v(out$run) - v(vref$run)) gt 0.03)*(time ge 10u)
  let settle = abs(vecmax(outside*(time - 10u)))*1e6
  echo "acquire_us = $&settle"
end
foreach run ah al dh dl
  let outside = (abs(v(out$run) - v(vref$run)) gt 0.2)*(time ge 10u)
  let settle = abs(vecmax(outside*(time - 10u)))*1e6
  echo "acquisition_step_us = $&settle"
end

* wake at 110 us, OUT against VREF and the driver against its final value
foreach run wh wl
  let outside = (abs(v(out$run) - v(vref$run)) gt 0.03)*(time ge 110u)
  let settle = abs(vecmax(outside*(time - 110u)))*1e6
  echo "pd_wake_us = $&settle"
  let diff = v(outp$run) - v(outn$run)
  let outside = (abs(diff - diff[length(diff) - 1]) gt 0.03)*(time ge 110u)
  let settle = abs(vecmax(outside*(time - 110u)))*1e6
  echo "adc_wake_us = $&settle"
end

* ----------------------------------------------------------------------
* power-down
* ----------------------------------------------------------------------
* Current into the receiver's and the driver's supply pins from 20 us
* after PD rises, and the pins' levels at 100 us.
foreach run wh wl
  meas tran supply_$run avg i(vip$run) from=30u to=110u
  meas tran ibias_$run find v(ib$run) at=100u
  meas tran rail_$run find v(vip$run) at=100u
  meas tran out_$run find v(out$run) at=100u
  meas tran outp_$run find v(outp$run) at=100u
  meas tran outn_$run find v(outn$run) at=100u
  let supply = -supply_$run*1e6
  let headroom = rail_$run - ibias_$run
  let level = ibias_$run
  echo "pd_supply_ua = $&supply"
  echo "pd_ibias_v = $&level"
  echo "pd_ibias_headroom_v = $&headroom"
  let level = out_$run*1e3
  echo "pd_out_mv = $&level"
  let level = outp_$run*1e3
  echo "pd_outp_mv = $&level"
  let level = outn_$run*1e3
  echo "pd_outn_mv = $&level"
end

* traces for the acquisition plot, OUT - VREF in volts
set wr_singlescale
set wr_vecnames
let step_high_rise = v(outah) - v(vrefah)
let step_low_rise  = v(outal) - v(vrefal)
let step_high_fall = v(outdh) - v(vrefdh)
let step_low_fall  = v(outdl) - v(vrefdl)
wrdata acquisition.txt step_high_rise step_low_rise step_high_fall step_low_fall
.endc
.end
