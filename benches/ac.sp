arlight ac bench
* ----------------------------------------------------------------------
* ac.sp  transimpedance and bandwidth in both ranges
* ----------------------------------------------------------------------
.param iamb=0
.include ../cells/arlight_core.spice
.include ../cells/arlight.spice
.include world.inc

* ----------------------------------------------------------------------
* supplies and references
* ----------------------------------------------------------------------
vdd    vdd   0 {vdd}
vref   vrefs 0 {vdd/2}
vrange rng   0 {vdd}

* ----------------------------------------------------------------------
* receiver
* ----------------------------------------------------------------------
* One instance serves both ranges, so that the step between them is taken
* on one mismatch draw. RANGE is changed between the two analyses.
xw  vdd 0 in out vrefpin ibias range pdk pda vrefs rng rx_world
xrx vdd 0 in out vrefpin ibias range arlight
ip  pdk pda dc {iamb} ac 1

.control
set num_threads=1
save out

* high range, midband at 1 MHz and -3 dB point above it
ac dec 40 1k 1G
set high = $curplot
meas ac zh find vdb(out) at=1meg
let zh3 = zh - 3
meas ac fh when vdb(out)=$&zh3 fall=last
let vdb_high = vdb(out)

* low range
* Each range is measured right after its own analysis, because a failed
* measure can keep a value from the earlier analysis of the run.
alter vrange dc=0
ac dec 40 1k 1G
meas ac zl find vdb(out) at=1meg
let zl3 = zl - 3
meas ac fl when vdb(out)=$&zl3 fall=last
let vdb_low = vdb(out)

* figures of both ranges
let zh = {$high}.zh
let fh = {$high}.fh
echo "zt_high_dbohm = $&zh"
echo "zt_low_dbohm = $&zl"
let step = zh - zl
echo "zt_step_db = $&step"
let bwh = fh/1e6
let bwl = fl/1e6
echo "bw_mhz = $&bwh"
echo "bw_mhz = $&bwl"

* curves for the datasheet
let vdb_high = {$high}.vdb_high
set wr_singlescale
set wr_vecnames
wrdata zt.txt vdb_high vdb_low
.endc
.end
