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

## 10 Overlapped guard rings broke the contact spacing

The first layout placed the pair's units, the mirror's units and the tail's
halves with their guard rings overlapped, so that neighbours shared one ring
side. The generators stop each ring's contact row 0.17 um short of the
ring's outer edge, so the two rows met 0.17 um apart against the 0.19 um
contact spacing (ct.2 in KLayout's deck, mcon.2 in Magic's). The rings now
stand 0.3 um apart. The same run found the mirror's and the output device's
wells closer than the 1.27 um well spacing (nwell.2a), because the first
bridge between them was shorter than the wells and left notches. The bridge
now spans the wells' full height, so the two are one well on VDD.

## 11 A pair unit lost its gate to a short IN track

After the rings were spaced, the metal1 IN track still started at its old
x, 0.05 um short of the first unit's gate riser. LVS reported three
nfet_01v8_lvt devices against two and a net holding one floating gate. The
IN and VREF tracks now start and end at the pair's outer units.

## 12 Current-source rings reached VSS only through the substrate

With the rings apart, the XMB diode and one XMT half had their sources tied
to their own rings, which touched the rest of VSS only through the
substrate, and LVS refused them. Every NMOS row now has a metal1 bar along
its rings' bottom sides out to the VSS spine.

## 13 Metal4 over the MIM bottom plates read as stray capacitance

Magic counts the metal4 that contacts a MIM's top plate as coupling to the
metal3 bottom plate, although the top plate lies between them. With the
generator's full contact coverage the extraction gave 20.7 fF from FH to OUT
and 96.6 fF from FL to OUT, and 55 fF across the Miller capacitor (NZ to
OUT), none of which is in the silicon. Each MIM now has one contact column
about 1 um wide (the generator's ccov), which gives 3.4 fF from FH to OUT and
7.4 fF from FL to OUT with unchanged device sizes.

## 14 Separate switch devices broke the thick-oxide spacing

Thirteen one-finger nfet_03v3_nvt switches side by side left 0.66 um between
their thick-oxide markers against 0.7 um (hvntm.2). The switch row is one
13-finger device (dummy, XSH, XSL1 to XSL10, dummy) with each gate wired on
its own, 17.5 um wide instead of 41 um. Its fingers alternate in direction,
so XSH and the XSL fingers share the two orientations alike.

## 15 Switch dummies on VSS were not dropped

The dummy fingers at the ends of the switch row share a diffusion strip with
a live switch, so with their gates on VSS they stayed in the LVS count as
devices of their own. Each dummy's gate is tied to its own two strips (FH
on the left, IN on the right), and LVS drops it as shorted. They stay in
the extracted netlist, where they add only junction and gate capacitance to
FH and IN.

## 16 Half-length metal1 on the switch strips was rejected

A first cut of the switch row carried metal1 on only half of each strip's
length, so that IN and FL strips faced each other in local interconnect
only, which cut the extracted IN to FL coupling from 7.3 to 3.4 fF. The other
half of each strip then carries its current in local interconnect, which
adds about 0.2 kOhm to XSH by a hand estimate (local interconnect at
12.8 Ohm per square), which a capacitance-only extraction never simulates. The strips carry metal1 along their whole
length, and the coupling is left in the extracted netlist.

## 17 Core two-port read without the output load

The first block run of the core's two-port left OUT without a DC load. Put
back together with the photodiode, the load and the wiring, its
Y-parameters gave 47.2 MHz in the low range at tt against 45.9 MHz for the
same core driving the load in one ngspice run (scratch runs of the model
bench's decks). Both agreed at 10 MHz to 0.1%, and the gap grew with
frequency. The 10 kOhm load draws 90 uA from the output stage at VREF, which
moves the amplifier's second stage, so the small-signal two-port depends on
it. The load is now part of the block run, and only the wiring and the
loop's low-pass are added outside. The model's largest bandwidth error at
tt fell from 6.5% to 2.0% (signoff sim of the model bench, two-pole fit).

## 18 Fitted amplifier forms

The amplifier's gain under each range's load, Y21 / (Y22 + Y_load), was first
fitted as two poles and a zero by a simplex search. The fitted open-loop phase
missed the block run by up to 2.5 degrees below 100 MHz (ss_cold) against the
2 degrees aimed for, with a wave of about 3% in magnitude between 1 and
30 MHz. A second pole-zero pair, and a second start with that pair near
5 MHz, brought tt to 1.15 degrees but left 2.07 degrees at ss_hot, because
the simplex settled on different minima at different corners. A rational fit
of three zeros and four poles by Sanathanan-Koerner iteration is linear at
each pass, finds the same fit wherever it starts, and holds the phase within
0.9 degrees at ss_hot and tt (scratch runs on the block runs of those
corners). The model now realises that fit in controllable canonical form, and
the bench refuses a fit whose poles fail the Routh-Hurwitz test.

## 19 Block-run DC sweeps stepped gmin at every point

The loop's first DC deck swept the integrating node and OUT with several
loop instances, some of them with the integrating node free to find the
OTA's limits. ngspice fell back to gmin stepping at every point and the deck
ran past its 5 minute limit. Tying the bias block's unused mirror outputs to
the rails did not remove the stepping, and its cause was not found. The OTA's
limits now come from one operating point in the ac deck, its
transconductance from an ac run, and the DC deck sweeps only the two sinks at
10 mV steps, in about 20 s.

## 20 OTA transconductance read at the floor

The first ac run took the OTA's transconductance with its output held at the
high range's dark operating point, which is the OTA's floor near 0 V. Its
output devices are out of saturation there, and it read 2.4 uS against
4.7 uS from a DC sweep at mid-rail. The transconductance is now read with
the output held at VDD/2, where the loop works when it carries ambient.

## 21 CI ran past 30 minutes on a slower machine

The CI run of commit 8d19d66 on a fresh clone took 36 minutes on 8 cores
(245 CPU minutes), against 27.5 minutes and 129 CPU minutes for the same
circuit at commit 5c7f086 on an earlier machine. The model's eye took 99 to
107 minutes a range on this machine, where the earlier eye run of the same
testbench length on the earlier machine was written down as about 35
minutes, so the machine was about 2 to 3 times slower per run. Read from the run
folders, the link bench took 6980 s of the 237 CPU minutes of sign-off
simulation and the power-up bench 2050 s, because their step ceilings of
0.25 ns over 25.7 us and 20 ns over 400 us forced 100000 and 20000 points.
The ceilings are now 1 ns and 100 ns. At tt the eye margins of the link
bench were the same to 0.1 mV and the four settling times of the power-up
bench the same to 3 ns, at a third to a quarter of the time (signoff sim of
each bench at tt, commit 8d19d66). No row, corner, stimulus or sample count
changed.

## 22 Driver loop gain against its own gain network

The driver's first cut was a single folded-cascode stage, as the plan
suggested. Each output is loaded by R_f + R_g, 20 kOhm, so the open-loop
gain was about gm times 20 kOhm, near 20, and the gain at 1 MHz fell about
1 dB short of 1 against a 0.5 dB row (block bench of the amplifier with
ideal sources, outside the project). A second stage was added: NMOS common
sources with lvt PMOS loads and Miller capacitors of 0.65 pF with 4.5 kOhm
zero resistors. The gain error is now 0.01 to 0.05 dB.

## 23 Common-mode feedback through a gate voltage latched

A first common-mode feedback drove a PMOS diode whose gate set the folding
sources. That diode sits near VDD - 0.9 V at ss_cold, below the native
sense device's gate, so the sense drain fell into triode and the outputs
latched high. The sense current is now summed at a low-impedance node of
the amplifier (CMC), held at the folding-node level by a PMOS cascode,
and folded into the diode that sets the first stage's sinks.

## 24 Output common mode under mismatch

The first working driver held the output common mode within 1 to 16 mV of
VOCM without mismatch, but 30 samples spread it from -38 to +31 mV against
the 20 mV row (block bench, five corners). Three causes were found by
simulation. The CMFB reference drain sat at VDD through 30 kOhm while the
sense drain sat at CMC, and with the natives' gm/gds near 15 every 0.1 V of
difference moved the common mode by about 7 mV. The CMFB transconductance,
one native at 10 uA a side, turned every microampere of current error at CMC
into several millivolts. The amplifier and the CMFB also had their own IB
diodes, so the two tails did not share a gate voltage. The fix is a replica
of CMC's load for the reference drain (XM13, XM14), a 40 uA CMFB tail with
two W=10 L=0.9 natives a side, and one IB node for both blocks. The block
bench then gave 4.3 to 5.1 mV of sigma and -11.6 to +14.9 mV at worst over
30 samples at five corners.

## 25 Common-mode loop margin after the CMFB gain was doubled

Doubling the CMFB's transconductance also doubled the common-mode loop's
crossover, and with the NCM diode mirrored 1:2 to the sinks the margin fell
to 37 deg at ff_cold. The mirror is now 1:1, with XM10 at four PB units so
that 20 uA still folds into NCM. A first try of the 1:1 mirror left the
cascode XM11 at its old width, so CMC rose by 80 mV, XM10 lost 0.08 V of
drain voltage and 2 uA, and the common mode moved by -21 mV at ss_hot.
XM11 was widened to carry 20 uA at the folding cascodes' density. The
common-mode margin is now 66 to 80 deg in the block bench.

## 26 Follower output impedance at the slow hot corners

The follower was designed for at most 300 Ohm of output impedance at
15 MHz and gives 361 Ohm at ss_hot and 322 Ohm at ss_hot_low_rc (block
bench of the follower). That impedance is set by the Miller capacitor over
the product of the two stages' transconductances, which fall with
temperature on a fixed 10 uA reference. A 0.3 pF capacitor couples the
first stage's output onto the gate of the output sink, so that the sink
pushes with the PMOS above a few MHz, which cut the impedance by about a
third at no extra current. The remaining error is about 4 mV on 0.5 V at
15 MHz and costs under 0.1 dB of the driver's gain there, so no further
change was made.

## 27 A planted fault that the ac bench could not see

The driver's fault was first planted as the follower's inputs swapped,
aimed at adc_gain. The ac bench still read a gain of 0 dB at tt and ss_hot,
because the operating point lands on the follower's unstable balance point
and the ac analysis linearises around it. The loop-probe bench cannot see
it either, because it wires the follower itself. The same slip is caught by
adc_link (127 errors in each range at tt, as the follower runs to a rail in
the transient) and shows in the dc bench's operating point as 879 mV of
adc_offset at tt (signoff sim of the link and dc benches on a patched copy
of commit a2d8777, outside CI). Those are the two longest benches of the
configuration, so the slip is not a planted [[fault]], and the dc figure
rests on which solution the operating point finds. The planted fault is a
Miller capacitor returned to the wrong output, which the short loop-probe
bench catches.

## 28 The driver first doubled the sign-off time

With the driver on OUT, the first whole sign-off run of the receiver's
configuration (commit d876bda, in the work tree) took 135.6 CPU minutes and
17.8 minutes on 8 cores, against 61.7 CPU minutes and 8.0 minutes for the
same configuration at commit 55f49e8 on the same machine. Summed from the
run folders, the dc bench had grown from 553 to 3252 s, the link bench from
939 to 1712 s, the thd bench from 892 to 1209 s and the step bench from
320 to 522 s. Each dc run solved three operating points, one for each VOCM,
and each needed gmin stepping with the driver in place. The dc bench now
solves one operating point a run and takes the shifted VOCM as a row of its
own on the 30 typical samples, the step bench keeps the receiver alone, and
the dc, link and thd decks use KLU, which gave the same figures in 15 to 33%
less time. The CI run of commit 9116427 on a fresh clone then took
12.0 minutes on 8 cores and 78.1 CPU minutes for the whole of .ci/run, and
the sign-off simulations summed to 3951 s against 3145 s at 55f49e8, so the
driver adds 13.4 CPU minutes there. Part of that margin comes from KLU,
which also speeds up what the receiver alone costs.

## 29 The dead zone's DC sweep was slow, then wrong

The boost testbench first swept OUT about VREF with a DC sweep in 1 mV
steps, and most points fell back to gmin stepping, so each run took 1 to 3
minutes and 30 mismatch samples would have cost over an hour of CPU at tt
alone (signoff sim of the boost bench at tt, in the work tree after commit
b213dbf). Raising the iteration limits and cutting gmin and source stepping
made a run take 10 s, but at tt it then converged next to the edges on a
false solution and read edges of 0.001 and 1.9 mV with a slope of 4970 uS.
The testbench now ramps OUT up and down at 2 mV/us in a transient, with
GATE held, so that the boost follows one continuous path, and reads the
edges against LP itself. The boost's currents of a few tens of nanoamperes
near an edge lag a faster ramp (at 10 mV/us both edges moved 15 mV in the
ramp's direction), so each edge is the mean of the rising and the falling
ramp. At tt this gives 105.5 and 107.2 mV, against 104 and 105 mV from the
DC sweep with gmin stepping, in about 10 s a run.

## 30 The stream leaves more on LP than the plan's estimate

The plan put what PRBS-7 Manchester leaves on LP at 31 mV at 0.5 Vpp and
62 mV at 1.0 Vpp, from a square wave of 100 ns half-periods through the
0.4 us low-pass. The link runs read up to 49.2 mV and 98.7 mV (ss_hot_low_rc,
low passives, where the low-pass is fastest), and 43.4 and 88.3 mV at tt
(signoff run of signoff/arlight.toml at commit 16aba8e in the work tree).
The largest excursions come where runs of the stream are longest and the
receiver's own step response adds to them. At ff_cold the 0.5 Vpp run
leaves 48.5 mV against a dead zone of 88 mV, more than half of it, so
boost_quiet is missed there on the corner's own dead zone as well as on
the row's fixed 40 mV. It stayed in signoff/pending after this first
attempt and was met by the second (note 33).

## 31 The boost's current in the 1.0 Vpp link run

In the 1.0 Vpp link run the boost's current into GATE peaks at 29.5 to
34.3 nA in the low range at ss_cold and ss_hot, against the 20 nA that
defines the dead zone's edges, while LP stays within 87 mV and the boost
testbench reads edges of 116 to 131 mV there (same run as note 30). The
other corners and the high range stay at 1.3 to 7.5 nA. The peak counts
every current through the 0 V source between BOOST and GATE, so a
displacement current through the output devices' drain capacitance as
the threshold nodes follow the data would count as well; the two were not
taken apart. boost_quiet_full stayed in signoff/pending after this first
attempt. Note 34 gives the cause and the fix.

## 32 Dead zone spread under mismatch

Over 30 mismatch samples at tt the dead zone's edges spread from 80.1 to
139.7 mV around 106 mV (same run), so the lowest sample clears the 80 mV
limit by 0.1 mV. The spread is set by the mismatch between each tail chain
and its threshold chain, multiplied by the degeneration, and by the pair's
offset. A second attempt in a block bench outside the project, with tails
of four chains of six IBN units and single long PMOS tail and threshold
devices, gave sigmas of 7.4 and 8.2 mV and edges of 89.1 to 129.1 mV over
the same 30 samples, with its own DC sweep. It was finished after the
sign-off run above had started and was not in that commit, so the loop
landed with the first attempt's margin of 0.1 mV. It is in the loop since
the second attempt of note 33.

## 33 Two low-pass sections keep the stream inside half the dead zone

The largest excursion of LP comes from a lone 100 ns run of the stream
after a stretch of 50 ns chips, not from the square wave of the plan's
estimate. Computed for the ideal 0.5 Vpp stream through one 0.4 us
section, it is 40 mV, and 50 mV with the resistor and capacitor both 10 %
low. A dead zone set by the same resistor type shrinks at the
same corners, so widening it could not clear the fast and low-passive
corners without passing 150 mV at the slow ones.

The low-pass is now two sections of 27 kOhm and 5 pF. Below its poles it
has the same 0.4 us of delay as the single section, so the loop's and the
boost's phase are unchanged, but its dominant pole moves to 450 kHz with
a second one at 3.1 MHz, and the lone run leaves a third less. The total
capacitance stays at 10 pF. The boost of the second attempt of note 32
came in with it. signoff sim of the link bench on the work tree of this
change read 35.2 mV at ss_hot_low_rc, 35.3 mV at ff_cold and 30.0 mV at tt against
the 40 mV bound, and of the boost bench edges of 91.3 to 137.2 mV over the
corners and 91.5 to 130.2 mV over the 30 samples at tt. loop_stability
stayed at 78 degrees at tt, and acquisition_step moved from 8.23 to
8.32 us at ss_hot. Note 35 gives why the sections then grew to 30 kOhm.

## 34 The full-swing link run overdrove the low range

The boost's current of note 31 was displacement current. The link run at
1.0 Vpp drove each range with its nominal current (50 and 500 uA peak to
peak), which at ss_hot's high resistors put about 1.25 Vpp on OUT and
clipped the low range at VSS for 18 % of the run. The clipped amplifier
let IN swing, IN kicked GATE through the sink's gate-drain capacitance,
and GATE's swing charged the output devices' drains on BOOST. A fit of
the current through the 0 V source against GATE's slope gave 19 fF with
a correlation of 0.987. Both output mirrors stayed off throughout (their
gate nodes never came within 0.3 V of a threshold), and the current's
mean over 1 us stayed within 1.2 nA.

The full-swing run is now a testbench of its own, link_full, which scales
each range's current by the corner's gain at 1 MHz before the transient,
as the thd testbench does, so that OUT carries 1.0 Vpp at every corner.
That drive is 40 and 399 uA at ss_hot and 57 and 558 uA at ff_cold. The
boost's current then peaks at 5.8 nA over the corners (ss_hot_low_rc)
against 20 nA, and LP at 93 mV at ff_cold. Moving the two receivers out
of the link testbench also cuts its time from 608 to 202 s a run at tt,
and link_full took 111 s a run.

## 35 The 0.5 Vpp figure was read at less than 0.5 Vpp

After note 34, boost_quiet was still read in the link testbench, whose
stream current is nominal. At ff_cold the low resistors give 17.7 kOhm in
the high range, so that testbench put 0.44 Vpp on OUT, and the 35.3 mV it
read there would have been about 40 mV at 0.5 Vpp. link_full now runs the
stream twice, at 0.5 and at 1.0 Vpp on OUT, each set by the corner's gain
at 1 MHz, and boost_quiet reads the first run. Each run covers one PRBS-7
period and 15 bits more, so that every stretch of the stream that LP
remembers is seen once with its history.

For margin, the two low-pass sections went from 27 to 30 kOhm, which puts
the dominant pole at 405 kHz and the delay below the poles at 0.45 us. A
lone 100 ns run then leaves about 40 % less on LP than through the one
40 kOhm and 10 pF section. signoff sim of link_full on the work tree read
35.4 mV at ff_cold, 33.6 mV at ss_hot_low_rc and 25.7 mV at tt at 0.5 Vpp
on OUT, and 83.5 mV at ff_cold at 1.0 Vpp. loop_stability reads 74.8
degrees at ss_cold and acquisition_step 8.33 us at ss_hot. link_full
takes 144 s a run at tt instead of 111 s.


## 36 Drawing the bias block

The bias block was drawn with every unit of a mirror in one row, the
reference between its copies and a dummy at each end, and the five source
switches as one cell side by side. The first cuts failed DRC twice: rings of
unequal length on one line put contact rows at offset pitches (licon.2),
which moving one column 0.6 um outward cleared, and a gate via sat 0.085 um
from the NC wire (m2.2), which a jog of that wire cleared. The block's own
row first read the worst deviation from 1:1 in percent, which hid a wrong
cascode gate at ff_cold because the PMOS copies already run 6 % high there
(XMN1, which feeds the PMOS reference, has no cascode and sits at PB). The
row now holds each output's ratio between 0.98 and 1.08, where a missing
unit reads about 0.5 or 1.9, a wrong cascode gate 0.93 and a missing
cascode 0 or above 5.

## 37 Drawing the loop in two sections

The loop was drawn as its main part and its boost section, each first
checked on its own against a schematic of its devices, and then joined in
one script with the boost right of nine metal3 trunks. The main part met
metal2 spacing between two 0.4 um tracks at 0.5 um pitch (m2.2, fixed
with 0.3 um tracks), too little metal3 area between a via2 and a via3
(m3.6, fixed with a pad at every stack) and MIM spacing to a bus over
the capacitor array (capm.11, fixed by moving the bus 1.4 um from the
plates). XRSB is drawn as eight 4.94 um units, 39.52 um against 39.5 um,
because 39.5 um has no split into eight units on the grid. The boost
section's lowest unit row first touched its VSS rail, which shorted the
row, and the unit array was raised. At the join, CG, which links
XMPN7 in the main part to the charge mirror in the boost, had no path
between the sections until a stub and a metal3 run in the gap were added.

## 38 The boost pair fault moved into the layout

With the loop drawn, every testbench simulates its extracted netlist, so
a fault patched into the loop's schematic no longer reaches a simulation.
The planted boost pair fault now swaps the two gates in the loop's
script and is built with `make layout`. The patched loop no longer
matches its schematic, so its nets lose their names, and the boost
testbench could not find LP. LP is therefore labelled in the loop's top
cell without being a port, and the patched layout reads a dead zone of
300 mV at tt against the row's 150 mV.

## 39 VREF coupled into BOOST on the drawn loop

On the first drawn loop, boost_quiet_full read 74.5 nA at ff_cold in the
low range against 20 nA. A fit of the current through the 0 V source
against the slopes of the nodes near BOOST gave 7.5 fF to VREF with a
correlation of 0.966, against 7.1 fF in the extraction. VREF moves by
25 mV on the data's edges through its 1 kOhm pin drive in the low range,
and the BOOST and VREF spines of the boost section ran side by side for
about 130 um. IBP, a quiet bias net, now runs between them over the
whole of VREF's run. The extraction then gives 0.6 fF from BOOST to
VREF, and link_full read 12.6 nA at ff_cold (signoff sim of commit
cdbd76b). The first CI-like run then read 22.4 nA at ss_hot_low_rc, where
the current followed GATE's slope (correlation 0.83, about 45 fF), that is
GATE's start-up swing charging the wiring on BOOST. BOOST's trunk, which
ran the full height of the main part beside PD, was removed, the loop's
BOOST port moved onto the boost section's spine and the top's metal5 run
from GATE lands there. BOOST then carries 26 fF of wiring against about
50 fF, and link_full read 15.9 nA at ss_hot_low_rc and 9.3 nA at ff_cold
(signoff sim of commit d289512).

## 40 The top's via4 was not written

Magic's via4 area includes the metal4 border, so a 0.8 um square drew no
cut in the GDS, and the top's first LVS found GATE and BOOST apart on
the metal5 run that joins them. The top draws via4 as a 1.2 um square,
which gives one 0.8 um cut.

## 41 The extracted loop doubled the transient time

With the bias block and the loop extracted, each receiver testbench
holds 285 loop devices and 826 capacitors of wiring in place of 217
devices. The step testbench took 274 s of CPU at tt against 123 s with
the schematic loop, and ac 488 s against about 300 s. KLU, which the dc,
link and thd testbenches already used, brings step to 153 s, ac to 388 s
and ripple from 212 to 182 s with the same figures, so every deck but
the noise testbench now uses it (KLU breaks .noise). The power-up
testbench, at 273 s against 172 s with KLU on the schematic loop, was
given KLU before the loop was drawn.

The first CI-like run with the drawn blocks (commit 36e4312 on a fresh
clone) took 1907 s on 8 cores and 211 CPU minutes before it stopped at a
failed row, against 1618 s and 182 CPU minutes for the whole of CI before
the blocks were drawn. link took 2600 s of CPU against 1798 s, link_full
2120 s against 1483 s and step 672 s against 540 s. These three have step
ceilings, which the extracted loop's many small nodes now reach on every
step. The link testbenches' ceiling went from 1 to 2 ns and the step
testbench's from 0.1 to 0.5 ns. At tt the link testbench gave the same
eye margins to 0.1 mV in 0.68 of the time, link_full moved every figure
by under 0.2 mV and 0.1 nA at ss_hot_low_rc in 0.66 of the time, and step
read overshoots 0.01 points higher in about a third of the time. make test
also runs the tests, the layout and the five sign-off configurations side
by side. The CI-like run of bceee09 then took 1648 s and 198 CPU minutes,
but a second run of the same testbenches (commit d67bc91) took 1792 s and
220 CPU minutes on the same machine, too near 30 minutes. The thd
testbench, which had run at its default 0.5 ns ceiling, was given 1 ns,
a thousandth of the sine's period. At ff_cold, its worst corner, THD, swing
and the driver's THD and swing moved by under 0.0001 points and 0.1 mV,
and the run took 198 s of CPU against 335 s. The CI-like run of commit
06de879 then took 1334 s and 161 CPU minutes.
