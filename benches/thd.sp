arlight thd bench
* ----------------------------------------------------------------------
* thd.sp  distortion at 1.0 Vpp and largest swing, high range, 1 MHz
* ----------------------------------------------------------------------
.param iamb=50u
.include ../cells/arlight_core.spice
.include ../cells/arlight.spice
.include ../cells/arlight_diff.spice
.include tops.inc
.include world.inc

vdd   vdd   0 {vdd}
vddo  vddo  0 {vdd}
vref  vrefs 0 {vdd/2}
vocm  vocms 0 {vdd/2}
vhigh rngh  0 {vdd}

xwh  vdd 0 inh outh vrefh ibh rangeh pdkh pdah vrefs rngh rx_world
xah  0 outph outnh vocmh vocms adc_world
xrxh vdd vddo 0 inh outh vrefh ibh rangeh vocmh 0 outph outnh arlight_diff_wired
iph  pdkh pdah dc {iamb} ac 1
isig pdkh pdah dc 0 sin(0 1u 1meg)

.control
set num_threads=1
* KLU takes about 15% less time than the default solver on this deck.
option klu
save outh outph outnh xrxh.xtop.xrx.gate

* drive for 1.0 Vpp at this corner
ac lin 1 1meg 1meg
let ipk = 0.5/mag(v(outh))
set ipk_text = "$&ipk"

* ----------------------------------------------------------------------
* amplitude search
* ----------------------------------------------------------------------
* OUT and the driver's differential output are judged on the same runs.
* The level rises in 0.1 steps from 1.0 Vpp until both have failed, then
* falls from 0.9 Vpp while either has not passed yet. Each analysis makes
* a new plot, so the search state lives in the const plot and each result
* crosses over as a string. Each run settles for five periods and fourier
* takes the last one.
setplot const
let ipk = $ipk_text
let level = 1.0
let direction = 0.1
let run = 1
foreach signal out diff
  let thd_at_1v_$signal = -1
  let pass_vpp_$signal = 0
  let pass_thd_$signal = 0
  let fail_vpp_$signal = 0
  let fail_thd_$signal = 0
end
while run le 17
  let amp = ipk*level
  alter @isig[sin] = [ 0 $&amp 1meg ]
  * Step at most 1 ns, 1/1000 of a period. The default 0.5 ns ceiling gave
  * the same THD and swing to 0.0001 points and 0.1 mV at ff_cold and took
  * 1.7 times as long.
  tran 0.5n 6u 0 1n
  let diff = v(outph) - v(outnh)
  fourier 1meg v(outh) diff
  meas tran gate_start find v(xrxh.xtop.xrx.gate) at=0
  meas tran gate_mean avg v(xrxh.xtop.xrx.gate) from=5u to=6u
  let gate_shift = (gate_mean - gate_start)*1e3
  set gate_text = "$&gate_shift"
  foreach index 1 2
    set name = "thd{$&run}{$index}"
    let thd_now = $name
    set thd_text_{$index} = "$&thd_now"
    set name = "fourier{$&run}{$index}"
    let harmonics = $name
    let fundamental = 2*harmonics[1][1]
    set vpp_text_{$index} = "$&fundamental"
  end
  setplot const
  let thd_out = $thd_text_1
  let vpp_out = $vpp_text_1
  let thd_diff = $thd_text_2
  let vpp_diff = $vpp_text_2
  if run = 1
    let gate_shift_1v = $gate_text
  end

  foreach signal out diff
    if run = 1
      let thd_at_1v_$signal = thd_$signal
    end
    if thd_$signal le 1
      if vpp_$signal gt pass_vpp_$signal
        let pass_vpp_$signal = vpp_$signal
        let pass_thd_$signal = thd_$signal
      end
    else
      if fail_vpp_$signal = 0 or vpp_$signal lt fail_vpp_$signal
        let fail_vpp_$signal = vpp_$signal
        let fail_thd_$signal = thd_$signal
      end
    end
  end

  * next level
  if direction gt 0
    if fail_vpp_out gt 0 and fail_vpp_diff gt 0
      let direction = -0.1
      let level = 1.0
    end
  end
  if direction lt 0
    if pass_vpp_out gt 0 and pass_vpp_diff gt 0
      break
    end
  end
  let level = level + direction
  let run = run + 1
end

* largest swing at 1% THD, between the largest pass and the smallest fail
foreach signal out diff
  let swing_$signal = pass_vpp_$signal
  if pass_vpp_$signal gt 0 and fail_vpp_$signal gt 0
    let swing_$signal = pass_vpp_$signal + (fail_vpp_$signal - pass_vpp_$signal)*(1 - pass_thd_$signal)/(fail_thd_$signal - pass_thd_$signal)
  end
end
echo "thd_pct = $&thd_at_1v_out"

* The 1 MHz sine leaves more on LP than the boost's dead zone holds, so
* the integrating node's mean shift over the last period of the 1.0 Vpp
* run is printed.
echo "gate_shift_mv = $&gate_shift_1v"
echo "swing_vpp = $&swing_out"
echo "adc_thd_pct = $&thd_at_1v_diff"
echo "adc_swing_vpp = $&swing_diff"
.endc
.end
