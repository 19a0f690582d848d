.subckt reedrail_erramp VIN VSS VOUT VREFB VG NBIAS PBIAS NCAS PCAS ABL ABH VSENSE
XC15 G15 VOUT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCMP V1 VOUT sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1 m=1
XCMN V1N VOUT sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1 m=1
XCGD VG VOUT sky130_fd_pr__cap_mim_m3_1 W=24.5 L=24.5 MF=1 m=1
XCA FP VOUT sky130_fd_pr__cap_mim_m3_1 W=7.1 L=7.1 MF=1 m=1
XCB FN VOUT sky130_fd_pr__cap_mim_m3_1 W=7.1 L=7.1 MF=1 m=1
XCQ VG Y5 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
.ends reedrail_erramp
