reedrail repeated load step: 50 uA to 10 mA and back twice, with a dwell at 50 uA between
.include spice/reedrail.spice

.param vdd=1.8 cload=100p dwell=3u
.param rlight={1.2/50u} istep={10m - 50u}
.param rest={dwell}
.param second={80.2u + rest}
.csparam second={second}

* SUPPLY AND REFERENCE
vsupply supply 0 dc 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
vrefsrc refsrc 0 dc 0 pwl(0 0 10u 1.2)
rref refsrc vref 10k

* LOAD
* The first pulse sets the detectors' sense nodes off their rest, and the second one starts after
* the dwell, before they have recovered when the dwell is short.
rlight vout 0 {rlight}
istep vout 0 dc 0 pwl(0 0 60u 0 60.2u {istep} 80u {istep} 80.2u 0 {second} 0 {second + 0.2u} {istep}
+ {second + 20u} {istep} {second + 20.2u} 0)
cload vout 0 {cload}

xdut vin 0 vref vout reedrail

.control
set num_threads=1
save v(vout)
* 1 ns step, as in the single-step testbench
let stop = second + 40.2e-6
tran 1n $&stop 0 1n

* LEVELS
let missing = -1e30
let vout_rest = missing
let vout_heavy = missing
let vout_second_low = missing
let vout_second_high = missing
let vout_release_low = missing
let vout_release_high = missing
meas tran vout_rest avg v(vout) from=58u to=60u
meas tran vout_heavy avg v(vout) from=78u to=80u
let rise_from = second
let rise_to = second + 20e-6
let release_to = second + 40e-6
meas tran vout_second_low min v(vout) from=$&rise_from to=$&rise_to
meas tran vout_second_high max v(vout) from=$&rise_from to=$&rise_to
meas tran vout_release_low min v(vout) from=$&rise_to to=$&release_to
meas tran vout_release_high max v(vout) from=$&rise_to to=$&release_to

* GUARD
let lost = (vout_rest eq missing) + (vout_heavy eq missing) + (vout_second_low eq missing)
let lost = lost + (vout_second_high eq missing) + (vout_release_low eq missing) + (vout_release_high eq missing)
if lost gt 0
  echo "Error: a load-step measure found nothing, so no figure is printed"
  quit 1
end

* FIGURES
* The second rise is judged against the rail at rest, because after a short dwell the rail has not
* come back yet and its level just before the edge would hide part of the droop.
let rise_dev = max(vout_rest - vout_second_low, vout_second_high - vout_rest)
let release_dev = max(vout_heavy - vout_release_low, vout_release_high - vout_heavy)
let peak_dev_mv = 1000*max(rise_dev, release_dev)
let second_rise_mv = 1000*rise_dev
echo "peak_dev_mv = $&peak_dev_mv"
echo "second_rise_mv = $&second_rise_mv"
quit 0
.endc

.end
