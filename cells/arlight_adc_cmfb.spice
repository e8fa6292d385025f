* ----------------------------------------------------------------------
* arlight_adc_cmfb.spice  output common-mode sense for the ADC driver
* ----------------------------------------------------------------------
.subckt arlight_adc_cmfb VDD VSS OUTP OUTN VOCM CMC CMR IB PD PDB

* ======================================================================
* sense
* ======================================================================

* 48k a side loads the outputs lightly next to the 20k feedback path
XRSP  OUTP  CMS   VSS      sky130_fd_pr__res_high_po   W=1     L=150
XRSN  OUTN  CMS   VSS      sky130_fd_pr__res_high_po   W=1     L=150

* 0.25 pF across each removes the sense-node pole from the common-mode loop
XCSP  OUTP  CMS            sky130_fd_pr__cap_mim_m3_1  W=11   L=11
XCSN  OUTN  CMS            sky130_fd_pr__cap_mim_m3_1  W=11   L=11

* ======================================================================
* error pair
* ======================================================================

* diode on the amplifier's IB node, W=8 so that the wide tail copies it well.
* Sharing that node keeps the two tails on one gate voltage, because every
* current error between them reaches the output common mode
XMB0  IB    IB    VSS  VSS sky130_fd_pr__nfet_01v8     W=8     L=2    ad=2.32   as=2.32   pd=16.58  ps=16.58

* tail 4x, 40 uA: twice the pair gm divides the current errors at CMC
XMT   CT    IB    VSS  VSS sky130_fd_pr__nfet_01v8     W=32    L=2    ad=9.28   as=9.28   pd=64.58  ps=64.58

* native pair, two W=10 L=0.9 copies a side, the long bin for lower
* threshold mismatch. The sense side sinks from CMC and the reference side
* from CMR, its replica in the amplifier, because the native output
* resistance is low (gm/gds near 20)
XMSA  CMC   CMS   CT   VSS sky130_fd_pr__nfet_03v3_nvt W=10    L=0.9  ad=2.9    as=2.9    pd=20.58  ps=20.58
XMSB  CMC   CMS   CT   VSS sky130_fd_pr__nfet_03v3_nvt W=10    L=0.9  ad=2.9    as=2.9    pd=20.58  ps=20.58
XMRA  CMR   VOCM  CT   VSS sky130_fd_pr__nfet_03v3_nvt W=10    L=0.9  ad=2.9    as=2.9    pd=20.58  ps=20.58
XMRB  CMR   VOCM  CT   VSS sky130_fd_pr__nfet_03v3_nvt W=10    L=0.9  ad=2.9    as=2.9    pd=20.58  ps=20.58

* ======================================================================
* power-down
* ======================================================================

* CT goes to VDD, not VSS, so the natives see no drain-source voltage
XS1   IB    PD    VSS  VSS sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
XS2   CT    PDB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt W=0.42  L=0.35 ad=0.122  as=0.122  pd=1.42   ps=1.42

* wire load estimates, removed once drawn
CW1   CMS   VSS  10f
CW2   CT    VSS  10f
CW3   IB    VSS  5f
.ends arlight_adc_cmfb
