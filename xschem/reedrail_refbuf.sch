v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/draw.tcl from xschem/tables/reedrail_refbuf.tcl, do not edit} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p_VIN lab=VIN}
C {iopin.sym} 0 40 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} 0 80 0 0 {name=p_VREF lab=VREF}
C {iopin.sym} 0 120 0 0 {name=p_VREFB lab=VREFB}
C {iopin.sym} 0 160 0 0 {name=p_NBIAS lab=NBIAS}
C {iopin.sym} 0 200 0 0 {name=p_PBIAS lab=PBIAS}
C {iopin.sym} 0 240 0 0 {name=p_FB lab=FB}
T {INPUT PAIR} 360 -90 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MTAIL L=4 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=NBIAS}
C {lab_pin.sym} 420 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l4 lab=VSS}
T {200 nA tail} 340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 0 0 0 {name=MINN L=4 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l5 lab=N1}
C {lab_pin.sym} 800 0 0 0 {name=l6 lab=FB}
C {lab_pin.sym} 840 30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 840 0 0 1 {name=l8 lab=VSS}
T {inverting input, 20 um2 for offset} 760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=MINP L=4 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l9 lab=N2}
C {lab_pin.sym} 1220 0 0 0 {name=l10 lab=VREF}
C {lab_pin.sym} 1260 30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 1260 0 0 1 {name=l12 lab=VSS}
T {non-inverting input, 20 um2 for offset} 1180 45 0 0 0.2 0.2 {}
T {INPUT CASCODES} 360 170 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 260 0 0 {name=MCN L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l13 lab=D1}
C {lab_pin.sym} 380 260 0 0 {name=l14 lab=VREF}
C {lab_pin.sym} 420 290 0 1 {name=l15 lab=N1}
C {lab_pin.sym} 420 260 0 1 {name=l16 lab=VSS}
T {matches the pair's VDS} 340 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 260 0 0 {name=MCP L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 230 0 1 {name=l17 lab=X1}
C {lab_pin.sym} 800 260 0 0 {name=l18 lab=VREF}
C {lab_pin.sym} 840 290 0 1 {name=l19 lab=N2}
C {lab_pin.sym} 840 260 0 1 {name=l20 lab=VSS}
T {current buffer for Cbuffer} 760 305 0 0 0.2 0.2 {}
T {MIRROR} 360 430 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 520 0 0 {name=MLD L=5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 550 0 1 {name=l21 lab=D1}
C {lab_pin.sym} 380 520 0 0 {name=l22 lab=D1}
C {lab_pin.sym} 420 490 0 1 {name=l23 lab=VIN}
C {lab_pin.sym} 420 520 0 1 {name=l24 lab=VIN}
T {mirror diode, 20 um2 for offset} 340 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 520 0 0 {name=MLO L=5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 550 0 1 {name=l25 lab=X1}
C {lab_pin.sym} 800 520 0 0 {name=l26 lab=D1}
C {lab_pin.sym} 840 490 0 1 {name=l27 lab=VIN}
C {lab_pin.sym} 840 520 0 1 {name=l28 lab=VIN}
T {mirror, 20 um2 for offset} 760 565 0 0 0.2 0.2 {}
T {OUTPUT STAGE} 360 690 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 780 0 0 {name=MOUT L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 810 0 1 {name=l29 lab=VREFB}
C {lab_pin.sym} 380 780 0 0 {name=l30 lab=X1}
C {lab_pin.sym} 420 750 0 1 {name=l31 lab=VIN}
C {lab_pin.sym} 420 780 0 1 {name=l32 lab=VIN}
T {sources the Gm cells, wide for X1 headroom} 340 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 780 0 0 {name=MSINK L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 750 0 1 {name=l33 lab=VREFB}
C {lab_pin.sym} 800 780 0 0 {name=l34 lab=NBIAS}
C {lab_pin.sym} 840 810 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 840 780 0 1 {name=l36 lab=VSS}
T {100 nA floor} 760 825 0 0 0.2 0.2 {}
T {COMPENSATION} 360 950 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1040 0 0 {name=CBUF model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1010 0 0 {name=l37 lab=N2}
C {lab_pin.sym} 400 1070 0 0 {name=l38 lab=VREFB}
T {0.3 pF, indirect Miller} 340 1085 0 0 0.2 0.2 {}
T {WIRE LOADS} 360 1210 0 0 0.5 0.5 {}
C {capa.sym} 400 1300 0 0 {name=CWX1 value=3f lvs_ignore=open}
C {lab_pin.sym} 400 1270 0 0 {name=l39 lab=X1}
C {lab_pin.sym} 400 1330 0 0 {name=l40 lab=VSS}
T {wire load estimate} 340 1345 0 0 0.2 0.2 {}
C {capa.sym} 820 1300 0 0 {name=CWD1 value=3f lvs_ignore=open}
C {lab_pin.sym} 820 1270 0 0 {name=l41 lab=D1}
C {lab_pin.sym} 820 1330 0 0 {name=l42 lab=VSS}
T {wire load estimate} 760 1345 0 0 0.2 0.2 {}
C {capa.sym} 1240 1300 0 0 {name=CWN2 value=2f lvs_ignore=open}
C {lab_pin.sym} 1240 1270 0 0 {name=l43 lab=N2}
C {lab_pin.sym} 1240 1330 0 0 {name=l44 lab=VSS}
T {wire load estimate} 1180 1345 0 0 0.2 0.2 {}
