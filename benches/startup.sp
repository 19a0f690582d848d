reedrail start-up: 10 us input ramp with the reference rising alongside
.include spice/reedrail.spice

.param vdd=1.8 iload=50u cload=100p

* SUPPLY AND REFERENCE
vsupply supply 0 dc 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
vrefsrc refsrc 0 dc 0 pwl(0 0 10u 1.2)
rref refsrc vref 10k

* LOAD
rload vout 0 {1.2/iload}
cload vout 0 {cload}

xdut vin 0 vref vout reedrail

.control
set num_threads=1

* PROBES
* The start-up device is named once, here, because its kind may change. Its current is taken as a magnitude.
set startup_device = @m.xdut.xreg.xbias.xmst.msky130_fd_pr__nfet_01v8[id]
set bias_device = @m.xdut.xreg.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
save v(vin) v(vout) $bias_device $startup_device
tran 10n 80u 0 50n
let bias = $bias_device
let startup = abs($startup_device)

* FINAL VALUES
let missing = -1e30
let vout_final = missing
let bias_final = missing
let startup_final = missing
meas tran vout_final avg v(vout) from=78u to=80u
meas tran bias_final avg bias from=78u to=80u
meas tran startup_final avg startup from=78u to=80u
let lost = (vout_final eq missing) + (bias_final eq missing) + (startup_final eq missing)
if lost gt 0
  echo "Error: a final value was not measured, so no figure is printed"
  quit 1
end

* OUTPUT SETTLING
* A rail that ends outside 1.17 to 1.23 V never settled, and reads 1000 us. The upper crossing is
* measured only where VOUT overshoots, so that no measure fails on a clean start.
let vout_settle = 1000
let outside = (vout_final lt 1.17) + (vout_final gt 1.23)
if outside eq 0
  let vout_low_last = missing
  meas tran vout_low_last when v(vout)=1.17 cross=last
  let vout_high_last = 0
  if vecmax(v(vout)) gt 1.23
    let vout_high_last = missing
    meas tran vout_high_last when v(vout)=1.23 cross=last
  end
  let lost = (vout_low_last eq missing) + (vout_high_last eq missing)
  if lost gt 0
    echo "Error: a crossing of the VOUT window was not measured, so no figure is printed"
    quit 1
  end
  let vout_settle = 1e6*max(max(vout_low_last, vout_high_last) - 10u, 0)
end

* BIAS SETTLING
* A generator that ends below 10 nA is stuck, and reads 1000 us.
let bias_settle = 1000
if bias_final ge 10n
  let bias_upper = 1.1*bias_final
  let bias_lower = 0.9*bias_final
  let bias_lower_last = missing
  meas tran bias_lower_last when bias=$&bias_lower cross=last
  let bias_upper_last = 0
  if vecmax(bias) gt bias_upper
    let bias_upper_last = missing
    meas tran bias_upper_last when bias=$&bias_upper cross=last
  end
  let lost = (bias_lower_last eq missing) + (bias_upper_last eq missing)
  if lost gt 0
    echo "Error: a crossing of the bias window was not measured, so no figure is printed"
    quit 1
  end
  let bias_settle = 1e6*max(max(bias_lower_last, bias_upper_last) - 10u, 0)
end

* FIGURES
let startup_na = 1e9*startup_final
let bias_ratio = bias_final/100n
echo "vout_settle_us = $&vout_settle"
echo "bias_settle_us = $&bias_settle"
echo "startup_na = $&startup_na"
echo "bias_ratio = $&bias_ratio"

* PLOT DATA
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vin) v(vout) bias
quit 0
.endc

.end
