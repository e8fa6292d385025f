* ----------------------------------------------------------------------
* arlight.spice  photodiode receiver top level
* ----------------------------------------------------------------------
* The loop's GATE and BOOST pins meet here, so that a testbench can read
* the boost's current through a 0 V source between them.
.subckt arlight VDD VSS IN OUT VREF IBIAS RANGE PD
xbias VDD VSS IBIAS PD pdb iamp iloopn iloopp       arlight_bias
xcore VDD VSS IN OUT VREF iamp RANGE pdb            arlight_core
xloop VDD VSS IN OUT VREF iloopn iloopp RANGE PD pdb gate gate arlight_loop
.ends arlight
