reedrail supply rejection: ac on VIN
.include spice/reedrail.spice

.param vdd=1.8 iload=10m cload=100p

* SUPPLY AND REFERENCE
vsupply supply 0 dc {vdd} ac 1
rsupply supply vin 1
vrefsrc refsrc 0 dc 1.2
rref refsrc vref 10k

* LOAD
iload vout 0 dc {iload}
cload vout 0 {cload}

xdut vin 0 vref vout reedrail

.control
set num_threads=1
* VREFB is a port of reedrail_open, so its net takes the name it has in reedrail (xdut.vrefb).
* The core is simulated as extracted from its layout, where a net inside a block takes the flat
* name of the extraction (xerramp_sinkl for xerramp.sinkl).
save v(vin) v(vout) v(xdut.vrefb) v(xdut.xreg.vg) v(xdut.xreg.xcore.xerramp_v1) v(xdut.xreg.xcore.xerramp_v1n)

* OPERATING POINT
* This is a DC solution and not a power-up, so a wrong state of the bias loop shows up here as VOUT.
op
let vout_op_v = v(vout)
echo "vout_op_v = $&vout_op_v"
let outside = (vout_op_v lt 1.17) + (vout_op_v gt 1.23)
if outside gt 0
  echo "Error: the operating VOUT lies outside 1.17 to 1.23 V, so no figure is printed"
  quit 1
end

* RIPPLE ON VOUT AND VREFB
ac dec 20 10 10meg
let rejection = db(v(vout)/v(vin))
let rejection_vrefb = db(v(xdut.vrefb)/v(vin))
let missing = -1e30
let vout_100k = missing
let vout_1k = missing
let vrefb_100k = missing
let vsg_100k = missing
let v1_100k = missing
let v1n_100k = missing
meas ac vout_100k find rejection at=100k
meas ac vout_1k find rejection at=1k
meas ac vrefb_100k find rejection_vrefb at=100k

* DIAGNOSTICS
* With the loop open, the split Miller capacitors make VOUT follow the mean ripple of V1 and V1N (about
* half of VIN), and the loop gain at 100 kHz divides that share. VSG is the ripple that the loop must put
* across the pass device.
let ripple_vsg = db((v(vin) - v(xdut.xreg.vg))/v(vin))
let ripple_v1 = db(v(xdut.xreg.xcore.xerramp_v1)/v(vin))
let ripple_v1n = db(v(xdut.xreg.xcore.xerramp_v1n)/v(vin))
meas ac vsg_100k find ripple_vsg at=100k
meas ac v1_100k find ripple_v1 at=100k
meas ac v1n_100k find ripple_v1n at=100k

* FIGURES
let lost = (vout_100k eq missing) + (vout_1k eq missing) + (vrefb_100k eq missing)
let lost = lost + (vsg_100k eq missing) + (v1_100k eq missing) + (v1n_100k eq missing)
if lost gt 0
  echo "Error: a rejection measure found nothing, so no figure is printed"
  quit 1
end
echo "psr_100k_db = $&vout_100k"
echo "psr_1k_db = $&vout_1k"
echo "vrefb_100k_db = $&vrefb_100k"
echo "vsg_100k_db = $&vsg_100k"
echo "v1_100k_db = $&v1_100k"
echo "v1n_100k_db = $&v1n_100k"

* PLOT DATA
set wr_singlescale
set wr_vecnames
wrdata psr.txt rejection
quit 0
.endc

.end
