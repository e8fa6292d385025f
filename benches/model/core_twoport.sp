arlight model core two-port
* ----------------------------------------------------------------------
* core_twoport.sp  core Y-parameters in each range
* ----------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@

* ----------------------------------------------------------------------
* supplies and references
* ----------------------------------------------------------------------
vdd   vdd   0 {vdd}
vref  vrefs 0 {vdd/2}
vhigh rngh  0 {vdd}
vlow  rngl  0 0

* ----------------------------------------------------------------------
* four cores, current into IN or OUT in each range
* ----------------------------------------------------------------------
* The core sits at its closed-loop operating point. The output load is
* part of the core here, because its 90 uA sets the output stage's current.
.subckt core_port VDD IN OUT VREFS RANGES IAMP PDB
rvref  VREFS VREF  1k noisy=0
rrange RANGES RANGE 1k noisy=0
cload  OUT   0     2p
rload  OUT   0     10k noisy=0
xcore VDD 0 IN OUT VREF IAMP RANGE PDB arlight_core
.ends core_port

* One bias block per instance, because IAMP is a single mirror output.
* The loop's outputs go to the rails, since open ones would float.
xbh1 vdd 0 ibh1 0 pdbh1 iah1 0 vdd arlight_bias
xbh2 vdd 0 ibh2 0 pdbh2 iah2 0 vdd arlight_bias
xbl1 vdd 0 ibl1 0 pdbl1 ial1 0 vdd arlight_bias
xbl2 vdd 0 ibl2 0 pdbl2 ial2 0 vdd arlight_bias
ibh1 vdd ibh1 10u
ibh2 vdd ibh2 10u
ibl1 vdd ibl1 10u
ibl2 vdd ibl2 10u

xh1 vdd inh1 outh1 vrefs rngh iah1 pdbh1 core_port
xh2 vdd inh2 outh2 vrefs rngh iah2 pdbh2 core_port
xl1 vdd inl1 outl1 vrefs rngl ial1 pdbl1 core_port
xl2 vdd inl2 outl2 vrefs rngl ial2 pdbl2 core_port
ih1 0 inh1  dc 0 ac 1
ih2 0 outh2 dc 0 ac 1
il1 0 inl1  dc 0 ac 1
il2 0 outl2 dc 0 ac 1

.control
set num_threads=1
option klu
save v(inh1) v(outh1) v(inh2) v(outh2) v(inl1) v(outl1) v(inl2) v(outl2)
ac dec 20 10k 1g

* Z-parameters, column 1 from current into IN, column 2 from OUT
foreach range h l
  let z11_$range = v(in{$range}1)
  let z21_$range = v(out{$range}1)
  let z12_$range = v(in{$range}2)
  let z22_$range = v(out{$range}2)
end
set wr_singlescale
set wr_vecnames
wrdata twoport.txt z11_h z21_h z12_h z22_h z11_l z21_l z12_l z22_l
.endc
.end
