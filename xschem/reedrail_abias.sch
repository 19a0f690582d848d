v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/draw.tcl from xschem/tables/reedrail_abias.tcl, do not edit} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p_VIN lab=VIN}
C {iopin.sym} 0 40 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} 0 80 0 0 {name=p_VOUT lab=VOUT}
C {iopin.sym} 0 120 0 0 {name=p_VG lab=VG}
C {iopin.sym} 0 160 0 0 {name=p_ABL lab=ABL}
C {iopin.sym} 0 200 0 0 {name=p_ABH lab=ABH}
T {PASS REPLICA} 360 -90 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MA1A L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l1 lab=A1B}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=VG}
C {lab_pin.sym} 420 -30 0 1 {name=l3 lab=VIN}
C {lab_pin.sym} 420 0 0 1 {name=l4 lab=VIN}
T {replica finger 1 of 4} 340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 0 0 0 {name=MA1B L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 30 0 1 {name=l5 lab=A1C}
C {lab_pin.sym} 800 0 0 0 {name=l6 lab=VG}
C {lab_pin.sym} 840 -30 0 1 {name=l7 lab=A1B}
C {lab_pin.sym} 840 0 0 1 {name=l8 lab=VIN}
T {replica finger 2 of 4} 760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 0 0 0 {name=MA1C L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 30 0 1 {name=l9 lab=A1D}
C {lab_pin.sym} 1220 0 0 0 {name=l10 lab=VG}
C {lab_pin.sym} 1260 -30 0 1 {name=l11 lab=A1C}
C {lab_pin.sym} 1260 0 0 1 {name=l12 lab=VIN}
T {replica finger 3 of 4} 1180 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 0 0 0 {name=MA1D L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 30 0 1 {name=l13 lab=AD}
C {lab_pin.sym} 1640 0 0 0 {name=l14 lab=VG}
C {lab_pin.sym} 1680 -30 0 1 {name=l15 lab=A1D}
C {lab_pin.sym} 1680 0 0 1 {name=l16 lab=VIN}
T {replica finger 4 of 4} 1600 45 0 0 0.2 0.2 {}
T {DRAIN CASCODE} 360 170 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 260 0 0 {name=MA2 L=1 W=5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=l17 lab=AN}
C {lab_pin.sym} 380 260 0 0 {name=l18 lab=AC}
C {lab_pin.sym} 420 230 0 1 {name=l19 lab=AD}
C {lab_pin.sym} 420 260 0 1 {name=l20 lab=VIN}
T {holds AD at VOUT} 340 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 260 0 0 {name=MA4 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 290 0 1 {name=l21 lab=AC}
C {lab_pin.sym} 800 260 0 0 {name=l22 lab=AC}
C {lab_pin.sym} 840 230 0 1 {name=l23 lab=VOUT}
C {lab_pin.sym} 840 260 0 1 {name=l24 lab=VIN}
T {VSG replica of MA2 at 1/10 current} 760 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 260 0 0 {name=MAC L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 230 0 1 {name=l25 lab=AC}
C {lab_pin.sym} 1220 260 0 0 {name=l26 lab=AN}
C {lab_pin.sym} 1260 290 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1260 260 0 1 {name=l28 lab=VSS}
T {1/10 copy into MA4} 1180 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 260 0 0 {name=MAK L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 230 0 1 {name=l29 lab=AC}
C {lab_pin.sym} 1640 260 0 0 {name=l30 lab=AC}
C {lab_pin.sym} 1680 290 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1680 260 0 1 {name=l32 lab=VSS}
T {keeps MA4 on, a few nA} 1600 305 0 0 0.2 0.2 {}
T {COPY MIRROR} 360 430 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=MA3 L=2 W=10 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=l33 lab=AN}
C {lab_pin.sym} 380 520 0 0 {name=l34 lab=AN}
C {lab_pin.sym} 420 550 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 420 520 0 1 {name=l36 lab=VSS}
T {diode, 25 nA to 5 uA} 340 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 520 0 0 {name=MAL L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 490 0 1 {name=l37 lab=ABL}
C {lab_pin.sym} 800 520 0 0 {name=l38 lab=AN}
C {lab_pin.sym} 840 550 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 840 520 0 1 {name=l40 lab=VSS}
T {4/10 into GmL, 2 uA at 10 mA, for PSR at 100 kHz} 760 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 520 0 0 {name=MAH L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 490 0 1 {name=l41 lab=ABH}
C {lab_pin.sym} 1220 520 0 0 {name=l42 lab=AN}
C {lab_pin.sym} 1260 550 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1260 520 0 1 {name=l44 lab=VSS}
T {4/10 into GmH, 2 uA at 10 mA, for PSR at 100 kHz} 1180 565 0 0 0.2 0.2 {}
