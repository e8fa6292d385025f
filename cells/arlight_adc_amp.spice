* ----------------------------------------------------------------------
* arlight_adc_amp.spice  two-stage fully differential ADC driver
* ----------------------------------------------------------------------
.subckt arlight_adc_amp VDD VSS INP INN OUTP OUTN CMC CMR IB PD PDB

* ======================================================================
* bias
* ======================================================================

* diode for the 10 uA from IB, the unit the tail counts in. W=8 keeps it
* in the same width regime as its wide copies, because narrow units were
* seen to copy 7 to 13% off
XMB0  IB    IB    VSS  VSS sky130_fd_pr__nfet_01v8        W=8     L=2    ad=2.32   as=2.32   pd=16.58  ps=16.58

* 1x copy that pulls the PMOS bias branch
XMB1  PC    IB    VSS  VSS sky130_fd_pr__nfet_01v8        W=8     L=2    ad=2.32   as=2.32   pd=16.58  ps=16.58

* PMOS unit, 10 uA, about 0.3 V of overdrive for low load noise
XMB2  PY    PB    VDD  VDD sky130_fd_pr__pfet_01v8_lvt    W=8     L=2    ad=2.32   as=2.32   pd=16.58  ps=16.58

* cascode replica at the folding-cascode density: the unit then sees the
* folding-node voltage, so the PMOS copies carry exact multiples of 10 uA
XMB3  PB    PC    PY   VDD sky130_fd_pr__pfet_01v8_lvt    W=5     L=0.5  ad=1.45   as=1.45   pd=10.58  ps=10.58

* the drop below PB sets the cascode gate and keeps the folding nodes
* about 0.4 V below VDD, above the native sources at 125 C
XRPC  PB    PC    VSS      sky130_fd_pr__res_high_po   W=1     L=60

* ======================================================================
* input stage
* ======================================================================

* tail 8x, 80 uA
XM0   TAIL  IB    VSS  VSS sky130_fd_pr__nfet_01v8        W=64    L=2    ad=18.56  as=18.56  pd=128.58 ps=128.58

* native pair, four W=10 L=0.5 copies a side because W=10 is the widest
* bin at L=0.5 and the offset sets the area, 10 uA each for about 0.6 mS
* a side
XM1A  FN    INP   TAIL VSS sky130_fd_pr__nfet_03v3_nvt    W=10    L=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
XM1B  FN    INP   TAIL VSS sky130_fd_pr__nfet_03v3_nvt    W=10    L=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
XM1C  FN    INP   TAIL VSS sky130_fd_pr__nfet_03v3_nvt    W=10    L=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
XM1D  FN    INP   TAIL VSS sky130_fd_pr__nfet_03v3_nvt    W=10    L=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
XM2A  FP    INN   TAIL VSS sky130_fd_pr__nfet_03v3_nvt    W=10    L=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
XM2B  FP    INN   TAIL VSS sky130_fd_pr__nfet_03v3_nvt    W=10    L=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
XM2C  FP    INN   TAIL VSS sky130_fd_pr__nfet_03v3_nvt    W=10    L=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
XM2D  FP    INN   TAIL VSS sky130_fd_pr__nfet_03v3_nvt    W=10    L=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58

* folding sources 6x PB, 60 uA
XM3N  FN    PB    VDD  VDD sky130_fd_pr__pfet_01v8_lvt    W=48    L=2    ad=13.92  as=13.92  pd=96.58  ps=96.58
XM3P  FP    PB    VDD  VDD sky130_fd_pr__pfet_01v8_lvt    W=48    L=2    ad=13.92  as=13.92  pd=96.58  ps=96.58

* PMOS cascodes, 20 uA, short L for a high folding-node pole
XM5N  XN    PC    FN   VDD sky130_fd_pr__pfet_01v8_lvt    W=10    L=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
XM5P  XP    PC    FP   VDD sky130_fd_pr__pfet_01v8_lvt    W=10    L=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58

* sinks copy the NCM diode 1:1, 20 uA. L=1 keeps the NCM pole out of the
* common-mode loop, and 0.2 V of degeneration cuts their flicker noise
XM9N  XN    NCM   SN   VSS sky130_fd_pr__nfet_01v8        W=8     L=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XM9P  XP    NCM   SP   VSS sky130_fd_pr__nfet_01v8        W=8     L=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XRSN  SN    VSS   VSS      sky130_fd_pr__res_high_po   W=1     L=30
XRSP  SP    VSS   VSS      sky130_fd_pr__res_high_po   W=1     L=30

* ======================================================================
* common-mode input
* ======================================================================

* 4x PB, 40 uA: the CMFB sense drains take 20 uA from CMC and the other
* 20 uA folds into the NCM diode, so the CMFB pair centres at every corner.
* The 1:1 mirror to the sinks halves the common-mode loop gain, which a
* 1:2 mirror had pushed to 37 deg of margin at ff_cold. XM11 is sized for
* 20 uA at the folding cascodes' density, so CMC sits at the folding level
XM10  CMC   PB    VDD  VDD sky130_fd_pr__pfet_01v8_lvt    W=32    L=2    ad=9.28   as=9.28   pd=64.58  ps=64.58
XM11  NCM   PC    CMC  VDD sky130_fd_pr__pfet_01v8_lvt    W=10    L=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
XM12  NCM   NCM   SC   VSS sky130_fd_pr__nfet_01v8        W=8     L=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
XRSC  SC    VSS   VSS      sky130_fd_pr__res_high_po   W=1     L=30

* replica of XM10 and XM11 for the CMFB reference drains, so both sides of
* the native pair see the same drain voltage at every corner. The cascode
* drain goes to VSS, and W=8 against 10 offsets the CMR drop that this
* larger drain voltage causes
XM13  CMR   PB    VDD  VDD sky130_fd_pr__pfet_01v8_lvt    W=32    L=2    ad=9.28   as=9.28   pd=64.58  ps=64.58
XM14  VSS   PC    CMR  VDD sky130_fd_pr__pfet_01v8_lvt    W=8     L=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58

* ======================================================================
* output stage
* ======================================================================

* common-source NMOS, 80 uA, W/L=40 for about 1 mS
XM7N  OUTN  XN    VSS  VSS sky130_fd_pr__nfet_01v8        W=20    L=0.5  ad=5.8    as=5.8    pd=40.58  ps=40.58
XM7P  OUTP  XP    VSS  VSS sky130_fd_pr__nfet_01v8        W=20    L=0.5  ad=5.8    as=5.8    pd=40.58  ps=40.58

* PMOS loads 8x PB, 80 uA
XM8N  OUTN  PB    VDD  VDD sky130_fd_pr__pfet_01v8_lvt    W=64    L=2    ad=18.56  as=18.56  pd=128.58 ps=128.58
XM8P  OUTP  PB    VDD  VDD sky130_fd_pr__pfet_01v8_lvt    W=64    L=2    ad=18.56  as=18.56  pd=128.58 ps=128.58

* Miller compensation, 0.65 pF with a 4.5k zero resistor
XRZN  XN    ZN    VSS      sky130_fd_pr__res_high_po   W=2     L=26
XRZP  XP    ZP    VSS      sky130_fd_pr__res_high_po   W=2     L=26
XCCN  ZN    OUTN           sky130_fd_pr__cap_mim_m3_1  W=18  L=18
XCCP  ZP    OUTP           sky130_fd_pr__cap_mim_m3_1  W=18  L=18

* ======================================================================
* power-down
* ======================================================================

* PD pulls X to VDD, so the output NMOS itself holds OUTP and OUTN at VSS
XS1   IB    PD    VSS  VSS sky130_fd_pr__nfet_01v8        W=0.42  L=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
XS2   PB    PDB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt    W=0.42  L=0.35 ad=0.122  as=0.122  pd=1.42   ps=1.42
XS10  PY    PDB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt    W=0.42  L=0.35 ad=0.122  as=0.122  pd=1.42   ps=1.42
XS3   TAIL  PDB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt    W=0.42  L=0.35 ad=0.122  as=0.122  pd=1.42   ps=1.42
XS4   FN    PDB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt    W=0.42  L=0.35 ad=0.122  as=0.122  pd=1.42   ps=1.42
XS5   FP    PDB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt    W=0.42  L=0.35 ad=0.122  as=0.122  pd=1.42   ps=1.42
XS6   XN    PDB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt    W=0.42  L=0.35 ad=0.122  as=0.122  pd=1.42   ps=1.42
XS7   XP    PDB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt    W=0.42  L=0.35 ad=0.122  as=0.122  pd=1.42   ps=1.42
XS8   CMC   PDB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt    W=0.42  L=0.35 ad=0.122  as=0.122  pd=1.42   ps=1.42
XS9   NCM   PD    VSS  VSS sky130_fd_pr__nfet_01v8        W=0.42  L=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
XS11  CMR   PDB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt    W=0.42  L=0.35 ad=0.122  as=0.122  pd=1.42   ps=1.42

* wire load estimates, removed once drawn
CW1    TAIL  VSS  10f
CW2    FN    VSS  10f
CW3    FP    VSS  10f
CW4    XN    VSS  10f
CW5    XP    VSS  10f
CW6    PB    VSS  5f
CW7    PC    VSS  5f
CW8    IB    VSS  5f
CW9    CMC   VSS  5f
CW10   NCM   VSS  5f
CW11   OUTN  VSS  20f
CW12   OUTP  VSS  20f
CW13   CMR   VSS  5f
.ends arlight_adc_amp
