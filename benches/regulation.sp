reedrail regulation: power-up, 50 uA, ramp to 10 mA
.include spice/reedrail.spice

.param vdd=1.8 cload=100p
.param rlight={1.2/50u} iheavy={10m - 50u}
.csparam rlight={rlight}
.csparam iheavy={iheavy}

* SUPPLY AND REFERENCE
vsupply supply 0 dc 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
vrefsrc refsrc 0 dc 0 pwl(0 0 10u 1.2)
rref refsrc vref 10k

* LOAD
* The heavy load is an ideal source, so it stays off until the rail has been up for a long time.
rlight vout 0 {rlight}
iheavy vout 0 dc 0 pwl(0 0 100u 0 110u {iheavy})
cload vout 0 {cload}

xdut vin 0 vref vout reedrail

.control
set num_threads=1
* The core is simulated as extracted from its layout, where a net inside a block takes the flat
* name of the extraction (xerramp_sinkl for xerramp.sinkl).
save v(vout) i(vsupply) v(xdut.xreg.xcore.xerramp_sinkl) v(xdut.xreg.xcore.xerramp_sinkh)
tran 50n 200u 0 100n

* WINDOWS AT 50 UA AND 10 MA
* The averages hide a loop that rings, so the peak-to-peak swing in each window is kept too.
let missing = -1e30
let vout_light = missing
let vout_heavy = missing
let supply_light = missing
let supply_heavy = missing
let sinkl_heavy = missing
let sinkh_heavy = missing
let ripple_light = missing
let ripple_heavy = missing
meas tran vout_light avg v(vout) from=80u to=100u
meas tran vout_heavy avg v(vout) from=180u to=200u
meas tran supply_light avg i(vsupply) from=80u to=100u
meas tran supply_heavy avg i(vsupply) from=180u to=200u
meas tran sinkl_heavy min v(xdut.xreg.xcore.xerramp_sinkl) from=180u to=200u
meas tran sinkh_heavy min v(xdut.xreg.xcore.xerramp_sinkh) from=180u to=200u
meas tran ripple_light pp v(vout) from=80u to=100u
meas tran ripple_heavy pp v(vout) from=180u to=200u

* GUARD
let lost = (vout_light eq missing) + (vout_heavy eq missing) + (supply_light eq missing)
let lost = lost + (supply_heavy eq missing) + (sinkl_heavy eq missing) + (sinkh_heavy eq missing)
let lost = lost + (ripple_light eq missing) + (ripple_heavy eq missing)
if lost gt 0
  echo "Error: a regulation measure found nothing, so no figure is printed"
  quit 1
end

* FIGURES
let vout_error_mv = 1000*max(abs(vout_light - 1.2), abs(vout_heavy - 1.2))
let loadreg_uv_per_ma = 1e6*abs(vout_light - vout_heavy)/9.95
let ignd_light_ua = 1e6*(-supply_light - vout_light/const.rlight)
let ignd_heavy_ua = 1e6*(-supply_heavy - vout_heavy/const.rlight - const.iheavy)
let sink_vds_min_mv = 1000*min(sinkl_heavy, sinkh_heavy)
let vout_ripple_mv = 1000*max(ripple_light, ripple_heavy)
echo "vout_error_mv = $&vout_error_mv"
echo "vout_heavy_v = $&vout_heavy"
echo "loadreg_uv_per_ma = $&loadreg_uv_per_ma"
echo "ignd_light_ua = $&ignd_light_ua"
echo "ignd_heavy_ua = $&ignd_heavy_ua"
echo "sink_vds_min_mv = $&sink_vds_min_mv"
echo "vout_ripple_mv = $&vout_ripple_mv"
quit 0
.endc

.end
