* ----------------------------------------------------------------------
* arlight_core.spice  transimpedance amplifier with range feedback
* ----------------------------------------------------------------------
.subckt arlight_core VDD VSS IN OUT VREF IB RANGE

XAMP  VDD VSS IN VREF OUT IB arlight_amp
XFB   VDD VSS IN OUT RANGE   arlight_feedback

* wire load estimates, removed once drawn
CW1   IN    VSS 20f
CW2   OUT   VSS 30f
CW3   VREF  VSS 10f
CW4   IB    VSS 5f
CW5   RANGE VSS 5f

.ends arlight_core
