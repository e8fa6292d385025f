* ----------------------------------------------------------------------
* arlight_bias.spice  cascoded reference mirrors from IBIAS
* ----------------------------------------------------------------------
.subckt arlight_bias VDD VSS IBIAS IAMP ILOOPN ILOOPP

* nmos reference, wide-swing cascode
* L=2 for output resistance and matching, W=4 puts 10 uA at about 0.2 V overdrive
XMN0  nm0  IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN0C IBIAS NC   nm0 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode gate: one quarter of the unit W/L sits one overdrive above a gate-source drop
XMNC  NC   NC    VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pmos reference feed
* No cascode here, so the pmos side starts from IBIAS alone and the cascode
* gates cannot hold each other off at power-up.
XMN1  PB   IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loop sink output
XMN2  nm2  IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2C ILOOPP NC  nm2 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos reference, wide-swing cascode
* W=16 L=2 gives the same overdrive as the nmos unit at the lower hole mobility
XMP0  pm0  PB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP0C PB   PC pm0 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pmos cascode gate, fed from an nmos copy
XMPC  PC   PC VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3  PC   IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos cascode gate current
XMP1  pm1  PB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP1C NC   PC pm1 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pmos outputs to the amplifier and the loop
XMP2  pm2  PB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP2C IAMP PC pm2 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP3  pm3  PB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP3C ILOOPN PC pm3 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* wire load estimates, removed once drawn
CW1 PB VSS 5f
CW2 NC VSS 5f
.ends arlight_bias
