arlight bias ratio bench
* ----------------------------------------------------------------------
* bias_ratio.sp  bias block output currents against IBIAS
* ----------------------------------------------------------------------
.include ../cells/arlight_bias.spice

vdd   vdd   0     {vdd}
ibias vdd   ibias 10u

xbias vdd 0 ibias 0 pdb iamp iloopn iloopp arlight_bias

* ----------------------------------------------------------------------
* output terminations
* ----------------------------------------------------------------------
* Each output is held where its load sits in the receiver: the core's
* NMOS diode on IAMP, the loop's NMOS diodes on ILOOPN and the loop's lvt
* PMOS diodes on ILOOPP.
vamp   iamp   0 0.65
vloopn iloopn 0 0.6
vloopp iloopp 0 {vdd - 0.6}

.control
set num_threads=1
op

* ratios to the 10 uA reference, sink current counted positive
let ratio_amp   = i(vamp) / 10u
let ratio_loopn = i(vloopn) / 10u
let ratio_loopp = -i(vloopp) / 10u
echo "ratio_amp = $&ratio_amp"
echo "ratio_loopn = $&ratio_loopn"
echo "ratio_loopp = $&ratio_loopp"

* the row judges every output under one name
echo "ratio = $&ratio_amp"
echo "ratio = $&ratio_loopn"
echo "ratio = $&ratio_loopp"
.endc
.end
