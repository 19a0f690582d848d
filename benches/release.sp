reedrail load release: 50 uA to 10 mA and back with 200 ns edges, then the rail read at 50 uA
.include spice/reedrail.spice

* isink is the part of the 50 uA light load drawn by an ideal current sink, which adds nothing to
* the rail's damping, and the rest flows through a resistor. At isink = 0 the light load is the
* 24 kohm of the other transient benches.
.param vdd=1.8 cload=100p isink=50u
.param ilight=50u istep={10m - 50u}
.param rlight={isink < 0.99*ilight ? 1.2/(ilight - isink) : 1e12}

* SUPPLY AND REFERENCE
vsupply supply 0 dc 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
vrefsrc refsrc 0 dc 0 pwl(0 0 10u 1.2)
rref refsrc vref 10k

* LOAD
* Ideal sources stay off until the rail is up, because they would pull an unpowered rail below
* ground. The slowest corner has settled by 17 us.
rlight vout 0 {rlight}
ilight vout 0 dc 0 pwl(0 0 20u 0 21u {isink})
istep vout 0 dc 0 pwl(0 0 30u 0 30.2u {istep} 50u {istep} 50.2u 0)
cload vout 0 {cload}

xdut vin 0 vref vout reedrail

.control
set num_threads=1
save v(vout)
* 1 ns step, as in the load-step testbench, so that a fast cycle is not smoothed away
tran 1n 70u 0 1n

* MEASURES
let missing = -1e30
let vout_rest = missing
let vout_settled = missing
let settled_pp = missing
let rest_pp = missing
meas tran vout_rest avg v(vout) from=26u to=30u
meas tran rest_pp pp v(vout) from=26u to=30u
meas tran vout_settled avg v(vout) from=65u to=70u
meas tran settled_pp pp v(vout) from=65u to=70u

* GUARD
let lost = (vout_rest eq missing) + (vout_settled eq missing) + (settled_pp eq missing)
let lost = lost + (rest_pp eq missing)
if lost gt 0
  echo "Error: a release measure found nothing, so no figure is printed"
  quit 1
end

* FIGURES
* The window starts 15 us after the release edge begins, where a resting rail reads microvolts.
let settled_pp_mv = 1000*settled_pp
let release_rest_pp_mv = 1000*rest_pp
echo "settled_pp_mv = $&settled_pp_mv"
echo "rest_pp_mv = $&release_rest_pp_mv"
echo "vout_settled = $&vout_settled"
echo "vout_rest = $&vout_rest"
quit 0
.endc

.end
