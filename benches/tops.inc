* ----------------------------------------------------------------------
* tops.inc  receiver tops with their wire load estimates
* ----------------------------------------------------------------------
* arlight and arlight_diff are LVS schematics of kit devices only, so the
* wires that their tops draw between the blocks are estimated here. Each
* estimate is at least the capacitance that the extracted top shows on
* that net.

* receiver pins
* The drawn top shows 18, 15, 43, 40, 34 and 1 fF on these nets beyond what
* its extracted blocks carry. Its inner joins (GATE, PDB, IAMP, ILOOPN and
* ILOOPP, 7 to 36 fF each) cannot be reached from here and go without an
* estimate, against 0.1 pF to 36 pF already on each.
.subckt arlight_wires IN OUT VREF RANGE PD IBIAS VSS
CW1 IN    VSS 20f
CW2 OUT   VSS 20f
CW3 VREF  VSS 45f
CW4 RANGE VSS 40f
CW5 PD    VSS 35f
CW6 IBIAS VSS 1f
.ends arlight_wires

* driver pins
.subckt arlight_diff_wires OUTP OUTN VOCM VSS
CW1 OUTP VSS 10f
CW2 OUTN VSS 10f
CW3 VOCM VSS 5f
.ends arlight_diff_wires

.subckt arlight_wired VDD VSS IN OUT VREF IBIAS RANGE PD
xtop   VDD VSS IN OUT VREF IBIAS RANGE PD arlight
xwires IN OUT VREF RANGE PD IBIAS VSS      arlight_wires
.ends arlight_wired

.subckt arlight_diff_wired VDD VDDO VSS IN OUT VREF IBIAS RANGE VOCM PD OUTP OUTN
xtop    VDD VDDO VSS IN OUT VREF IBIAS RANGE VOCM PD OUTP OUTN arlight_diff
xwires  IN OUT VREF RANGE PD IBIAS VSS                          arlight_wires
xdwires OUTP OUTN VOCM VSS                                      arlight_diff_wires
.ends arlight_diff_wired
