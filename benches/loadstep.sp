reedrail load step: 50 uA to 10 mA and back, 200 ns edges
.include spice/reedrail.spice

.param vdd=1.8 cload=100p
.param rlight={1.2/50u} istep={10m - 50u}

* SUPPLY AND REFERENCE
vsupply supply 0 dc 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
vrefsrc refsrc 0 dc 0 pwl(0 0 10u 1.2)
rref refsrc vref 10k

* LOAD
* The step source is ideal, so it stays off until the rail has been up for a long time.
rlight vout 0 {rlight}
istep vout 0 dc 0 pwl(0 0 60u 0 60.2u {istep} 80u {istep} 80.2u 0)
cload vout 0 {cload}

xdut vin 0 vref vout reedrail

.control
set num_threads=1
* VREFB is a port of reedrail_open, so its net takes the name it has in reedrail (xdut.vrefb).
save v(vout) v(xdut.vrefb) v(xdut.xreg.vg)
* The step is held to 1 ns, because the first dip after the rising edge lasts about 30 ns and a
* 10 ns step read it 16 mV shallow.
tran 1n 100u 0 1n

* LEVELS BEFORE EACH EDGE
let missing = -1e30
let vout_rise_before = missing
let vout_fall_before = missing
let vrefb_rise_before = missing
let vrefb_fall_before = missing
let vg_rise_before = missing
let vg_fall_before = missing
meas tran vout_rise_before avg v(vout) from=58u to=60u
meas tran vout_fall_before avg v(vout) from=78u to=80u
meas tran vrefb_rise_before avg v(xdut.vrefb) from=58u to=60u
meas tran vrefb_fall_before avg v(xdut.vrefb) from=78u to=80u
meas tran vg_rise_before avg v(xdut.xreg.vg) from=58u to=60u
meas tran vg_fall_before avg v(xdut.xreg.vg) from=78u to=80u

* EXTREMES AFTER EACH EDGE
let vout_rise_low = missing
let vout_rise_high = missing
let vout_fall_low = missing
let vout_fall_high = missing
let vrefb_rise_low = missing
let vrefb_fall_low = missing
let vg_rise_low = missing
let vg_rise_high = missing
let vg_fall_low = missing
let vg_fall_high = missing
let settled_pp = missing
let rest_pp = missing
meas tran vout_rise_low min v(vout) from=60u to=80u
meas tran vout_rise_high max v(vout) from=60u to=80u
meas tran vout_fall_low min v(vout) from=80u to=100u
meas tran vout_fall_high max v(vout) from=80u to=100u
meas tran vrefb_rise_low min v(xdut.vrefb) from=60u to=80u
meas tran vrefb_fall_low min v(xdut.vrefb) from=80u to=100u
meas tran vg_rise_low min v(xdut.xreg.vg) from=60u to=80u
meas tran vg_rise_high max v(xdut.xreg.vg) from=60u to=80u
meas tran vg_fall_low min v(xdut.xreg.vg) from=80u to=100u
meas tran vg_fall_high max v(xdut.xreg.vg) from=80u to=100u
meas tran settled_pp pp v(vout) from=95u to=100u
* A large kick such as the power-up can leave the rail in a limit cycle at light load that no
* small-signal view shows, so the rail is also read at rest before the first step.
meas tran rest_pp pp v(vout) from=50u to=60u

* GUARD
let lost = (vout_rise_before eq missing) + (vout_fall_before eq missing) + (vrefb_rise_before eq missing)
let lost = lost + (vrefb_fall_before eq missing) + (vg_rise_before eq missing) + (vg_fall_before eq missing)
let lost = lost + (vout_rise_low eq missing) + (vout_rise_high eq missing) + (vout_fall_low eq missing)
let lost = lost + (vout_fall_high eq missing) + (vrefb_rise_low eq missing) + (vrefb_fall_low eq missing)
let lost = lost + (vg_rise_low eq missing) + (vg_rise_high eq missing) + (vg_fall_low eq missing)
let lost = lost + (vg_fall_high eq missing) + (settled_pp eq missing) + (rest_pp eq missing)
if lost gt 0
  echo "Error: a load-step measure found nothing, so no figure is printed"
  quit 1
end

* FIGURES
let rise_dev = max(vout_rise_before - vout_rise_low, vout_rise_high - vout_rise_before)
let fall_dev = max(vout_fall_before - vout_fall_low, vout_fall_high - vout_fall_before)
let peak_dev_mv = 1000*max(rise_dev, fall_dev)
let vrefb_sag_mv = 1000*max(vrefb_rise_before - vrefb_rise_low, vrefb_fall_before - vrefb_fall_low)
let rise_swing = max(vg_rise_before - vg_rise_low, vg_rise_high - vg_rise_before)
let fall_swing = max(vg_fall_before - vg_fall_low, vg_fall_high - vg_fall_before)
let vg_swing_mv = 1000*max(rise_swing, fall_swing)
echo "peak_dev_mv = $&peak_dev_mv"
echo "vrefb_sag_mv = $&vrefb_sag_mv"
let settled_pp_mv = 1000*settled_pp
echo "vg_swing_mv = $&vg_swing_mv"
echo "settled_pp_mv = $&settled_pp_mv"
let rest_pp_mv = 1000*rest_pp
echo "rest_pp_mv = $&rest_pp_mv"

* PLOT DATA
* cutout makes its window the current plot, so the transient is selected again before the second one.
set wr_singlescale
set wr_vecnames
set transient = $curplot
let cut-tstart = 59.9u
let cut-tstop = 60.5u
cutout v(vout)
wrdata loadstep_rise.txt v(vout)
setplot $transient
let cut-tstart = 79.9u
let cut-tstop = 80.8u
cutout v(vout)
wrdata loadstep_fall.txt v(vout)
quit 0
.endc

.end
