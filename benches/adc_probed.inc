* ----------------------------------------------------------------------
* adc_probed.inc  ADC driver with its three loops brought out
* ----------------------------------------------------------------------
* Built from its blocks as in arlight_adc.spice, so that a bench can
* inject between the two sides of each loop: the summing nodes and the
* amplifier's inputs (SPA to SPB, SNA to SNB), the common-mode control
* (CMA to CMB) and the follower's output and inverting input (FA to FB).
.include ../cells/arlight_adc_amp.spice
.include ../cells/arlight_adc_cmfb.spice
.include ../cells/arlight_adc_buf.spice

.subckt adc_probed VDD VSS OUT VREF VOCM IBIAS OUTP OUTN SPA SPB SNA SNB CMA CMB FA FB

* power-down and bias, running
XMPI  PDB   PD    VDD  VDD sky130_fd_pr__pfet_01v8 W=2  L=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMNI  PDB   PD    VSS  VSS sky130_fd_pr__nfet_01v8 W=1  L=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
rpd   PD    VSS   1 noisy=0
XMR   PB    IBIAS nr   VSS sky130_fd_pr__nfet_01v8 W=4  L=2    ad=1.16 as=1.16 pd=8.58  ps=8.58
XMRS  nr    PDB   VSS  VSS sky130_fd_pr__nfet_01v8 W=4  L=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMP0  PB    PB    VDD  VDD sky130_fd_pr__pfet_01v8 W=16 L=2    ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP1  IBA   PB    VDD  VDD sky130_fd_pr__pfet_01v8 W=16 L=2    ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP2  IBA   PB    VDD  VDD sky130_fd_pr__pfet_01v8 W=16 L=2    ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP3  IBF   PB    VDD  VDD sky130_fd_pr__pfet_01v8 W=16 L=2    ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPU  PB    PDB   VDD  VDD sky130_fd_pr__pfet_01v8 W=1  L=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58

* blocks with their loops opened
XAMP  VDD VSS SPB  SNB  OUTP OUTN CMB CMR IBA PD PDB arlight_adc_amp
XCM   VDD VSS OUTP OUTN VOCM CMA  CMR IBA PD PDB     arlight_adc_cmfb
XBUF  VDD VSS VREF FB   FA   IBF PD PDB              arlight_adc_buf

* gain network
XRGP1 OUT   gp1  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRGP2 gp1   gp2  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRGP3 gp2   gp3  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRGP4 gp3   gp4  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRGP5 gp4   SPA  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRGN1 FA    gn1  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRGN2 gn1   gn2  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRGN3 gn2   gn3  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRGN4 gn3   gn4  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRGN5 gn4   SNA  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRFP1 OUTP  fp1  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRFP2 fp1   fp2  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRFP3 fp2   fp3  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRFP4 fp3   fp4  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRFP5 fp4   SPA  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRFN1 OUTN  fn1  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRFN2 fn1   fn2  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRFN3 fn2   fn3  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRFN4 fn3   fn4  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRFN5 fn4   SNA  VSS sky130_fd_pr__res_high_po W=2 L=11.07

* wire load estimates, as in arlight_adc
CW1 SPA   VSS 10f
CW2 SNA   VSS 10f
CW3 FA    VSS 10f
CW4 CMA   VSS 5f
CW6 CMR   VSS 5f
CW5 PB    VSS 5f
.ends adc_probed
