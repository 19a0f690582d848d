* pass_cgg: gate capacitance of the pass device at 50 uA, tt, 85 C (run from the project root)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 85
.include build/netlist/reedrail_pass.spice

vin vin 0 1.8
vout vout 0 1.2
vg vg 0 dc 1.2 ac 1
xpass vin vg vout reedrail_pass

.control
set num_threads=1
dc vg 1.6 0.8 -0.0005
let drain = i(vout)
meas dc vg_light when drain=50u
echo "vg_light_v = $&vg_light"
alter vg dc = $&vg_light
ac lin 3 100k 300k
let cgg_pf = 1e12*abs(imag(i(vg)))/(2*pi*frequency)
meas ac cgg_light_pf find cgg_pf at=200k
.endc
.end
