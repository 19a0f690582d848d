ports VIN VSS VOUT VREFB VG NBIAS PBIAS NCAS PCAS ABL ABH VSENSE


# The common-gate sources read the rail on their own pin, a Kelvin sense joined to VOUT at the
# pass device. The compensation capacitors stay on VOUT, so a break between the two opens only
# the global loop.
group "GM CELLS"
fet MLA pfet_01v8_lvt {SINKL SINKL VSENSE VIN} -w 5 -l 4 -note "GmL diode, 20 um2 for offset"
fet MLB pfet_01v8_lvt {D1 SINKL VREFB VIN} -w 5 -l 4 -note "GmL output, 20 um2 for offset"
fet MHA pfet_01v8_lvt {SINKH SINKH VREFB VIN} -w 5 -l 4 -note "GmH diode, 20 um2 for offset"
fet MHB pfet_01v8_lvt {D2 SINKH VSENSE VIN} -w 5 -l 4 -note "GmH output, 20 um2 for offset"
fet MSL nfet_01v8 {SINKL NBIAS VSS VSS} -w 1 -l 4 -note "100 nA sink"
fet MSH nfet_01v8 {SINKH NBIAS VSS VSS} -w 1 -l 4 -note "100 nA sink"
fet MCL nfet_01v8 {SINKL NCAS ABL VSS} -w 10 -l 1 -note "adaptive tap, wide for ABL headroom"
fet MCH nfet_01v8 {SINKH NCAS ABH VSS} -w 10 -l 1 -note "adaptive tap, wide for ABH headroom"

group "FOLDED CASCODE"
fet M1 nfet_01v8 {D1 D1 VSS VSS} -w 2 -l 1 -nf 2 -note "takes MLb"
fet M2 nfet_01v8 {D2 D2 VSS VSS} -w 2 -l 1 -nf 2 -note "takes MHb"
fet M3 nfet_01v8 {FN D1 VSS VSS} -w 1 -l 1 -note "1/2 of MLb, sinks V1"
fet M4 nfet_01v8 {X4 D2 VSS VSS} -w 1 -l 1 -note "1/2 of MHb"
fet M9 nfet_01v8 {V1N NCAS FN VSS} -w 1 -l 1 -note "cascode, current buffer for Cb"
fet M10 nfet_01v8 {PG NCAS X4 VSS} -w 1 -l 1 -note "cascode"
fet M5 pfet_01v8 {Y5 PG VIN VIN} -w 0.5 -l 1 -note "mirror diode"
fet M6 pfet_01v8 {FP PG VIN VIN} -w 0.5 -l 1 -note "1/2 of MHb, sources V1"
fet M7 pfet_01v8 {PG PCAS Y5 VIN} -w 1 -l 1 -note "cascode, current buffer for CQ"
fet M8 pfet_01v8 {V1 PCAS FP VIN} -w 1 -l 1 -note "cascode, current buffer for Ca"

# The stacks take their current from MHC, a copy of the GmH diode current. It follows the
# adaptive bias but carries none of the loop signal, which would otherwise reach V1 through
# the floating pair's gates and ring near 8 MHz.
group "CLASS AB CONTROL"
fet MHC pfet_01v8_lvt {SBD SINKH VREFB VIN} -w 2.5 -l 4 -note "half of MHa, signal free"
fet MBD nfet_01v8 {SBD SBD VSS VSS} -w 1 -l 1 -note "stack current diode"
fet MBPS nfet_01v8 {VBP SBD VSS VSS} -w 1 -l 1 -note "P stack sink"
fet MBX nfet_01v8 {SBP SBD VSS VSS} -w 1 -l 1 -note "into MBPD"
fet MBPD pfet_01v8 {SBP SBP VIN VIN} -w 0.5 -l 1 -note "stack current diode"
fet MBNS pfet_01v8 {VBN SBP VIN VIN} -w 0.5 -l 1 -note "N stack source"
fet MBP1 pfet_01v8_lvt {BPX BPX VIN VIN} -w 2 -l 1 -nf 2 -note "translinear stack"
fet MBP2 pfet_01v8_lvt {VBP VBP BPX VIN} -w 2 -l 1 -nf 2 -note "translinear stack"
fet MBN1 nfet_01v8_lvt {BNX BNX VSS VSS} -w 2 -l 1 -nf 2 -note "translinear stack"
fet MBN2 nfet_01v8_lvt {VBN VBN BNX VSS} -w 2 -l 1 -nf 2 -note "translinear stack"
fet MFP pfet_01v8_lvt {V1N VBP V1 VIN} -w 1 -l 1 -note "floating pair"
fet MFN nfet_01v8_lvt {V1 VBN V1N VSS} -w 1 -l 1 -note "floating pair"

group "SUMMING STAGE"
fet M13 pfet_01v8_lvt {N13 V1 VIN VIN} -w 1 -l 1 -note "pull-down path driver"
fet M14 nfet_01v8_lvt {N14 V1N VSS VSS} -w 1 -l 1 -note "pull-up path driver"
fet M12D nfet_01v8 {N13 N13 VSS VSS} -w 0.5 -l 0.5 -note "mirror diode"
fet M12 nfet_01v8 {VG N13 VSS VSS} -w 2 -l 0.5 -nf 4 -note "pulls VG down, x4"
fet M11D pfet_01v8 {N14 N14 VIN VIN} -w 0.5 -l 0.5 -note "mirror diode"
fet M11 pfet_01v8 {VG N14 VIN VIN} -w 2 -l 0.5 -nf 4 -note "pulls VG up, x4"

group "RELEASE PULL-UP"
fet M15S pfet_01v8 {G15 PBIAS VIN VIN} -w 1 -l 4 -note "50 nA into the G15 diode"
fet M15R nfet_01v8 {G15 G15 VSS VSS} -w 1 -l 0.5 -note "sets G15 at rest"
fet M15N nfet_01v8 {N15 G15 VSS VSS} -w 1 -l 0.5 -note "copies M15R, 50 nA at rest"
fet M15K pfet_01v8 {N15 PBIAS VIN VIN} -w 3 -l 4 -nf 3 -note "150 nA, holds N15 at VIN"
fet M15 pfet_01v8 {VG N15 VIN VIN} -w 1 -l 0.15 -note "off at rest"
cap C15 cap_mim_m3_1 {G15 VOUT} -w 5 -l 5 -note "50 fF coupling"

group "DROOP PULL-DOWN"
fet M16S nfet_01v8 {G16 NBIAS VSS VSS} -w 1 -l 8 -note "about 50 nA into the G16 diode"
fet M16R pfet_01v8 {G16 G16 VIN VIN} -w 1 -l 0.5 -note "sets G16 at rest"
fet M16P pfet_01v8 {N16 G16 VIN VIN} -w 1 -l 0.5 -note "copies M16R at rest"
fet M16K nfet_01v8 {N16 NBIAS VSS VSS} -w 3 -l 8 -nf 3 -note "3x M16S, holds N16 at ground"
fet M16 nfet_01v8 {VG N16 VSS VSS} -w 1 -l 0.15 -note "off at rest"
cap C16 cap_mim_m3_1 {G16 VOUT} -w 5 -l 5 -note "50 fF coupling"

group "COMPENSATION"
# The outer Miller capacitor is split over both summing-stage gates. With all of it on V1 the
# floating pair passes the Miller current into V1N only, so the pull-up had a large-signal gain
# many times that of the pull-down and the rail went into a 250 mV limit cycle at 50 uA.
cap CMP cap_mim_m3_1 {V1 VOUT} -w 15.8 -l 15.8 -note "outer Miller into the M13 gate, 0.5 pF"
cap CMN cap_mim_m3_1 {V1N VOUT} -w 15.8 -l 15.8 -note "outer Miller into the M14 gate, 0.5 pF"
cap CGD cap_mim_m3_1 {VG VOUT} -w 24.5 -l 24.5 -note "inner Miller across the pass device, 1.2 pF"
cap CA cap_mim_m3_1 {FP VOUT} -w 7.1 -l 7.1 -note "0.1 pF into the PMOS cascode"
cap CB cap_mim_m3_1 {FN VOUT} -w 7.1 -l 7.1 -note "0.1 pF into the NMOS cascode"

# CQ closes a local loop through M7, the M5/M6 mirror and M8, whose nodes all run at 50 nA.
# At 0.2 pF or more that loop rings at 4 MHz and above, so it is kept at 50 fF.
cap CQ cap_mim_m3_1 {VG Y5} -w 5 -l 5 -note "Q reduction, 50 fF"
