arlight loop transconductance bench
* ----------------------------------------------------------------------
* loop_gm.sp  error amplifier transconductance at its balance point
* ----------------------------------------------------------------------
.include ../cells/arlight_bias.spice

vdd   vdd   0 {vdd}
vref  vref  0 {vdd/2}
vhigh rngh  0 {vdd}
ibias vdd   ib 10u

* ----------------------------------------------------------------------
* loop with GATE held and its current read apart from the boost's
* ----------------------------------------------------------------------
* BOOST is held mid-rail and GATE reaches it through the 0 V source, so
* i(vgate) is the amplifier's output current alone. At DC no current
* flows in the low-pass, so LP follows OUT.
xbias vdd 0 ib 0 pdb 0 iloopn iloopp arlight_bias
xloop vdd 0 in out vref iloopn iloopp rngh 0 pdb gate boost arlight_loop
vin    in    0     {vdd/2}
vboost boost 0     {vdd/2}
vgate  gate  boost 0
vstep  out   vref  0

.control
set num_threads=1
save i(vgate)
dc vstep -20m 20m 1m

* The slope is read at the balance point, where the loop settles. Its
* offset moves that point, and a balance outside +-20 mV, where the
* boost would begin to act, reads as zero transconductance.
let current = i(vgate)
let points = length(current)
let above = mean(current gt 0)*points
let k = above - 1
let k = k*(k ge 0)
let k = k - (k - points + 2)*(k gt points - 2)
let found = (above gt 0)*(above lt points)
let gm = (current[k] - current[k+1])/1e-3*found*1e6
let balance = (-20 + k + current[k]/(current[k] - current[k+1]))*found
let balance = balance + (1 - found)*20*((above ge points) - (above le 0))
echo "gm_us = $&gm"
echo "balance_mv = $&balance"
.endc
.end
