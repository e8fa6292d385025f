* ----------------------------------------------------------------------
* arlight_adc.spice  differential ADC driver, gain 1
* ----------------------------------------------------------------------
.subckt arlight_adc VDD VSS OUT VREF VOCM IBIAS PD OUTP OUTN

* ======================================================================
* power-down and bias
* ======================================================================

XMPI  PDB   PD    VDD  VDD sky130_fd_pr__pfet_01v8 W=2  L=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMNI  PDB   PD    VSS  VSS sky130_fd_pr__nfet_01v8 W=1  L=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58

* copy of the receiver's IBIAS reference unit, cut at its source in power-down
XMR   PB    IBIAS nr   VSS sky130_fd_pr__nfet_01v8 W=4  L=2    ad=1.16 as=1.16 pd=8.58  ps=8.58
XMRS  nr    PDB   VSS  VSS sky130_fd_pr__nfet_01v8 W=4  L=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58

* pmos mirror, same unit as the receiver's bias block. The amplifier and
* the CMFB share one 20 uA node, so that their tails copy one gate voltage.
XMP0  PB    PB    VDD  VDD sky130_fd_pr__pfet_01v8 W=16 L=2    ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP1  IBA   PB    VDD  VDD sky130_fd_pr__pfet_01v8 W=16 L=2    ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP2  IBA   PB    VDD  VDD sky130_fd_pr__pfet_01v8 W=16 L=2    ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP3  IBF   PB    VDD  VDD sky130_fd_pr__pfet_01v8 W=16 L=2    ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPU  PB    PDB   VDD  VDD sky130_fd_pr__pfet_01v8 W=1  L=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ======================================================================
* amplifier, common-mode feedback and VREF follower
* ======================================================================

* OUTP falls as INP rises, so OUT and OUTP meet at INP
XAMP  VDD VSS SP   SN   OUTP OUTN CMC CMR IBA PD PDB arlight_adc_amp
XCM   VDD VSS OUTP OUTN VOCM CMC  CMR IBA PD PDB     arlight_adc_cmfb
XBUF  VDD VSS VREF VREFF VREFF IBF PD PDB           arlight_adc_buf

* ======================================================================
* gain network, 10 kOhm each as five 2 kOhm units
* ======================================================================

* input from OUT
XRGP1 OUT   gp1  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRGP2 gp1   gp2  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRGP3 gp2   gp3  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRGP4 gp3   gp4  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRGP5 gp4   SP   VSS sky130_fd_pr__res_high_po W=2 L=11.07

* input from the followed VREF
XRGN1 VREFF gn1  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRGN2 gn1   gn2  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRGN3 gn2   gn3  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRGN4 gn3   gn4  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRGN5 gn4   SN   VSS sky130_fd_pr__res_high_po W=2 L=11.07

* feedback
XRFP1 OUTP  fp1  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRFP2 fp1   fp2  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRFP3 fp2   fp3  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRFP4 fp3   fp4  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRFP5 fp4   SP   VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRFN1 OUTN  fn1  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRFN2 fn1   fn2  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRFN3 fn2   fn3  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRFN4 fn3   fn4  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRFN5 fn4   SN   VSS sky130_fd_pr__res_high_po W=2 L=11.07

* wire load estimates, removed once drawn
CW1 SP    VSS 10f
CW2 SN    VSS 10f
CW3 VREFF VSS 10f
CW4 CMC   VSS 5f
CW6 CMR   VSS 5f
CW5 PB    VSS 5f
.ends arlight_adc
