* ----------------------------------------------------------------------
* probed.inc  receiver with the loop's wires brought out
* ----------------------------------------------------------------------
* Built from its blocks as in arlight.spice, running. A bench can put a
* source between OUT and the loop's sense input, and reads the loop's
* current out of IN (vsink) and the boost's current into GATE (vboost)
* through 0 V sources on the wires between the blocks. The top's wire
* estimates come from tops.inc, which the deck includes.
.subckt rx_probed VDD VSS IN OUT VREF IBIAS RANGE SENSE
xbias  VDD VSS IBIAS VSS pdb iamp iloopn iloopp arlight_bias
xcore  VDD VSS IN OUT VREF iamp RANGE pdb       arlight_core
xloop  VDD VSS insink SENSE VREF iloopn iloopp RANGE VSS pdb gate boost arlight_loop
vsink  IN    insink 0
vboost boost gate   0
xwires IN OUT VREF RANGE VSS IBIAS VSS          arlight_wires
.ends rx_probed
