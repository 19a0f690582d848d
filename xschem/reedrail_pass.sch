v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/draw.tcl from xschem/tables/reedrail_pass.tcl, do not edit} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p_VIN lab=VIN}
C {iopin.sym} 0 40 0 0 {name=p_VG lab=VG}
C {iopin.sym} 0 80 0 0 {name=p_VOUT lab=VOUT}
T {PASS DEVICE} 360 -90 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP L=0.15 W=500 nf=100 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l1 lab=VOUT}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=VG}
C {lab_pin.sym} 420 -30 0 1 {name=l3 lab=VIN}
C {lab_pin.sym} 420 0 0 1 {name=l4 lab=VIN}
T {10 mA at 0.25 V VSD with VG at 0.15 V, ss_cold} 340 45 0 0 0.2 0.2 {}
T {WIRE LOADS} 360 170 0 0 0.5 0.5 {}
C {capa.sym} 400 260 0 0 {name=CWG value=30f lvs_ignore=open}
C {lab_pin.sym} 400 230 0 0 {name=l5 lab=VG}
C {lab_pin.sym} 400 290 0 0 {name=l6 lab=VIN}
T {gate bus over 100 fingers} 340 305 0 0 0.2 0.2 {}
C {capa.sym} 820 260 0 0 {name=CWO value=30f lvs_ignore=open}
C {lab_pin.sym} 820 230 0 0 {name=l7 lab=VOUT}
C {lab_pin.sym} 820 290 0 0 {name=l8 lab=VIN}
T {drain bus over 100 fingers} 760 305 0 0 0.2 0.2 {}
