* ----------------------------------------------------------------------
* arlight_adc_buf.spice  VREF follower amplifier for the ADC driver
* ----------------------------------------------------------------------
.subckt arlight_adc_buf VDD VSS INP INN OUT IB PD PDB

* ======================================================================
* bias
* ======================================================================

* diode for the 10 uA into IB, the unit for tail and sink
XMB   IB    IB    VSS  VSS  sky130_fd_pr__nfet_01v8     W=8   L=1   ad=2.32   as=2.32   pd=16.58  ps=16.58

* 4x the diode, 40 uA, about 0.1 V of saturation voltage
XMT   TAIL  IB    VSS  VSS  sky130_fd_pr__nfet_01v8     W=32  L=1   ad=9.28   as=9.28   pd=64.58  ps=64.58

* ======================================================================
* input stage
* ======================================================================

* lvt pair in weak inversion, gm sets the 1 MHz noise, leaves 0.3 V of tail at ss_cold
XM1   MIR   INN   TAIL VSS  sky130_fd_pr__nfet_01v8_lvt W=100 L=0.5 ad=29     as=29     pd=200.58 ps=200.58
XM2   X1    INP   TAIL VSS  sky130_fd_pr__nfet_01v8_lvt W=100 L=0.5 ad=29     as=29     pd=200.58 ps=200.58

* lvt mirror keeps the pair out of triode at ss_cold, same density as XM5
XM3   MIR   MIR   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt W=24  L=0.5 ad=6.96   as=6.96   pd=48.58  ps=48.58
XM4   X1    MIR   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt W=24  L=0.5 ad=6.96   as=6.96   pd=48.58  ps=48.58

* ======================================================================
* output stage
* ======================================================================

* 1.75x the mirror for 35 uA at the mirror's density, so X1 rests at MIR
XM5   OUT   X1    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt W=42  L=0.5 ad=12.18  as=12.18  pd=84.58  ps=84.58

* sink, 3.5x the diode
XM6   OUT   G6    VSS  VSS  sky130_fd_pr__nfet_01v8     W=28  L=1   ad=8.12   as=8.12   pd=56.58  ps=56.58

* Couple X1 onto the sink gate above about 2 MHz so that the sink pushes with
* XM5. This nearly doubles the output gm that sets the output impedance.
XCB   X1    G6    sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XRB   IB    G6    VSS  sky130_fd_pr__res_high_po W=0.35 L=280

* ======================================================================
* compensation
* ======================================================================

* Miller capacitor, about 0.6 pF, the least that keeps 55 deg at ff_cold
XCC   CZ    OUT   sky130_fd_pr__cap_mim_m3_1 W=17 L=17

* about 3 kOhm, above 1/gm of XM5, puts the zero in the left half plane.
* A larger value loses phase at ss_cold, where the high-R corner and the
* negative temperature coefficient both raise it.
XRZ   X1    CZ    VSS  sky130_fd_pr__res_high_po W=0.69 L=5.5

* ======================================================================
* power-down switches
* ======================================================================

XSB   IB    PD    VSS  VSS  sky130_fd_pr__nfet_01v8     W=1   L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XSO   OUT   PD    VSS  VSS  sky130_fd_pr__nfet_01v8     W=2   L=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* Pull the tail high, not low. A low tail would let XM2, its gate at VREF,
* carry current from the raised X1.
XST   TAIL  PDB   VDD  VDD  sky130_fd_pr__pfet_01v8     W=1   L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XSM   MIR   PDB   VDD  VDD  sky130_fd_pr__pfet_01v8     W=1   L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XSX   X1    PDB   VDD  VDD  sky130_fd_pr__pfet_01v8     W=1   L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ======================================================================
* wire load estimates, removed once drawn
* ======================================================================

CW1   TAIL  VSS   10f
CW2   MIR   VSS   10f
CW3   X1    VSS   10f
CW4   OUT   VSS   20f
CW5   IB    VSS   10f
CW6   G6    VSS   5f
.ends arlight_adc_buf
