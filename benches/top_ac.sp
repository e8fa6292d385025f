arlight top ac bench
* ----------------------------------------------------------------------
* top_ac.sp  bandwidth of the assembled receiver, high range
* ----------------------------------------------------------------------
.param iamb=50u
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
* The extracted top carries its own wires, so arlight is placed with the
* specification's load and no estimates.
xw  vdd 0 in out vref ibias range pdk pda vrefs rng rx_world
xrx vdd 0 in out vref ibias range 0 arlight
ip  pdk pda dc {iamb} ac 1

.control
set num_threads=1
save out
ac dec 40 1k 1G
meas ac zh find vdb(out) at=1meg
let zh3 = zh - 3
meas ac fh when vdb(out)=$&zh3 fall=last
let bwh = fh/1e6
echo "zt_high_dbohm = $&zh"
echo "bw_mhz = $&bwh"
.endc
.end
