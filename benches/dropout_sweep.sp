reedrail dropout: power-up, 10 mA, then a slow fall of the input
.include spice/reedrail.spice

.param vdd=1.95 vlow=1.2 fall=200u
.param rlight={1.2/50u} iheavy={10m - 50u}
.csparam stop={100u + fall}

* SUPPLY AND REFERENCE
* The supply comes up to vdd, the top of the input range, and falls to vlow once the load is on.
vsupply supply 0 dc 0 pwl(0 0 10u {vdd} 100u {vdd} {100u + fall} {vlow})
rsupply supply vin 1
vrefsrc refsrc 0 dc 0 pwl(0 0 10u 1.2)
rref refsrc vref 10k

* LOAD
* The heavy load is an ideal source, so it stays off until the rail has been up for a long time.
rlight vout 0 {rlight}
iheavy vout 0 dc 0 pwl(0 0 60u 0 70u {iheavy})
cload vout 0 100p

xdut vin 0 vref vout reedrail

.control
set num_threads=1
save v(vin) v(vout)
tran 100n $&const.stop 0 200n

* OUTPUT ON THE WAY DOWN
let missing = -1e30
let vout_top = missing
let vout_at_1v5 = missing
meas tran vout_top avg v(vout) from=90u to=100u
meas tran vout_at_1v5 find v(vout) when v(vin)=1.5 fall=1
let lost = (vout_top eq missing) + (vout_at_1v5 eq missing)
if lost gt 0
  echo "Error: a dropout measure found nothing, so no figure is printed"
  quit 1
end

* FIGURES
echo "vout_top_v = $&vout_top"
echo "vout_at_1v5_v = $&vout_at_1v5"

* PLOT DATA
set wr_singlescale
set wr_vecnames
let cut-tstart = 100u
let cut-tstop = const.stop
cutout v(vin) v(vout)
wrdata dropout.txt v(vin) v(vout)
quit 0
.endc

.end
