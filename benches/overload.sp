arlight overload bench
* ----------------------------------------------------------------------
* overload.sp  recovery after ambient beyond the sink's range
* ----------------------------------------------------------------------
.param iamb=50u iover_high=400u iover_low=1.2m
.include ../cells/arlight_core.spice
.include ../cells/arlight.spice
.include tops.inc
.include world.inc

* ----------------------------------------------------------------------
* supplies and references
* ----------------------------------------------------------------------
vdd   vdd   0 {vdd}
vref  vrefs 0 {vdd/2}
vlow  rngl  0 0

* ----------------------------------------------------------------------
* ambient steps past the limit for 50 us and returns
* ----------------------------------------------------------------------
xwh  vdd 0 inh outh vrefh ibh rangeh pdkh pdah vrefs vdd rx_world
xrxh vdd 0 inh outh vrefh ibh rangeh 0 arlight_wired
iph  pdkh pdah pwl(0 {iamb} 10u {iamb} 10.1u {iover_high} 60u {iover_high} 60.1u {iamb})

xwl  vdd 0 inl outl vrefl ibl rangel pdkl pdal vrefs rngl rx_world
xrxl vdd 0 inl outl vrefl ibl rangel 0 arlight_wired
ipl  pdkl pdal pwl(0 {iamb} 10u {iamb} 10.1u {iover_low} 60u {iover_low} 60.1u {iamb})

.control
set num_threads=1
save v(outh) v(vrefh) v(outl) v(vrefl)
tran 20n 360u 0 20n

* OUT's lowest point in overload, and the time from the return of the
* ambient until OUT stays within 30 mV of VREF
foreach side h l
  let error = v(out$side) - v(vref$side)
  let size = abs(error)
  meas tran low_$side min error from=10u to=60u
  meas tran settle_$side when size=0.03 fall=last
  meas tran final_$side find size at=360u
  if final_$side ge 0.03
    let settle_$side = 360u
  end
  let recovery = (settle_$side - 60.1u)*1e6
  let low = low_$side
  echo "overload_low_v = $&low"
  echo "recovery_us = $&recovery"
end
set wr_singlescale
set wr_vecnames
wrdata overload.txt v(outh) v(vrefh) v(outl) v(vrefl)
.endc
.end
