# arlight photodiode receiver datasheet

## 1 Description

arlight is a transimpedance receiver for a photodiode whose anode is on IN and
whose cathode is on VDD. It takes data sent by factory LED lighting at
10 Mb/s Manchester and removes ambient light with a slow cancellation loop.
The high range gives 86 dBOhm and the low range 66 dBOhm, chosen by the
static RANGE pin. The main amplifier holds IN at VREF, and the feedback
network returns OUT to IN through 20 kOhm or 2 kOhm. A low-pass filter of
OUT drives an error OTA that integrates onto a MIM capacitor, and that
capacitor drives a degenerated NMOS sink on IN. In steady state the sink
carries the ambient current and the average signal current, and OUT rests at
VREF.

Every figure in this datasheet comes from the sign-off run
`signoff run signoff/arlight.toml` of commit 321e7ce on 2026-12-21, the CI
run on a fresh clone, unless another run is named. That run simulates the extracted layout of the core
(arlight_core, capacitance only) with the transistor-level schematics of the
bias block and the cancellation loop, which carry estimated wire loads.

## 2 Operating conditions

The receiver is specified over the conditions in the following table.

| Parameter           | Value |
|---------------------|-------|
| supply VDD          | 1.62 to 1.98 V |
| temperature         | -40 to 125 C |
| VREF                | VDD/2 from a source that does not follow supply ripple |
| IBIAS               | 10 uA into the pin |
| photodiode          | 1.8 pF with 50 Ohm in series, cathode on VDD |
| load on OUT         | 2 pF in parallel with 10 kOhm to VSS |
| ambient photocurrent| 0 to 50 uA DC |

## 3 Typical performance

The following table gives typical values at tt (1.80 V, 27 C). The worst
value of each specified row over the sign-off corners (the specification's
four and the project's ss_hot_low_rc) and mismatch is given in the results
table of the README.

| Parameter                                   | High range | Low range |
|---------------------------------------------|------------|-----------|
| midband transimpedance at 1 MHz, 0 / 50 uA  | 86.3 / 86.5 dBOhm | 66.3 / 66.4 dBOhm |
| -3 dB bandwidth, 0 / 50 uA                  | 24.0 / 23.4 MHz | 45.4 / 44.5 MHz |
| small-signal step overshoot, 0 / 50 uA      | 4.1 / 4.0 % | 0.1 / 0.0 % |
| input-referred noise, 10 kHz to 15 MHz, 0 / 50 uA | 4.9 / 10.6 nA rms | |
| 120 Hz rejection, 5 / 50 uA                 | 48.0 / 55.1 dB | 48.9 / 53.8 dB |
| cancellation loop phase margin, 5 / 50 uA   | 84.8 / 78.6 deg | 84.3 / 80.0 deg |
| supply rejection at 100 kHz (stretch row)   | 32.4 dB | 45.3 dB |
| supply current, photocurrent excluded       | 0.90 mA | 0.91 mA |
| power-up with 50 uA of ambient              | 88 us | 26 us |
| acquisition from the dark to 50 uA          | 58 us | 5 us |
| PRBS-7 Manchester at 10 Mb/s, 0.5 Vpp, bit errors | 0 | 0 |

At 1.62 V the high range gives 0.11% THD at 1.0 Vpp and 1 MHz, and its
largest swing at 1% THD is 1.44 Vpp at -40 C and 1.20 Vpp at 125 C.

## 4 Typical curves

The transimpedance at tt in both ranges is shown below. In the dark the high
range's sink is off and its response is flat down to DC. The low range keeps
its loop running in the dark, because a fixed 15 uA feeds IN there.

![Transimpedance at tt](plots/transimpedance.png)

A window of the link bench's output at tt with 50 uA of ambient is shown
below. The stream is 0.5 Vpp at OUT in each range.

![Link waveform at tt](plots/link.png)

Both plots were made by scripts/plots.gp from the tt runs of the ac and link
benches in the sign-off run named in section 1, and `make plots` makes them
again from fresh tt runs.

## 5 Operation

### 5.1 Ranges

RANGE is static. A change of range moves the sink current by the step of its
degeneration, and the loop then acquires again within the acquisition time.
The feedback switches sit on the IN side, so the inactive path hangs from OUT
with its switch open.

### 5.2 Ambient light

With no ambient light the sink is off in the high range and the OTA rests at
its floor, where the sink leaks at most 41 nA (ff, 1.98 V, 125 C, leak
bench). When light returns, the integrator slews up before the loop
regulates, which sets the acquisition time. Below the loop's crossover
(21 to 85 kHz in the high range over the sign-off corners, loop bench) OUT
follows the OTA's input noise, which is part of the input-referred noise
figure.

### 5.3 Bias and power-up

The bias block starts from IBIAS alone while VDD ramps. The power-up time is
measured with 50 uA of ambient present and VDD and VREF ramping over 2 us.

## 6 Layout

The core (the amplifier, the feedback network and the range inverter) is
drawn by layout/arlight_core.tcl from the kit's device generators and
measures 107.3 by 85.8 um (9210 um2). The bias block and the cancellation
loop are not drawn yet. The following table gives where each port of the
core is placed and on which metal.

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
interdigitated (A B B A) with dummies. The eleven 2 kOhm units of both ranges
form one array in one orientation with a dummy at each end, so the 20 dB
step is a ratio of like units, and the eleven range switches are fingers of
one row. IN and FH are kept away from OUT, FL and the OUT end of the
resistor chain, because capacitance across a feedback capacitor costs
bandwidth. The extraction gives 0.4 fF from IN to OUT, 0.9 fF from IN to FH,
3.4 fF from FH to OUT (most of it in XCH's own top-plate contact) and 7.3 fF
from IN to FL (the switch row's facing strips), with 468 fF of wiring
capacitance over the whole core.

The core alone, with the photodiode model and the load and fed from the bias
block's schematic, gives the bandwidths in the following table (run
`signoff run signoff/arlight_core.toml` of the same commit).

| Corner         | High range | Low range |
|----------------|------------|-----------|
| tt             | 23.9 MHz   | 45.8 MHz  |
| ss_hot         | 17.5 MHz   | 32.6 MHz  |
| ss_cold        | 18.3 MHz   | 33.8 MHz  |
| ff_cold        | 33.1 MHz   | 66.9 MHz  |
| ff_hot_high_rc | 17.2 MHz   | 31.6 MHz  |
| ss_hot_low_rc  | 30.7 MHz   | 72.7 MHz  |

![Layout of arlight_core](plots/layout.png)

The picture is made by scripts/layout_plot.py from the layout that
`make layout` builds, and `make plots` makes it again.

## 7 Known limits

The photodiode's 1.8 pF to VDD injects about 1.1 uA/V of supply ripple into
IN at 100 kHz, which the 20 kOhm range turns into about -33 dB at OUT before
the loop acts. The high range therefore misses the 40 dB supply-rejection
stretch row. The SystemVerilog model of the receiver is not yet built.
