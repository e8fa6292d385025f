* ----------------------------------------------------------------------
* arlight_loop.spice  ambient-light cancellation loop
* ----------------------------------------------------------------------
.subckt arlight_loop VDD VSS IN OUT VREF IBN IBP RANGE PD PDB GATE BOOST

* ======================================================================
* bias
* ======================================================================

* nmos reference, five unit diodes at 2 uA each
* W=4 L=2 units so that series stacks of the same unit divide the current
XMND1  IBN    IBN    VSS    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMND2  IBN    IBN    VSS    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMND3  IBN    IBN    VSS    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMND4  IBN    IBN    VSS    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMND5  IBN    IBN    VSS    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58

* pmos reference, five unit diodes at 2 uA each
* lvt because a standard pmos needs 1.3 V of V_SG at ss_cold, which leaves
* IBP below the 0.35 V compliance of the bias block
XMPD1  IBP    IBP    VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=8   L=4    ad=2.32  as=2.32  pd=16.58  ps=16.58
XMPD2  IBP    IBP    VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=8   L=4    ad=2.32  as=2.32  pd=16.58  ps=16.58
XMPD3  IBP    IBP    VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=8   L=4    ad=2.32  as=2.32  pd=16.58  ps=16.58
XMPD4  IBP    IBP    VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=8   L=4    ad=2.32  as=2.32  pd=16.58  ps=16.58
XMPD5  IBP    IBP    VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=8   L=4    ad=2.32  as=2.32  pd=16.58  ps=16.58

* pmos cascode gate, 1 uA from two nmos units in series
* W=1 L=3 sets V_SG about 0.25 V above the cascodes, the folding sources' headroom
XMBP   VBPC   VBPC   VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=1   L=3    ad=0.29  as=0.29  pd=2.58   ps=2.58
XMBP1  VBPC   IBN    bp1    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMBP2  bp1    IBN    VSS    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58

* nmos cascode gate, 1 uA from two pmos units in series
* W=1 L=11 puts VBNC near 0.85 V, above the mirror's 0.2 V saturation voltage
XMBN   VBNC   VBNC   VSS    VSS sky130_fd_pr__nfet_01v8     W=1   L=11   ad=0.29  as=0.29  pd=2.58   ps=2.58
XMBN1  VBNC   IBP    bn1    VDD sky130_fd_pr__pfet_01v8_lvt W=8   L=4    ad=2.32  as=2.32  pd=16.58  ps=16.58
XMBN2  bn1    IBP    VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=8   L=4    ad=2.32  as=2.32  pd=16.58  ps=16.58

* ======================================================================
* low-pass filter of OUT
* ======================================================================

* two sections of 30 kOhm and 5 pF, poles at 405 kHz and 2.8 MHz. A lone
* 100 ns run of the Manchester stream leaves about 40 % less on LP than
* through one 40 kOhm and 10 pF section, which keeps the data inside half
* the boost's dead zone at the low-passive corners.
XRLP1  OUT    LP1    VSS    sky130_fd_pr__res_high_po   W=2 L=184
XCLP1  LP1    VSS    sky130_fd_pr__cap_mim_m3_1  W=49.5 L=49.5
XRLP2  LP1    LP     VSS    sky130_fd_pr__res_high_po   W=2 L=184
XCLP2  LP     VSS    sky130_fd_pr__cap_mim_m3_1  W=49.5 L=49.5

* ======================================================================
* error ota
* ======================================================================

* tail, five nmos units in series for 0.4 uA
XMT1   TAIL   IBN    t1     VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMT2   t1     IBN    t2     VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMT3   t2     IBN    t3     VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMT4   t3     IBN    t4     VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMT5   t4     IBN    VSS    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58

* input pair
* lvt nmos in weak inversion leaves 0.3 V for the tail at VREF = 0.81 V.
* A pmos pair would need more V_SG than the 0.81 V above VREF at ss_cold.
* 0.2 uA each gives g_m near 5 uS, and 40 um2 keeps the pair's offset near 1 mV
XMI1   FL     VREF   TAIL   VSS sky130_fd_pr__nfet_01v8_lvt W=10  L=4    ad=2.9   as=2.9   pd=20.58  ps=20.58
XMI2   FR     LP     TAIL   VSS sky130_fd_pr__nfet_01v8_lvt W=10  L=4    ad=2.9   as=2.9   pd=20.58  ps=20.58

* folding sources, three pmos units in series for 0.67 uA
* the long stack keeps g_m/I low, so their mismatch adds little offset
XMF1   FL     IBP    fl1    VDD sky130_fd_pr__pfet_01v8_lvt W=8   L=4    ad=2.32  as=2.32  pd=16.58  ps=16.58
XMF2   fl1    IBP    fl2    VDD sky130_fd_pr__pfet_01v8_lvt W=8   L=4    ad=2.32  as=2.32  pd=16.58  ps=16.58
XMF3   fl2    IBP    VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=8   L=4    ad=2.32  as=2.32  pd=16.58  ps=16.58
XMF4   FR     IBP    fr1    VDD sky130_fd_pr__pfet_01v8_lvt W=8   L=4    ad=2.32  as=2.32  pd=16.58  ps=16.58
XMF5   fr1    IBP    fr2    VDD sky130_fd_pr__pfet_01v8_lvt W=8   L=4    ad=2.32  as=2.32  pd=16.58  ps=16.58
XMF6   fr2    IBP    VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=8   L=4    ad=2.32  as=2.32  pd=16.58  ps=16.58

* cascodes
XMC1   DL     VBPC   FL     VDD sky130_fd_pr__pfet_01v8_lvt W=4   L=1    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMC2   GATE   VBPC   FR     VDD sky130_fd_pr__pfet_01v8_lvt W=4   L=1    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMC3   DL     VBNC   NL     VSS sky130_fd_pr__nfet_01v8     W=4   L=1    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMC4   GATE   VBNC   NR     VSS sky130_fd_pr__nfet_01v8     W=4   L=1    ad=1.16  as=1.16  pd=8.58   ps=8.58

* wide-swing mirror
* W=2 L=20 runs at about 0.2 V overdrive for the same reason as the folding sources
XMM1   NL     DL     VSS    VSS sky130_fd_pr__nfet_01v8     W=2   L=20   ad=0.58  as=0.58  pd=4.58   ps=4.58
XMM2   NR     DL     VSS    VSS sky130_fd_pr__nfet_01v8     W=2   L=20   ad=0.58  as=0.58  pd=4.58   ps=4.58

* integrating capacitor
* 36 pF in the high range, 12 pF in the low range once RANGE opens XMSC
XCIA1  GATE   VSS    sky130_fd_pr__cap_mim_m3_1  W=55 L=55
XCIA2  GATE   VSS    sky130_fd_pr__cap_mim_m3_1  W=55 L=55
XCIB1  GATE   CB     sky130_fd_pr__cap_mim_m3_1  W=55 L=55
XCIB2  GATE   CB     sky130_fd_pr__cap_mim_m3_1  W=55 L=55
XCIB3  GATE   CB     sky130_fd_pr__cap_mim_m3_1  W=55 L=55
XCIB4  GATE   CB     sky130_fd_pr__cap_mim_m3_1  W=55 L=55
XMSC   CB     RANGE  VSS    VSS sky130_fd_pr__nfet_01v8     W=10  L=0.15 ad=2.9   as=2.9   pd=20.58  ps=20.58

* ======================================================================
* sink
* ======================================================================

* W=60 L=1 carries 315 uA with the gate at 1.22 V at ss_cold, and leaks
* under 50 nA with the ota at its floor at ff and 125 C
XMS    IN     GATE   SRC    VSS sky130_fd_pr__nfet_01v8     W=60  L=1    ad=17.4  as=17.4  pd=120.58 ps=120.58

* degeneration, 4.2 kOhm high range, 1 kOhm low range
* 4.2 kOhm keeps 0.4 V across the sink at 80 uA at ss_hot (res high, 125 C)
XRSA   SRC    MID    VSS    sky130_fd_pr__res_high_po   W=4 L=10
XRSB   MID    VSS    VSS    sky130_fd_pr__res_high_po   W=4 L=39.5
XMSR   MID    RANGEB VSS    VSS sky130_fd_pr__nfet_01v8     W=20  L=0.15 ad=5.8   as=5.8   pd=40.58  ps=40.58

* ======================================================================
* low-range injection
* ======================================================================

* 15 uA into IN keeps the sink conducting at 0 to 5 uA of ambient
* L=1 on the switch keeps its leakage into IN low in the high range
XMJS   INJ    RANGE  VDD    VDD sky130_fd_pr__pfet_01v8     W=20  L=1    ad=5.8   as=5.8   pd=40.58  ps=40.58
XMJ    IN     IBP    INJ    VDD sky130_fd_pr__pfet_01v8_lvt W=66  L=4    ad=19.14 as=19.14 pd=132.58 ps=132.58

* ======================================================================
* range inverter
* ======================================================================

XMRP   RANGEB RANGE  VDD    VDD sky130_fd_pr__pfet_01v8     W=2   L=0.15 ad=0.58  as=0.58  pd=4.58   ps=4.58
XMRN   RANGEB RANGE  VSS    VSS sky130_fd_pr__nfet_01v8     W=1   L=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58

* ======================================================================
* acquisition boost
* ======================================================================

* Each side compares one pair current with a threshold that exceeds a tail
* by a small fixed current, so the dead zone is that current times the
* degeneration. Inside it the output diode is held off and BOOST carries
* leakage only.

* discharge tails, four chains of six IBN units each
XMDA1  DSA    IBN    da1    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDA2  da1    IBN    da2    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDA3  da2    IBN    da3    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDA4  da3    IBN    da4    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDA5  da4    IBN    da5    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDA6  da5    IBN    VSS    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDA7  DSA    IBN    da6    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDA8  da6    IBN    da7    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDA9  da7    IBN    da8    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDA10 da8    IBN    da9    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDA11 da9    IBN    da10   VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDA12 da10   IBN    VSS    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDA13 DSA    IBN    da11   VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDA14 da11   IBN    da12   VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDA15 da12   IBN    da13   VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDA16 da13   IBN    da14   VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDA17 da14   IBN    da15   VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDA18 da15   IBN    VSS    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDA19 DSA    IBN    da16   VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDA20 da16   IBN    da17   VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDA21 da17   IBN    da18   VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDA22 da18   IBN    da19   VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDA23 da19   IBN    da20   VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDA24 da20   IBN    VSS    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDB1  DSB    IBN    db1    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDB2  db1    IBN    db2    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDB3  db2    IBN    db3    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDB4  db3    IBN    db4    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDB5  db4    IBN    db5    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDB6  db5    IBN    VSS    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDB7  DSB    IBN    db6    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDB8  db6    IBN    db7    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDB9  db7    IBN    db8    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDB10 db8    IBN    db9    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDB11 db9    IBN    db10   VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDB12 db10   IBN    VSS    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDB13 DSB    IBN    db11   VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDB14 db11   IBN    db12   VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDB15 db12   IBN    db13   VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDB16 db13   IBN    db14   VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDB17 db14   IBN    db15   VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDB18 db15   IBN    VSS    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDB19 DSB    IBN    db16   VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDB20 db16   IBN    db17   VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDB21 db17   IBN    db18   VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDB22 db18   IBN    db19   VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDB23 db19   IBN    db20   VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDB24 db20   IBN    VSS    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58

* discharge pair, lvt nmos for LP above VREF
* The VREF side leaves its tail 0.3 V at ss_cold, and the LP side's source
* rises with LP.
XMDP1  DDA    LP     DSA    VSS sky130_fd_pr__nfet_01v8_lvt W=40  L=1    ad=11.6  as=11.6  pd=80.58  ps=80.58
XMDP2  VDD    VREF   DSB    VSS sky130_fd_pr__nfet_01v8_lvt W=40  L=1    ad=11.6  as=11.6  pd=80.58  ps=80.58

* discharge degeneration, twelve units for about 0.56 MOhm
XRD1   DSA    dr1    VSS    sky130_fd_pr__res_high_po   W=1.41 L=200
XRD2   dr1    dr2    VSS    sky130_fd_pr__res_high_po   W=1.41 L=200
XRD3   dr2    dr3    VSS    sky130_fd_pr__res_high_po   W=1.41 L=200
XRD4   dr3    dr4    VSS    sky130_fd_pr__res_high_po   W=1.41 L=200
XRD5   dr4    dr5    VSS    sky130_fd_pr__res_high_po   W=1.41 L=200
XRD6   dr5    dr6    VSS    sky130_fd_pr__res_high_po   W=1.41 L=200
XRD7   dr6    dr7    VSS    sky130_fd_pr__res_high_po   W=1.41 L=200
XRD8   dr7    dr8    VSS    sky130_fd_pr__res_high_po   W=1.41 L=200
XRD9   dr8    dr9    VSS    sky130_fd_pr__res_high_po   W=1.41 L=200
XRD10  dr9    dr10   VSS    sky130_fd_pr__res_high_po   W=1.41 L=200
XRD11  dr10   dr11   VSS    sky130_fd_pr__res_high_po   W=1.41 L=200
XRD12  dr11   DSB    VSS    sky130_fd_pr__res_high_po   W=1.41 L=200

* discharge pair current to the threshold node
XMDM1  DDA    DDA    VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=24  L=18   ad=6.96  as=6.96  pd=48.58  ps=48.58
XMDM2  DTH    DDA    VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=24  L=18   ad=6.96  as=6.96  pd=48.58  ps=48.58

* discharge threshold, the tail's chains and one chain of twelve units
XMDH1  DTH    IBN    dh1    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDH2  dh1    IBN    dh2    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDH3  dh2    IBN    dh3    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDH4  dh3    IBN    dh4    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDH5  dh4    IBN    dh5    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDH6  dh5    IBN    VSS    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDH7  DTH    IBN    dh6    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDH8  dh6    IBN    dh7    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDH9  dh7    IBN    dh8    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDH10 dh8    IBN    dh9    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDH11 dh9    IBN    dh10   VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDH12 dh10   IBN    VSS    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDH13 DTH    IBN    dh11   VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDH14 dh11   IBN    dh12   VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDH15 dh12   IBN    dh13   VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDH16 dh13   IBN    dh14   VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDH17 dh14   IBN    dh15   VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDH18 dh15   IBN    VSS    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDH19 DTH    IBN    dh16   VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDH20 dh16   IBN    dh17   VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDH21 dh17   IBN    dh18   VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDH22 dh18   IBN    dh19   VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDH23 dh19   IBN    dh20   VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDH24 dh20   IBN    VSS    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDZ1  DTH    IBN    dz1    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDZ2  dz1    IBN    dz2    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDZ3  dz2    IBN    dz3    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDZ4  dz3    IBN    dz4    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDZ5  dz4    IBN    dz5    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDZ6  dz5    IBN    dz6    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDZ7  dz6    IBN    dz7    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDZ8  dz7    IBN    dz8    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDZ9  dz8    IBN    dz9    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDZ10 dz9    IBN    dz10   VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDZ11 dz10   IBN    dz11   VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDZ12 dz11   IBN    VSS    VSS sky130_fd_pr__nfet_01v8     W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58

* discharge output mirror, 1:5 high range, 2:5 low range
XMDO0  DTH    DTH    VSS    VSS sky130_fd_pr__nfet_01v8     W=2   L=4    ad=0.58  as=0.58  pd=4.58   ps=4.58
XMDO1  BOOST  DTH    VSS    VSS sky130_fd_pr__nfet_01v8     W=2   L=4    ad=0.58  as=0.58  pd=4.58   ps=4.58
XMDO2  BOOST  DTH    VSS    VSS sky130_fd_pr__nfet_01v8     W=2   L=4    ad=0.58  as=0.58  pd=4.58   ps=4.58
XMDO3  BOOST  DTH    VSS    VSS sky130_fd_pr__nfet_01v8     W=2   L=4    ad=0.58  as=0.58  pd=4.58   ps=4.58
XMDO4  BOOST  DTH    VSS    VSS sky130_fd_pr__nfet_01v8     W=2   L=4    ad=0.58  as=0.58  pd=4.58   ps=4.58
XMDO5  BOOST  DTH    VSS    VSS sky130_fd_pr__nfet_01v8     W=2   L=4    ad=0.58  as=0.58  pd=4.58   ps=4.58
XMDL   DTH    DTH    dls    VSS sky130_fd_pr__nfet_01v8     W=2   L=4    ad=0.58  as=0.58  pd=4.58   ps=4.58
XMDS   dls    RANGEB VSS    VSS sky130_fd_pr__nfet_01v8     W=1   L=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMDE   DTH    ENB    VSS    VSS sky130_fd_pr__nfet_01v8     W=1   L=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58

* charge tails, one long lvt device each, sized as two chains of three units
* The nmos side keeps stacks of the IBN unit, since a long nfet_01v8 carries
* nearly twice the unit's current, while a long lvt pmos stays within 10%.
XMCA   CSA    IBP    VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=24  L=18   ad=6.96  as=6.96  pd=48.58  ps=48.58
XMCB   CSB    IBP    VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=24  L=18   ad=6.96  as=6.96  pd=48.58  ps=48.58

* charge pair, lvt pmos for LP below VREF
* Each device sits in its own well tied to its source. The lower V_SG
* leaves the tails 0.2 V at ss_cold.
XMCP1  CDA    LP     CSA    CSA sky130_fd_pr__pfet_01v8_lvt W=100 L=0.5  ad=29    as=29    pd=200.58 ps=200.58
XMCP2  VSS    VREF   CSB    CSB sky130_fd_pr__pfet_01v8_lvt W=100 L=0.5  ad=29    as=29    pd=200.58 ps=200.58

* charge degeneration
XRC1   CSA    cr1    VSS    sky130_fd_pr__res_high_po   W=1.41 L=200
XRC2   cr1    cr2    VSS    sky130_fd_pr__res_high_po   W=1.41 L=200
XRC3   cr2    cr3    VSS    sky130_fd_pr__res_high_po   W=1.41 L=200
XRC4   cr3    cr4    VSS    sky130_fd_pr__res_high_po   W=1.41 L=200
XRC5   cr4    cr5    VSS    sky130_fd_pr__res_high_po   W=1.41 L=200
XRC6   cr5    cr6    VSS    sky130_fd_pr__res_high_po   W=1.41 L=200
XRC7   cr6    cr7    VSS    sky130_fd_pr__res_high_po   W=1.41 L=200
XRC8   cr7    cr8    VSS    sky130_fd_pr__res_high_po   W=1.41 L=200
XRC9   cr8    cr9    VSS    sky130_fd_pr__res_high_po   W=1.41 L=200
XRC10  cr9    cr10   VSS    sky130_fd_pr__res_high_po   W=1.41 L=200
XRC11  cr10   cr11   VSS    sky130_fd_pr__res_high_po   W=1.41 L=200
XRC12  cr11   CSB    VSS    sky130_fd_pr__res_high_po   W=1.41 L=200

* charge pair current to the threshold node
* A diode would hold CDA near 0.5 V and push the LP side into triode with
* LP near VSS at ss_hot. XMCK1 holds CDA near 0.2 V instead, and XMCM1
* carries the pair current plus the 0.4 uA of XMCF, which XMCY returns.
* XMCK2 gives XMCM2 the same drain voltage.
XMCM1  CDA    CG     VSS    VSS sky130_fd_pr__nfet_01v8     W=24  L=18   ad=6.96  as=6.96  pd=48.58  ps=48.58
XMCM2  CX     CG     VSS    VSS sky130_fd_pr__nfet_01v8     W=24  L=18   ad=6.96  as=6.96  pd=48.58  ps=48.58
XMCK1  CG     VBNC   CDA    VSS sky130_fd_pr__nfet_01v8     W=1   L=4    ad=0.29  as=0.29  pd=2.58   ps=2.58
XMCK2  CTH    VBNC   CX     VSS sky130_fd_pr__nfet_01v8     W=4   L=4    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMCF   CG     IBP    VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=8   L=20   ad=2.32  as=2.32  pd=16.58  ps=16.58

* charge threshold, a copy of the tail, the dead-zone device and the
* return of XMCF
XMCH   CTH    IBP    VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=24  L=18   ad=6.96  as=6.96  pd=48.58  ps=48.58
XMCZ   CTH    IBP    VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=3   L=18   ad=0.87  as=0.87  pd=6.58   ps=6.58
XMCY   CTH    IBP    VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=8   L=20   ad=2.32  as=2.32  pd=16.58  ps=16.58

* charge output mirror, 1:5 high range, 2:5 low range
XMCO0  CTH    CTH    VDD    VDD sky130_fd_pr__pfet_01v8     W=4   L=4    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMCO1  BOOST  CTH    VDD    VDD sky130_fd_pr__pfet_01v8     W=4   L=4    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMCO2  BOOST  CTH    VDD    VDD sky130_fd_pr__pfet_01v8     W=4   L=4    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMCO3  BOOST  CTH    VDD    VDD sky130_fd_pr__pfet_01v8     W=4   L=4    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMCO4  BOOST  CTH    VDD    VDD sky130_fd_pr__pfet_01v8     W=4   L=4    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMCO5  BOOST  CTH    VDD    VDD sky130_fd_pr__pfet_01v8     W=4   L=4    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMCL   CTH    CTH    cls    VDD sky130_fd_pr__pfet_01v8     W=4   L=4    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMCS   cls    RANGE  VDD    VDD sky130_fd_pr__pfet_01v8     W=2   L=0.5  ad=0.58  as=0.58  pd=4.58   ps=4.58
XMCE   CTH    EN     VDD    VDD sky130_fd_pr__pfet_01v8     W=1   L=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58

* ======================================================================
* boost enable
* ======================================================================

* 0.4 uA into 2.5 pF reaches the inverter threshold about 5 us after PD
* falls or VDD rises, once the core and LP have recovered.
XMER1  RAMP   IBP    er1    VDD sky130_fd_pr__pfet_01v8_lvt W=8   L=4    ad=2.32  as=2.32  pd=16.58  ps=16.58
XMER2  er1    IBP    er2    VDD sky130_fd_pr__pfet_01v8_lvt W=8   L=4    ad=2.32  as=2.32  pd=16.58  ps=16.58
XMER3  er2    IBP    er3    VDD sky130_fd_pr__pfet_01v8_lvt W=8   L=4    ad=2.32  as=2.32  pd=16.58  ps=16.58
XMER4  er3    IBP    er4    VDD sky130_fd_pr__pfet_01v8_lvt W=8   L=4    ad=2.32  as=2.32  pd=16.58  ps=16.58
XMER5  er4    IBP    VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=8   L=4    ad=2.32  as=2.32  pd=16.58  ps=16.58
XCER   RAMP   VSS    sky130_fd_pr__cap_mim_m3_1  W=35 L=35
XMEZ   RAMP   PD     VSS    VSS sky130_fd_pr__nfet_01v8     W=1   L=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMEP1  ENB    RAMP   VDD    VDD sky130_fd_pr__pfet_01v8     W=1   L=1    ad=0.29  as=0.29  pd=2.58   ps=2.58
XMEN1  ENB    RAMP   VSS    VSS sky130_fd_pr__nfet_01v8     W=1   L=1    ad=0.29  as=0.29  pd=2.58   ps=2.58
XMEP2  EN     ENB    VDD    VDD sky130_fd_pr__pfet_01v8     W=1   L=1    ad=0.29  as=0.29  pd=2.58   ps=2.58
XMEN2  EN     ENB    VSS    VSS sky130_fd_pr__nfet_01v8     W=1   L=1    ad=0.29  as=0.29  pd=2.58   ps=2.58

* ======================================================================
* power-down
* ======================================================================

* bias and cascode gates to their off rails
XMPN1  IBN    PD     VSS    VSS sky130_fd_pr__nfet_01v8     W=1   L=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMPN2  VBNC   PD     VSS    VSS sky130_fd_pr__nfet_01v8     W=1   L=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMPN3  DL     PD     VSS    VSS sky130_fd_pr__nfet_01v8     W=1   L=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMPN4  NL     PD     VSS    VSS sky130_fd_pr__nfet_01v8     W=1   L=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMPN7  CG     PD     VSS    VSS sky130_fd_pr__nfet_01v8     W=1   L=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMPP1  IBP    PDB    VDD    VDD sky130_fd_pr__pfet_01v8     W=1   L=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMPP2  VBPC   PDB    VDD    VDD sky130_fd_pr__pfet_01v8     W=1   L=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58

* FR low and NR high reverse-bias the cascodes on GATE, so that GATE leaks
* picoamperes at 125 C.
XMPN5  FL     PD     VSS    VSS sky130_fd_pr__nfet_01v8     W=1   L=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMPN6  FR     PD     VSS    VSS sky130_fd_pr__nfet_01v8     W=1   L=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMPP3  NR     PDB    VDD    VDD sky130_fd_pr__pfet_01v8     W=1   L=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58

.ends arlight_loop
