v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/draw.tcl from xschem/tables/reedrail_erramp.tcl, do not edit} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p_VIN lab=VIN}
C {iopin.sym} 0 40 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} 0 80 0 0 {name=p_VOUT lab=VOUT}
C {iopin.sym} 0 120 0 0 {name=p_VREFB lab=VREFB}
C {iopin.sym} 0 160 0 0 {name=p_VG lab=VG}
C {iopin.sym} 0 200 0 0 {name=p_NBIAS lab=NBIAS}
C {iopin.sym} 0 240 0 0 {name=p_PBIAS lab=PBIAS}
C {iopin.sym} 0 280 0 0 {name=p_NCAS lab=NCAS}
C {iopin.sym} 0 320 0 0 {name=p_PCAS lab=PCAS}
C {iopin.sym} 0 360 0 0 {name=p_ABL lab=ABL}
C {iopin.sym} 0 400 0 0 {name=p_ABH lab=ABH}
C {iopin.sym} 0 440 0 0 {name=p_VSENSE lab=VSENSE}
T {GM CELLS} 360 -90 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MLA L=4 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l1 lab=SINKL}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=SINKL}
C {lab_pin.sym} 420 -30 0 1 {name=l3 lab=VSENSE}
C {lab_pin.sym} 420 0 0 1 {name=l4 lab=VIN}
T {GmL diode, 20 um2 for offset} 340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 0 0 0 {name=MLB L=4 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 30 0 1 {name=l5 lab=D1}
C {lab_pin.sym} 800 0 0 0 {name=l6 lab=SINKL}
C {lab_pin.sym} 840 -30 0 1 {name=l7 lab=VREFB}
C {lab_pin.sym} 840 0 0 1 {name=l8 lab=VIN}
T {GmL output, 20 um2 for offset} 760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 0 0 0 {name=MHA L=4 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 30 0 1 {name=l9 lab=SINKH}
C {lab_pin.sym} 1220 0 0 0 {name=l10 lab=SINKH}
C {lab_pin.sym} 1260 -30 0 1 {name=l11 lab=VREFB}
C {lab_pin.sym} 1260 0 0 1 {name=l12 lab=VIN}
T {GmH diode, 20 um2 for offset} 1180 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 0 0 0 {name=MHB L=4 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 30 0 1 {name=l13 lab=D2}
C {lab_pin.sym} 1640 0 0 0 {name=l14 lab=SINKH}
C {lab_pin.sym} 1680 -30 0 1 {name=l15 lab=VSENSE}
C {lab_pin.sym} 1680 0 0 1 {name=l16 lab=VIN}
T {GmH output, 20 um2 for offset} 1600 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=MSL L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l17 lab=SINKL}
C {lab_pin.sym} 2060 0 0 0 {name=l18 lab=NBIAS}
C {lab_pin.sym} 2100 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 2100 0 0 1 {name=l20 lab=VSS}
T {100 nA sink} 2020 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=MSH L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l21 lab=SINKH}
C {lab_pin.sym} 380 260 0 0 {name=l22 lab=NBIAS}
C {lab_pin.sym} 420 290 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 260 0 1 {name=l24 lab=VSS}
T {100 nA sink} 340 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 260 0 0 {name=MCL L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 230 0 1 {name=l25 lab=SINKL}
C {lab_pin.sym} 800 260 0 0 {name=l26 lab=NCAS}
C {lab_pin.sym} 840 290 0 1 {name=l27 lab=ABL}
C {lab_pin.sym} 840 260 0 1 {name=l28 lab=VSS}
T {adaptive tap, wide for ABL headroom} 760 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 260 0 0 {name=MCH L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 230 0 1 {name=l29 lab=SINKH}
C {lab_pin.sym} 1220 260 0 0 {name=l30 lab=NCAS}
C {lab_pin.sym} 1260 290 0 1 {name=l31 lab=ABH}
C {lab_pin.sym} 1260 260 0 1 {name=l32 lab=VSS}
T {adaptive tap, wide for ABH headroom} 1180 305 0 0 0.2 0.2 {}
T {FOLDED CASCODE} 360 430 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=M1 L=1 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=l33 lab=D1}
C {lab_pin.sym} 380 520 0 0 {name=l34 lab=D1}
C {lab_pin.sym} 420 550 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 420 520 0 1 {name=l36 lab=VSS}
T {takes MLb} 340 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 520 0 0 {name=M2 L=1 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 490 0 1 {name=l37 lab=D2}
C {lab_pin.sym} 800 520 0 0 {name=l38 lab=D2}
C {lab_pin.sym} 840 550 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 840 520 0 1 {name=l40 lab=VSS}
T {takes MHb} 760 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 520 0 0 {name=M3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 490 0 1 {name=l41 lab=FN}
C {lab_pin.sym} 1220 520 0 0 {name=l42 lab=D1}
C {lab_pin.sym} 1260 550 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1260 520 0 1 {name=l44 lab=VSS}
T {1/2 of MLb, sinks V1} 1180 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 520 0 0 {name=M4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 490 0 1 {name=l45 lab=X4}
C {lab_pin.sym} 1640 520 0 0 {name=l46 lab=D2}
C {lab_pin.sym} 1680 550 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1680 520 0 1 {name=l48 lab=VSS}
T {1/2 of MHb} 1600 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 520 0 0 {name=M9 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 490 0 1 {name=l49 lab=V1N}
C {lab_pin.sym} 2060 520 0 0 {name=l50 lab=NCAS}
C {lab_pin.sym} 2100 550 0 1 {name=l51 lab=FN}
C {lab_pin.sym} 2100 520 0 1 {name=l52 lab=VSS}
T {cascode, current buffer for Cb} 2020 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 780 0 0 {name=M10 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 750 0 1 {name=l53 lab=PG}
C {lab_pin.sym} 380 780 0 0 {name=l54 lab=NCAS}
C {lab_pin.sym} 420 810 0 1 {name=l55 lab=X4}
C {lab_pin.sym} 420 780 0 1 {name=l56 lab=VSS}
T {cascode} 340 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 780 0 0 {name=M5 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 810 0 1 {name=l57 lab=Y5}
C {lab_pin.sym} 800 780 0 0 {name=l58 lab=PG}
C {lab_pin.sym} 840 750 0 1 {name=l59 lab=VIN}
C {lab_pin.sym} 840 780 0 1 {name=l60 lab=VIN}
T {mirror diode} 760 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 780 0 0 {name=M6 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 810 0 1 {name=l61 lab=FP}
C {lab_pin.sym} 1220 780 0 0 {name=l62 lab=PG}
C {lab_pin.sym} 1260 750 0 1 {name=l63 lab=VIN}
C {lab_pin.sym} 1260 780 0 1 {name=l64 lab=VIN}
T {1/2 of MHb, sources V1} 1180 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 780 0 0 {name=M7 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 810 0 1 {name=l65 lab=PG}
C {lab_pin.sym} 1640 780 0 0 {name=l66 lab=PCAS}
C {lab_pin.sym} 1680 750 0 1 {name=l67 lab=Y5}
C {lab_pin.sym} 1680 780 0 1 {name=l68 lab=VIN}
T {cascode, current buffer for CQ} 1600 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 780 0 0 {name=M8 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 810 0 1 {name=l69 lab=V1}
C {lab_pin.sym} 2060 780 0 0 {name=l70 lab=PCAS}
C {lab_pin.sym} 2100 750 0 1 {name=l71 lab=FP}
C {lab_pin.sym} 2100 780 0 1 {name=l72 lab=VIN}
T {cascode, current buffer for Ca} 2020 825 0 0 0.2 0.2 {}
T {CLASS AB CONTROL} 360 950 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1040 0 0 {name=MHC L=4 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1070 0 1 {name=l73 lab=SBD}
C {lab_pin.sym} 380 1040 0 0 {name=l74 lab=SINKH}
C {lab_pin.sym} 420 1010 0 1 {name=l75 lab=VREFB}
C {lab_pin.sym} 420 1040 0 1 {name=l76 lab=VIN}
T {half of MHa, signal free} 340 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1040 0 0 {name=MBD L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 1010 0 1 {name=l77 lab=SBD}
C {lab_pin.sym} 800 1040 0 0 {name=l78 lab=SBD}
C {lab_pin.sym} 840 1070 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 840 1040 0 1 {name=l80 lab=VSS}
T {stack current diode} 760 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1040 0 0 {name=MBPS L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1010 0 1 {name=l81 lab=VBP}
C {lab_pin.sym} 1220 1040 0 0 {name=l82 lab=SBD}
C {lab_pin.sym} 1260 1070 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1260 1040 0 1 {name=l84 lab=VSS}
T {P stack sink} 1180 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1040 0 0 {name=MBX L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 1010 0 1 {name=l85 lab=SBP}
C {lab_pin.sym} 1640 1040 0 0 {name=l86 lab=SBD}
C {lab_pin.sym} 1680 1070 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1680 1040 0 1 {name=l88 lab=VSS}
T {into MBPD} 1600 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1040 0 0 {name=MBPD L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 1070 0 1 {name=l89 lab=SBP}
C {lab_pin.sym} 2060 1040 0 0 {name=l90 lab=SBP}
C {lab_pin.sym} 2100 1010 0 1 {name=l91 lab=VIN}
C {lab_pin.sym} 2100 1040 0 1 {name=l92 lab=VIN}
T {stack current diode} 2020 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1300 0 0 {name=MBNS L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1330 0 1 {name=l93 lab=VBN}
C {lab_pin.sym} 380 1300 0 0 {name=l94 lab=SBP}
C {lab_pin.sym} 420 1270 0 1 {name=l95 lab=VIN}
C {lab_pin.sym} 420 1300 0 1 {name=l96 lab=VIN}
T {N stack source} 340 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 1300 0 0 {name=MBP1 L=1 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 1330 0 1 {name=l97 lab=BPX}
C {lab_pin.sym} 800 1300 0 0 {name=l98 lab=BPX}
C {lab_pin.sym} 840 1270 0 1 {name=l99 lab=VIN}
C {lab_pin.sym} 840 1300 0 1 {name=l100 lab=VIN}
T {translinear stack} 760 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 1300 0 0 {name=MBP2 L=1 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 1330 0 1 {name=l101 lab=VBP}
C {lab_pin.sym} 1220 1300 0 0 {name=l102 lab=VBP}
C {lab_pin.sym} 1260 1270 0 1 {name=l103 lab=BPX}
C {lab_pin.sym} 1260 1300 0 1 {name=l104 lab=VIN}
T {translinear stack} 1180 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 1300 0 0 {name=MBN1 L=1 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 1270 0 1 {name=l105 lab=BNX}
C {lab_pin.sym} 1640 1300 0 0 {name=l106 lab=BNX}
C {lab_pin.sym} 1680 1330 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1680 1300 0 1 {name=l108 lab=VSS}
T {translinear stack} 1600 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 1300 0 0 {name=MBN2 L=1 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 1270 0 1 {name=l109 lab=VBN}
C {lab_pin.sym} 2060 1300 0 0 {name=l110 lab=VBN}
C {lab_pin.sym} 2100 1330 0 1 {name=l111 lab=BNX}
C {lab_pin.sym} 2100 1300 0 1 {name=l112 lab=VSS}
T {translinear stack} 2020 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1560 0 0 {name=MFP L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1590 0 1 {name=l113 lab=V1N}
C {lab_pin.sym} 380 1560 0 0 {name=l114 lab=VBP}
C {lab_pin.sym} 420 1530 0 1 {name=l115 lab=V1}
C {lab_pin.sym} 420 1560 0 1 {name=l116 lab=VIN}
T {floating pair} 340 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 1560 0 0 {name=MFN L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 1530 0 1 {name=l117 lab=V1}
C {lab_pin.sym} 800 1560 0 0 {name=l118 lab=VBN}
C {lab_pin.sym} 840 1590 0 1 {name=l119 lab=V1N}
C {lab_pin.sym} 840 1560 0 1 {name=l120 lab=VSS}
T {floating pair} 760 1605 0 0 0.2 0.2 {}
T {SUMMING STAGE} 360 1730 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1820 0 0 {name=M13 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1850 0 1 {name=l121 lab=N13}
C {lab_pin.sym} 380 1820 0 0 {name=l122 lab=V1}
C {lab_pin.sym} 420 1790 0 1 {name=l123 lab=VIN}
C {lab_pin.sym} 420 1820 0 1 {name=l124 lab=VIN}
T {pull-down path driver} 340 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 1820 0 0 {name=M14 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 1790 0 1 {name=l125 lab=N14}
C {lab_pin.sym} 800 1820 0 0 {name=l126 lab=V1N}
C {lab_pin.sym} 840 1850 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 840 1820 0 1 {name=l128 lab=VSS}
T {pull-up path driver} 760 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1820 0 0 {name=M12D L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1790 0 1 {name=l129 lab=N13}
C {lab_pin.sym} 1220 1820 0 0 {name=l130 lab=N13}
C {lab_pin.sym} 1260 1850 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1260 1820 0 1 {name=l132 lab=VSS}
T {mirror diode} 1180 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1820 0 0 {name=M12 L=0.5 W=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 1790 0 1 {name=l133 lab=VG}
C {lab_pin.sym} 1640 1820 0 0 {name=l134 lab=N13}
C {lab_pin.sym} 1680 1850 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1680 1820 0 1 {name=l136 lab=VSS}
T {pulls VG down, x4} 1600 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1820 0 0 {name=M11D L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 1850 0 1 {name=l137 lab=N14}
C {lab_pin.sym} 2060 1820 0 0 {name=l138 lab=N14}
C {lab_pin.sym} 2100 1790 0 1 {name=l139 lab=VIN}
C {lab_pin.sym} 2100 1820 0 1 {name=l140 lab=VIN}
T {mirror diode} 2020 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2080 0 0 {name=M11 L=0.5 W=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2110 0 1 {name=l141 lab=VG}
C {lab_pin.sym} 380 2080 0 0 {name=l142 lab=N14}
C {lab_pin.sym} 420 2050 0 1 {name=l143 lab=VIN}
C {lab_pin.sym} 420 2080 0 1 {name=l144 lab=VIN}
T {pulls VG up, x4} 340 2125 0 0 0.2 0.2 {}
T {RELEASE PULL-UP} 360 2250 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2340 0 0 {name=M15S L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l145 lab=G15}
C {lab_pin.sym} 380 2340 0 0 {name=l146 lab=PBIAS}
C {lab_pin.sym} 420 2310 0 1 {name=l147 lab=VIN}
C {lab_pin.sym} 420 2340 0 1 {name=l148 lab=VIN}
T {50 nA into the G15 diode} 340 2385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 2340 0 0 {name=M15R L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 2310 0 1 {name=l149 lab=G15}
C {lab_pin.sym} 800 2340 0 0 {name=l150 lab=G15}
C {lab_pin.sym} 840 2370 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 840 2340 0 1 {name=l152 lab=VSS}
T {sets G15 at rest} 760 2385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2340 0 0 {name=M15N L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2310 0 1 {name=l153 lab=N15}
C {lab_pin.sym} 1220 2340 0 0 {name=l154 lab=G15}
C {lab_pin.sym} 1260 2370 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 1260 2340 0 1 {name=l156 lab=VSS}
T {copies M15R, 50 nA at rest} 1180 2385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 2340 0 0 {name=M15K L=4 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 2370 0 1 {name=l157 lab=N15}
C {lab_pin.sym} 1640 2340 0 0 {name=l158 lab=PBIAS}
C {lab_pin.sym} 1680 2310 0 1 {name=l159 lab=VIN}
C {lab_pin.sym} 1680 2340 0 1 {name=l160 lab=VIN}
T {150 nA, holds N15 at VIN} 1600 2385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 2340 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 2370 0 1 {name=l161 lab=VG}
C {lab_pin.sym} 2060 2340 0 0 {name=l162 lab=N15}
C {lab_pin.sym} 2100 2310 0 1 {name=l163 lab=VIN}
C {lab_pin.sym} 2100 2340 0 1 {name=l164 lab=VIN}
T {off at rest} 2020 2385 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2600 0 0 {name=C15 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 2570 0 0 {name=l165 lab=G15}
C {lab_pin.sym} 400 2630 0 0 {name=l166 lab=VOUT}
T {50 fF coupling} 340 2645 0 0 0.2 0.2 {}
T {DROOP PULL-DOWN} 360 2770 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2860 0 0 {name=M16S L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2830 0 1 {name=l167 lab=G16}
C {lab_pin.sym} 380 2860 0 0 {name=l168 lab=NBIAS}
C {lab_pin.sym} 420 2890 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 420 2860 0 1 {name=l170 lab=VSS}
T {about 50 nA into the G16 diode} 340 2905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 2860 0 0 {name=M16R L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 2890 0 1 {name=l171 lab=G16}
C {lab_pin.sym} 800 2860 0 0 {name=l172 lab=G16}
C {lab_pin.sym} 840 2830 0 1 {name=l173 lab=VIN}
C {lab_pin.sym} 840 2860 0 1 {name=l174 lab=VIN}
T {sets G16 at rest} 760 2905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 2860 0 0 {name=M16P L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2890 0 1 {name=l175 lab=N16}
C {lab_pin.sym} 1220 2860 0 0 {name=l176 lab=G16}
C {lab_pin.sym} 1260 2830 0 1 {name=l177 lab=VIN}
C {lab_pin.sym} 1260 2860 0 1 {name=l178 lab=VIN}
T {copies M16R at rest} 1180 2905 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 2860 0 0 {name=M16K L=8 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 2830 0 1 {name=l179 lab=N16}
C {lab_pin.sym} 1640 2860 0 0 {name=l180 lab=NBIAS}
C {lab_pin.sym} 1680 2890 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 1680 2860 0 1 {name=l182 lab=VSS}
T {3x M16S, holds N16 at ground} 1600 2905 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 2860 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 2830 0 1 {name=l183 lab=VG}
C {lab_pin.sym} 2060 2860 0 0 {name=l184 lab=N16}
C {lab_pin.sym} 2100 2890 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 2100 2860 0 1 {name=l186 lab=VSS}
T {off at rest} 2020 2905 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 3120 0 0 {name=C16 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 3090 0 0 {name=l187 lab=G16}
C {lab_pin.sym} 400 3150 0 0 {name=l188 lab=VOUT}
T {50 fF coupling} 340 3165 0 0 0.2 0.2 {}
T {COMPENSATION} 360 3290 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 3380 0 0 {name=CMP model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 3350 0 0 {name=l189 lab=V1}
C {lab_pin.sym} 400 3410 0 0 {name=l190 lab=VOUT}
T {outer Miller into the M13 gate, 0.5 pF} 340 3425 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 3380 0 0 {name=CMN model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 3350 0 0 {name=l191 lab=V1N}
C {lab_pin.sym} 820 3410 0 0 {name=l192 lab=VOUT}
T {outer Miller into the M14 gate, 0.5 pF} 760 3425 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 3380 0 0 {name=CGD model=cap_mim_m3_1 W=24.5 L=24.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 3350 0 0 {name=l193 lab=VG}
C {lab_pin.sym} 1240 3410 0 0 {name=l194 lab=VOUT}
T {inner Miller across the pass device, 1.2 pF} 1180 3425 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 3380 0 0 {name=CA model=cap_mim_m3_1 W=7.1 L=7.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1660 3350 0 0 {name=l195 lab=FP}
C {lab_pin.sym} 1660 3410 0 0 {name=l196 lab=VOUT}
T {0.1 pF into the PMOS cascode} 1600 3425 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 3380 0 0 {name=CB model=cap_mim_m3_1 W=7.1 L=7.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 3350 0 0 {name=l197 lab=FN}
C {lab_pin.sym} 2080 3410 0 0 {name=l198 lab=VOUT}
T {0.1 pF into the NMOS cascode} 2020 3425 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 3640 0 0 {name=CQ model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 3610 0 0 {name=l199 lab=VG}
C {lab_pin.sym} 400 3670 0 0 {name=l200 lab=Y5}
T {Q reduction, 50 fF} 340 3685 0 0 0.2 0.2 {}
