arlight model loop ac
* ----------------------------------------------------------------------
* loop_ac.sp  loop admittances and OTA output limits, each range
* ----------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@

.param gate_h=@GATE_H@ gate_l=@GATE_L@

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
* small-signal runs at an operating point
* ----------------------------------------------------------------------
* Each range has one instance for AC on the integrating node, one on IN
* and one on OUT, so that no two AC sources share an instance.
.subckt loop_ac VDD VREFS RANGES LEVEL=0 GATE=0 IN=0 OUT=0
xport VDD in out VREFS RANGES loop_port
vg  xport.gate 0 dc {LEVEL} ac {GATE}
vin in  0 dc {vdd/2} ac {IN}
vo  out 0 dc {vdd/2} ac {OUT}
.ends loop_ac
xgh vdd vrefs rngh loop_ac LEVEL={gate_h} GATE=1 IN=0 OUT=0
xih vdd vrefs rngh loop_ac LEVEL={gate_h} GATE=0 IN=1 OUT=0
xoh vdd vrefs rngh loop_ac LEVEL={gate_h} GATE=0 IN=0 OUT=1
xgl vdd vrefs rngl loop_ac LEVEL={gate_l} GATE=1 IN=0 OUT=0
xil vdd vrefs rngl loop_ac LEVEL={gate_l} GATE=0 IN=1 OUT=0
xol vdd vrefs rngl loop_ac LEVEL={gate_l} GATE=0 IN=0 OUT=1

* OTA transconductance with its output mid-rail
xmo vdd vrefs rngh loop_ac LEVEL={vdd/2} GATE=0 IN=0 OUT=1

* ----------------------------------------------------------------------
* OTA at full drive either way, integrating node free
* ----------------------------------------------------------------------
xuh vdd inuh outuh vrefs rngh loop_port
xul vdd inul outul vrefs rngl loop_port
xdh vdd indh outdh vrefs rngh loop_port
xdl vdd indl outdl vrefs rngl loop_port
vinuh inuh  0 {vdd/2}
vinul inul  0 {vdd/2}
vindh indh  0 {vdd/2}
vindl indl  0 {vdd/2}
vouh  outuh 0 {vdd/2-0.2}
voul  outul 0 {vdd/2-0.2}
vodh  outdh 0 {vdd/2+0.2}
vodl  outdl 0 {vdd/2+0.2}

* ----------------------------------------------------------------------
* OTA at full drive either way, integrating node held
* ----------------------------------------------------------------------
xmu vdd inmu outmu vrefs rngh loop_port
xmd vdd inmd outmd vrefs rngh loop_port
vinmu inmu  0 {vdd/2}
vinmd inmd  0 {vdd/2}
vomu  outmu 0 {vdd/2-0.2}
vomd  outmd 0 {vdd/2+0.2}
vgmu  xmu.gate 0 {vdd/2}
vgmd  xmd.gate 0 {vdd/2}

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save all

* output limits
op
let gate_max_h = v(xuh.gate)
let gate_max_l = v(xul.gate)
let gate_min_h = v(xdh.gate)
let gate_min_l = v(xdl.gate)
wrdata limits.txt gate_max_h gate_max_l gate_min_h gate_min_l
let up_h = i(vgmu) - i(v.xmu.vboost)
let down_h = i(vgmd) - i(v.xmd.vboost)
wrdata drive.txt up_h down_h

* admittances at the operating point
ac dec 20 100 1g
let ygate_h = -i(v.xgh.vg)
let ygate_l = -i(v.xgl.vg)
let yin_h = -i(v.xih.vin)
let yin_l = -i(v.xil.vin)
let yout_h = -i(v.xoh.vo)
let yout_l = -i(v.xol.vo)
let lp_h = v(xoh.xport.xloop.lp)
let lp_l = v(xol.xport.xloop.lp)
let ota = i(v.xmo.vg)
wrdata loop_ac.txt ygate_h ygate_l yin_h yin_l yout_h yout_l lp_h lp_l ota
.endc
.end
