v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/draw.tcl from xschem/tables/reedrail_bias.tcl, do not edit} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p_VIN lab=VIN}
C {iopin.sym} 0 40 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} 0 80 0 0 {name=p_NBIAS lab=NBIAS}
C {iopin.sym} 0 120 0 0 {name=p_PBIAS lab=PBIAS}
C {iopin.sym} 0 160 0 0 {name=p_NCAS lab=NCAS}
C {iopin.sym} 0 200 0 0 {name=p_PCAS lab=PCAS}
T {BETA MULTIPLIER} 360 -90 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MREF L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l1 lab=NBIAS}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=NBIAS}
C {lab_pin.sym} 420 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l4 lab=VSS}
T {reference diode, 100 nA} 340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 0 0 0 {name=MK1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l5 lab=PBIAS}
C {lab_pin.sym} 800 0 0 0 {name=l6 lab=NBIAS}
C {lab_pin.sym} 840 30 0 1 {name=l7 lab=NR}
C {lab_pin.sym} 840 0 0 1 {name=l8 lab=VSS}
T {K = 8 against MREF} 760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=MK2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l9 lab=PBIAS}
C {lab_pin.sym} 1220 0 0 0 {name=l10 lab=NBIAS}
C {lab_pin.sym} 1260 30 0 1 {name=l11 lab=NR}
C {lab_pin.sym} 1260 0 0 1 {name=l12 lab=VSS}
T {K = 8 against MREF} 1180 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 0 0 0 {name=MK3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 1 {name=l13 lab=PBIAS}
C {lab_pin.sym} 1640 0 0 0 {name=l14 lab=NBIAS}
C {lab_pin.sym} 1680 30 0 1 {name=l15 lab=NR}
C {lab_pin.sym} 1680 0 0 1 {name=l16 lab=VSS}
T {K = 8 against MREF} 1600 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=MK4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l17 lab=PBIAS}
C {lab_pin.sym} 2060 0 0 0 {name=l18 lab=NBIAS}
C {lab_pin.sym} 2100 30 0 1 {name=l19 lab=NR}
C {lab_pin.sym} 2100 0 0 1 {name=l20 lab=VSS}
T {K = 8 against MREF} 2020 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=MK5 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l21 lab=PBIAS}
C {lab_pin.sym} 380 260 0 0 {name=l22 lab=NBIAS}
C {lab_pin.sym} 420 290 0 1 {name=l23 lab=NR}
C {lab_pin.sym} 420 260 0 1 {name=l24 lab=VSS}
T {K = 8 against MREF} 340 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 260 0 0 {name=MK6 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 230 0 1 {name=l25 lab=PBIAS}
C {lab_pin.sym} 800 260 0 0 {name=l26 lab=NBIAS}
C {lab_pin.sym} 840 290 0 1 {name=l27 lab=NR}
C {lab_pin.sym} 840 260 0 1 {name=l28 lab=VSS}
T {K = 8 against MREF} 760 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 260 0 0 {name=MK7 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 230 0 1 {name=l29 lab=PBIAS}
C {lab_pin.sym} 1220 260 0 0 {name=l30 lab=NBIAS}
C {lab_pin.sym} 1260 290 0 1 {name=l31 lab=NR}
C {lab_pin.sym} 1260 260 0 1 {name=l32 lab=VSS}
T {K = 8 against MREF} 1180 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 260 0 0 {name=MK8 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 230 0 1 {name=l33 lab=PBIAS}
C {lab_pin.sym} 1640 260 0 0 {name=l34 lab=NBIAS}
C {lab_pin.sym} 1680 290 0 1 {name=l35 lab=NR}
C {lab_pin.sym} 1680 260 0 1 {name=l36 lab=VSS}
T {K = 8 against MREF} 1600 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 260 0 0 {name=MP1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 290 0 1 {name=l37 lab=NCAS}
C {lab_pin.sym} 2060 260 0 0 {name=l38 lab=PBIAS}
C {lab_pin.sym} 2100 230 0 1 {name=l39 lab=VIN}
C {lab_pin.sym} 2100 260 0 1 {name=l40 lab=VIN}
T {mirror into MREF} 2020 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 520 0 0 {name=MP2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 550 0 1 {name=l41 lab=PBIAS}
C {lab_pin.sym} 380 520 0 0 {name=l42 lab=PBIAS}
C {lab_pin.sym} 420 490 0 1 {name=l43 lab=VIN}
C {lab_pin.sym} 420 520 0 1 {name=l44 lab=VIN}
T {PBIAS diode, 100 nA} 340 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 520 0 0 {name=RB1 model=res_high_po_0p35 L=191 mult=1 spiceprefix=X}
C {lab_pin.sym} 820 490 0 0 {name=l45 lab=NR}
C {lab_pin.sym} 820 550 0 0 {name=l46 lab=NR2}
C {lab_pin.sym} 800 520 0 0 {name=l47 lab=VSS}
T {0.77 Mohm, sets 100 nA} 760 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 520 0 0 {name=RB2 model=res_high_po_0p35 L=191 mult=1 spiceprefix=X}
C {lab_pin.sym} 1240 490 0 0 {name=l48 lab=NR2}
C {lab_pin.sym} 1240 550 0 0 {name=l49 lab=NR3}
C {lab_pin.sym} 1220 520 0 0 {name=l50 lab=VSS}
T {0.77 Mohm, sets 100 nA} 1180 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1660 520 0 0 {name=RB3 model=res_high_po_0p35 L=191 mult=1 spiceprefix=X}
C {lab_pin.sym} 1660 490 0 0 {name=l51 lab=NR3}
C {lab_pin.sym} 1660 550 0 0 {name=l52 lab=NR4}
C {lab_pin.sym} 1640 520 0 0 {name=l53 lab=VSS}
T {0.77 Mohm, sets 100 nA} 1600 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2080 520 0 0 {name=RB4 model=res_high_po_0p35 L=191 mult=1 spiceprefix=X}
C {lab_pin.sym} 2080 490 0 0 {name=l54 lab=NR4}
C {lab_pin.sym} 2080 550 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 2060 520 0 0 {name=l56 lab=VSS}
T {0.77 Mohm, sets 100 nA} 2020 565 0 0 0.2 0.2 {}
T {NCAS LEVEL SHIFT} 360 690 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 780 0 0 {name=RN1 model=res_high_po_0p35 L=200 mult=1 spiceprefix=X}
C {lab_pin.sym} 400 750 0 0 {name=l57 lab=NCAS}
C {lab_pin.sym} 400 810 0 0 {name=l58 lab=NS2}
C {lab_pin.sym} 380 780 0 0 {name=l59 lab=VSS}
T {2 Mohm, 0.2 V at 100 nA} 340 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 780 0 0 {name=RN2 model=res_high_po_0p35 L=200 mult=1 spiceprefix=X}
C {lab_pin.sym} 820 750 0 0 {name=l60 lab=NS2}
C {lab_pin.sym} 820 810 0 0 {name=l61 lab=NS3}
C {lab_pin.sym} 800 780 0 0 {name=l62 lab=VSS}
T {2 Mohm, 0.2 V at 100 nA} 760 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 780 0 0 {name=RN3 model=res_high_po_0p35 L=200 mult=1 spiceprefix=X}
C {lab_pin.sym} 1240 750 0 0 {name=l63 lab=NS3}
C {lab_pin.sym} 1240 810 0 0 {name=l64 lab=NS4}
C {lab_pin.sym} 1220 780 0 0 {name=l65 lab=VSS}
T {2 Mohm, 0.2 V at 100 nA} 1180 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1660 780 0 0 {name=RN4 model=res_high_po_0p35 L=200 mult=1 spiceprefix=X}
C {lab_pin.sym} 1660 750 0 0 {name=l66 lab=NS4}
C {lab_pin.sym} 1660 810 0 0 {name=l67 lab=NS5}
C {lab_pin.sym} 1640 780 0 0 {name=l68 lab=VSS}
T {2 Mohm, 0.2 V at 100 nA} 1600 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2080 780 0 0 {name=RN5 model=res_high_po_0p35 L=200 mult=1 spiceprefix=X}
C {lab_pin.sym} 2080 750 0 0 {name=l69 lab=NS5}
C {lab_pin.sym} 2080 810 0 0 {name=l70 lab=NS6}
C {lab_pin.sym} 2060 780 0 0 {name=l71 lab=VSS}
T {2 Mohm, 0.2 V at 100 nA} 2020 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1040 0 0 {name=RN6 model=res_high_po_0p35 L=200 mult=1 spiceprefix=X}
C {lab_pin.sym} 400 1010 0 0 {name=l72 lab=NS6}
C {lab_pin.sym} 400 1070 0 0 {name=l73 lab=NS7}
C {lab_pin.sym} 380 1040 0 0 {name=l74 lab=VSS}
T {2 Mohm, 0.2 V at 100 nA} 340 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 1040 0 0 {name=RN7 model=res_high_po_0p35 L=200 mult=1 spiceprefix=X}
C {lab_pin.sym} 820 1010 0 0 {name=l75 lab=NS7}
C {lab_pin.sym} 820 1070 0 0 {name=l76 lab=NS8}
C {lab_pin.sym} 800 1040 0 0 {name=l77 lab=VSS}
T {2 Mohm, 0.2 V at 100 nA} 760 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 1040 0 0 {name=RN8 model=res_high_po_0p35 L=200 mult=1 spiceprefix=X}
C {lab_pin.sym} 1240 1010 0 0 {name=l78 lab=NS8}
C {lab_pin.sym} 1240 1070 0 0 {name=l79 lab=NS9}
C {lab_pin.sym} 1220 1040 0 0 {name=l80 lab=VSS}
T {2 Mohm, 0.2 V at 100 nA} 1180 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1660 1040 0 0 {name=RN9 model=res_high_po_0p35 L=200 mult=1 spiceprefix=X}
C {lab_pin.sym} 1660 1010 0 0 {name=l81 lab=NS9}
C {lab_pin.sym} 1660 1070 0 0 {name=l82 lab=NS10}
C {lab_pin.sym} 1640 1040 0 0 {name=l83 lab=VSS}
T {2 Mohm, 0.2 V at 100 nA} 1600 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2080 1040 0 0 {name=RN10 model=res_high_po_0p35 L=200 mult=1 spiceprefix=X}
C {lab_pin.sym} 2080 1010 0 0 {name=l84 lab=NS10}
C {lab_pin.sym} 2080 1070 0 0 {name=l85 lab=NBIAS}
C {lab_pin.sym} 2060 1040 0 0 {name=l86 lab=VSS}
T {2 Mohm, 0.2 V at 100 nA} 2020 1085 0 0 0.2 0.2 {}
T {PCAS REPLICA} 360 1210 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1300 0 0 {name=RP1 model=res_high_po_0p35 L=200 mult=1 spiceprefix=X}
C {lab_pin.sym} 400 1270 0 0 {name=l87 lab=VIN}
C {lab_pin.sym} 400 1330 0 0 {name=l88 lab=PS2}
C {lab_pin.sym} 380 1300 0 0 {name=l89 lab=VSS}
T {2 Mohm, 0.2 V at 100 nA} 340 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 1300 0 0 {name=RP2 model=res_high_po_0p35 L=200 mult=1 spiceprefix=X}
C {lab_pin.sym} 820 1270 0 0 {name=l90 lab=PS2}
C {lab_pin.sym} 820 1330 0 0 {name=l91 lab=PS3}
C {lab_pin.sym} 800 1300 0 0 {name=l92 lab=VSS}
T {2 Mohm, 0.2 V at 100 nA} 760 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 1300 0 0 {name=RP3 model=res_high_po_0p35 L=200 mult=1 spiceprefix=X}
C {lab_pin.sym} 1240 1270 0 0 {name=l93 lab=PS3}
C {lab_pin.sym} 1240 1330 0 0 {name=l94 lab=PS4}
C {lab_pin.sym} 1220 1300 0 0 {name=l95 lab=VSS}
T {2 Mohm, 0.2 V at 100 nA} 1180 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1660 1300 0 0 {name=RP4 model=res_high_po_0p35 L=200 mult=1 spiceprefix=X}
C {lab_pin.sym} 1660 1270 0 0 {name=l96 lab=PS4}
C {lab_pin.sym} 1660 1330 0 0 {name=l97 lab=PS5}
C {lab_pin.sym} 1640 1300 0 0 {name=l98 lab=VSS}
T {2 Mohm, 0.2 V at 100 nA} 1600 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2080 1300 0 0 {name=RP5 model=res_high_po_0p35 L=200 mult=1 spiceprefix=X}
C {lab_pin.sym} 2080 1270 0 0 {name=l99 lab=PS5}
C {lab_pin.sym} 2080 1330 0 0 {name=l100 lab=PS6}
C {lab_pin.sym} 2060 1300 0 0 {name=l101 lab=VSS}
T {2 Mohm, 0.2 V at 100 nA} 2020 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1560 0 0 {name=RP6 model=res_high_po_0p35 L=200 mult=1 spiceprefix=X}
C {lab_pin.sym} 400 1530 0 0 {name=l102 lab=PS6}
C {lab_pin.sym} 400 1590 0 0 {name=l103 lab=PS7}
C {lab_pin.sym} 380 1560 0 0 {name=l104 lab=VSS}
T {2 Mohm, 0.2 V at 100 nA} 340 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 1560 0 0 {name=RP7 model=res_high_po_0p35 L=200 mult=1 spiceprefix=X}
C {lab_pin.sym} 820 1530 0 0 {name=l105 lab=PS7}
C {lab_pin.sym} 820 1590 0 0 {name=l106 lab=PS8}
C {lab_pin.sym} 800 1560 0 0 {name=l107 lab=VSS}
T {2 Mohm, 0.2 V at 100 nA} 760 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 1560 0 0 {name=RP8 model=res_high_po_0p35 L=200 mult=1 spiceprefix=X}
C {lab_pin.sym} 1240 1530 0 0 {name=l108 lab=PS8}
C {lab_pin.sym} 1240 1590 0 0 {name=l109 lab=PS9}
C {lab_pin.sym} 1220 1560 0 0 {name=l110 lab=VSS}
T {2 Mohm, 0.2 V at 100 nA} 1180 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1660 1560 0 0 {name=RP9 model=res_high_po_0p35 L=200 mult=1 spiceprefix=X}
C {lab_pin.sym} 1660 1530 0 0 {name=l111 lab=PS9}
C {lab_pin.sym} 1660 1590 0 0 {name=l112 lab=PS10}
C {lab_pin.sym} 1640 1560 0 0 {name=l113 lab=VSS}
T {2 Mohm, 0.2 V at 100 nA} 1600 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2080 1560 0 0 {name=RP10 model=res_high_po_0p35 L=200 mult=1 spiceprefix=X}
C {lab_pin.sym} 2080 1530 0 0 {name=l114 lab=PS10}
C {lab_pin.sym} 2080 1590 0 0 {name=l115 lab=PR}
C {lab_pin.sym} 2060 1560 0 0 {name=l116 lab=VSS}
T {2 Mohm, 0.2 V at 100 nA} 2020 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1820 0 0 {name=MPC L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1850 0 1 {name=l117 lab=PCAS}
C {lab_pin.sym} 380 1820 0 0 {name=l118 lab=PCAS}
C {lab_pin.sym} 420 1790 0 1 {name=l119 lab=PR}
C {lab_pin.sym} 420 1820 0 1 {name=l120 lab=VIN}
T {replica of a W=2 L=1 cascode} 340 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1820 0 0 {name=MNP L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 1790 0 1 {name=l121 lab=PCAS}
C {lab_pin.sym} 800 1820 0 0 {name=l122 lab=NBIAS}
C {lab_pin.sym} 840 1850 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 840 1820 0 1 {name=l124 lab=VSS}
T {unit sink} 760 1865 0 0 0.2 0.2 {}
T {START-UP} 360 1990 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2080 0 0 {name=MSP1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2110 0 1 {name=l125 lab=SU}
C {lab_pin.sym} 380 2080 0 0 {name=l126 lab=NCAS}
C {lab_pin.sym} 420 2050 0 1 {name=l127 lab=SP2}
C {lab_pin.sym} 420 2080 0 1 {name=l128 lab=VIN}
T {weak pull-up, fades as NCAS rises} 340 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 2080 0 0 {name=MSP2 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 2110 0 1 {name=l129 lab=SP2}
C {lab_pin.sym} 800 2080 0 0 {name=l130 lab=NCAS}
C {lab_pin.sym} 840 2050 0 1 {name=l131 lab=SP3}
C {lab_pin.sym} 840 2080 0 1 {name=l132 lab=VIN}
T {weak pull-up, fades as NCAS rises} 760 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 2080 0 0 {name=MSP3 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2110 0 1 {name=l133 lab=SP3}
C {lab_pin.sym} 1220 2080 0 0 {name=l134 lab=NCAS}
C {lab_pin.sym} 1260 2050 0 1 {name=l135 lab=SP4}
C {lab_pin.sym} 1260 2080 0 1 {name=l136 lab=VIN}
T {weak pull-up, fades as NCAS rises} 1180 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 2080 0 0 {name=MSP4 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 2110 0 1 {name=l137 lab=SP4}
C {lab_pin.sym} 1640 2080 0 0 {name=l138 lab=NCAS}
C {lab_pin.sym} 1680 2050 0 1 {name=l139 lab=VIN}
C {lab_pin.sym} 1680 2080 0 1 {name=l140 lab=VIN}
T {weak pull-up, fades as NCAS rises} 1600 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 2080 0 0 {name=MSN L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 2050 0 1 {name=l141 lab=SU}
C {lab_pin.sym} 2060 2080 0 0 {name=l142 lab=NBIAS}
C {lab_pin.sym} 2100 2110 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 2100 2080 0 1 {name=l144 lab=VSS}
T {pulls SU low once running} 2020 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2340 0 0 {name=MST L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2310 0 1 {name=l145 lab=PBIAS}
C {lab_pin.sym} 380 2340 0 0 {name=l146 lab=SU}
C {lab_pin.sym} 420 2370 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 420 2340 0 1 {name=l148 lab=VSS}
T {start-up pull-down on PBIAS} 340 2385 0 0 0.2 0.2 {}
C {capa.sym} 820 2340 0 0 {name=CWSU value=2f lvs_ignore=open}
C {lab_pin.sym} 820 2310 0 0 {name=l149 lab=SU}
C {lab_pin.sym} 820 2370 0 0 {name=l150 lab=VSS}
T {wire load estimate} 760 2385 0 0 0.2 0.2 {}
