* ----------------------------------------------------------------------
* arlight_bias.spice  cascoded reference mirrors from IBIAS
* ----------------------------------------------------------------------
.subckt arlight_bias VDD VSS IBIAS PD PDB IAMP ILOOPN ILOOPP

* ======================================================================
* power-down control
* ======================================================================

XMIN  PDB  PD    VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP  PDB  PD    VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ======================================================================
* nmos mirrors
* ======================================================================

* nmos reference, wide-swing cascode
* L=2 for output resistance and matching, W=4 puts 10 uA at about 0.2 V overdrive
XMN0  nm0  IBIAS sn0 VSS sky130_fd_pr__nfet_01v8 W=4 L=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN0C IBIAS NC   nm0 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Dummy of the copies' power-down switches, always on, so that every copy
* sees the reference's source drop. The reference stays a diode in
* power-down and keeps the IBIAS pin between the rails.
XMS0  sn0  VDD   VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode gate: one quarter of the unit W/L sits one overdrive above a gate-source drop
XMNC  NC   NC    snc VSS sky130_fd_pr__nfet_01v8 W=1 L=2   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSC  snc  PDB   VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NC held high in power-down, so that XMN0C stays on
XMHN  NC   PDB   VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pmos reference feed
* No cascode here, so the pmos side starts from IBIAS alone and the cascode
* gates cannot hold each other off at power-up.
XMN1  PB   IBIAS sn1 VSS sky130_fd_pr__nfet_01v8 W=4 L=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS1  sn1  PDB   VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loop sink output
XMN2  nm2  IBIAS sn2 VSS sky130_fd_pr__nfet_01v8 W=4 L=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2C ILOOPP NC  nm2 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2  sn2  PDB   VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ======================================================================
* pmos mirrors
* ======================================================================

* pmos reference, wide-swing cascode
* W=16 L=2 gives the same overdrive as the nmos unit at the lower hole mobility
XMP0  pm0  PB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2   ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP0C PB   PC pm0 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pmos cascode gate, fed from an nmos copy
XMPC  PC   PC VDD VDD sky130_fd_pr__pfet_01v8 W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XMN3  PC   IBIAS sn3 VSS sky130_fd_pr__nfet_01v8 W=4 L=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3  sn3  PDB   VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* both gates to VDD in power-down
XMHB  PB   PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1  L=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMHC  PC   PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1  L=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58

* nmos cascode gate current
XMP1  pm1  PB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2   ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP1C NC   PC pm1 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pmos outputs to the amplifier and the loop
XMP2  pm2  PB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2   ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP2C IAMP PC pm2 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP3  pm3  PB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2   ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP3C ILOOPN PC pm3 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends arlight_bias
