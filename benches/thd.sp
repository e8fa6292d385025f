arlight thd bench
* ----------------------------------------------------------------------
* thd.sp  distortion at 1.0 Vpp and largest swing, high range, 1 MHz
* ----------------------------------------------------------------------
.param iamb=50u
.include ../cells/arlight_core.spice
.include ../cells/arlight.spice
.include world.inc

vdd   vdd   0 {vdd}
vref  vrefs 0 {vdd/2}
vhigh rngh  0 {vdd}

xwh  vdd 0 inh outh vrefh ibh rangeh pdkh pdah vrefs rngh rx_world
xrxh vdd 0 inh outh vrefh ibh rangeh arlight
iph  pdkh pdah dc {iamb} ac 1
isig pdkh pdah dc 0 sin(0 1u 1meg)

.control
set num_threads=1

* drive for 1.0 Vpp at this corner
ac lin 1 1meg 1meg
let ipk = 0.5/mag(v(outh))
set ipk_text = "$&ipk"

* THD at 1.0 Vpp, then 0.1 Vpp steps up while it passes, or down while it fails
* Each analysis makes a new plot, so the search state lives in the const
* plot and each result crosses over as a string. Each run settles for five
* periods and fourier takes the last one.
setplot const
let ipk = $ipk_text
let level = 1.0
let direction = 0.1
let run = 1
let thd_at_1v = -1
let pass_vpp = 0
let pass_thd = 0
let fail_vpp = 0
let fail_thd = 0
while run le 9
  let amp = ipk*level
  alter @isig[sin] = [ 0 $&amp 1meg ]
  tran 0.5n 6u
  fourier 1meg v(outh)
  set name = "thd{$&run}1"
  let thd_now = $name
  set thd_text = "$&thd_now"
  set name = "fourier{$&run}1"
  let harmonics = $name
  let fundamental = 2*harmonics[1][1]
  set vpp_text = "$&fundamental"
  setplot const
  let thd = $thd_text
  let vpp = $vpp_text
  if run = 1
    let thd_at_1v = thd
    if thd gt 1
      let direction = -0.1
    end
  end
  if thd le 1
    let pass_vpp = vpp
    let pass_thd = thd
  else
    let fail_vpp = vpp
    let fail_thd = thd
  end
  if pass_vpp gt 0 and fail_vpp gt 0
    break
  end
  let level = level + direction
  let run = run + 1
end

* largest swing at 1% THD, between the last pass and the first fail
let swing = pass_vpp
if pass_vpp gt 0 and fail_vpp gt 0
  let swing = pass_vpp + (fail_vpp - pass_vpp)*(1 - pass_thd)/(fail_thd - pass_thd)
end
echo "thd_pct = $&thd_at_1v"
echo "swing_vpp = $&swing"
.endc
.end
