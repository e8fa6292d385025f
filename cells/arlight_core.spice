* ----------------------------------------------------------------------
* arlight_core.spice  transimpedance amplifier with range feedback
* ----------------------------------------------------------------------
.subckt arlight_core VDD VSS IN OUT VREF IB RANGE PDB

XAMP  VDD VSS IN VREF OUT IB PDB arlight_amp
XFB   VDD VSS IN OUT RANGE   arlight_feedback

.ends arlight_core
