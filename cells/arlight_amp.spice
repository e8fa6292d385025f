* ----------------------------------------------------------------------
* arlight_amp.spice  two-stage Miller amplifier for the core
* ----------------------------------------------------------------------
.subckt arlight_amp VDD VSS INN INP OUT IB PDB

* ======================================================================
* bias
* ======================================================================

* diode for the 10 uA from IAMP, the unit that tail and sink count in
* L=1 W=8 keeps the copies near 0.1 V of saturation voltage
XMB   IB    IB    VSS  VSS sky130_fd_pr__nfet_01v8     W=8   L=1   ad=2.32   as=2.32   pd=16.58  ps=16.58

* tail, 18 units for 180 uA
* Wide and long so it needs under 0.1 V at ss_cold, where VREF leaves about 0.2 V.
XMT   TAIL  IB    VSS  VSS sky130_fd_pr__nfet_01v8     W=144 L=1   ad=41.76  as=41.76  pd=288.58 ps=288.58

* ======================================================================
* first stage
* ======================================================================

* input pair, INN on the diode side of the mirror
* W=120 L=0.5 runs 90 uA near weak inversion for gm and matching
XM1   DN    INN   TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=120 L=0.5 ad=34.8   as=34.8   pd=240.58 ps=240.58
XM2   X     INP   TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=120 L=0.5 ad=34.8   as=34.8   pd=240.58 ps=240.58

* mirror load
XM3   DN    DN    VDD  VDD sky130_fd_pr__pfet_01v8     W=29  L=0.5 ad=8.41   as=8.41   pd=58.58  ps=58.58
XM4   X     DN    VDD  VDD sky130_fd_pr__pfet_01v8     W=29  L=0.5 ad=8.41   as=8.41   pd=58.58  ps=58.58

* ======================================================================
* output stage
* ======================================================================

* common-source pmos
* W=197 is 6.8 mirror devices for 610 uA (520 uA sink plus 90 uA into the
* load at VREF), so its current density matches the mirror and the
* systematic offset is near zero.
XM5   OUT   X     VDD  VDD sky130_fd_pr__pfet_01v8     W=197 L=0.5 ad=57.13  as=57.13  pd=394.58 ps=394.58

* current-source load, 52 units for 520 uA
XM6   OUT   IB    VSS  VSS sky130_fd_pr__nfet_01v8     W=416 L=1   ad=120.64 as=120.64 pd=832.58 ps=832.58

* ======================================================================
* power-down
* ======================================================================

* X to VDD, so that XM5 is off while IB carries no current
* Minimum width at L=0.5 keeps the load on X and the leakage at 125 C small.
XMPD  X     PDB   VDD  VDD sky130_fd_pr__pfet_01v8     W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ======================================================================
* compensation
* ======================================================================

* about 1 kOhm puts the zero near the output pole
XRZ   X     NZ    VSS  sky130_fd_pr__res_high_po W=1 L=2

* 1.25 pF, bottom plate on OUT
XCC   NZ    OUT   sky130_fd_pr__cap_mim_m3_1 W=25 L=25

.ends arlight_amp
