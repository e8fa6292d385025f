* ----------------------------------------------------------------------
* arlight.spice  photodiode receiver top level
* ----------------------------------------------------------------------
.subckt arlight VDD VSS IN OUT VREF IBIAS RANGE
xbias VDD VSS IBIAS iamp iloopn iloopp arlight_bias
xcore VDD VSS IN OUT VREF iamp RANGE arlight_core
xloop VDD VSS IN OUT VREF iloopn iloopp RANGE arlight_loop

* wire load estimates, removed once drawn
CW1 IN   VSS 15f
CW2 OUT  VSS 20f
CW3 VREF VSS 10f
.ends arlight
