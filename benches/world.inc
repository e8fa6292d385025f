* ----------------------------------------------------------------------
* world.inc  photodiode, load and pin drive of one receiver
* ----------------------------------------------------------------------
* Photocurrent sources go from PDK to PDA in the deck. The cathode has its
* own 0 V source so that photocurrent stays out of the supply current.
.subckt rx_world VDD VSS IN OUT VREF IBIAS RANGE PDK PDA VREF_SOURCE RANGE_LEVEL
+ ibias_start=1 ibias_ramp=1n

* photodiode
vpd VDD PDK 0
cpd PDK PDA 1.8p
rpd PDA IN  50 noisy=0

* load
cload OUT VSS 2p
rload OUT VSS 10k noisy=0

* pin drive
rvref  VREF_SOURCE VREF  1k noisy=0
rrange RANGE_LEVEL RANGE 1k noisy=0
* IBIAS can ramp up with the supply in a power-up run
ibias  VDD IBIAS pwl(0 {10u*ibias_start} {ibias_ramp} 10u)
.ends rx_world
