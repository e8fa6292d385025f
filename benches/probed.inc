* ----------------------------------------------------------------------
* probed.inc  receiver with the loop's sense input brought out
* ----------------------------------------------------------------------
* Built from its blocks as in arlight.spice, so that a bench can put a
* source between OUT and the loop's sense input.
.subckt rx_probed VDD VSS IN OUT VREF IBIAS RANGE SENSE
xbias VDD VSS IBIAS iamp iloopn iloopp arlight_bias
xcore VDD VSS IN OUT VREF iamp RANGE arlight_core
xloop VDD VSS IN SENSE VREF iloopn iloopp RANGE arlight_loop
CW1 IN   VSS 15f
CW2 OUT  VSS 20f
CW3 VREF VSS 10f
.ends rx_probed
