=====================
arlight design review
=====================

1 Scope
=======

The plan of the receiver was reviewed before any circuit existed, from the
specification and the plan alone, by working concrete cases through it at the
worst corners. A second reading of the plan added cases 12 and 13, which were
then simulated. The fixes of cases 1 to 13 are in the first circuit. A
reading of the first receiver's testbenches added cases 14 and 15, whose
fixes are in the dc and ac testbenches. Cases 16 to 20 are cases 17, 14, 15,
16 and 18 of the review of the drawn core and the model (Design review of
the architecture, section Review of the drawn core and the model). The fix
of case 16 is in the sign-off configuration and layout of the drawn core,
and those of cases 17 to 20 are in the model, its bench and its tests.
Cases 21 and 22 are cases 22 and 23 of the review of the modes (Design
review of the architecture, section Review of the modes), whose fixes are in
the differential driver and its benches. Cases 23 to 25 are cases 19 to 21
of the same review, and cases 26 to 29 are cases 27, 30, 24 and 28 of the
review of the drawn IP and the sampling ADC (Design review of the
architecture, section Review of the drawn IP and the sampling ADC). Their
fixes are in the power-down of every block, the acquisition boost of the
loop, the drawn bias block, loop and top, and the testbenches and
configurations that judge them. The last column names the bench, row or
run that shows the fix.

2 Findings
==========

The findings, their severity and their fixes are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A fixed 50 uA pp drive in the distortion bench made the swing follow
       the feedback resistor's corner, so the swing row failed at the fast
       and typical cold corners whatever the amplifier did, and drove OUT
       past its headroom at ss_hot.
     - high
     - The drive is set at each corner from the measured transimpedance at
       1 MHz for 1.0 Vpp. The swing is the largest output at 1% THD from a
       short amplitude search.
     - thd bench, rows swing and thd
   * - 2
     - Range switches at VDD/2 have no overdrive at ss_cold and 1.62 V, so the
       2 kOhm path needed an enormous switch and the 20 kOhm switch opened as
       OUT swung.
     - high
     - Both feedback switches sit on the IN side, at VREF. They are native
       3.3 V NMOS devices with the gate at VDD or VSS, and the low-range
       switch is ten copies of the high-range one.
     - ac bench (zt_step, zt_low) and thd bench at ss_cold
   * - 3
     - A 0.3 pF high-range feedback capacitor gave 20% overshoot, and a
       maximally flat 0.5 pF left too little bandwidth at ss_hot.
     - high
     - The high-range capacitor is near 0.45 pF, with GBW near 200 MHz at tt,
       and IN carries at most 0.7 pF beyond the photodiode.
     - step and ac benches, rows tia_stability and bandwidth
   * - 4
     - One integrator frequency could not meet the low-range 120 Hz row at
       ss_hot without pushing the high-range crossover too high.
     - high
     - RANGE switches part of the integrating capacitor out at its grounded
       plate, for about 20 kHz in the high range and 60 kHz in the low range.
     - ripple and loop benches, noise row
   * - 5
     - The link bench counted errors while the loop was still acquiring, and
       its operating point lacked the stream's mean.
     - high
     - The data source has zero mean, the DC source carries ambient plus the
       mean, and one PRBS-7 period of preamble precedes one counted period.
       Acquisition from the dark is its own bench.
     - link bench, rows link_typical and link; powerup bench
   * - 6
     - A model fitted to the receiver's own ac run agrees with it by
       construction.
     - medium
     - The model takes open-loop block figures and computes the closed loop
       itself.
     - model_bandwidth row (model not built yet, on the pending list)
   * - 7
     - The noise budget's loop term assumed a crossover under 70 kHz, while
       the plan's loop reached 88 to 180 kHz in the high range.
     - medium
     - With the switched integrating capacitor the high-range crossover stays
       at or under about 105 kHz.
     - noise row at every corner
   * - 8
     - At 50 uA the loop removes part of a step within a few hundred
       nanoseconds, so overshoot taken against the end of a long window reads
       high.
     - medium
     - The overshoot is taken against the plateau within 100 ns of the edge,
       with the droop fitted out.
     - step bench at 0 and 50 uA
   * - 9
     - In the dark the OTA rests at its floor, where a sink sized for 300 uA
       could leak enough to move OUT by up to 30 mV. The OTA's folding
       sources were missing from the offset budget.
     - medium
     - The sink's dark leakage stays below 0.3 uA, and the offset budget
       includes the folding sources.
     - offset row, 30 samples
   * - 10
     - A supply-rejection bench with the photodiode on a quiet cathode source
       misses the current that the photodiode injects, and a VREF that
       follows VDD reads too well.
     - low
     - Ripple reaches the photodiode's cathode, and VREF does not follow it.
     - psrr bench (stretch row)
   * - 11
     - Narrow resistor units would give a 0.4 dB sigma on the 20 dB step
       from contact-head mismatch alone.
     - low
     - Resistor units are at least 2 um wide.
     - project row zt_step_mismatch (case 15)
   * - 12
     - In the low range at 5 uA, the amplifier's and the OTA's offsets ask
       for more current than the photocurrent, so the sink turns off and
       120 Hz ripple passes. The ripple bench had no mismatch. With the
       injection's switch held off in a copy, the ripple bench at 5 uA with
       30 mismatch samples (signoff sim, outside CI) gave 31.9 dB at worst
       at ss_hot. This design's offsets are well under the
       plan's 6 mV budget, so no sample turned the sink off, but the margin
       was under 2 dB.
     - high
     - In the low range a PMOS source feeds IN a fixed 15 uA, so the sink
       always conducts. The same 30 samples give 44.2 dB at worst in the
       sign-off run.
     - project row ripple_low_mismatch, 30 samples at tt and ss_hot
   * - 13
     - The sink's dark leakage was budgeted at ss_hot, but subthreshold
       leakage is highest on fast silicon at 125 C, where no corner runs.
       With the OTA at its floor the sink leaks 41 nA at ff, 1.98 V and
       125 C against 25 nA at ss_hot (leak bench), so fast and hot is the
       worst case, by 1.6 times rather than the tenfold of the first
       estimate.
     - medium
     - The 0.3 uA leakage budget is held at ff, 1.98 V and 125 C, and the
       dark offset is run there with mismatch.
     - project rows sink_leakage and offset_fast_hot
   * - 14
     - The dc bench ran only the high range, so the offset rows at 0 and
       50 uA never saw the low range.
     - medium
     - The dc bench runs one receiver in each range and prints the offset
       of each. Over 30 samples at every sign-off corner the low range
       gives 5.4 mV at worst against 6.0 mV in the high range, and in the
       dark at ff, 1.98 V and 125 C 4.9 mV against 5.3 mV (CI sign-off run
       of commit 321e7ce, extracted core).
     - rows offset and offset_fast_hot
   * - 15
     - The ac bench took the step between ranges from two receiver
       instances, which under mismatch are two chips. The mismatch run of
       case 11 was recorded nowhere.
     - low
     - One receiver instance serves both ranges. RANGE is changed between
       two ac analyses of one run, which keeps one mismatch draw. Over 30
       samples at tt and both ambient levels the step lies within 19.85 to
       20.12 dB (CI sign-off run of commit 321e7ce, extracted core). The
       first run on the schematic gave 19.80 dB at worst with a sigma of
       0.05 dB (signoff sim of the ac bench, outside CI).
     - project row zt_step_mismatch, 30 samples at tt
   * - 16
     - The worst bandwidth corner, fast transistors with high passives at
       1.62 V and 125 C (ff_hot_high_rc), is not a sign-off corner of the
       receiver. With high passives the feedback time constant is largest,
       and 15 MHz is reached through peaking, which falls as the amplifier
       gets faster. The schematic crossings give 17.1 MHz there against
       17.5 MHz at ss_hot. By hand calculation, stray capacitance across
       the feedback capacitor costs about 2% of the high-range bandwidth
       per 10 fF.
     - medium
     - ff_hot_high_rc is a corner of the drawn core's own sign-off
       configuration, where the row core_bandwidth holds the core. The
       layout keeps OUT, FL and the OUT end of the resistor chain away from
       IN and FH.
     - core_bandwidth at ff_hot_high_rc, and the crossing runs with the
       extracted core
   * - 17
     - The drawn core is one flat cell in which a feedback switch always
       joins OUT to IN, so the model's block runs cannot open the
       amplifier's loop or separate the feedback network. An input
       admittance read with OUT free counts each IN-to-OUT stray (1 + A)
       times, so 10 fF reads as 1.4 to 2 pF and puts the low range's
       prediction 7 to 9% high (hand).
     - high
     - The model bench reads the core as a two-port in each range at its
       closed-loop operating point, with current into IN and then into OUT
       and VREF at AC ground. The feedback is -Y12, the input capacitance
       Im(Y11 + Y12)/w, and the amplifier Y21/(Y22 + Y_load). The block run
       holds the specification's load, whose DC current sets the output
       stage (design note 17). The model's bandwidth lies within -0.2 to
       +3.1% of the transistors at every corner (CI sign-off run of commit
       5c7f086).
     - model bench, model_bandwidth row at every corner
   * - 18
     - Once the receiver simulates the layout, a model-moving fault typed
       into the core's schematic moves no bench, only LVS. A feedback
       capacitor drawn wrong moves the model and the transistors together,
       so bw_error_pct stays near zero and model_bandwidth cannot catch it.
     - medium
     - The planted fault is in the layout script: the high-range feedback
       capacitor drawn 19 um wide instead of 15 um, rebuilt by make layout.
       The bandwidth row catches it (13.1 MHz at ss_hot with 50 uA), while
       the model follows to within 1.7% (12.9 MHz) (signoff sim of the ac
       and model benches with the patch applied, outside CI).
     - the fault feedback_cap_wide in signoff/arlight.toml, caught by the
       bandwidth row
   * - 19
     - One fitted second pole cannot serve both ranges: OUT carries about
       2.5 pF in the high range and 3.2 pF in the low range, and C_f in
       series with IN adds 0.38 and 1.17 pF. A pole fitted under the 2 pF
       load alone is about 1.5 times too high for the low range (hand).
     - medium
     - The amplifier is fitted in each range under that range's own
       loading, as Y21/(Y22 + Y_load) of that range's two-port, and the
       fitted open-loop phase is held within 2 degrees of the block run up
       to 100 MHz. A two-pole fit missed that by up to 2.5 degrees, and a
       rational fit of three zeros and four poles holds it within
       1.15 degrees at every corner (design note 18, CI sign-off run of
       commit 5c7f086).
     - model_bandwidth in each range, fit_phase_error_deg of the model
       bench
   * - 20
     - A fixed-step model with forward Euler at 0.25 ns reads the bandwidth
       2.4% high in the high range and 4.9% in the low range, backward
       Euler 2.2% and 4.2% low, and a single-pole test sees only 1.2%. An
       explicit update of the photodiode's 50 Ohm against about 0.45 pF
       diverges above about 45 ps (hand).
     - low
     - The front end advances by the trapezoidal rule on its state
       equations, the low-pass by its exact exponential and the integrator
       by the trapezoidal rule. A loop of Q = 0.70 lands within 0.2% of its
       textbook -3 dB point (19.78 against 19.80 MHz), and the fitted
       typical corner within 1% of the frequency-domain solution of the
       model's own equations.
     - the model's tests in make test (tests/model.test)
   * - 21
     - The plan's CI estimate took one machine's 53 CPU minutes as its base,
       while the project's record holds a run of 169 CPU minutes on a slower
       machine. Separate driver benches at every corner would repeat the
       link and distortion runs, the largest benches, and add 50 to 70 CPU
       minutes.
     - medium
     - The driver's figures come from the receiver's own benches, which
       instantiate arlight_diff in place of arlight with OUT keeping the
       specification's load. The ac, dc, noise, thd, supply and link
       benches carry the driver, and only its loop gains have a bench of
       their own (adc_loop, ac analyses). The first full run still added 71
       CPU minutes. One operating point per dc run, the step bench without
       the driver and KLU in the dc, link and thd decks brought the
       driver's share to 13.4 CPU minutes (design note 28).
     - the CI run of commit 9116427 on a fresh clone, recorded in the
       README, and the bench times before and after in design note 28
   * - 22
     - The driver's noise budget of 25 nV/rtHz at the output was below what
       its four 10 kOhm resistors alone give, 26 nV/rtHz at 27 C and
       30 nV/rtHz at 125 C.
     - low
     - The budget is 45 nV/rtHz at the output, 9 nA or less at IN in the
       high range, about 16 nA in all.
     - adc_noise in the noise bench
   * - 23
     - In power-down, pulling PB to VDD starves NC, which only a PMOS copy
       from PB feeds. The reference's cascode turns off, IBIAS stops being
       a diode, and the bench's source drives the pin to its clamp above
       VDD while the IBIAS copies draw 0.1 to 1 mA against the pull-ups. If
       NC is kept up, the 10 uA of IBIAS still comes from VDD in a supply
       bench that feeds IBIAS from it.
     - high
     - NC is held at VDD in power-down and its own diode is cut, so the
       reference stays a diode. Every NMOS copy of IBIAS is cut by a switch
       in its source, with an always-on dummy switch under the reference,
       and PB and PC go to VDD. The power-down rows feed IBIAS from the
       bench's own source and read the IP's supply pins alone.
     - pd_supply, pd_supply_corners and pd_ibias in the powerup bench
   * - 24
     - With IAMP at zero, X is pulled up only by leakage, so the amplifier
       stays a feedback loop biased by leakage that holds IN near VREF and
       feeds the load about 90 uA at every corner.
     - high
     - A PMOS from X to VDD, driven by PDB, turns the output device off. It
       is drawn into the core's layout, and the core's sign-off and the
       model's two-port fits were run again with it.
     - pd_supply; core_bandwidth in the core's configuration, at
       ff_hot_high_rc too; model_bandwidth
   * - 25
     - The plan put the data's ripple on LP at 20 mV, but the Manchester
       stream's 100 ns half-periods leave about 31 mV at 0.5 Vpp and 62 mV
       at 1.0 Vpp through the 0.4 us low-pass. A dead zone set by a
       weak-inversion current ratio moves 1.7 times from -40 to 125 C.
     - medium
     - The dead zone is the threshold current of a degenerated pair times
       its resistor, between 80 and 150 mV at every corner and mismatch
       sample. The low-pass is two RC sections, which leave about 40 %
       less of a lone 100 ns run on LP than one section, and the link_full
       runs read what the stream leaves on LP at 0.5 and 1.0 Vpp on OUT
       and the boost's own current at 1.0 Vpp.
     - dead_zone, dead_zone_mismatch, boost_quiet and boost_quiet_full
   * - 26
     - The leak bench read the sink's drain current as a device parameter,
       which extraction renumbers once the loop is drawn, and a dead-zone
       bench that read the boost's devices would break alike.
     - high
     - Currents between blocks are read through 0 V sources on the wires
       that join them. The probe include puts one between the core's IN and
       the loop's IN, and the loop's GATE and BOOST pins meet at the top
       level so that a testbench can put one between them.
     - sink_leakage in the leak bench, dead_zone in the boost bench and
       boost_quiet_full in the link_full bench, each on the drawn loop
   * - 27
     - A 1 MHz sine of 1.0 Vpp leaves about 0.19 V on LP, beyond any dead
       zone that fits the eye, so the boost acts in the thd run.
     - medium
     - The thd run prints the integrating node's mean shift over the last
       period of its 1.0 Vpp run, and thd and swing are judged with the
       boost in place.
     - gate_shift, thd and swing in the thd bench
   * - 28
     - The plan listed the assembled top as the receiver configuration's
       leaf. A listed parent hides its children's layouts, and the model's
       block runs, which characterise the bias block, the core and the loop,
       would lose the blocks that they characterise.
     - high
     - The receiver's configuration lists the four leaves, arlight_bias,
       arlight_core, arlight_loop and arlight_adc, the first three with
       their layouts. The decks include arlight and arlight_diff as
       schematics, and the assembled arlight is judged in a configuration
       of its own.
     - every row of the receiver's configuration on the extracted bias
       block, core and loop; model_bandwidth; top_bandwidth in the top's
       configuration
   * - 29
     - The tops' wire estimates sat in the tops' own files, which are also
       their LVS schematics, and LVS fails on ideal elements. Deleting them
       would have broken the model bench, which read two of them.
     - high
     - arlight and arlight_diff hold kit devices only. Their wire estimates
       are in the bench include tops.inc, which wraps both tops and which
       every deck, the probe include and the model bench use. Each estimate
       is at least what the extracted top shows on its net.
     - LVS of arlight in the top's configuration; model_bandwidth

3 Checked and found to hold
===========================

The first review worked these through on paper and found them to hold: the
amplifier tail and first-stage headroom at ss_cold, the sink's gate and drain
headroom at 80 and 300 uA, the supply current, power-up with 50 uA of ambient,
the transimpedance limits at every corner, and the CPU time of the longer link
run. The sign-off benches now exercise the headroom, supply current,
power-up and transimpedance cases at every corner. The sink at 315 uA in the
low range was run only in the loop's block benches while it was designed,
where its gate needed 1.22 V at ss_cold.

The review of the drawn core found that the extracted high range should keep
16.8 to 17.3 MHz at ss_hot, and that CI would need 50 to 65 CPU minutes with
60 to 90 extracted core transistors. The extracted core holds 178 devices,
dummies included, and the receiver's high range gives 17.3 MHz at ss_hot
with 50 uA of ambient. The whole CI run, both configurations, took 10.5
minutes on 8 cores (78 CPU minutes, CI run of commit 321e7ce on a fresh
clone). With the model bench added it took 25.9 minutes (169 CPU minutes,
CI run of commit 13df84d on a fresh clone) on a machine that ran each
simulation 2 to 3 times slower, after the link and power-up benches were
given coarser step ceilings (design note 21).

The review of the drawn IP and the sampling ADC found that, with the
leaves listed and the tops included, the model's block runs and the loop
testbench's break at the top level keep working, and that matched nets keep
their names through extraction. In the CI run of commit 06de879 on a fresh
clone, with the bias block, the core and the loop extracted,
model_bandwidth read 3.8 % at its worst corner, the loop testbench 76.6
degrees, and the boost and link_full testbenches probed LP by name. A
layout fault that breaks the match also drops the names, so LP is
labelled in the loop's top cell (design note 38). The plan allowed the
drawn blocks and tops 20 CPU minutes. The extracted loop first took CI to
211 CPU minutes against 182 before, and KLU and coarser step ceilings won
that back: the CI run of commit 06de879 took 161 CPU minutes and 22.2
minutes on 8 cores, while two earlier runs of nearly the same testbenches
took 198 and 220 CPU minutes on the same machine (design note 41).
