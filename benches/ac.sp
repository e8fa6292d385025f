arlight ac bench
* ----------------------------------------------------------------------
* ac.sp  transimpedance and bandwidth in both ranges
* ----------------------------------------------------------------------
.param iamb=0
.include ../cells/arlight_core.spice
.include ../cells/arlight.spice
.include ../cells/arlight_diff.spice
.include tops.inc
.include world.inc

* ----------------------------------------------------------------------
* supplies and references
* ----------------------------------------------------------------------
vdd    vdd   0 {vdd}
vddo   vddo  0 {vdd}
vref   vrefs 0 {vdd/2}
vocm   vocms 0 {vdd/2}
vrange rng   0 {vdd}

* ----------------------------------------------------------------------
* receiver
* ----------------------------------------------------------------------
* One instance serves both ranges, so that the step between them is taken
* on one mismatch draw. RANGE is changed between the two analyses.
xw  vdd 0 in out vrefpin ibias range pdk pda vrefs rng rx_world
xa  0 outp outn vocm vocms adc_world
xrx vdd vddo 0 in out vrefpin ibias range vocm 0 outp outn arlight_diff_wired
ip  pdk pda dc {iamb} ac 1

.control
set num_threads=1
option klu
save out vrefpin outp outn

* high range, midband at 1 MHz and -3 dB point above it
ac dec 40 1k 1G
set high = $curplot
meas ac zh find vdb(out) at=1meg
let zh3 = zh - 3
meas ac fh when vdb(out)=$&zh3 fall=last
let vdb_high = vdb(out)

* driver, high range
let vdb_diff_high = db(v(outp) - v(outn))
let gain_high = db((v(outp) - v(outn))/(v(vrefpin) - v(out)))
meas ac zdh find vdb_diff_high at=1meg
meas ac gh find gain_high at=1meg
let zdh3 = zdh - 3
meas ac fdh when vdb_diff_high=$&zdh3 fall=last

* low range
* Each range is measured right after its own analysis, because a failed
* measure can keep a value from the earlier analysis of the run.
alter vrange dc=0
ac dec 40 1k 1G
meas ac zl find vdb(out) at=1meg
let zl3 = zl - 3
meas ac fl when vdb(out)=$&zl3 fall=last
let vdb_low = vdb(out)

* driver, low range
let vdb_diff_low = db(v(outp) - v(outn))
let gain_low = db((v(outp) - v(outn))/(v(vrefpin) - v(out)))
meas ac zdl find vdb_diff_low at=1meg
meas ac gl find gain_low at=1meg
let zdl3 = zdl - 3
meas ac fdl when vdb_diff_low=$&zdl3 fall=last

* figures of both ranges
let zh = {$high}.zh
let fh = {$high}.fh
let gh = {$high}.gh
let fdh = {$high}.fdh
echo "zt_high_dbohm = $&zh"
echo "zt_low_dbohm = $&zl"
let step = zh - zl
echo "zt_step_db = $&step"
let bwh = fh/1e6
let bwl = fl/1e6
echo "bw_mhz = $&bwh"
echo "bw_mhz = $&bwl"
echo "adc_gain_db = $&gh"
echo "adc_gain_db = $&gl"
let bwdh = fdh/1e6
let bwdl = fdl/1e6
echo "adc_bw_mhz = $&bwdh"
echo "adc_bw_mhz = $&bwdl"

* curves for the datasheet
let vdb_high = {$high}.vdb_high
let vdb_diff_high = {$high}.vdb_diff_high
set wr_singlescale
set wr_vecnames
wrdata zt.txt vdb_high vdb_low vdb_diff_high vdb_diff_low
.endc
.end
