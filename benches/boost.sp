arlight boost bench
* ----------------------------------------------------------------------
* boost.sp  dead zone and gain of the acquisition boost
* ----------------------------------------------------------------------
.include ../cells/arlight_bias.spice

vdd   vdd   0 {vdd}
vref  vrefs 0 {vdd/2}
vhigh rngh  0 {vdd}
ibias vdd   ib 10u

* ----------------------------------------------------------------------
* loop with GATE held and the boost's current read apart
* ----------------------------------------------------------------------
* OUT is ramped about VREF, slowly against the low-pass, and the edges
* are read against LP itself. GATE is held mid-rail, inside both output
* branches' compliance, and the boost's current into it is read through
* the 0 V source on the wire between BOOST and GATE. The amplifier's
* mirror output goes to ground, since an open one would float.
rvref vrefs vref 1k noisy=0
xbias vdd 0 ib 0 pdb 0 iloopn iloopp arlight_bias
xloop vdd 0 in out vref iloopn iloopp rngh 0 pdb gate boost arlight_loop
vin    in    0     {vdd/2}
vgate  gate  0     {vdd/2}
vboost boost gate  0
vsweep out   vrefs pwl(0 0 20u -0.3 320u 0.3 620u -0.3)

.control
set num_threads=1
option klu
* A DC sweep of this bench landed on false solutions next to the edges
* once gmin stepping was cut to keep it fast, so OUT is ramped up and down
* at 2 mV/us instead and the boost follows one continuous path. Its small
* currents near an edge lag the ramp, so each edge is the mean of the
* rising and the falling ramp.
save v(xloop.lp) v(vref) i(vboost)
tran 50n 620u 20u 100n

* On each ramp an edge is the point nearest zero where the boost drives
* more than 20 nA the right way: into GATE below VREF, out of it above.
* A boost with no such point reads the ramp's end, 300 mV.
let offset = v(xloop.lp) - v(vref)
let current = i(vboost)
let rising = time le 320u
let falling = time gt 320u
let above = (offset gt 0)*(current lt -20n)
let below = (offset lt 0)*(current gt 20n)
let above_rising = vecmin(offset*above*rising + 0.3*(1 - above*rising))
let above_falling = vecmin(offset*above*falling + 0.3*(1 - above*falling))
let below_rising = vecmax(offset*below*rising - 0.3*(1 - below*rising))
let below_falling = vecmax(offset*below*falling - 0.3*(1 - below*falling))
let edge_below = -0.5*(below_rising + below_falling)*1e3
let edge_above = 0.5*(above_rising + above_falling)*1e3
echo "dead_zone_mv = $&edge_below"
echo "dead_zone_mv = $&edge_above"

* slope from 100 mV beyond each edge, or from 200 mV if that is nearer,
* to 280 mV, where the boost is proportional, on the rising ramp
let start_below = 0.1 + edge_below*1e-3
let start_above = 0.1 + edge_above*1e-3
if start_below gt 0.2
  let start_below = 0.2
end
if start_above gt 0.2
  let start_above = 0.2
end
meas tran far_below find i(vboost) when v(xloop.lp)=v(vref)-0.28 rise=1
meas tran near_below find i(vboost) when v(xloop.lp)=v(vref)-start_below rise=1
meas tran near_above find i(vboost) when v(xloop.lp)=v(vref)+start_above rise=1
meas tran far_above find i(vboost) when v(xloop.lp)=v(vref)+0.28 rise=1
let gain = (far_below - near_below)/(0.28 - start_below)*1e6
echo "boost_gain_us = $&gain"
let gain = (near_above - far_above)/(0.28 - start_above)*1e6
echo "boost_gain_us = $&gain"
.endc
.end
