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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MLA L=2 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l1 lab=SINKL}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=SINKL}
C {lab_pin.sym} 420 -30 0 1 {name=l3 lab=VSENSE}
C {lab_pin.sym} 420 0 0 1 {name=l4 lab=VIN}
T {GmL diode, 20 um2, W/L 5 for gm at 10 mA} 340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 0 0 0 {name=MLB L=2 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 30 0 1 {name=l5 lab=D1}
C {lab_pin.sym} 800 0 0 0 {name=l6 lab=SINKL}
C {lab_pin.sym} 840 -30 0 1 {name=l7 lab=VREFB}
C {lab_pin.sym} 840 0 0 1 {name=l8 lab=VIN}
T {GmL output, 20 um2, W/L 5 for gm at 10 mA} 760 45 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 2080 520 0 0 {name=MKN L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 490 0 1 {name=l49 lab=FN}
C {lab_pin.sym} 2060 520 0 0 {name=l50 lab=NBIAS}
C {lab_pin.sym} 2100 550 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 2100 520 0 1 {name=l52 lab=VSS}
T {copy of MSL, 100 nA more through M9} 2020 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 780 0 0 {name=MKP L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 750 0 1 {name=l53 lab=X4}
C {lab_pin.sym} 380 780 0 0 {name=l54 lab=NBIAS}
C {lab_pin.sym} 420 810 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 420 780 0 1 {name=l56 lab=VSS}
T {twin of MKN, 100 nA more through M10, M7 and M5} 340 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 780 0 0 {name=M9 L=1 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 750 0 1 {name=l57 lab=V1N}
C {lab_pin.sym} 800 780 0 0 {name=l58 lab=NCAS}
C {lab_pin.sym} 840 810 0 1 {name=l59 lab=FN}
C {lab_pin.sym} 840 780 0 1 {name=l60 lab=VSS}
T {cascode, current buffer for Cb, 50 nA a finger} 760 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 780 0 0 {name=M10 L=1 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 750 0 1 {name=l61 lab=PG}
C {lab_pin.sym} 1220 780 0 0 {name=l62 lab=NCAS}
C {lab_pin.sym} 1260 810 0 1 {name=l63 lab=X4}
C {lab_pin.sym} 1260 780 0 1 {name=l64 lab=VSS}
T {cascode, three fingers like M9} 1180 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 780 0 0 {name=M5 L=3 W=4.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 810 0 1 {name=l65 lab=Y5}
C {lab_pin.sym} 1640 780 0 0 {name=l66 lab=PG}
C {lab_pin.sym} 1680 750 0 1 {name=l67 lab=VIN}
C {lab_pin.sym} 1680 780 0 1 {name=l68 lab=VIN}
T {mirror diode, 13.5 um2 against offset, holds PG} 1600 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 780 0 0 {name=M6 L=3 W=4.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 810 0 1 {name=l69 lab=FP}
C {lab_pin.sym} 2060 780 0 0 {name=l70 lab=PG}
C {lab_pin.sym} 2100 750 0 1 {name=l71 lab=VIN}
C {lab_pin.sym} 2100 780 0 1 {name=l72 lab=VIN}
T {twin of M5, sources V1} 2020 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1040 0 0 {name=M7 L=1 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1070 0 1 {name=l73 lab=PG}
C {lab_pin.sym} 380 1040 0 0 {name=l74 lab=PCAS}
C {lab_pin.sym} 420 1010 0 1 {name=l75 lab=Y5}
C {lab_pin.sym} 420 1040 0 1 {name=l76 lab=VIN}
T {cascode, current buffer for CQ, 50 nA a finger} 340 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 1040 0 0 {name=MPG L=3.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 1070 0 1 {name=l77 lab=VIN}
C {lab_pin.sym} 800 1040 0 0 {name=l78 lab=PG}
C {lab_pin.sym} 840 1010 0 1 {name=l79 lab=VIN}
C {lab_pin.sym} 840 1040 0 1 {name=l80 lab=VIN}
T {7 um2 gate capacitor on PG, damps the local loop of CQ} 760 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1040 0 0 {name=M8 L=1 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1070 0 1 {name=l81 lab=V1}
C {lab_pin.sym} 1220 1040 0 0 {name=l82 lab=PCAS}
C {lab_pin.sym} 1260 1010 0 1 {name=l83 lab=FP}
C {lab_pin.sym} 1260 1040 0 1 {name=l84 lab=VIN}
T {cascode, current buffer for Ca, 50 nA a finger} 1180 1085 0 0 0.2 0.2 {}
T {CLASS AB CONTROL} 360 1210 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1300 0 0 {name=MHC L=4 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1330 0 1 {name=l85 lab=SBD}
C {lab_pin.sym} 380 1300 0 0 {name=l86 lab=SINKH}
C {lab_pin.sym} 420 1270 0 1 {name=l87 lab=VREFB}
C {lab_pin.sym} 420 1300 0 1 {name=l88 lab=VIN}
T {half of MHa, signal free} 340 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1300 0 0 {name=MBD L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 1270 0 1 {name=l89 lab=SBD}
C {lab_pin.sym} 800 1300 0 0 {name=l90 lab=SBD}
C {lab_pin.sym} 840 1330 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 840 1300 0 1 {name=l92 lab=VSS}
T {stack current diode} 760 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1300 0 0 {name=MBPS L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1270 0 1 {name=l93 lab=VBP}
C {lab_pin.sym} 1220 1300 0 0 {name=l94 lab=SBD}
C {lab_pin.sym} 1260 1330 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1260 1300 0 1 {name=l96 lab=VSS}
T {P stack sink} 1180 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 1300 0 0 {name=MHN L=4 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 1330 0 1 {name=l97 lab=VBN}
C {lab_pin.sym} 1640 1300 0 0 {name=l98 lab=SINKH}
C {lab_pin.sym} 1680 1270 0 1 {name=l99 lab=VREFB}
C {lab_pin.sym} 1680 1300 0 1 {name=l100 lab=VIN}
T {twin of MHC, N stack source, no mirror branch} 1600 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 1300 0 0 {name=MBP1 L=1 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 1330 0 1 {name=l101 lab=BPX}
C {lab_pin.sym} 2060 1300 0 0 {name=l102 lab=BPX}
C {lab_pin.sym} 2100 1270 0 1 {name=l103 lab=VIN}
C {lab_pin.sym} 2100 1300 0 1 {name=l104 lab=VIN}
T {translinear stack} 2020 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1560 0 0 {name=MBP2 L=1 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1590 0 1 {name=l105 lab=VBP}
C {lab_pin.sym} 380 1560 0 0 {name=l106 lab=VBP}
C {lab_pin.sym} 420 1530 0 1 {name=l107 lab=BPX}
C {lab_pin.sym} 420 1560 0 1 {name=l108 lab=VIN}
T {translinear stack} 340 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 1560 0 0 {name=MBN1 L=1 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 1530 0 1 {name=l109 lab=BNX}
C {lab_pin.sym} 800 1560 0 0 {name=l110 lab=BNX}
C {lab_pin.sym} 840 1590 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 840 1560 0 1 {name=l112 lab=VSS}
T {translinear stack} 760 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 1560 0 0 {name=MBN2 L=1 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 1530 0 1 {name=l113 lab=VBN}
C {lab_pin.sym} 1220 1560 0 0 {name=l114 lab=VBN}
C {lab_pin.sym} 1260 1590 0 1 {name=l115 lab=BNX}
C {lab_pin.sym} 1260 1560 0 1 {name=l116 lab=VSS}
T {translinear stack} 1180 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 1560 0 0 {name=MFP L=1 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 1590 0 1 {name=l117 lab=V1N}
C {lab_pin.sym} 1640 1560 0 0 {name=l118 lab=VBP}
C {lab_pin.sym} 1680 1530 0 1 {name=l119 lab=V1}
C {lab_pin.sym} 1680 1560 0 1 {name=l120 lab=VIN}
T {floating pair, 75 nA a finger} 1600 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 1560 0 0 {name=MFN L=1 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 1530 0 1 {name=l121 lab=V1}
C {lab_pin.sym} 2060 1560 0 0 {name=l122 lab=VBN}
C {lab_pin.sym} 2100 1590 0 1 {name=l123 lab=V1N}
C {lab_pin.sym} 2100 1560 0 1 {name=l124 lab=VSS}
T {floating pair, 75 nA a finger} 2020 1605 0 0 0.2 0.2 {}
T {SUMMING STAGE} 360 1730 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1820 0 0 {name=M13 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1850 0 1 {name=l125 lab=N13}
C {lab_pin.sym} 380 1820 0 0 {name=l126 lab=V1}
C {lab_pin.sym} 420 1790 0 1 {name=l127 lab=VIN}
C {lab_pin.sym} 420 1820 0 1 {name=l128 lab=VIN}
T {pull-down path driver} 340 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 1820 0 0 {name=M14 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 1790 0 1 {name=l129 lab=N14}
C {lab_pin.sym} 800 1820 0 0 {name=l130 lab=V1N}
C {lab_pin.sym} 840 1850 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 840 1820 0 1 {name=l132 lab=VSS}
T {pull-up path driver} 760 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1820 0 0 {name=M12D L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1790 0 1 {name=l133 lab=N13}
C {lab_pin.sym} 1220 1820 0 0 {name=l134 lab=N13}
C {lab_pin.sym} 1260 1850 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1260 1820 0 1 {name=l136 lab=VSS}
T {mirror diode} 1180 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1820 0 0 {name=M12 L=0.5 W=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 1790 0 1 {name=l137 lab=VG}
C {lab_pin.sym} 1640 1820 0 0 {name=l138 lab=N13}
C {lab_pin.sym} 1680 1850 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1680 1820 0 1 {name=l140 lab=VSS}
T {pulls VG down, x4} 1600 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1820 0 0 {name=M11D L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 1850 0 1 {name=l141 lab=N14}
C {lab_pin.sym} 2060 1820 0 0 {name=l142 lab=N14}
C {lab_pin.sym} 2100 1790 0 1 {name=l143 lab=VIN}
C {lab_pin.sym} 2100 1820 0 1 {name=l144 lab=VIN}
T {mirror diode} 2020 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2080 0 0 {name=M11 L=0.5 W=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2110 0 1 {name=l145 lab=VG}
C {lab_pin.sym} 380 2080 0 0 {name=l146 lab=N14}
C {lab_pin.sym} 420 2050 0 1 {name=l147 lab=VIN}
C {lab_pin.sym} 420 2080 0 1 {name=l148 lab=VIN}
T {pulls VG up, x4} 340 2125 0 0 0.2 0.2 {}
T {STEP SENSE} 360 2250 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2340 0 0 {name=CGP model=cap_mim_m3_1 W=13.6 L=13.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 2310 0 0 {name=l149 lab=GP}
C {lab_pin.sym} 400 2370 0 0 {name=l150 lab=VOUT}
T {0.38 pF, the fall's slope into MGP} 340 2385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 2340 0 0 {name=MGPB L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 2310 0 1 {name=l151 lab=GP}
C {lab_pin.sym} 800 2340 0 0 {name=l152 lab=NBIAS}
C {lab_pin.sym} 840 2370 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 840 2340 0 1 {name=l154 lab=VSS}
T {200 nA, sets GP, one finger of M16K's size} 760 2385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 2340 0 0 {name=MGP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2370 0 1 {name=l155 lab=GP}
C {lab_pin.sym} 1220 2340 0 0 {name=l156 lab=GP}
C {lab_pin.sym} 1260 2310 0 1 {name=l157 lab=VIN}
C {lab_pin.sym} 1260 2340 0 1 {name=l158 lab=VIN}
T {GP diode, W=2 fingers for matching} 1180 2385 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 2340 0 0 {name=CGN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1660 2310 0 0 {name=l159 lab=GN}
C {lab_pin.sym} 1660 2370 0 0 {name=l160 lab=VOUT}
T {0.1 pF, the rise's slope into MGN} 1600 2385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 2340 0 0 {name=MGNB L=4 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 2370 0 1 {name=l161 lab=GN}
C {lab_pin.sym} 2060 2340 0 0 {name=l162 lab=PBIAS}
C {lab_pin.sym} 2100 2310 0 1 {name=l163 lab=VIN}
C {lab_pin.sym} 2100 2340 0 1 {name=l164 lab=VIN}
T {200 nA, sets GN} 2020 2385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2600 0 0 {name=MGN L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2570 0 1 {name=l165 lab=GN}
C {lab_pin.sym} 380 2600 0 0 {name=l166 lab=GN}
C {lab_pin.sym} 420 2630 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 420 2600 0 1 {name=l168 lab=VSS}
T {GN diode, W=2 fingers for matching} 340 2645 0 0 0.2 0.2 {}
T {DROOP PULL-DOWN} 360 2770 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2860 0 0 {name=M16P L=0.35 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2890 0 1 {name=l169 lab=C16}
C {lab_pin.sym} 380 2860 0 0 {name=l170 lab=GP}
C {lab_pin.sym} 420 2830 0 1 {name=l171 lab=VIN}
C {lab_pin.sym} 420 2860 0 1 {name=l172 lab=VIN}
T {5x MGP, 1 uA at rest} 340 2905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 2860 0 0 {name=M16PC L=0.35 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 2890 0 1 {name=l173 lab=N16}
C {lab_pin.sym} 800 2860 0 0 {name=l174 lab=PCAS}
C {lab_pin.sym} 840 2830 0 1 {name=l175 lab=C16}
C {lab_pin.sym} 840 2860 0 1 {name=l176 lab=VIN}
T {cascode, M16P's drain off VIN} 760 2905 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2860 0 0 {name=M16K L=4 W=14 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2830 0 1 {name=l177 lab=N16}
C {lab_pin.sym} 1220 2860 0 0 {name=l178 lab=NBIAS}
C {lab_pin.sym} 1260 2890 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 1260 2860 0 1 {name=l180 lab=VSS}
T {7x MGPB, 1.4 uA, outweighs M16P at rest} 1180 2905 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 2860 0 0 {name=M16Q L=1 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 2830 0 1 {name=l181 lab=N16}
C {lab_pin.sym} 1640 2860 0 0 {name=l182 lab=D2}
C {lab_pin.sym} 1680 2890 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1680 2860 0 1 {name=l184 lab=VSS}
T {2x M2, level hold-off, 0.2 uA at rest} 1600 2905 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 2860 0 0 {name=M16H L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 2830 0 1 {name=l185 lab=N16}
C {lab_pin.sym} 2060 2860 0 0 {name=l186 lab=V1N}
C {lab_pin.sym} 2100 2890 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 2100 2860 0 1 {name=l188 lab=VSS}
T {about 4x M14, off-hold while M11 pulls up} 2020 2905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3120 0 0 {name=M16BS1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3150 0 1 {name=l189 lab=F16}
C {lab_pin.sym} 380 3120 0 0 {name=l190 lab=PBIAS}
C {lab_pin.sym} 420 3090 0 1 {name=l191 lab=F16S2}
C {lab_pin.sym} 420 3120 0 1 {name=l192 lab=VIN}
T {25 nA into the clamp stack, 4 in series} 340 3165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 3120 0 0 {name=M16BS2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 3150 0 1 {name=l193 lab=F16S2}
C {lab_pin.sym} 800 3120 0 0 {name=l194 lab=PBIAS}
C {lab_pin.sym} 840 3090 0 1 {name=l195 lab=F16S3}
C {lab_pin.sym} 840 3120 0 1 {name=l196 lab=VIN}
T {25 nA into the clamp stack, 4 in series} 760 3165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 3120 0 0 {name=M16BS3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 3150 0 1 {name=l197 lab=F16S3}
C {lab_pin.sym} 1220 3120 0 0 {name=l198 lab=PBIAS}
C {lab_pin.sym} 1260 3090 0 1 {name=l199 lab=F16S4}
C {lab_pin.sym} 1260 3120 0 1 {name=l200 lab=VIN}
T {25 nA into the clamp stack, 4 in series} 1180 3165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 3120 0 0 {name=M16BS4 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 3150 0 1 {name=l201 lab=F16S4}
C {lab_pin.sym} 1640 3120 0 0 {name=l202 lab=PBIAS}
C {lab_pin.sym} 1680 3090 0 1 {name=l203 lab=VIN}
C {lab_pin.sym} 1680 3120 0 1 {name=l204 lab=VIN}
T {25 nA into the clamp stack, 4 in series} 1600 3165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 3120 0 0 {name=M16B1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 3090 0 1 {name=l205 lab=F16}
C {lab_pin.sym} 2060 3120 0 0 {name=l206 lab=F16}
C {lab_pin.sym} 2100 3150 0 1 {name=l207 lab=B16}
C {lab_pin.sym} 2100 3120 0 1 {name=l208 lab=VSS}
T {replica of M16F, one finger pays for M16H's dead zone} 2020 3165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 3380 0 0 {name=M16B2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3350 0 1 {name=l209 lab=B16}
C {lab_pin.sym} 380 3380 0 0 {name=l210 lab=B16}
C {lab_pin.sym} 420 3410 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 420 3380 0 1 {name=l212 lab=VSS}
T {replica of M16D} 340 3425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 3380 0 0 {name=M16F L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 3350 0 1 {name=l213 lab=VIN}
C {lab_pin.sym} 800 3380 0 0 {name=l214 lab=F16}
C {lab_pin.sym} 840 3410 0 1 {name=l215 lab=N16}
C {lab_pin.sym} 840 3380 0 1 {name=l216 lab=VSS}
T {clamp, feeds M16K's surplus} 760 3425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 3380 0 0 {name=M16D L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 3350 0 1 {name=l217 lab=N16}
C {lab_pin.sym} 1220 3380 0 0 {name=l218 lab=N16}
C {lab_pin.sym} 1260 3410 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 1260 3380 0 1 {name=l220 lab=VSS}
T {takes the surplus of M16P} 1180 3425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 3380 0 0 {name=M16C L=0.15 W=16 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 3350 0 1 {name=l221 lab=VG}
C {lab_pin.sym} 1640 3380 0 0 {name=l222 lab=NCAS}
C {lab_pin.sym} 1680 3410 0 1 {name=l223 lab=X16}
C {lab_pin.sym} 1680 3380 0 1 {name=l224 lab=VSS}
T {cascode, holds M16 at its diode's VDS} 1600 3425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 3380 0 0 {name=M16 L=0.15 W=16 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 3350 0 1 {name=l225 lab=X16}
C {lab_pin.sym} 2060 3380 0 0 {name=l226 lab=N16}
C {lab_pin.sym} 2100 3410 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 2100 3380 0 1 {name=l228 lab=VSS}
T {16x M16D, under 80 nA at rest} 2020 3425 0 0 0.2 0.2 {}
T {RELEASE PULL-UP} 360 3550 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 3640 0 0 {name=M15N L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3610 0 1 {name=l229 lab=N15}
C {lab_pin.sym} 380 3640 0 0 {name=l230 lab=GN}
C {lab_pin.sym} 420 3670 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 420 3640 0 1 {name=l232 lab=VSS}
T {copies MGN, 200 nA at rest} 340 3685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 3640 0 0 {name=M15K L=4 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 3670 0 1 {name=l233 lab=N15}
C {lab_pin.sym} 800 3640 0 0 {name=l234 lab=PBIAS}
C {lab_pin.sym} 840 3610 0 1 {name=l235 lab=VIN}
C {lab_pin.sym} 840 3640 0 1 {name=l236 lab=VIN}
T {600 nA from PBIAS, outweighs M15N at rest} 760 3685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 3640 0 0 {name=M15BS1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 3610 0 1 {name=l237 lab=F15}
C {lab_pin.sym} 1220 3640 0 0 {name=l238 lab=NBIAS}
C {lab_pin.sym} 1260 3670 0 1 {name=l239 lab=F15S2}
C {lab_pin.sym} 1260 3640 0 1 {name=l240 lab=VSS}
T {25 nA out of the clamp stack, 4 in series} 1180 3685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 3640 0 0 {name=M15BS2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 3610 0 1 {name=l241 lab=F15S2}
C {lab_pin.sym} 1640 3640 0 0 {name=l242 lab=NBIAS}
C {lab_pin.sym} 1680 3670 0 1 {name=l243 lab=F15S3}
C {lab_pin.sym} 1680 3640 0 1 {name=l244 lab=VSS}
T {25 nA out of the clamp stack, 4 in series} 1600 3685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 3640 0 0 {name=M15BS3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 3610 0 1 {name=l245 lab=F15S3}
C {lab_pin.sym} 2060 3640 0 0 {name=l246 lab=NBIAS}
C {lab_pin.sym} 2100 3670 0 1 {name=l247 lab=F15S4}
C {lab_pin.sym} 2100 3640 0 1 {name=l248 lab=VSS}
T {25 nA out of the clamp stack, 4 in series} 2020 3685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 3900 0 0 {name=M15BS4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3870 0 1 {name=l249 lab=F15S4}
C {lab_pin.sym} 380 3900 0 0 {name=l250 lab=NBIAS}
C {lab_pin.sym} 420 3930 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 420 3900 0 1 {name=l252 lab=VSS}
T {25 nA out of the clamp stack, 4 in series} 340 3945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 3900 0 0 {name=M15B1 L=0.5 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 3930 0 1 {name=l253 lab=F15}
C {lab_pin.sym} 800 3900 0 0 {name=l254 lab=F15}
C {lab_pin.sym} 840 3870 0 1 {name=l255 lab=B15}
C {lab_pin.sym} 840 3900 0 1 {name=l256 lab=VIN}
T {replica of M15F, 2 fingers} 760 3945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 3900 0 0 {name=M15B2 L=0.5 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 3930 0 1 {name=l257 lab=B15}
C {lab_pin.sym} 1220 3900 0 0 {name=l258 lab=B15}
C {lab_pin.sym} 1260 3870 0 1 {name=l259 lab=VIN}
C {lab_pin.sym} 1260 3900 0 1 {name=l260 lab=VIN}
T {replica of M15D, 2 fingers} 1180 3945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 3900 0 0 {name=M15F L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 3930 0 1 {name=l261 lab=VSS}
C {lab_pin.sym} 1640 3900 0 0 {name=l262 lab=F15}
C {lab_pin.sym} 1680 3870 0 1 {name=l263 lab=N15}
C {lab_pin.sym} 1680 3900 0 1 {name=l264 lab=VIN}
T {clamp, sinks M15K's surplus} 1600 3945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 3900 0 0 {name=M15D L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 3930 0 1 {name=l265 lab=N15}
C {lab_pin.sym} 2060 3900 0 0 {name=l266 lab=N15}
C {lab_pin.sym} 2100 3870 0 1 {name=l267 lab=VIN}
C {lab_pin.sym} 2100 3900 0 1 {name=l268 lab=VIN}
T {takes the surplus of M15N} 2020 3945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 4160 0 0 {name=M15C L=0.15 W=6 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 4190 0 1 {name=l269 lab=VG}
C {lab_pin.sym} 380 4160 0 0 {name=l270 lab=PCAS}
C {lab_pin.sym} 420 4130 0 1 {name=l271 lab=X15}
C {lab_pin.sym} 420 4160 0 1 {name=l272 lab=VIN}
T {cascode, a finger for each of M15} 340 4205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 4160 0 0 {name=M15 L=0.5 W=6 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 4190 0 1 {name=l273 lab=X15}
C {lab_pin.sym} 800 4160 0 0 {name=l274 lab=N15}
C {lab_pin.sym} 840 4130 0 1 {name=l275 lab=VIN}
C {lab_pin.sym} 840 4160 0 1 {name=l276 lab=VIN}
T {6x M15D, under 40 nA at rest, see above} 760 4205 0 0 0.2 0.2 {}
T {COMPENSATION} 360 4330 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 4420 0 0 {name=CMP model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 4390 0 0 {name=l277 lab=V1}
C {lab_pin.sym} 400 4450 0 0 {name=l278 lab=VOUT}
T {outer Miller into the M13 gate, 0.5 pF} 340 4465 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 4420 0 0 {name=CMN model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 4390 0 0 {name=l279 lab=V1N}
C {lab_pin.sym} 820 4450 0 0 {name=l280 lab=VOUT}
T {outer Miller into the M14 gate, 0.5 pF} 760 4465 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 4420 0 0 {name=CGD model=cap_mim_m3_1 W=18.7 L=18.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 4390 0 0 {name=l281 lab=VG}
C {lab_pin.sym} 1240 4450 0 0 {name=l282 lab=VOUT}
T {inner Miller across the pass device, 0.7 pF} 1180 4465 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 4420 0 0 {name=CA model=cap_mim_m3_1 W=7.1 L=7.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1660 4390 0 0 {name=l283 lab=FP}
C {lab_pin.sym} 1660 4450 0 0 {name=l284 lab=VOUT}
T {0.1 pF into the PMOS cascode} 1600 4465 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 4420 0 0 {name=CB model=cap_mim_m3_1 W=7.1 L=7.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 4390 0 0 {name=l285 lab=FN}
C {lab_pin.sym} 2080 4450 0 0 {name=l286 lab=VOUT}
T {0.1 pF into the NMOS cascode} 2020 4465 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 4680 0 0 {name=CQ model=cap_mim_m3_1 W=12.6 L=12.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 4650 0 0 {name=l287 lab=VG}
C {lab_pin.sym} 400 4710 0 0 {name=l288 lab=Y5}
T {Q reduction, 0.32 pF} 340 4725 0 0 0.2 0.2 {}
