* kit_gm: transconductances of the kit devices at the operating points of the compensation notes

.param vdd=1.8

* PASS DEVICE, SOURCE AT VIN, DRAIN AT 1.2 V
vsp sp 0 {vdd}
vdp dp 0 1.2
vgp gp 0 1
xpass dp gp sp sp sky130_fd_pr__pfet_01v8 L=0.15 W=500 nf=100 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* GM CELL OUTPUT DEVICE, SOURCE AT 1.2 V, WELL AT VIN
vsg sg 0 1.2
vdg dg 0 0.5
vgg gg 0 0.6
xgm dg gg sg sp sky130_fd_pr__pfet_01v8_lvt L=4 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* SUMMING STAGE DRIVERS, M13 AND M14
vd13 d13 0 0.6
vg13 g13 0 1.3
x13 d13 g13 sp sp sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
vd14 d14 0 0.9
vg14 g14 0 0.4
x14 d14 g14 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* CURRENT BUFFER, M7 OR M8 AT 50 NA
vd7 d7 0 0.9
vg7 g7 0 1.2
x7 d7 g7 sp sp sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

.control
set num_threads=1
save i(vdp) i(vdg) i(vd13) i(vd14) i(vd7)

* each sweep reads gm as the slope of the drain current, so no model internals are used
dc vgp 0 1.95 1m
let ip = i(vdp)
let gp = -deriv(ip)
meas dc gmp50 find gp when ip=50u
meas dc gmp10 find gp when ip=10m
let gmp_50u_ms = gmp50*1e3
let gmp_10m_ms = gmp10*1e3
let nut_pass_mv = 50u/gmp50*1e3
print gmp_50u_ms gmp_10m_ms nut_pass_mv

dc vgg 0 1.2 0.5m
let ig = i(vdg)
let gg = -deriv(ig)
meas dc gmc100 find gg when ig=100n
meas dc gmc600 find gg when ig=600n
let gm_cell_100n_us = gmc100*1e6
let gm_cell_600n_us = gmc600*1e6
print gm_cell_100n_us gm_cell_600n_us

dc vg13 0.3 1.95 0.5m
let i13 = i(vd13)
let g13 = -deriv(i13)
meas dc gm13 find g13 when i13=60n
let gm13_60n_us = gm13*1e6
print gm13_60n_us

dc vg14 0 0.9 0.5m
let i14 = -i(vd14)
let g14 = deriv(i14)
meas dc gm14 find g14 when i14=70n
let gm14_70n_us = gm14*1e6
print gm14_70n_us

dc vg7 0.3 1.95 0.5m
let i7 = i(vd7)
let g7 = -deriv(i7)
meas dc gm7 find g7 when i7=50n
let gmf_50n_us = gm7*1e6
print gmf_50n_us
.endc
.end
