* ----------------------------------------------------------------------
* tops.inc  receiver tops with their wire load estimates
* ----------------------------------------------------------------------
* arlight and arlight_diff are LVS schematics of kit devices only, so the
* wires that their tops draw between the blocks are estimated here. Each
* estimate is at least the capacitance that the extracted top shows on
* that net.

* receiver pins
.subckt arlight_wires IN OUT VREF VSS
CW1 IN   VSS 15f
CW2 OUT  VSS 20f
CW3 VREF VSS 10f
.ends arlight_wires

* driver pins
.subckt arlight_diff_wires OUTP OUTN VOCM VSS
CW1 OUTP VSS 10f
CW2 OUTN VSS 10f
CW3 VOCM VSS 5f
.ends arlight_diff_wires

.subckt arlight_wired VDD VSS IN OUT VREF IBIAS RANGE PD
xtop   VDD VSS IN OUT VREF IBIAS RANGE PD arlight
xwires IN OUT VREF VSS                    arlight_wires
.ends arlight_wired

.subckt arlight_diff_wired VDD VDDO VSS IN OUT VREF IBIAS RANGE VOCM PD OUTP OUTN
xtop    VDD VDDO VSS IN OUT VREF IBIAS RANGE VOCM PD OUTP OUTN arlight_diff
xwires  IN OUT VREF VSS                                         arlight_wires
xdwires OUTP OUTN VOCM VSS                                      arlight_diff_wires
.ends arlight_diff_wired
