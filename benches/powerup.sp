arlight powerup bench
* ----------------------------------------------------------------------
* powerup.sp  power-up in light and acquisition from the dark
* ----------------------------------------------------------------------
.include ../cells/arlight_core.spice
.include ../cells/arlight.spice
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
xrxph vddp 0 inph outph vrefph ibph rangeph arlight
iphp  pdkph pdaph dc 50u

xwpl  vddp 0 inpl outpl vrefpl ibpl rangepl pdkpl pdapl vrefsp rnglp rx_world
xrxpl vddp 0 inpl outpl vrefpl ibpl rangepl arlight
iplp  pdkpl pdapl dc 50u

* ----------------------------------------------------------------------
* acquisition from the dark
* ----------------------------------------------------------------------
* Powered and settled in the dark, then 50 uA of ambient arrives at 10 us.
vdda  vdda  0 {vdd}
vrefa vrefsa 0 {vdd/2}
vlowa rngla 0 0

xwah  vdda 0 inah outah vrefah ibah rangeah pdkah pdaah vrefsa vdda rx_world
xrxah vdda 0 inah outah vrefah ibah rangeah arlight
ipha  pdkah pdaah pwl(0 0 10u 0 10.001u 50u)

xwal  vdda 0 inal outal vrefal ibal rangeal pdkal pdaal vrefsa rngla rx_world
xrxal vdda 0 inal outal vrefal ibal rangeal arlight
ipla  pdkal pdaal pwl(0 0 10u 0 10.001u 50u)

.control
set num_threads=1
save v(outph) v(vrefph) v(outpl) v(vrefpl) v(outah) v(vrefah) v(outal) v(vrefal)
* Step at most 100 ns, 2000 points over the 200 us limit. A 20 ns ceiling
* gave the same four settling times to 3 ns and took 429 s in CI against
* 114 s here (signoff sim of this bench at tt, commit 8d19d66).
tran 20n 400u 0 100n

* Settled once OUT stays within 30 mV of VREF. A run that ends outside the
* band reports the whole run, so a receiver that never settles fails.
foreach run ph pl ah al
  let error = abs(v(out$run) - v(vref$run))
  meas tran settle_$run when error=0.03 fall=last
  meas tran final_$run find error at=400u
  if final_$run ge 0.03
    let settle_$run = 400u
  end
end
let powerup_high = settle_ph*1e6
let powerup_low  = settle_pl*1e6
let acquire_high = (settle_ah - 10u)*1e6
let acquire_low  = (settle_al - 10u)*1e6
echo "powerup_us = $&powerup_high"
echo "powerup_us = $&powerup_low"
echo "acquire_us = $&acquire_high"
echo "acquire_us = $&acquire_low"
.endc
.end
