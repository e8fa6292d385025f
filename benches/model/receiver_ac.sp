arlight model receiver reference
* ----------------------------------------------------------------------
* receiver_ac.sp  closed-loop transimpedance of the receiver, each range
* ----------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/arlight.spice
.include @ROOT@/benches/tops.inc
.include @ROOT@/benches/world.inc

* ----------------------------------------------------------------------
* supplies and references
* ----------------------------------------------------------------------
vdd   vdd   0 {vdd}
vref  vrefs 0 {vdd/2}
vhigh rngh  0 {vdd}
vlow  rngl  0 0

* ----------------------------------------------------------------------
* one receiver a range at each ambient level
* ----------------------------------------------------------------------
.subckt rx_ac VDD VREFS RANGES OUT IAMB=0
xw  VDD 0 in OUT vref ibias range pdk pda VREFS RANGES rx_world
xrx VDD 0 in OUT vref ibias range 0 arlight_wired
ip  pdk pda dc {IAMB} ac 1
.ends rx_ac

xh1 vdd vrefs rngh outh1 rx_ac IAMB=@IAMB1@
xl1 vdd vrefs rngl outl1 rx_ac IAMB=@IAMB1@
xh2 vdd vrefs rngh outh2 rx_ac IAMB=@IAMB2@
xl2 vdd vrefs rngl outl2 rx_ac IAMB=@IAMB2@

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save v(outh1) v(outl1) v(outh2) v(outl2)
ac dec 40 100k 1g
let zt_h1 = v(outh1)
let zt_l1 = v(outl1)
let zt_h2 = v(outh2)
let zt_l2 = v(outl2)
wrdata receiver.txt zt_h1 zt_l1 zt_h2 zt_l2
.endc
.end
