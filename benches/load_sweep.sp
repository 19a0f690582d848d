reedrail load sweep: power-up, 50 uA, slow ramp to 10 mA
.include spice/reedrail.spice

.param vdd=1.8 cload=100p rise=4m
.param rlight={1.2/50u} iheavy={10m - 50u} growth={ln(200)}
.csparam rlight={rlight}
.csparam rise={rise}
.csparam stop={120u + rise}

* SUPPLY AND REFERENCE
vsupply supply 0 dc 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
vrefsrc refsrc 0 dc 0 pwl(0 0 10u 1.2)
rref refsrc vref 10k

* LOAD
* The loop is slowest at light load, so the heavy load rises exponentially, from 0.07 uA/us at the
* start to 13 uA/us at 10 mA. A straight 1 ms ramp lagged by 2.5 mV at its start, and the 10 us ramp
* of the regulation bench dips the rail by about 25 mV.
rlight vout 0 {rlight}
bheavy vout 0 i={iheavy*(exp(growth*min(max((time - 100u)/rise, 0), 1)) - 1)/(exp(growth) - 1)}
cload vout 0 {cload}

xdut vin 0 vref vout reedrail

.control
set num_threads=1
save v(vout) @bheavy[i]
tran 100n $&const.stop 0 500n

* ENDS OF THE SWEEP
let missing = -1e30
let vout_light = missing
let vout_heavy = missing
let ramp_end = 100u + const.rise
let heavy_from = ramp_end + 10u
meas tran vout_light avg v(vout) from=90u to=100u
meas tran vout_heavy avg v(vout) from=$&heavy_from to=$&const.stop
let lost = (vout_light eq missing) + (vout_heavy eq missing)
if lost gt 0
  echo "Error: a load-sweep measure found nothing, so no figure is printed"
  quit 1
end

* FIGURES
let loadreg_uv_per_ma = 1e6*abs(vout_light - vout_heavy)/9.95
echo "vout_light_v = $&vout_light"
echo "vout_heavy_v = $&vout_heavy"
echo "loadreg_uv_per_ma = $&loadreg_uv_per_ma"

* PLOT DATA
set wr_singlescale
set wr_vecnames
let load = v(vout)/const.rlight + @bheavy[i]
let cut-tstart = 100u
let cut-tstop = ramp_end
cutout v(vout) load
wrdata load_sweep.txt v(vout) load
quit 0
.endc

.end
