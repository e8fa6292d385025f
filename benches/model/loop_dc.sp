arlight model loop dc
* ----------------------------------------------------------------------
* loop_dc.sp  sink current against its gate voltage, each range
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
* loop with its own bias block, IN and OUT at the pins
* ----------------------------------------------------------------------
.subckt loop_port VDD IN OUT VREFS RANGES
ibias  VDD IBIAS 10u
rvref  VREFS VREF  1k noisy=0
rrange RANGES RANGE 1k noisy=0
* The amplifier's mirror output goes to ground, since an open one would
* float. The boost's pin joins GATE through a 0 V source, as at the top
* level, so that a deck that holds GATE can take the boost's current out.
xbias VDD 0 IBIAS 0 pdb 0 iloopn iloopp arlight_bias
xloop VDD 0 IN OUT VREF iloopn iloopp RANGE 0 pdb GATE BOOST arlight_loop
vboost BOOST GATE 0
.ends loop_port

* ----------------------------------------------------------------------
* sweep with the integrating node held
* ----------------------------------------------------------------------
* IN and OUT sit at VREF. Zero-volt sources from one sweep node hold both
* ranges' integrating nodes.
vgsw  gsw  0 {vdd/2}
xsh vdd insh osh vrefs rngh loop_port
xsl vdd insl osl vrefs rngl loop_port
vish  insh 0 {vdd/2}
visl  insl 0 {vdd/2}
vosh  osh  0 {vdd/2}
vosl  osl  0 {vdd/2}
vgsh  xsh.gate gsw 0
vgsl  xsl.gate gsw 0

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames

* sink current against the integrating node's voltage, net of the low
* range's injection
dc vgsw 0 @VDD@ 10m
let sink_h = -i(vish)
let sink_l = -i(visl)
wrdata sink.txt sink_h sink_l

.endc
.end
