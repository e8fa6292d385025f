* ----------------------------------------------------------------------
* arlight_feedback.spice  range-switched feedback network
* ----------------------------------------------------------------------
.subckt arlight_feedback VDD VSS IN OUT RANGE

* ======================================================================
* range inverter
* ======================================================================

XMIN  RANGEB RANGE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP  RANGEB RANGE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ======================================================================
* high range, 20 kOhm
* ======================================================================

* ten series units of the 2 kOhm unit
XRH1  OUT  NH1  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRH2  NH1  NH2  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRH3  NH2  NH3  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRH4  NH3  NH4  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRH5  NH4  NH5  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRH6  NH5  NH6  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRH7  NH6  NH7  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRH8  NH7  NH8  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRH9  NH8  NH9  VSS sky130_fd_pr__res_high_po W=2 L=11.07
XRH10 NH9  FH   VSS sky130_fd_pr__res_high_po W=2 L=11.07

* 0.45 pF, bottom plate on OUT
XCH   FH   OUT  sky130_fd_pr__cap_mim_m3_1 W=15 L=15

* switch unit
* L=0.9 is in the long-channel bin, where the off device still blocks
* with OUT at 0.31 V at 125 C. The 0.5 um bin has a threshold near
* -0.3 V there and leaks microamps. W=10 gives about 3% of the resistor
* at ss_cold.
XSH   FH   RANGE  IN VSS sky130_fd_pr__nfet_03v3_nvt W=10 L=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ======================================================================
* low range, 2 kOhm
* ======================================================================

XRL   OUT  FL   VSS sky130_fd_pr__res_high_po W=2 L=11.07

* 2.2 pF, bottom plate on OUT
* Sized at ss with low passives, where a small Miller capacitor lifts the
* amplifier's GBW as the second pole drops. 1.46 pF gave 15% overshoot there.
XCL   FL   OUT  sky130_fd_pr__cap_mim_m3_1 W=33 L=33

* ten copies of the switch unit
XSL1  FL   RANGEB IN VSS sky130_fd_pr__nfet_03v3_nvt W=10 L=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSL2  FL   RANGEB IN VSS sky130_fd_pr__nfet_03v3_nvt W=10 L=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSL3  FL   RANGEB IN VSS sky130_fd_pr__nfet_03v3_nvt W=10 L=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSL4  FL   RANGEB IN VSS sky130_fd_pr__nfet_03v3_nvt W=10 L=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSL5  FL   RANGEB IN VSS sky130_fd_pr__nfet_03v3_nvt W=10 L=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSL6  FL   RANGEB IN VSS sky130_fd_pr__nfet_03v3_nvt W=10 L=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSL7  FL   RANGEB IN VSS sky130_fd_pr__nfet_03v3_nvt W=10 L=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSL8  FL   RANGEB IN VSS sky130_fd_pr__nfet_03v3_nvt W=10 L=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSL9  FL   RANGEB IN VSS sky130_fd_pr__nfet_03v3_nvt W=10 L=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSL10 FL   RANGEB IN VSS sky130_fd_pr__nfet_03v3_nvt W=10 L=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends arlight_feedback
