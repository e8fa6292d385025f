# arlight photodiode receiver datasheet

## 1 Description

arlight is a transimpedance receiver in SKY130 for a photodiode whose anode
is on IN and whose cathode is on VDD. It receives data sent by factory LED
lighting at 10 Mb/s Manchester and removes ambient light with a slow
cancellation loop. The high range gives 86 dBOhm and the low range
66 dBOhm, chosen by the static RANGE pin, with at least 15 MHz of bandwidth
from 1.62 to 1.98 V and from -40 to 125 C.

The main amplifier holds IN at VREF, and the feedback network returns OUT
to IN through 20 kOhm or 2 kOhm with its capacitor. A low-pass filter of
OUT drives an error OTA that integrates onto a MIM capacitor, and that
capacitor drives a degenerated NMOS sink on IN. In steady state the sink
carries the ambient current and the average signal current, and OUT rests
at VREF, so only the signal flows in the feedback resistor. The blocks are
shown below with the photodiode and load of the testbench.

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
```

Unless another run is named, every figure comes from the sign-off run
`signoff run signoff/arlight.toml` of commit 06de879 on 2026-12-23, the CI
run on a fresh clone, which ended SIGNOFF PASS with every row met. It simulates the extracted layouts of the
bias block, the core and the cancellation loop (capacitance only) with the
transistor-level schematic of the differential driver of section 7, and
estimates of the wires that the top draws between the blocks. The ac, dc, noise, thd,
supply and link testbenches load OUT with the driver as well as with the
specification's 2 pF and 10 kOhm, so the receiver's figures of section 4
from those testbenches hold with the driver attached. The link_full
testbench of section 6.5 holds the receiver without the driver. Figures
named with an earlier
commit come from runs before the driver was added. Figures marked model
come from the SystemVerilog model of section 9, fitted in the same run,
whose block runs do not include the driver.

## 2 Pins

The pins are listed in the following table.

| Pin   | Type       | Function |
|-------|------------|----------|
| VDD   | supply     | 1.62 to 1.98 V |
| VSS   | ground     | |
| IN    | analog in  | photodiode anode, held at VREF |
| OUT   | analog out | rests at VREF and falls with photocurrent |
| VREF  | analog in  | half-supply reference, loads only gates |
| IBIAS | analog in  | 10 uA into the pin |
| RANGE | digital in | VDD selects the high range (86 dBOhm), VSS the low range (66 dBOhm) |
| PD    | digital in | VDD powers the IP down, VSS runs it (section 6.4) |

The top cell arlight_diff has the driver's pins as well (section 7.2).

## 3 Operating conditions

The receiver is specified over the conditions in the following table.

| Parameter            | Value |
|----------------------|-------|
| supply VDD           | 1.62 to 1.98 V |
| temperature          | -40 to 125 C |
| VREF                 | VDD/2 through 1 kOhm, from a source that does not follow supply ripple |
| IBIAS                | 10 uA into the pin |
| photodiode           | 1.8 pF with 50 Ohm in series, cathode on VDD |
| load on OUT          | 2 pF in parallel with 10 kOhm to VSS |
| ambient photocurrent | 0 to 50 uA DC |
| RANGE                | static, at VDD or VSS through 1 kOhm |

The specified ambient range leaves margin in both ranges. The following
table gives the largest DC ambient current for which OUT stays within
30 mV of VREF, between the last ambient of the sweep that stays within it
and the first that does not, from the dc testbench swept in ambient
(`make overload`, signoff sim of sweeps/overload.toml at commit a307b34,
with the extracted bias block, core and loop and the driver attached). The
sink runs out of gate drive first at slow corners, where its degeneration
and threshold are largest. The row of section 4, largest ambient the sink
carries, is a block run of the loop with the OTA at its ceiling and reads
121 uA at ss_hot in the high range, where OUT already leaves 30 mV between
110 and 120 uA.

| Corner  | High range | Low range |
|---------|------------|-----------|
| tt      | 150 to 160 uA | 500 to 700 uA |
| ss_hot  | 110 to 120 uA | 400 to 450 uA |
| ss_cold | 110 to 120 uA | 450 to 500 uA |
| ff_cold | 200 to 300 uA | above 700 uA |

Past the limit the OTA stops at its ceiling, the sink carries what it can,
and the excess flows through the feedback resistor, so OUT falls below VREF
by the excess times R_f until the amplifier's output reaches its swing
limit near VSS. Nothing latches. When the ambient falls back into range,
the sink carries too much, OUT and LP rise above VREF, OUT up to its upper
limit, and the acquisition boost of section 6.5 pulls GATE down until LP
is back inside its dead zone, after which the OTA settles the rest. OUT
returns to within 30 mV of VREF in the times given in the following table
(overload testbench of the same run, which holds the receiver without the
driver: ambient 50 uA, then 400 uA in the high range or 1.2 mA in the low
range for 50 us, then 50 uA again).

| Corner  | High range | Low range |
|---------|------------|-----------|
| tt      | 9.5 us  | 10.2 us |
| ss_hot  | 12.8 us | 13.2 us |
| ss_cold | 12.3 us | 11.6 us |
| ff_cold | 7.2 us  | 7.5 us  |

## 4 Electrical characteristics

The following table gives each figure over the sign-off corners (tt, ss_hot,
ss_cold and ff_cold of the specification and the project's ss_hot_low_rc),
at both ambient levels where the row names them, and over 30 mismatch
samples where the row has them. Typical is the median at tt. The limits are
those of the results table in the README.

<!-- electrical characteristics: generated by doc/datasheet_table.tcl, do not edit -->
Generated from the values of signoff run signoff/arlight.toml of commit 06de879 on 2026-12-23 (SIGNOFF PASS, CI run on a fresh clone).

| Parameter | Range | Least | Typical | Greatest | Unit | From |
|---|---|---|---|---|---|---|
| transimpedance at 1 MHz | high | 84.7 | 86.3 | 87.9 | dBOhm | extracted blocks |
| transimpedance at 1 MHz | low | 64.7 | 66.3 | 67.9 | dBOhm | extracted blocks |
| step between ranges | high | 19.90 | 19.99 | 20.05 | dB | extracted blocks |
| step between ranges | low | 19.90 | 19.99 | 20.05 | dB | extracted blocks |
| -3 dB bandwidth | high | 17.2 | 23.6 | 32.7 | MHz | extracted blocks |
| -3 dB bandwidth | low | 32.3 | 45.0 | 70.1 | MHz | extracted blocks |
| -3 dB bandwidth of the model | high | 17.4 | 23.8 | 33.0 | MHz | model |
| -3 dB bandwidth of the model | low | 32.5 | 45.5 | 73.9 | MHz | model |
| model bandwidth error | high | -0.2 | 0.1 | 0.8 | % | model |
| model bandwidth error | low | -0.4 | 0.4 | 3.8 | % | model |
| small-signal step overshoot | high | 1.1 | 4.1 | 12.4 | % | extracted blocks |
| small-signal step overshoot | low | 0.0 | 0.1 | 3.7 | % | extracted blocks |
| input noise, 10 kHz to 15 MHz, 50 uA | high | 8.1 | 9.8 | 12.0 | nA | extracted blocks |
| input noise, 10 kHz to 15 MHz, dark | high | 4.2 | 4.9 | 6.2 | nA | extracted blocks |
| OUT - VREF | high | -4.6 | 0.2 | 5.7 | mV | extracted blocks |
| OUT - VREF | low | -3.9 | 0.9 | 4.9 | mV | extracted blocks |
| 120 Hz rejection, 5 and 50 uA | high | 44.3 | 50.4 | 55.9 | dB | extracted blocks |
| 120 Hz rejection, 5 and 50 uA | low | 43.9 | 50.5 | 54.9 | dB | extracted blocks |
| cancellation loop phase margin | high | 76.6 | 81.5 | 86.4 | deg | extracted blocks |
| cancellation loop phase margin | low | 76.7 | 81.5 | 86.2 | deg | extracted blocks |
| supply rejection at 100 kHz | high | 30.7 | 32.4 | 34.0 | dB | extracted blocks |
| supply rejection at 100 kHz | low | 41.2 | 46.6 | 50.6 | dB | extracted blocks |
| THD at 1.0 Vpp, 1 MHz, 1.62 V | high | 0.05 | 0.09 | 0.18 | % | extracted blocks |
| output swing at 1% THD, 1.62 V | high | 1.15 | 1.31 | 1.42 | Vpp | extracted blocks |
| supply current | high | 0.90 | 0.90 | 0.90 | mA | extracted blocks |
| supply current | low | 0.92 | 0.92 | 0.92 | mA | extracted blocks |
| power-up with 50 uA of ambient | high | 14 | 16 | 22 | us | extracted blocks |
| power-up with 50 uA of ambient | low | 23 | 26 | 30 | us | extracted blocks |
| acquisition from the dark to 50 uA | high | 6 | 9 | 14 | us | extracted blocks |
| acquisition from the dark to 50 uA | low | 4 | 6 | 9 | us | extracted blocks |
| sink leakage at 125 C in the dark | high | 0.028 | - | 0.042 | uA | extracted blocks |
| largest ambient the sink carries | high | 121 | 165 | 222 | uA | block run of the loop |
| largest ambient the sink carries | low | 460 | 661 | 938 | uA | block run of the loop |
| PRBS-7 bit errors, 0 and 50 uA | both | 0 | 0 | 0 |  | extracted blocks |
<!-- end of electrical characteristics -->

## 5 Typical curves

The transimpedance in the dark at three corners is shown below. In the dark
the high range's sink is off, and the loop then acts only through the OTA's
floor, which lowers the response below 1 kHz by up to 3 dB at ss_hot. The
low range keeps its loop running in the dark, because a fixed 15 uA feeds
IN there.

![Transimpedance at three corners](plots/transimpedance.png)

The input-referred noise of the high range is shown below against
frequency at several ambient levels, and integrated from 10 kHz to 15 MHz
against ambient. Without ambient it lies near the 20 kOhm resistor's own
noise. With ambient it rises below about 100 kHz, where the loop lowers the
transimpedance and its OTA's noise reaches OUT.

![Input-referred noise](plots/noise.png)

The rejection of 120 Hz ambient ripple against ambient current is shown
below. It falls as ambient falls, because the sink's transconductance falls
with its current. Below the specified 5 uA the high range at ss_hot drops
under 40 dB (34 dB at 1 uA).

![120 Hz rejection](plots/rejection.png)

The response to a small current step in each range is shown below.

![Step response](plots/step.png)

The eye of a PRBS-15 Manchester stream through the model is shown below
(section 9.4), and a window of the transistor-level link bench follows it.

![Model eye](plots/eye.png)

![Link waveform](plots/link.png)

The plots are made by doc/plots.gp and doc/eye.gp with gnuplot
from fresh runs, and each names its run and whether it comes from the
extracted blocks or the model. The transistor-level plots, and the figures
quoted in this section, come from `make plots` at commit 32ad7a0, the
acquisition plot of section 6.5 included, and the eye from `make eye` as
named in section 9.4.

## 6 Operation

### 6.1 Ranges

RANGE is static. A change of range moves the sink current by the step of
its degeneration, and the loop then acquires again within the acquisition
time. The feedback switches sit on the IN side, where the voltage does not
swing, so the inactive path hangs from OUT with its switch open. The low
range feeds a fixed 15 uA into IN, so its sink never turns off.

### 6.2 Ambient light

With no ambient light the high range's sink is off and the OTA rests at its
floor, where the sink leaks at most 41 nA (ff, 1.98 V, 125 C, leak
bench). Below the loop's crossover (21 to 85 kHz in the high range over the
sign-off corners) OUT follows the OTA's input noise, which is part of the
input-referred noise figure. Flicker at 120 Hz and its harmonics is well
inside the loop's bandwidth, and is removed as in the rejection plot.

### 6.3 Power-up and acquisition

The bias block starts from IBIAS alone while VDD ramps. Power-up is
measured with 50 uA of ambient present and VDD and VREF ramping over 2 us.
In the dark it takes longer, most of all in the low range at the slow cold
corner.
When light arrives in the dark, the integrator starts from the OTA's floor,
and the acquisition boost of section 6.5 brings GATE up before the OTA
regulates the last few tens of millivolts. Both times are in sections 4
and 6.5.

### 6.4 Power-down

PD at VDD powers the whole IP down, the receiver and, in arlight_diff, the
driver. The bias block cuts every copy of IBIAS at its source and pulls its
PMOS gates to VDD, while the reference stays a diode, so IBIAS keeps
taking its 10 uA from the chip's bias generator at a voltage well inside the
rails. The amplifier's first-stage output is pulled to VDD, which turns the
output device off, and OUT falls to VSS through the load. The loop's OTA,
low-range injection and boost turn off, and the OTA's output goes to high
impedance, so the integrating capacitor keeps the ambient's charge and the
sink keeps drawing the ambient current. OUTP and OUTN are pulled to VSS.
No node is left floating except the held integrating node.

On wake-up the core restores IN and OUT within about a microsecond, the
loop finds GATE where it left it, and the boost stays off for about 5 us
after PD falls, until OUT and LP have recovered. The wake times hold with
the ambient unchanged during power-down. A change of ambient while powered
down is acquired again after the wake, which takes several times longer.
The figures in the following table come from the powerup testbench, with
50 uA of ambient, PD at VDD from 10 to 110 us and IBIAS fed from its own
source. The supply current counts the receiver's and the driver's supply
pins together, from 20 us after PD rises. It is given over the sign-off
corners, where the hot corners have slow transistors. With fast
transistors at 125 C the driver's PMOS leakage raises it to several
microamperes.

<!-- power-down and acquisition: generated by doc/datasheet_table.tcl, do not edit -->
Generated from the values of signoff run signoff/arlight.toml of commit 06de879 on 2026-12-23 (SIGNOFF PASS, CI run on a fresh clone).

| Parameter | Range | Least | Typical | Greatest | Unit | From |
|---|---|---|---|---|---|---|
| supply current in power-down | high | 0.025 | 0.038 | 0.198 | uA | extracted blocks |
| supply current in power-down | low | 0.025 | 0.037 | 0.187 | uA | extracted blocks |
| VDD - IBIAS in power-down | both | 0.82 | 1.04 | 1.21 | V | extracted blocks |
| OUT within 30 mV after PD falls | both | 2.2 | 3.2 | 4.5 | us | extracted blocks |
| OUTP - OUTN settled after PD falls | both | 2.2 | 3.3 | 4.5 | us | driver schematic, extracted blocks |
| OUT within 0.2 V after a 50 uA step | high | 2.9 | 5.1 | 9.1 | us | extracted blocks |
| OUT within 0.2 V after a 50 uA step | low | 0.0 | 0.0 | 0.0 | us | extracted blocks |
| dead zone edge on LP - VREF | both | 92 | 114 | 137 | mV | block run of the loop |
| same, 30 mismatch samples, tt | both | 89 | 112 | 137 | mV | block run of the loop |
| boost gain, steepest | both | 5.9 | 7.3 | 8.8 | uS | block run of the loop |
| largest LP - VREF, PRBS-7 at 0.5 Vpp | high | 16.5 | 23.7 | 33.1 | mV | extracted blocks |
| largest LP - VREF, PRBS-7 at 0.5 Vpp | low | 19.2 | 24.8 | 34.0 | mV | extracted blocks |
| largest LP - VREF, PRBS-7 at 1.0 Vpp | high | 34.8 | 48.9 | 68.2 | mV | extracted blocks |
| largest LP - VREF, PRBS-7 at 1.0 Vpp | low | 40.6 | 57.3 | 81.5 | mV | extracted blocks |
| boost current, PRBS-7 at 1.0 Vpp | high | 1.1 | 1.6 | 3.2 | nA | extracted blocks |
| boost current, PRBS-7 at 1.0 Vpp | low | 5.5 | 7.3 | 16.0 | nA | extracted blocks |
| integrating node shift, 1 MHz sine | high | 2.04 | 2.10 | 2.27 | mV | extracted blocks |
<!-- end of power-down and acquisition -->

### 6.5 Fast acquisition

The loop's error OTA slews at 0.4 uA into 36 pF, so a large ambient step
alone would keep OUT out of the eye for tens of microseconds. A second
transconductor from LP - VREF to GATE, the boost, is exactly zero inside a
dead zone of about 90 to 140 mV and proportional outside it, with a gain
of about 7 uS in the high range, so that its own crossover stays below
200 kHz, half the low-pass filter's dominant pole. Each side is a
degenerated pair whose branch current is compared with a threshold that
exceeds its tails by a small fixed current, so the dead zone is that
current times the degeneration resistor and does not scale with the
thermal voltage.
Inside the dead zone the output mirror's diode is held off and the boost
adds only leakage to GATE. An NMOS pair serves LP above VREF and a PMOS
pair LP below it, because each keeps its tails' headroom on its own side.
In the low range the output mirrors run at 2:5 instead of 1:5, because the
smaller integrating capacitor would otherwise raise the boost's crossover.

The data must never reach the boost. The low-pass filter is two RC
sections of 30 kOhm and 5 pF, with poles at 405 kHz and 2.8 MHz, because
a lone 100 ns run of the stream leaves about 40 % less on LP than through
a single section of similar delay. The link_full testbench runs the stream
at 0.5 and at 1.0 Vpp on OUT, each set by the corner's gain at 1 MHz, and
reads the largest LP - VREF in both runs and the current through the
boost's output at 1.0 Vpp. That current also counts GATE's start-up swing
charging the wiring on BOOST, which makes most of its 16 nA at
ss_hot_low_rc. The thd testbench, whose 1 MHz sine does reach it, prints
the integrating node's mean shift (section 6.4 table). OUT against time for ambient steps
of 50 uA in both directions is shown below.

![Acquisition of 50 uA ambient steps](plots/acquisition.png)

## 7 Differential output

### 7.1 Driver

arlight_diff adds arlight_adc, a driver for a following ADC. It is a
fully differential amplifier with gain 1, R_f = R_g = 10 kOhm of
res_high_po. OUT drives one R_g, and a two-stage follower of VREF drives the
other, because that resistor carries the summing node's signal current of
up to about 12 uA, which would otherwise flow through the VREF pin's source
impedance into the receiver's own reference. OUTP - OUTN = VREF - OUT, so
the difference rises with light, and the common mode is held at VOCM. Each
output is specified into a steady 2 pF to VSS. A sampling capacitor that
is switched onto the output and reset between samples is not settled, and
with a reset to VSS the outputs fail to follow.

The summing nodes' common mode, ((OUT + VREF)/2 + VOCM)/2, spans 0.64 to
0.99 V at 1.62 V and up to 1.17 V at 1.98 V, which neither an lvt NMOS nor
an lvt PMOS pair covers. The amplifier therefore has a native NMOS pair
(nfet_03v3_nvt) whose drains sit at the folding nodes, about 0.4 V below
VDD, so the feedback factor stays 1/2. A folded-cascode first stage drives
NMOS common-source outputs, with Miller compensation. The common-mode
feedback senses the outputs through 48 kOhm resistors and compares the
result with VOCM in a second native pair. Its sense current is summed at a
node of the amplifier (CMC) and folded into the diode that sets the first
stage's sinks, and its reference drain sees a replica of that node.

The driver copies the receiver's IBIAS reference into its own mirror and
draws from its own supply pin, VDDO. With PD at VDD every copy is off, the
inner nodes are pulled to a rail, and OUTP, OUTN and the follower's output
are pulled to VSS. The driver then draws 3.5 nA from VDDO at tt (a 20 us
transient of the supply testbench with PD at VDD, cells of commit 9116427,
outside CI). In arlight_diff the driver's PD is the receiver's PD pin, and
the power-down figures of section 6.4 count both supply pins.

### 7.2 Pins

The driver's pins on arlight_diff are listed in the following table.

| Pin   | Type       | Function |
|-------|------------|----------|
| VDDO  | supply     | the driver's supply, at VDD |
| VOCM  | analog in  | output common mode, VREF - 0.1 V to VREF + 0.1 V, loads only gates |
| PD    | digital in | VDD powers the driver down, VSS runs it |
| OUTP  | analog out | VOCM + (VREF - OUT)/2, drives a steady 2 pF to VSS |
| OUTN  | analog out | VOCM - (VREF - OUT)/2, drives a steady 2 pF to VSS |

### 7.3 Characteristics

The driver's figures come from the receiver's own testbenches, which
instantiate arlight_diff with OUT keeping the specification's 2 pF and
10 kOhm load, and from a loop-probe testbench (adc_loop) that opens the
differential loop at the amplifier's inputs, the common-mode loop at CMC
and the follower at its inverting input, by Middlebrook's double
injection. The following table gives each figure over the sign-off corners,
the ambient levels and the mismatch samples of its row. The gain is
(OUTP - OUTN)/(VREF - OUT) at 1 MHz, the bandwidth is that of OUTP - OUTN
per unit of photocurrent, and the noise is that of OUTP - OUTN referred to
IN. The common mode is taken with VOCM at VREF at every corner, and with
VOCM at VREF - 0.1 V and VREF + 0.1 V on the 30 samples of the typical
corner.

<!-- driver characteristics: generated by doc/datasheet_table.tcl, do not edit -->
Generated from the values of signoff run signoff/arlight.toml of commit 06de879 on 2026-12-23 (SIGNOFF PASS, CI run on a fresh clone).

| Parameter | Range | Least | Typical | Greatest | Unit | From |
|---|---|---|---|---|---|---|
| gain (OUTP - OUTN)/(VREF - OUT), 1 MHz | high | -0.05 | -0.03 | -0.02 | dB | driver schematic, extracted blocks |
| gain (OUTP - OUTN)/(VREF - OUT), 1 MHz | low | -0.05 | -0.03 | -0.02 | dB | driver schematic, extracted blocks |
| -3 dB bandwidth of OUTP - OUTN | high | 15.7 | 22.6 | 32.4 | MHz | driver schematic, extracted blocks |
| -3 dB bandwidth of OUTP - OUTN | low | 23.9 | 38.0 | 62.8 | MHz | driver schematic, extracted blocks |
| differential swing at 1% THD, 1.62 V | high | 1.14 | 1.30 | 1.42 | Vpp | driver schematic, extracted blocks |
| OUTP - OUTN | high | -12.3 | 0.0 | 24.9 | mV | driver schematic, extracted blocks |
| OUTP - OUTN | low | -14.7 | 1.9 | 11.8 | mV | driver schematic, extracted blocks |
| (OUTP + OUTN)/2 - VOCM, VOCM at VREF | high | -9.6 | 4.6 | 15.9 | mV | driver schematic, extracted blocks |
| (OUTP + OUTN)/2 - VOCM, VOCM at VREF | low | -11.6 | 2.4 | 14.0 | mV | driver schematic, extracted blocks |
| same, VOCM at VREF -/+ 0.1 V, tt | high | -8.4 | 4.6 | 13.8 | mV | driver schematic, extracted blocks |
| same, VOCM at VREF -/+ 0.1 V, tt | low | -9.3 | 2.4 | 11.1 | mV | driver schematic, extracted blocks |
| differential loop phase margin | high | 56.0 | 69.9 | 81.6 | deg | driver schematic, extracted blocks |
| differential loop phase margin | low | 56.0 | 70.0 | 81.7 | deg | driver schematic, extracted blocks |
| common-mode loop phase margin | high | 66.6 | 73.2 | 79.7 | deg | driver schematic, extracted blocks |
| common-mode loop phase margin | low | 66.6 | - | 79.7 | deg | driver schematic, extracted blocks |
| VREF follower phase margin | high | 61.2 | 72.5 | 78.8 | deg | driver schematic, extracted blocks |
| VREF follower phase margin | low | 61.7 | 72.6 | 78.8 | deg | driver schematic, extracted blocks |
| noise at IN, 10 kHz to 15 MHz, 50 uA | high | 9.8 | 11.8 | 14.8 | nA | driver schematic, extracted blocks |
| driver supply current | high | 0.54 | 0.54 | 0.54 | mA | driver schematic, extracted blocks |
| driver supply current | low | 0.54 | 0.54 | 0.54 | mA | driver schematic, extracted blocks |
| receiver and driver supply current | high | 1.44 | 1.44 | 1.44 | mA | driver schematic, extracted blocks |
| receiver and driver supply current | low | 1.46 | 1.46 | 1.46 | mA | driver schematic, extracted blocks |
| PRBS-7 bit errors, 0 and 50 uA | both | 0 | 0 | 0 |  | driver schematic, extracted blocks |
<!-- end of driver characteristics -->

The differential eye of the link testbench is given in the following
table. OUTP and OUTN are recorded with OUT in the same run, at 0.5 Vpp, and
sliced at zero difference at each chip centre after the same search for
the sampling delay as OUT. The figure is the worst eye margin, the smallest
difference at a chip centre over the counted period, taken over both
ambient levels. No chip was in error at any corner.

| Corner        | High range | Low range |
|---------------|------------|-----------|
| tt            | 253.8 mV   | 253.1 mV  |
| ss_hot        | 305.3 mV   | 304.8 mV  |
| ss_cold       | 278.3 mV   | 277.0 mV  |
| ff_cold       | 210.7 mV   | 209.4 mV  |
| ss_hot_low_rc | 232.5 mV   | 231.5 mV  |

The differential transimpedance in the dark is shown below.

![Differential transimpedance](plots/transimpedance_diff.png)

## 8 Layout

### 8.1 Assembled receiver

The receiver is delivered as one macro, arlight, drawn by layout/arlight.tcl.
It places the core, the bias block and the loop, joins them with straight
wires drawn by coordinates, and writes the LEF build/layout/arlight.lef
(CLASS BLOCK, SIZE 489.500 BY 230.085 um, origin at the lower left corner).
The loop's integrating and low-pass capacitors set most of the area of
112,627 um2. Every pin lies on the boundary on metal with its label, at the
places given in the following table (microns from the lower left corner).

| Pin   | Metal  | Edge  | Place |
|-------|--------|-------|-------|
| VDD   | metal1 | left  | y 227.085 to 230.085, the upper rail |
| VSS   | metal1 | lower | x 19.5 to 20.5 |
| IN    | metal3 | upper | x 154.8 to 155.2 |
| OUT   | metal3 | lower | x 87.9 to 88.5 |
| VREF  | metal2 | left  | y 130.39 to 130.79 |
| IBIAS | metal2 | left  | y 37.32 to 37.72 |
| RANGE | metal2 | left  | y 3.8 to 4.2 |
| PD    | metal2 | left  | y 1.8 to 2.2 |

OUT leaves the core downwards to the loop's low-pass and the lower edge,
while IN leaves it round the core's right side to the loop's sink and the
upper edge, so that the two never run side by side. The integrating node
GATE joins the boost's output on metal5 over the loop, away from OUT. The
top's own wiring adds 18 fF on IN, 15 fF on OUT and 43 fF on VREF to the
blocks' extracted capacitance, and benches/tops.inc estimates each pin's
share at no less than that. The whole extracted top gives 17.25 MHz at
ss_hot and 16.85 MHz at ff_hot_high_rc in the high range with 50 uA of
ambient (`signoff run signoff/arlight_macro.toml` of commit 06de879, the
CI run on a fresh clone).

![Layout of arlight](plots/layout_arlight.png)

### 8.2 Core

The core (the amplifier, the feedback network and the range inverter) is
drawn by layout/arlight_core.tcl from the kit's device generators and
measures 107.3 by 85.8 um (9210 um2). The following table gives where each
port of the core is placed and on which metal.

| Port  | Metal  | Place |
|-------|--------|-------|
| VDD   | metal1 | left edge, along the top of the PMOS row |
| VSS   | metal1 | lower left corner, spine along the left edge |
| IB    | metal3 | spine along the left edge |
| VREF  | metal2 | left edge, above the input pair |
| IN    | metal1 | middle, between the amplifier and the feedback network |
| OUT   | metal3 | spine between the amplifier and the feedback network |
| RANGE | metal2 | left side of the feedback network, beside the inverter |

Matching is set by placement. The input pair stands in common-centroid
order (A B B A A B B A) with a dummy at each end, and the PMOS mirror is
interdigitated (A B B A) with dummies. The eleven 2 kOhm units of both
ranges form one array in one orientation with a dummy at each end, so the
20 dB step is a ratio of like units, and the eleven range switches are
fingers of one row. IN and FH are kept away from OUT, FL and the OUT end of
the resistor chain, because capacitance across a feedback capacitor costs
bandwidth. The extraction gives 0.4 fF from IN to OUT, 0.9 fF from IN to
FH, 3.4 fF from FH to OUT and 7.3 fF from IN to FL, with 468 fF of wiring
capacitance over the whole core before the power-down PMOS on X was drawn
in, and 471 fF after it (CI run of commit 3068f45). The PMOS sits above the
mirror, away from IN and FH.

The core alone, with the photodiode model and the load and fed from the
bias block's schematic, gives the bandwidths in the following table
(`signoff run signoff/arlight_core.toml` of the same CI run).

| Corner         | High range | Low range |
|----------------|------------|-----------|
| tt             | 23.9 MHz   | 45.8 MHz  |
| ss_hot         | 17.5 MHz   | 32.6 MHz  |
| ss_cold        | 18.3 MHz   | 33.8 MHz  |
| ff_cold        | 33.1 MHz   | 66.9 MHz  |
| ff_hot_high_rc | 17.2 MHz   | 31.6 MHz  |
| ss_hot_low_rc  | 30.7 MHz   | 72.7 MHz  |

![Layout of arlight_core](plots/layout.png)

### 8.3 Bias block and loop

The bias block (layout/arlight_bias.tcl) places each mirror's units in one
row with the reference between its copies and a dummy at each end, and
draws the five PD source switches as one cell side by side. The loop
(layout/arlight_loop.tcl) draws the error amplifier's pair in
common-centroid order with dummies, its mirror and folding sources
interdigitated, the six 55 um integrating capacitor units as one array with
the four that RANGE switches out in its outer columns, the sink with its
degeneration units in one row, the low-pass resistors as one array of
equal units beside two equal capacitors, and the boost's 84 tail and
threshold units as one array beside its two arrays of degeneration units.
In the boost section the quiet IBP spine runs between VREF and BOOST. Each
block's own row is given in the following table (commit 06de879, the CI
run on a fresh clone).

| Block | Row | tt | ss_hot | ff_cold | Limit |
|-------|-----|----|--------|---------|-------|
| arlight_bias | IAMP / IBIAS | 1.040 | 1.027 | 1.061 | 0.98 to 1.08 |
| arlight_bias | ILOOPN / IBIAS | 1.040 | 1.027 | 1.061 | 0.98 to 1.08 |
| arlight_bias | ILOOPP / IBIAS | 1.001 | 1.001 | 1.002 | 0.98 to 1.08 |
| arlight_loop | error amplifier transconductance | 4.64 uS | 3.81 uS | 5.35 uS | 3.2 to 6.4 uS |

The PMOS copies run 3 to 6 % above IBIAS because XMN1, which feeds the PMOS
reference, has no cascode. The transconductance is read at the amplifier's
balance point, so a pair unit on the wrong side or a missing folding unit,
which moves that point beyond 20 mV, reads as zero.

The pictures are made by doc/layout_plot.py from the layout that
`make layout` builds.

## 9 Model

### 9.1 Equations

model/arlight_model.sv is a timed real-number model of the whole receiver
for Icarus Verilog (`iverilog -g2012`). It advances every STEP_PS (250 ps
by default) and solves the following, with voltages taken from VREF.

| Part | Equation |
|------|----------|
| photodiode anode q | C_pd dq/dt = i_photo - (q - u)/R_pd |
| IN, u | C_in du/dt = (q - u)/R_pd - G_in u + (y - w - u)/R_sw - i_sink |
| feedback capacitor voltage w | C_f dw/dt = (y - w - u)/R_sw - w/R_f |
| amplifier, OUT = y | y = -A(s) u, A(s) = (n0 + n1 x + n2 x^2 + n3 x^3)/(1 + d1 x + d2 x^2 + d3 x^3 + d4 x^4), x = s/(2 pi f_n) |
| low-pass l | R_lp C_lp dl/dt = y - l |
| error OTA | i_ota = I_max tanh(g_m (-l)/I_max) |
| integrating node g | C_int dg/dt = i_ota, held within the OTA's output limits |
| sink | i_sink = table(g), net of the low range's injection |

The front end (photodiode, IN, feedback and amplifier) advances by the
trapezoidal rule on its state equations, the low-pass by its exact
exponential with OUT linear over the step, and the integrator by the
trapezoidal rule. The sink's current is held over one step, which the
loop's kHz crossover allows. Forward or backward Euler would move the low
range's bandwidth by 4 to 5% at 250 ps, and an explicit update of the
photodiode's 50 Ohm diverges above about 45 ps.

### 9.2 Parameters

The parameters come from block runs of the transistors at each corner, made
by the model bench (model/model_bench.tcl, bench model of
signoff/arlight.toml), and never from the receiver's own closed-loop
response. The core is one flat cell whose feedback switch always joins OUT
to IN, so it is characterised as a two-port in each range at its closed-loop
operating point, with the specification's load on OUT and VREF at AC ground.
Current is injected into IN and then into OUT, and the Z-parameters are
inverted to Y-parameters. The following table lists the parameter file's
names. Per-range names end in _high or _low.

| Name | From |
|------|------|
| c_pd, r_pd | the photodiode of the testbench |
| c_in, g_in | Im and Re of Y11 + Y12 over 5 to 50 MHz, plus the loop's admittance at IN and the wire estimate |
| r_f, r_sw, c_f | -Y12 fitted as R_sw + R_f/(1 + s R_f C_f), with R_f + R_sw its value at 10 kHz |
| amp_fn, amp_n0 to amp_n3, amp_d1 to amp_d4 | Y21/(Y22 + Y_load) from 10 kHz to 100 MHz, a rational fit of three zeros and four poles |
| r_lp, c_lp | the loop's two-section low-pass as one section, from OUT's admittance and LP's transfer near the dominant pole |
| ota_gm, ota_imax | the OTA's transconductance at mid-rail and its full output current |
| gate_min, gate_max | where the integrating node stops with the OTA at full drive |
| c_int | the integrating node's capacitance in each range |
| sink | the sink's current against its gate voltage with IN at VREF, 10 mV steps |

Y_load is the loop's admittance at OUT and the wire estimate, because the
block run already holds the specification's load, whose 90 uA sets the
output stage. The fitted phase stays within 0.82 to 1.15 degrees of the
block run's up to 100 MHz over the sign-off corners (fit_phase_error_deg,
against the 2 degrees aimed for). The bench then runs the model for its
-3 dB bandwidth in each range at 0 and 50 uA of ambient, runs the receiver's
own ac on transistors, and prints bw_error_pct, which the model_bandwidth
row holds within 10% at every corner.

### 9.3 Use

The module's ports are listed in the following table.

| Port       | Direction | Type  | Function |
|------------|-----------|-------|----------|
| i_photo    | input     | real  | photocurrent into IN, in A |
| range_high | input     | logic | 1 for the high range |
| out        | output    | real  | OUT, in V |
| vref       | output    | real  | VREF, VDD/2 from the parameter file |

A testbench calls `dut.start(path, i_dc)` once at time 0 to read a
parameter file and start at the operating point of a DC photocurrent, then
drives i_photo once a step. A parameter file of a corner is made by
`signoff sim signoff/arlight.toml model --corner CORNER`, which leaves it as
model.par in that run's folder. model/arlight_bw_tb.sv finds the bandwidth
and model/arlight_eye_tb.sv carries the eye. A file that is missing, has an
unknown or missing name, a line that does not parse, or a value out of
range stops the simulation with an error. The model has no output swing
limit and no noise, so it serves for small-signal and link behaviour within
the operating range, not for overload.

### 9.4 Eye

`make eye` carries a PRBS-15 Manchester stream at 10 Mb/s (x^15 + x^14 + 1,
register seeded with ones, bit 0 sent as chips 1,0) through the model in
each range, from an LED with a single pole at 15 MHz. The signal is 25 uApp
in the high range and 250 uApp in the low range, about 0.5 Vpp at OUT. The
ambient light was chosen as a hard case within the specification: 25 uA
mean with 100% flicker at 120 Hz, so that it sweeps from dark to 50 uA. The
dark end falls on the first counted bit, where the sink carries only the
signal's mean and the loop is slowest, and the counted 32767 bits then ride
the flicker's steepest rise to about 45 uA. The model has no noise, so the
eye is closed only by intersymbol interference and by what the loop leaves
of the flicker. The eye's figures, from the model at two corners, are given
in the following table (make eye at commit daf9f8c, tt and ss_hot).

| Corner | Range | Vertical opening | Horizontal opening | Bit errors | Bits |
|--------|-------|------------------|--------------------|------------|------|
| tt     | high  | 477.5 mV         | 49.75 ns           | 0          | 32767 |
| tt     | low   | 457.5 mV         | 49.50 ns           | 0          | 32767 |
| ss_hot | high  | 572.7 mV         | 49.75 ns           | 0          | 32767 |
| ss_hot | low   | 552.9 mV         | 49.75 ns           | 0          | 32767 |

The horizontal opening is nearly the whole 50 ns chip because the model's
eye has no noise; the vertical opening is the eye's inner height at its
sampling phase. The eye is shown in section 5, and the eye document under
doc/ describes the measurement and records how the runs went.

## 10 Known limits

The photodiode's 1.8 pF to VDD injects about 1.1 uA/V of supply ripple into
IN at 100 kHz, which the 20 kOhm range turns into about -33 dB at OUT before
the loop acts. The high range therefore misses the 40 dB supply-rejection
stretch row (section 4).

Below the specified 5 uA of ambient, the 120 Hz rejection of the high range
falls below 40 dB at slow corners, as in section 5.

The driver's bandwidth of OUTP - OUTN keeps 15.7 MHz at ss_hot with 50 uA
in the high range, against the receiver's own 17.2 MHz, so it leaves about
4% over the 15 MHz row at the sign-off corners. With fast transistors at
1.62 V and 125 C and high passives, it falls below 15 MHz.
