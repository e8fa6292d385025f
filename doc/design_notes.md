# arlight design notes

Each entry records a failure met while designing the receiver, with its cause
and its fix. Figures name the run that showed them.

## 1 Off low-range switches leaked at 125 C

At 1.62 V and 125 C the high range reached only 0.56 to 0.76 Vpp at 1% THD,
with 4 to 7.5% THD at 1.0 Vpp (core scratch thd bench, tt and ff at 125 C).
The unused low-range node follows OUT, and with the first switch size
(nfet_03v3_nvt W=5 L=0.5, in the model's 0.5 to 0.6 um bin) the native
threshold at 125 C is about -0.3 V. At the bottom of the swing each off switch
leaked up to 7 uA from IN into the 2 kOhm path. The switches now use L=0.9,
in the 0.6 to 0.908 um bin, where the threshold is near 0 V at 125 C. Each off
switch leaks about 19 nA, and the on-resistance stays under 3% of 20 kOhm at
ss_cold.

## 2 First stage too fast for its compensation

The first cut of the amplifier had a 250 uA tail and a 0.8 pF Miller
capacitor. Its phase margin at unity gain was 23 degrees at tt, and the
low-range loop margin was 32 to 46 degrees across the corners (core scratch
open-loop bench). The lvt pair runs near weak inversion, so its g_m was about
2.5 mS, twice the hand estimate. The tail was cut to 180 uA, the Miller
capacitor raised to 1.25 pF with a nulling resistor of about 1 kOhm, and the
mirror and the output stage were ratioed again for zero systematic offset.

## 3 Standard PMOS mirrors in the loop ran out of headroom

With pfet_01v8 in the loop's IBP diode, V_SG reached 1.3 V at ss_cold and IBP
sat at 0.32 V, below the 0.35 V compliance of the bias block's sinking
output (loop scratch operating-point bench). The loop's PMOS mirrors, folding
sources, cascodes and injection source moved to pfet_01v8_lvt, which lifts IBP
to 0.78 V.

## 4 Sink drain headroom at ss_hot

With 4.5 kOhm of degeneration the sink kept only 0.37 V across it at 80 uA at
ss_hot, where the resistors are about 20% high. The degeneration was reduced
to 4.2 kOhm, which gives 0.40 V and raises the sink's noise share from 7.7 to
7.9 nA at ss_hot (loop scratch noise bench).

## 5 Bias block held itself off at power-up

The first bias block fed both PMOS reference diodes through NMOS copies with
cascodes on NC, and NC in turn came from a PMOS copy. Zero current was
therefore a stable state. With VDD ramping in 2 us and IBIAS already flowing,
the powerup bench at tt ended with OUT at 0.60 V, IN at 2.49 V and 0.14 mA of
supply current. The two NMOS copies that feed the PMOS side lost their
cascodes, so the PMOS side now starts from IBIAS alone. The same bench then
settles at every corner. The uncascoded feed sits at a higher drain voltage
than the reference, so the sourced outputs (IAMP, ILOOPN) now carry 10.2 to
10.6 uA over the four sign-off corners, while the sunk output stays at
10.0 uA (bias block alone, scratch operating-point run).

## 6 Settle measure passed a dead receiver

The powerup bench first took the settle time as the last crossing of the
30 mV band in either direction, and it reported 0.4 us for the dead receiver
of note 5, whose OUT had crossed the band on its way out. The measure now
takes the last fall into the band, and a run that ends outside the band
reports the whole 400 us run, which fails the project's 200 us rows.

## 7 Link slicer locked onto an inverted alias

A first delay search over 0 to 49 ns let an inverted stream match a copy of
itself one chip away, so an inverted receiver read 64 bit errors instead of
127 (measurement tests slicer-7 and slicer-8). The search now stops at 25 ns,
half a chip, so the alias one chip away is out of reach. Note that the largest
smallest margin usually lies late in the chip, so the chosen delay often sits
at the end of the search (25 ns in the low range at tt, link bench).

## 8 Bench IBIAS source without compliance

An ideal 10 uA source on IBIAS with VDD at 0 V drove the pin to tens of volts
and stopped the power-up run on a time step too small. The bench's IBIAS
source now has a diode clamp to VDD, as any real mirror output would.

## 9 Low-range overshoot at slow transistors with low passives

The crossing runs (make crossings) put ss transistors at 1.62 V and 125 C
with low resistors and capacitors. There the low range's small-signal step
overshoot reached 15.4% against the 15% limit, and 13.7% at ff, 1.62 V and
125 C with low passives. The low MIM corner shrinks the amplifier's Miller
capacitor, which lifts its GBW, while the slow transistors lower its second
pole, and the 1.46 pF feedback capacitor gave too little damping. The
low-range feedback capacitor was raised to 2.2 pF (33 x 33 um), which puts
the overshoot at 2.7% there and leaves at least 31 MHz of low-range
bandwidth at the crossings. The crossing ss_hot_low_rc is kept as a corner
of the sign-off configuration.
