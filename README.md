# arlight-frontend

arlight is a photodiode receiver IP in SKY130 for data sent by factory LED
lighting. It is a shunt-feedback transimpedance amplifier with two ranges,
86 dBOhm and 66 dBOhm, chosen by a static RANGE pin, and it keeps at least
15 MHz of bandwidth from 1.62 to 1.98 V and from -40 to 125 C. Ambient light
is removed by a slow second loop: a low-pass filter senses OUT, an error OTA
integrates its difference from VREF onto a MIM capacitor, and that capacitor
drives an NMOS sink that pulls the ambient photocurrent out of IN. The
photodiode keeps its reverse bias at every light level, and only the AC
photocurrent flows through the feedback resistor. A boost beside the OTA
drives GATE hard once LP is more than about 0.1 V from VREF, so that a
large ambient step is acquired within microseconds, and is exactly zero
inside that dead zone, where data and normal operation keep LP. A PD pin
powers the IP down to leakage while GATE keeps the ambient's charge. A differential driver,
arlight_adc, turns OUT into OUTP and OUTN for a following ADC, with
OUTP - OUTN = VREF - OUT and its common mode set by a VOCM pin. The top cell
arlight_diff joins the receiver and the driver.

## 1 Block diagram

The receiver contains four blocks, and arlight_diff adds the driver. Both
are drawn below with the photodiode and loads of the testbench.

```
                 VDD
                  |
           photodiode (bench)
                  |
  IN  o-----------+------------+------------------------------------+
                  |            |            arlight_core            |
                  |            |   +--- arlight_feedback (RANGE) ---+
                  |            |   |   switches | 20k, 2k | Cf       |
                  |            +---|-(-)                             |
                  |                |      arlight_amp  >-------------+-----o OUT
                  |     VREF o-----|-(+)                                   |
                  |                +-----------------------------------+   |
   arlight_loop   |                                                        |
        sink  <---+--- gate <--- Cint <--- error OTA (-) <--- RC low-pass <-+
                            |              (+) <--- VREF             |
                            +--- boost, dead zone <--- LP - VREF ----+
   arlight_bias   IBIAS (10 uA) ---> cascoded mirrors ---> amp and loop
                  PD ---> every block: bias cut, X to VDD, GATE held

                         arlight_adc (supply pin VDDO)
  OUT  o--- Rg 10k ---+--- INP               OUTP ---+----o OUTP  (2 pF)
                      |         amplifier            |
                      +-------- Rf 10k --------------+
  VREF o- follower -- Rg 10k --+--- INN      OUTN ---+----o OUTN  (2 pF)
                               |                     |
                               +--- Rf 10k ----------+
                     CMFB: (OUTP + OUTN)/2 held at VOCM
```

The driver is a two-stage fully differential amplifier with gain 1, with a
native NMOS input pair because its summing nodes sit between 0.64 and 1.17 V
over the supply range, a folded-cascode first stage, common-mode feedback
through resistive sensing, and a two-stage follower that keeps the signal
current of the reference side's R_g out of the VREF pin. Its bias is a copy
of the receiver's IBIAS reference, and PD powers it down, with OUTP and OUTN
pulled to VSS.

The pins are listed in the following table.

| Pin   | Type      | Function |
|-------|-----------|----------|
| VDD   | supply    | 1.62 to 1.98 V |
| VSS   | ground    | |
| IN    | analog in | photodiode anode, held at VREF |
| OUT   | analog out| rests at VREF and falls with photocurrent, drives 2 pF in parallel with 10 kOhm |
| VREF  | analog in | half-supply reference, loads only gates |
| IBIAS | analog in | 10 uA into the pin |
| RANGE | digital in| VDD selects the high range (86 dBOhm), VSS the low range (66 dBOhm) |
| PD    | digital in| VDD powers the IP down, VSS runs it |

arlight_diff has these pins as well, listed in the following table.

| Pin   | Type      | Function |
|-------|-----------|----------|
| VDDO  | supply    | the driver's supply, at VDD |
| VOCM  | analog in | output common mode, VREF - 0.1 V to VREF + 0.1 V, loads only gates |
| PD    | digital in| the receiver's PD pin, which powers the driver down as well, with OUTP and OUTN at VSS |
| OUTP, OUTN | analog out | OUTP - OUTN = VREF - OUT, so the difference rises with light; each drives a steady 2 pF to VSS |

## 2 Results

The bias block, the core (the amplifier with its feedback network and range
inverter) and the cancellation loop are drawn, and every receiver figure
below simulates their extracted netlists, with the differential driver as a
transistor-level schematic. The top levels arlight and arlight_diff are
included as schematics, and the wires that the assembled top draws between
the blocks are estimated in benches/tops.inc, each estimate at least what
the extracted top shows on that net. The model_bandwidth row compares the
SystemVerilog model of section 3, fitted from block runs at each corner,
with the transistors. Where names the worst corner and condition.

<!-- results table: generated by doc/results_table.tcl, do not edit -->
Results of signoff run signoff/arlight.toml of commit 06de879 on 2026-12-23 (SIGNOFF PASS, CI run on a fresh clone), generated from its spec/table.md.
Rows marked extracted simulate the extracted arlight_bias, arlight_core and arlight_loop, with the schematics of arlight_adc where a bench holds them.

| Row | Limit | Worst | Where | From | Status |
|---|---|---|---|---|---|
| zt_high | at least 83, at most 89 | 87.934 dBOhm | ss_hot iamb=50u | extracted | met |
| zt_low | at least 63, at most 69 | 67.918 dBOhm | ss_hot iamb=50u | extracted | met |
| zt_step | at least 19.5, at most 20.5 | 19.904 dB | ff_cold iamb=0 | extracted | met |
| bandwidth | at least 15 | 17.196 MHz | ss_hot iamb=50u | extracted | met |
| noise | at most 20 | 12.003 nA | ss_hot_low_rc iamb=50u | extracted | met |
| offset | at least -30, at most 30 | 5.6717 mV | ss_hot iamb=0 sample 8 | extracted | met |
| ripple_high | at least 40 | 44.256 dB | ss_hot iamb=5u | extracted | met |
| ripple_low | at least 30 | 43.934 dB | ss_hot_low_rc iamb=5u | extracted | met |
| swing | at least 1 | 1.1495 Vpp | ff_cold temp=125 vdd=1.62 | extracted | met |
| thd | at most 1 | 0.17596 % | ff_cold temp=125 vdd=1.62 | extracted | met |
| supply_current | at most 2 | 0.9193 mA | tt | extracted | met |
| model_bandwidth | at least -10, at most 10 | 3.782 % | ss_hot_low_rc | model against extracted | met |
| link_typical | at most 0 | 0 | tt iamb=0 | extracted | met |
| link | at most 0 | 0 | tt iamb=0 | extracted | met |
| tia_stability | at most 15 | 12.445 % | ss_hot_low_rc iamb=0 | extracted | met |
| loop_stability | at least 45 | 76.555 deg | ss_cold iamb=50u | extracted | met |
| noise_dark | at most 8 | 6.2037 nA | ss_hot_low_rc iamb=0 | extracted | met (stretch) |
| psrr | at least 40 | 30.747 dB | ss_hot | extracted | missed (stretch) |
| area | no limit | 9209.8 um2 | the bounding box of arlight_core | extracted | measured (stretch) |
| ripple_low_mismatch | at least 30 | 43.442 dB | ss_hot iamb=5u sample 27 | extracted | met |
| offset_fast_hot | at least -30, at most 30 | 5.3983 mV | ff_cold iamb=0 temp=125 sample 8 | extracted | met |
| sink_leakage | at most 0.3 | 0.04197 uA | ff_cold temp=125 | extracted | met |
| powerup_time | at most 200 | 30.413 us | ss_cold | extracted | met |
| acquisition_time | at most 200 | 13.928 us | ss_hot | extracted | met |
| zt_step_mismatch | at least 19.5, at most 20.5 | 19.858 dB | tt iamb=0 sample 7 | extracted | met |
| model_bw | at least 15 | 17.426 MHz | ss_hot | model | met (stretch) |
| sink_range | at least 50 | 120.6 uA | ss_hot | block run of the loop | met |
| adc_gain | at least -0.5, at most 0.5 | -0.049653 dB | ss_hot_low_rc iamb=0 | extracted | met |
| adc_bandwidth | at least 15 | 15.705 MHz | ss_hot iamb=50u | extracted | met |
| adc_swing | at least 1 | 1.1422 Vpp | ff_cold temp=125 vdd=1.62 | extracted | met |
| adc_offset | at least -30, at most 30 | 24.897 mV | ss_hot iamb=50u sample 5 | extracted | met |
| adc_cm | at least -20, at most 20 | 15.871 mV | ss_cold iamb=0 sample 6 | extracted | met |
| adc_cm_shifted | at least -20, at most 20 | 13.75 mV | tt iamb=0 vocm_shift=-0.1 sample 6 | extracted | met |
| adc_stability_diff | at least 45 | 55.955 deg | ss_cold | extracted | met |
| adc_stability_cm | at least 45 | 66.569 deg | ss_hot_low_rc | extracted | met |
| adc_stability_follower | at least 45 | 61.186 deg | ss_cold | extracted | met |
| adc_noise | at most 20 | 14.784 nA | ss_hot_low_rc iamb=50u | extracted | met |
| adc_link | at most 0 | 0 | tt iamb=0 | extracted | met |
| adc_current | at most 0.6 | 0.53905 mA | tt | extracted | met (stretch) |
| adc_supply | at most 2 | 1.4583 mA | tt | extracted | met |
| pd_supply | at most 1 | 0.037674 uA | tt | extracted | met |
| pd_supply_corners | at most 1 | 0.1976 uA | ss_hot | extracted | met (stretch) |
| pd_ibias | at least 0.2 | 0.81647 V | ss_cold | extracted | met |
| pd_wake | at most 20 | 4.5035 us | ss_hot | extracted | met |
| adc_wake | at most 20 | 4.5035 us | ss_hot | extracted | met |
| acquisition_step | at most 10 | 9.1281 us | ss_hot | extracted | met |
| dead_zone | at least 80, at most 150 | 92.1 mV | ff_cold | block run of the loop | met |
| dead_zone_mismatch | at least 80, at most 150 | 89.1 mV | tt sample 15 | block run of the loop | met |
| boost_quiet | at most 40 | 34.025 mV | ff_cold iamb=50u | extracted | met |
| boost_quiet_full | at most 20 | 15.983 nA | ss_hot_low_rc iamb=50u | extracted | met |
| lp_peak_full | no limit | 48.876 mV | tt iamb=0 | extracted | measured (stretch) |
| boost_gain | no limit | 7.3364 uS | tt | block run of the loop | measured (stretch) |
| gate_shift | no limit | 2.1527 mV | tt temp=-40 vdd=1.62 | extracted | measured (stretch) |
<!-- end of results table -->

The adc rows judge the differential driver of section 1 on the same
testbenches, with OUT loaded by the driver as well as by the specification's
load, and its loop gains on a loop-probe testbench of their own. Each of
them is met at every corner it names. The tightest are adc_bandwidth, 15.7
against 15 MHz at ss_hot, and adc_offset, 24.9 against 30 mV over the
mismatch samples. The CI run named above took 22.2 minutes on 8 cores and
161 CPU minutes for the whole of .ci/run on an otherwise idle machine. Two
earlier runs of nearly the same testbenches took 27.5 and 29.9 minutes on
the same machine (design note 41). The runs
that read LP at set swings have a testbench of their own, link_full, so
that the link testbench carries only the two receivers with their drivers.

Power-down and the acquisition boost have rows of their own. In
power-down the receiver and the driver draw 0.04 uA at tt and at most
0.2 uA at the sign-off corners, where the hot corners have slow
transistors, from their supply pins, with IBIAS still fed and its pin at
least 0.8 V below VDD. With fast transistors at 125 C the driver's PMOS
leakage raises it to several microamperes. OUT is back within 30 mV of
VREF at most 4.6 us after PD falls, with the ambient unchanged during
power-down. A change of ambient while powered down is acquired again after
the wake, which takes several times longer. The boost brings OUT back
within 0.2 V of VREF at most 9.2 us after a 50 uA ambient step either way,
and its dead zone lies between 89 and 138 mV over the corners and 30
mismatch samples. Power-up with 50 uA of ambient now takes at most 31 us
and acquisition from the dark 14.0 us, against 110 and 73 us before the
boost, when the ambient arrived with a 1 ns edge instead of today's 1 us
edge. In the dark power-up takes longer, most of all in the low range at
the slow cold corner. The data stays clear of the boost:
PRBS-7 at 0.5 Vpp on OUT leaves at most 34.1 mV on LP against the 40 mV
that half the dead zone's floor allows, and at 1.0 Vpp on OUT the current
through the boost's output peaks at 16.0 nA against the 20 nA that defines
its edges, most of it GATE's start-up swing charging the wiring on BOOST.

The supply-rejection row is a stretch row and is missed in the high range,
because the photodiode's own capacitance to VDD injects supply ripple into
IN ahead of any rejection the amplifier can give. The items that are not
built or not met are listed in signoff/pending, which CI prints. The corner
crossings outside the sign-off corners were run by `make crossings` with the
extracted core (commit 8dbfca6, before the model) and are recorded in the
crossings document under doc/, the model's eye in the eye document, and the
datasheet with every figure by range is there too.

### 2.1 Drawn blocks

Each block is drawn by one Magic script under layout/ from the kit's device
generators, and `make layout` builds them under build/layout, followed by
the top, which places them and writes its LEF. Matching is set by placement.
The core's input pair stands in common-centroid order with a dummy at each
end, its PMOS mirror is interdigitated, and its eleven 2 kOhm units form one
array. In the bias block the reference stands between its copies in one row
with a dummy at each end, and the five source switches are one cell side by
side. In the loop the error amplifier's pair is in common-centroid order
with dummies, its mirror and folding sources are interdigitated, the six
integrating capacitor units form one array with the switched part in its
outer columns, the sink and its degeneration units share one row, and the
boost's tail and threshold units form one array beside their two resistor
arrays.

Each block and the top has a configuration of its own with zero DRC
errors in Magic's full rules and KLayout's deck, an LVS match and
extraction, and one row. Their figures from the CI run named above the
results table are given in the following table. LVS counts parallel
fingers as one device and drops shorted dummies, while the simulated
netlist holds every finger and dummy. The top's LEF is
build/layout/arlight.lef, and its pins lie on its boundary.

| Block | Area | Devices, LVS and simulated | Wiring capacitance | Own row, worst corner | Limit |
|---|---|---|---|---|---|
| arlight_bias | 1569 um2 (27.1 x 57.9 um) | 26 and 34 | 226 fF | bias_ratio 1.061 (ff_cold) | 0.98 to 1.08 |
| arlight_core | 9210 um2 (107.3 x 85.8 um) | 37 and 179 | 471 fF | core_bandwidth 17.17 MHz (ff_hot_high_rc) | at least 15 MHz |
| arlight_loop | 71,859 um2 (329.5 x 218.1 um) | 217 and 285 | 2528 fF | loop_gm 3.81 uS (ss_hot) | 3.2 to 6.4 uS |
| arlight (top) | 112,627 um2 (489.5 x 230.1 um) | 280 and 498 | 3511 fF | top_bandwidth 16.85 MHz (ff_hot_high_rc) | at least 15 MHz |

![Layout of arlight](doc/plots/layout_arlight.png)

![Layout of arlight_core](doc/plots/layout.png)

## 3 Model

model/arlight_model.sv is a timed real-number SystemVerilog model of the
whole receiver, both ranges and the cancellation loop, for Icarus Verilog
(`iverilog -g2012`). Its ports are a real photocurrent i_photo into IN, the
logic range_high, and OUT and VREF as reals. It advances every STEP_PS
(250 ps) by the trapezoidal rule, and reads its parameters from a file that
the model bench writes from block runs of the transistors at a corner: the
core as a two-port in each range, and the loop's low-pass, OTA, integrating
node and sink. The equations, the parameters and their block runs are in
section 9 of the datasheet.

A parameter file for a corner comes from one command:

```
signoff sim signoff/arlight.toml model --corner tt
```

It is left as build/signoff/arlight.sim.model/spec/model/tt/model.par, and
the same run prints the model's bandwidth against the transistors'. A
testbench at a higher level instantiates arlight_model, calls
`dut.start(path, i_dc)` once at time 0, and then drives i_photo once a step;
model/arlight_bw_tb.sv and model/arlight_eye_tb.sv are examples. The model
has no output swing limit and no noise.

## 4 Sign-off

The project needs `signoff`, the sign-off command installed on the project's
machines, which runs the benches at the specification's corners and holds
each figure to its limit. Only SIGNOFF PASS, its last line, is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

Five configurations are signed off. signoff/arlight.toml holds the
receiver's and the driver's rows, with the extracted bias block, core and
loop in every bench, the model bench and its model_bandwidth row, and four
planted faults (the loop's inputs swapped, caught by ripple_high, the
high-range feedback capacitor drawn too wide, caught by bandwidth, a
Miller capacitor of the driver returned to the wrong output, caught by
adc_stability_diff, and the boost's pair drawn with its gates swapped,
caught by dead_zone). signoff/arlight_core.toml holds the drawn core
alone: its DRC, LVS and extraction, its bandwidth row at six corners and
the planted layout fault. signoff/arlight_bias.toml and
signoff/arlight_loop.toml hold the drawn bias block and loop with one row
each, and signoff/arlight_macro.toml the assembled top with its LEF and
its bandwidth row.

On a fresh machine with ngspice, Magic, netgen, KLayout, Icarus Verilog,
signoff and the sky130A PDK under PDK_ROOT, two commands set up and check
the receiver:

```
make          # the receiver at tt: ac, link and noise benches
make test     # measurement and model tests, layout, signoff run on each configuration, pending list
```

`make layout` builds the blocks' layouts and the top with its LEF, `make readme RUN="..."` regenerates
the table above and `make datasheet RUN="..."` the datasheet's electrical
characteristics from the last sign-off run, `make stream` regenerates the
link bench's stimulus, `make plots` the datasheet's plots and the layout
pictures, `make eye` the model's PRBS-15 eye, `make overload` the runs past
the ambient limit, and `make crossings` the crossing runs. The last four are
outside CI, and their results are recorded in doc/. `make plots` and
`make eye` also need gnuplot (Debian's gnuplot-nox), which CI does not
install.

## 5 Contents

The source tree is organised as shown in the following table.

| Folder    | Contents |
|-----------|----------|
| cells/    | one SPICE subcircuit per block: arlight_bias, arlight_amp, arlight_feedback, arlight_loop, arlight_core and the top level arlight; the driver arlight_adc with its amplifier, common-mode feedback and follower (arlight_adc_amp, arlight_adc_cmfb, arlight_adc_buf); and the top level arlight_diff |
| layout/   | the Magic scripts that draw arlight_bias, arlight_core and arlight_loop, and the top arlight that places them and writes its LEF |
| model/    | the SystemVerilog model of the receiver, its bandwidth and eye testbenches, and the model bench with its fits (Tcl) |
| benches/  | plain ngspice testbenches, one per bench of the sign-off configurations, their shared includes (with the tops' wire estimates in tops.inc), the link stimulus generator, slicer and error counter (Tcl), and the model bench's block-run decks under benches/model/ |
| tests/    | measurement and model tests, their parameter files under tests/cases/, and the planted fault patches |
| signoff/  | sign-off configurations of the receiver, each drawn block and the assembled top, the locked limits and the pending list |
| sweeps/   | configurations of the corner crossings and of the overload runs, run outside CI |
| doc/      | datasheet and its plots, design review record, design notes, crossing results, and their generators: results and datasheet tables (Tcl), plots (gnuplot), layout picture (KLayout Python, which has no Tcl) |
