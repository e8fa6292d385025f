arlight step bench
* ----------------------------------------------------------------------
* step.sp  small-signal step overshoot, both ranges
* ----------------------------------------------------------------------
.param iamb=0
.include ../cells/arlight_core.spice
.include ../cells/arlight.spice
.include tops.inc
.include world.inc

* 20 mV steps at OUT with 1 ns edges
.param tstep=1u
vdd   vdd   0 {vdd}
vref  vrefs 0 {vdd/2}
vhigh rngh  0 {vdd}
vlow  rngl  0 0

xwh  vdd 0 inh outh vrefh ibh rangeh pdkh pdah vrefs rngh rx_world
xrxh vdd 0 inh outh vrefh ibh rangeh 0 arlight_wired
iph  pdkh pdah dc {iamb}
ish  pdkh pdah pulse(0 1u {tstep} 1n 1n 10u 20u)

xwl  vdd 0 inl outl vrefl ibl rangel pdkl pdal vrefs rngl rx_world
xrxl vdd 0 inl outl vrefl ibl rangel 0 arlight_wired
ipl  pdkl pdal dc {iamb}
isl  pdkl pdal pulse(0 10u {tstep} 1n 1n 10u 20u)

.control
set num_threads=1
option klu
save v(outh) v(outl)
* A 0.1 ns ceiling read overshoots 0.01 points lower at tt and took about
* three times as long.
tran 0.1n 1.2u 0 0.5n

* Light pulls OUT down, so the overshoot is a minimum. The plateau is a line
* fitted over 60 to 100 ns after the edge and taken back to the peak, which
* removes the cancellation loop's droop.
foreach side h l
  meas tran start_$side avg v(out$side) from=0.9u to=1u
  meas tran peak_$side min v(out$side) from=1u to=1.06u
  meas tran tpeak_$side min_at v(out$side) from=1u to=1.06u
  meas tran early_$side avg v(out$side) from=1.06u to=1.08u
  meas tran late_$side avg v(out$side) from=1.08u to=1.1u
  let slope = (late_$side - early_$side)/20n
  let plateau = early_$side + slope*(tpeak_$side - 1.07u)
  let overshoot = 100*(plateau - peak_$side)/(start_$side - plateau)

  * a monotonic edge has no overshoot; the fit can leave a few ppm below zero
  if overshoot lt 0
    let overshoot = 0
  end
  echo "overshoot_pct = $&overshoot"
end

* waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata step.txt v(outh) v(outl)
.endc
.end
