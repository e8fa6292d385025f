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

Every figure in this datasheet comes from the transistor-level schematic with
estimated wire loads, from the sign-off run `signoff run signoff/arlight.toml`
of commit 4f0c2ed on 2026-12-21, unless another run is named. The core is not drawn yet.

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
value of each specified row over the four sign-off corners and mismatch is
given in the results table of the README.

| Parameter                                   | High range | Low range |
|---------------------------------------------|------------|-----------|
| midband transimpedance at 1 MHz, 0 / 50 uA  | 86.3 / 86.5 dBOhm | 66.3 / 66.4 dBOhm |
| -3 dB bandwidth, 0 / 50 uA                  | 24.2 / 23.6 MHz | 45.1 / 44.2 MHz |
| small-signal step overshoot, 0 / 50 uA      | 3.7 / 3.6 % | 0.0 / 0.0 % |
| input-referred noise, 10 kHz to 15 MHz, 0 / 50 uA | 4.9 / 10.6 nA rms | |
| 120 Hz rejection, 5 / 50 uA                 | 48.0 / 55.1 dB | 48.9 / 53.8 dB |
| cancellation loop phase margin, 5 / 50 uA   | 84.8 / 78.6 deg | 84.3 / 80.0 deg |
| supply rejection at 100 kHz (stretch row)   | 32.4 dB | 45.5 dB |
| supply current, photocurrent excluded       | 0.91 mA | 0.93 mA |
| power-up with 50 uA of ambient              | 88 us | 26 us |
| acquisition from the dark to 50 uA          | 58 us | 5 us |
| PRBS-7 Manchester at 10 Mb/s, 0.5 Vpp, bit errors | 0 | 0 |

At 1.62 V the high range gives 0.11% THD at 1.0 Vpp and 1 MHz, and its
largest swing at 1% THD is 1.43 Vpp at -40 C and 1.20 Vpp at 125 C.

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
(21 to 85 kHz in the high range over the sign-off corners, loop bench) OUT follows the OTA's input noise, which is
part of the input-referred noise figure.

### 5.3 Bias and power-up

The bias block starts from IBIAS alone while VDD ramps. The power-up time is
measured with 50 uA of ambient present and VDD and VREF ramping over 2 us.

## 6 Known limits

The photodiode's 1.8 pF to VDD injects about 1.1 uA/V of supply ripple into
IN at 100 kHz, which the 20 kOhm range turns into about -33 dB at OUT before
the loop acts. The high range therefore misses the 40 dB supply-rejection
stretch row. The core is not yet drawn, and the SystemVerilog model of the
receiver is not yet built.
