* ----------------------------------------------------------------------
* arlight_loop.spice  ambient-light cancellation loop
* ----------------------------------------------------------------------
.subckt arlight_loop VDD VSS IN OUT VREF IBN IBP RANGE

* ======================================================================
* bias
* ======================================================================

* nmos reference, five unit diodes at 2 uA each
* W=4 L=2 units so that series stacks of the same unit divide the current
XMND1 IBN  IBN  VSS  VSS sky130_fd_pr__nfet_01v8     W=4  L=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
XMND2 IBN  IBN  VSS  VSS sky130_fd_pr__nfet_01v8     W=4  L=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
XMND3 IBN  IBN  VSS  VSS sky130_fd_pr__nfet_01v8     W=4  L=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
XMND4 IBN  IBN  VSS  VSS sky130_fd_pr__nfet_01v8     W=4  L=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
XMND5 IBN  IBN  VSS  VSS sky130_fd_pr__nfet_01v8     W=4  L=2  ad=1.16  as=1.16  pd=8.58   ps=8.58

* pmos reference, five unit diodes at 2 uA each
* lvt because a standard pmos needs 1.3 V of V_SG at ss_cold, which leaves
* IBP below the 0.35 V compliance of the bias block
XMPD1 IBP  IBP  VDD  VDD sky130_fd_pr__pfet_01v8_lvt W=8  L=4  ad=2.32  as=2.32  pd=16.58  ps=16.58
XMPD2 IBP  IBP  VDD  VDD sky130_fd_pr__pfet_01v8_lvt W=8  L=4  ad=2.32  as=2.32  pd=16.58  ps=16.58
XMPD3 IBP  IBP  VDD  VDD sky130_fd_pr__pfet_01v8_lvt W=8  L=4  ad=2.32  as=2.32  pd=16.58  ps=16.58
XMPD4 IBP  IBP  VDD  VDD sky130_fd_pr__pfet_01v8_lvt W=8  L=4  ad=2.32  as=2.32  pd=16.58  ps=16.58
XMPD5 IBP  IBP  VDD  VDD sky130_fd_pr__pfet_01v8_lvt W=8  L=4  ad=2.32  as=2.32  pd=16.58  ps=16.58

* pmos cascode gate, 1 uA from two nmos units in series
* W=1 L=3 sets V_SG about 0.25 V above the cascodes, the folding sources' headroom
XMBP  VBPC VBPC VDD  VDD sky130_fd_pr__pfet_01v8_lvt W=1  L=3  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMBP1 VBPC IBN  bp1  VSS sky130_fd_pr__nfet_01v8     W=4  L=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
XMBP2 bp1  IBN  VSS  VSS sky130_fd_pr__nfet_01v8     W=4  L=2  ad=1.16  as=1.16  pd=8.58   ps=8.58

* nmos cascode gate, 1 uA from two pmos units in series
* W=1 L=11 puts VBNC near 0.85 V, above the mirror's 0.2 V saturation voltage
XMBN  VBNC VBNC VSS  VSS sky130_fd_pr__nfet_01v8     W=1  L=11 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMBN1 VBNC IBP  bn1  VDD sky130_fd_pr__pfet_01v8_lvt W=8  L=4  ad=2.32  as=2.32  pd=16.58  ps=16.58
XMBN2 bn1  IBP  VDD  VDD sky130_fd_pr__pfet_01v8_lvt W=8  L=4  ad=2.32  as=2.32  pd=16.58  ps=16.58

* ======================================================================
* low-pass filter of OUT
* ======================================================================

* 40 kOhm and 10 pF for a 400 kHz pole
XRLP1 OUT  lp1  VSS sky130_fd_pr__res_high_po W=2 L=122.1
XRLP2 lp1  LP   VSS sky130_fd_pr__res_high_po W=2 L=122.1
XCLP  LP   VSS  sky130_fd_pr__cap_mim_m3_1 W=70 L=70

* ======================================================================
* error ota
* ======================================================================

* tail, five nmos units in series for 0.4 uA
XMT1  TAIL IBN  t1   VSS sky130_fd_pr__nfet_01v8     W=4  L=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
XMT2  t1   IBN  t2   VSS sky130_fd_pr__nfet_01v8     W=4  L=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
XMT3  t2   IBN  t3   VSS sky130_fd_pr__nfet_01v8     W=4  L=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
XMT4  t3   IBN  t4   VSS sky130_fd_pr__nfet_01v8     W=4  L=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
XMT5  t4   IBN  VSS  VSS sky130_fd_pr__nfet_01v8     W=4  L=2  ad=1.16  as=1.16  pd=8.58   ps=8.58

* input pair
* lvt nmos in weak inversion leaves 0.3 V for the tail at VREF = 0.81 V.
* A pmos pair would need more V_SG than the 0.81 V above VREF at ss_cold.
* 0.2 uA each gives g_m near 5 uS, and 40 um2 keeps the pair's offset near 1 mV
XMI1  FL   VREF TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=4  ad=2.9   as=2.9   pd=20.58  ps=20.58
XMI2  FR   LP   TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=4  ad=2.9   as=2.9   pd=20.58  ps=20.58

* folding sources, three pmos units in series for 0.67 uA
* the long stack keeps g_m/I low, so their mismatch adds little offset
XMF1  FL   IBP  fl1  VDD sky130_fd_pr__pfet_01v8_lvt W=8  L=4  ad=2.32  as=2.32  pd=16.58  ps=16.58
XMF2  fl1  IBP  fl2  VDD sky130_fd_pr__pfet_01v8_lvt W=8  L=4  ad=2.32  as=2.32  pd=16.58  ps=16.58
XMF3  fl2  IBP  VDD  VDD sky130_fd_pr__pfet_01v8_lvt W=8  L=4  ad=2.32  as=2.32  pd=16.58  ps=16.58
XMF4  FR   IBP  fr1  VDD sky130_fd_pr__pfet_01v8_lvt W=8  L=4  ad=2.32  as=2.32  pd=16.58  ps=16.58
XMF5  fr1  IBP  fr2  VDD sky130_fd_pr__pfet_01v8_lvt W=8  L=4  ad=2.32  as=2.32  pd=16.58  ps=16.58
XMF6  fr2  IBP  VDD  VDD sky130_fd_pr__pfet_01v8_lvt W=8  L=4  ad=2.32  as=2.32  pd=16.58  ps=16.58

* cascodes
XMC1  DL   VBPC FL   VDD sky130_fd_pr__pfet_01v8_lvt W=4  L=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
XMC2  GATE VBPC FR   VDD sky130_fd_pr__pfet_01v8_lvt W=4  L=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
XMC3  DL   VBNC NL   VSS sky130_fd_pr__nfet_01v8     W=4  L=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
XMC4  GATE VBNC NR   VSS sky130_fd_pr__nfet_01v8     W=4  L=1  ad=1.16  as=1.16  pd=8.58   ps=8.58

* wide-swing mirror
* W=2 L=20 runs at about 0.2 V overdrive for the same reason as the folding sources
XMM1  NL   DL   VSS  VSS sky130_fd_pr__nfet_01v8     W=2  L=20 ad=0.58  as=0.58  pd=4.58   ps=4.58
XMM2  NR   DL   VSS  VSS sky130_fd_pr__nfet_01v8     W=2  L=20 ad=0.58  as=0.58  pd=4.58   ps=4.58

* integrating capacitor
* 36 pF in the high range, 12 pF in the low range once RANGE opens XMSC
XCIA1 GATE VSS  sky130_fd_pr__cap_mim_m3_1 W=55 L=55
XCIA2 GATE VSS  sky130_fd_pr__cap_mim_m3_1 W=55 L=55
XCIB1 GATE CB   sky130_fd_pr__cap_mim_m3_1 W=55 L=55
XCIB2 GATE CB   sky130_fd_pr__cap_mim_m3_1 W=55 L=55
XCIB3 GATE CB   sky130_fd_pr__cap_mim_m3_1 W=55 L=55
XCIB4 GATE CB   sky130_fd_pr__cap_mim_m3_1 W=55 L=55
XMSC  CB   RANGE VSS VSS sky130_fd_pr__nfet_01v8     W=10 L=0.15 ad=2.9  as=2.9   pd=20.58  ps=20.58

* ======================================================================
* sink
* ======================================================================

* W=60 L=1 carries 315 uA with the gate at 1.22 V at ss_cold, and leaks
* under 50 nA with the ota at its floor at ff and 125 C
XMS   IN   GATE SRC  VSS sky130_fd_pr__nfet_01v8     W=60 L=1  ad=17.4  as=17.4  pd=120.58 ps=120.58

* degeneration, 4.2 kOhm high range, 1 kOhm low range
* 4.2 kOhm keeps 0.4 V across the sink at 80 uA at ss_hot (res high, 125 C)
XRSA  SRC  MID  VSS sky130_fd_pr__res_high_po W=4 L=10
XRSB  MID  VSS  VSS sky130_fd_pr__res_high_po W=4 L=39.5
XMSR  MID  RANGEB VSS VSS sky130_fd_pr__nfet_01v8    W=20 L=0.15 ad=5.8  as=5.8   pd=40.58  ps=40.58

* ======================================================================
* low-range injection
* ======================================================================

* 15 uA into IN keeps the sink conducting at 0 to 5 uA of ambient
* L=1 on the switch keeps its leakage into IN low in the high range
XMJS  INJ  RANGE VDD VDD sky130_fd_pr__pfet_01v8     W=20 L=1  ad=5.8   as=5.8   pd=40.58  ps=40.58
XMJ   IN   IBP  INJ  VDD sky130_fd_pr__pfet_01v8_lvt W=66 L=4  ad=19.14 as=19.14 pd=132.58 ps=132.58

* ======================================================================
* range inverter
* ======================================================================

XMRP  RANGEB RANGE VDD VDD sky130_fd_pr__pfet_01v8   W=2  L=0.15 ad=0.58 as=0.58  pd=4.58   ps=4.58
XMRN  RANGEB RANGE VSS VSS sky130_fd_pr__nfet_01v8   W=1  L=0.15 ad=0.29 as=0.29  pd=2.58   ps=2.58

* wire load estimates, removed once drawn
CW1 IN   VSS 10f
CW2 GATE VSS 10f
CW3 LP   VSS 5f
CW4 FL   VSS 5f
CW5 FR   VSS 5f
CW6 SRC  VSS 5f

.ends arlight_loop
