ports VIN VSS VOUT VREFB VG NBIAS PBIAS NCAS PCAS ABL ABH VSENSE

# series stack of COUNT equal devices from DRAIN to SOURCE, inner nodes DRAINS2, DRAINS3, ...
proc series_stack {name model drain gate source count w l note} {
    for {set i 1} {$i <= $count} {incr i} {
        set upper [expr {$i == 1 ? $drain : "${drain}S$i"}]
        set lower [expr {$i == $count ? $source : "${drain}S[expr {$i + 1}]"}]
        fet $name$i $model [list $upper $gate $lower $source] -w $w -l $l -note $note
    }
}

# The common-gate sources read the rail on their own pin, a Kelvin sense joined to VOUT at the
# pass device. The compensation capacitors stay on VOUT, so a break between the two opens only
# the global loop.
group "GM CELLS"
# GmL runs at W/L 5 and GmH at 1.25. The gm at 10 mA sets the rejection at 100 kHz, but MHC copies
# the GmH diode for the class-AB stacks, so only GmL is widened. Both cells carry the same current and
# each output copies its own diode, so the unequal geometry leaves no systematic offset.
fet MLA pfet_01v8_lvt {SINKL SINKL VSENSE VIN} -w 10 -l 2 -nf 2 -note "GmL diode, 20 um2, W/L 5 for gm at 10 mA"
fet MLB pfet_01v8_lvt {D1 SINKL VREFB VIN} -w 10 -l 2 -nf 2 -note "GmL output, 20 um2, W/L 5 for gm at 10 mA"
fet MHA pfet_01v8_lvt {SINKH SINKH VREFB VIN} -w 5 -l 4 -note "GmH diode, 20 um2 for offset"
fet MHB pfet_01v8_lvt {D2 SINKH VSENSE VIN} -w 5 -l 4 -note "GmH output, 20 um2 for offset"
fet MSL nfet_01v8 {SINKL NBIAS VSS VSS} -w 1 -l 4 -note "100 nA sink"
fet MSH nfet_01v8 {SINKH NBIAS VSS VSS} -w 1 -l 4 -note "100 nA sink"
fet MCL nfet_01v8 {SINKL NCAS ABL VSS} -w 10 -l 1 -note "adaptive tap, wide for ABL headroom"
fet MCH nfet_01v8 {SINKH NCAS ABH VSS} -w 10 -l 1 -note "adaptive tap, wide for ABH headroom"

# MKN and MKP add the same 100 nA at FN and X4, so the current buffers M7, M8 and M9 run at about
# 150 nA and the fold stays balanced. Every device the extra current passes has three fingers.
group "FOLDED CASCODE"
fet M1 nfet_01v8 {D1 D1 VSS VSS} -w 2 -l 1 -nf 2 -note "takes MLb"
fet M2 nfet_01v8 {D2 D2 VSS VSS} -w 2 -l 1 -nf 2 -note "takes MHb"
fet M3 nfet_01v8 {FN D1 VSS VSS} -w 1 -l 1 -note "1/2 of MLb, sinks V1"
fet M4 nfet_01v8 {X4 D2 VSS VSS} -w 1 -l 1 -note "1/2 of MHb"
fet MKN nfet_01v8 {FN NBIAS VSS VSS} -w 1 -l 4 -note "copy of MSL, 100 nA more through M9"
fet MKP nfet_01v8 {X4 NBIAS VSS VSS} -w 1 -l 4 -note "twin of MKN, 100 nA more through M10, M7 and M5"
fet M9 nfet_01v8 {V1N NCAS FN VSS} -w 3 -l 1 -nf 3 -note "cascode, current buffer for Cb, 50 nA a finger"
fet M10 nfet_01v8 {PG NCAS X4 VSS} -w 3 -l 1 -nf 3 -note "cascode, three fingers like M9"

# M5 and M6 are long for the offset of 150 nA, and their gate capacitance on PG also compensates the
# local loop of M7 and M5 that CQ loads at Y5. With W=1 L=1 fingers that loop rang near 4.3 MHz.
fet M5 pfet_01v8 {Y5 PG VIN VIN} -w 4.5 -l 3 -nf 3 -note "mirror diode, 13.5 um2 against offset, holds PG"
fet M6 pfet_01v8 {FP PG VIN VIN} -w 4.5 -l 3 -nf 3 -note "twin of M5, sources V1"
fet M7 pfet_01v8 {PG PCAS Y5 VIN} -w 3 -l 1 -nf 3 -note "cascode, current buffer for CQ, 50 nA a finger"
fet MPG pfet_01v8_lvt {VIN PG VIN VIN} -w 2 -l 3.5 -note "7 um2 gate capacitor on PG, damps the local loop of CQ"
fet M8 pfet_01v8 {V1 PCAS FP VIN} -w 3 -l 1 -nf 3 -note "cascode, current buffer for Ca, 50 nA a finger"

# The stacks take their current from MHC and MHN, two copies of the GmH diode current. They follow
# the adaptive bias but carry none of the loop signal, which would otherwise reach V1 through the
# floating pair's gates and ring near 8 MHz.
group "CLASS AB CONTROL"
fet MHC pfet_01v8_lvt {SBD SINKH VREFB VIN} -w 2.5 -l 4 -note "half of MHa, signal free"
fet MBD nfet_01v8 {SBD SBD VSS VSS} -w 1 -l 1 -note "stack current diode"
fet MBPS nfet_01v8 {VBP SBD VSS VSS} -w 1 -l 1 -note "P stack sink"
fet MHN pfet_01v8_lvt {VBN SINKH VREFB VIN} -w 2.5 -l 4 -note "twin of MHC, N stack source, no mirror branch"
fet MBP1 pfet_01v8_lvt {BPX BPX VIN VIN} -w 2 -l 1 -nf 2 -note "translinear stack"
fet MBP2 pfet_01v8_lvt {VBP VBP BPX VIN} -w 2 -l 1 -nf 2 -note "translinear stack"
fet MBN1 nfet_01v8_lvt {BNX BNX VSS VSS} -w 2 -l 1 -nf 2 -note "translinear stack"
fet MBN2 nfet_01v8_lvt {VBN VBN BNX VSS} -w 2 -l 1 -nf 2 -note "translinear stack"

# The floating pair carries the 150 nA of the buffers on two fingers, so the translinear loop sets
# M13 and M14 at about two thirds of their current with one finger at 50 nA. That pays for MKN and
# MKP, and the lower gm2 keeps the local loop of CQ stable at 10 mA.
fet MFP pfet_01v8_lvt {V1N VBP V1 VIN} -w 2 -l 1 -nf 2 -note "floating pair, 75 nA a finger"
fet MFN nfet_01v8_lvt {V1 VBN V1N VSS} -w 2 -l 1 -nf 2 -note "floating pair, 75 nA a finger"

group "SUMMING STAGE"
fet M13 pfet_01v8_lvt {N13 V1 VIN VIN} -w 1 -l 1 -note "pull-down path driver"
fet M14 nfet_01v8_lvt {N14 V1N VSS VSS} -w 1 -l 1 -note "pull-up path driver"
fet M12D nfet_01v8 {N13 N13 VSS VSS} -w 0.5 -l 0.5 -note "mirror diode"
fet M12 nfet_01v8 {VG N13 VSS VSS} -w 2 -l 0.5 -nf 4 -note "pulls VG down, x4"
fet M11D pfet_01v8 {N14 N14 VIN VIN} -w 0.5 -l 0.5 -note "mirror diode"
fet M11 pfet_01v8 {VG N14 VIN VIN} -w 2 -l 0.5 -nf 4 -note "pulls VG up, x4"

# Each detector reads the rail on the sense gate whose diode takes the current of its own edge,
# GP on a fall and GN on a rise. The diode holds that gate within a few tens of mV of rest, so the
# copy follows the rail's slope and lets go as soon as the rail turns. The other gate follows the
# rail's level with nothing to stop it and recovers only at its 200 nA bias, so a detector built
# on it stays on after the rail has turned, long enough to overshoot the rail at light load. The
# sense diodes stay at 200 nA, because slower sense gates let M16 fire on the slow fall after a
# release.
group "STEP SENSE"
cap CGP cap_mim_m3_1 {GP VOUT} -w 13.6 -l 13.6 -note "0.38 pF, the fall's slope into MGP"
fet MGPB nfet_01v8 {GP NBIAS VSS VSS} -w 2 -l 4 -note "200 nA, sets GP, one finger of M16K's size"
fet MGP pfet_01v8 {GP GP VIN VIN} -w 2 -l 0.35 -note "GP diode, W=2 fingers for matching"
cap CGN cap_mim_m3_1 {GN VOUT} -w 7 -l 7 -note "0.1 pF, the rise's slope into MGN"
fet MGNB pfet_01v8 {GN PBIAS VIN VIN} -w 4 -l 4 -nf 2 -note "200 nA, sets GN"
fet MGN nfet_01v8 {GN GN VSS VSS} -w 2 -l 0.5 -note "GN diode, W=2 fingers for matching"

# M16K and M15K are fixed currents from NBIAS and PBIAS. M16K is built from fingers of MGPB's
# size, so that its ratio to M16P holds over the corners. The excess of M16K, M16Q and M16H over
# M16P, some 0.7 uA at rest, sets the slope of fall at which M16 fires. Mismatch of the MGP mirror
# spreads that excess with a sigma of about 0.14 uA, and the excess is kept well above it, so that
# M16 does not fire on the slow fall at the 50 uA light load that follows a release; some slow dice
# at 85 C and 1.95 V still need more of it (Design failures, "Cycles after a release at the top of
# the input range"). M16PC holds the drain of M16P some 0.7 V below VIN, near the drop of the diode
# MGP, so that the copy and the excess hardly follow the input through M16P's short channel; a
# low-threshold device leaves M16P that much. M16K has seven fingers, because with the cascode an
# eighth slows the load step at ff_cold to the limit.

# M16Q copies the GmH output, whose current grows about e-fold for every 26 mV that VSENSE sits
# above VREFB. It sinks from N16 and keeps M16 off on the slow fall after a release, where M16
# otherwise pulled VG down while the rail was still 50 mV high and set the release peak.

# M16H copies M14 at about four times its current, which is what M11 pulls up, and holds M16 off
# while the summing stage pulls VG up, so that M16 cannot fight the pull-up after an overshoot. A
# short device keeps its load on V1N small, because the output impedance's peaking at ff_hot
# follows it. Its rest current widens the dead zone, so M16B1 has one finger and the clamp sets
# N16 some 25 mV higher.
group "DROOP PULL-DOWN"
fet M16P pfet_01v8 {C16 GP VIN VIN} -w 10 -l 0.35 -nf 5 -note "5x MGP, 1 uA at rest"
fet M16PC pfet_01v8_lvt {N16 PCAS C16 VIN} -w 4 -l 0.35 -nf 2 -note "cascode, M16P's drain off VIN"
fet M16K nfet_01v8 {N16 NBIAS VSS VSS} -w 14 -l 4 -nf 7 -note "7x MGPB, 1.4 uA, outweighs M16P at rest"
fet M16Q nfet_01v8 {N16 D2 VSS VSS} -w 4 -l 1 -nf 4 -note "2x M2, level hold-off, 0.2 uA at rest"
fet M16H nfet_01v8_lvt {N16 V1N VSS VSS} -w 1 -l 0.25 -note "about 4x M14, off-hold while M11 pulls up"
series_stack M16BS pfet_01v8 F16 PBIAS VIN 4 2 4 "25 nA into the clamp stack, 4 in series"
fet M16B1 nfet_01v8 {F16 F16 B16 VSS} -w 1 -l 0.5 -note "replica of M16F, one finger pays for M16H's dead zone"
fet M16B2 nfet_01v8 {B16 B16 VSS VSS} -w 1 -l 0.15 -note "replica of M16D"
fet M16F nfet_01v8 {VIN F16 N16 VSS} -w 1 -l 0.5 -note "clamp, feeds M16K's surplus"
fet M16D nfet_01v8 {N16 N16 VSS VSS} -w 1 -l 0.15 -note "takes the surplus of M16P"
fet M16C nfet_01v8 {VG NCAS X16 VSS} -w 16 -l 0.15 -nf 16 -note "cascode, holds M16 at its diode's VDS"
fet M16 nfet_01v8 {X16 N16 VSS VSS} -w 16 -l 0.15 -nf 16 -note "16x M16D, under 80 nA at rest"

# M15 pulls VG up with six fingers, so that on the rise after M16's pull at light load it turns the
# pass device fully off less often. Off, the pass device lets the rail fall at the load's full slope,
# which fires M16 again. The summing stage's pull-up can still turn it off on its own.
group "RELEASE PULL-UP"
fet M15N nfet_01v8 {N15 GN VSS VSS} -w 2 -l 0.5 -note "copies MGN, 200 nA at rest"
fet M15K pfet_01v8 {N15 PBIAS VIN VIN} -w 12 -l 4 -nf 3 -note "600 nA from PBIAS, outweighs M15N at rest"
series_stack M15BS nfet_01v8 F15 NBIAS VSS 4 1 4 "25 nA out of the clamp stack, 4 in series"
fet M15B1 pfet_01v8 {F15 F15 B15 VIN} -w 2 -l 0.5 -nf 2 -note "replica of M15F, 2 fingers"
fet M15B2 pfet_01v8 {B15 B15 VIN VIN} -w 2 -l 0.5 -nf 2 -note "replica of M15D, 2 fingers"
fet M15F pfet_01v8 {VSS F15 N15 VIN} -w 1 -l 0.5 -note "clamp, sinks M15K's surplus"
fet M15D pfet_01v8 {N15 N15 VIN VIN} -w 1 -l 0.5 -note "takes the surplus of M15N"
fet M15C pfet_01v8 {VG PCAS X15 VIN} -w 6 -l 0.15 -nf 6 -note "cascode, a finger for each of M15"
fet M15 pfet_01v8 {X15 N15 VIN VIN} -w 6 -l 0.5 -nf 6 -note "6x M15D, under 40 nA at rest, see above"

group "COMPENSATION"
# The outer Miller capacitor is split over both summing-stage gates. With all of it on V1 the
# floating pair passes the Miller current into V1N only, so the pull-up had a large-signal gain
# many times that of the pull-down and the rail went into a 250 mV limit cycle at 50 uA.
cap CMP cap_mim_m3_1 {V1 VOUT} -w 15.8 -l 15.8 -note "outer Miller into the M13 gate, 0.5 pF"
cap CMN cap_mim_m3_1 {V1N VOUT} -w 15.8 -l 15.8 -note "outer Miller into the M14 gate, 0.5 pF"
cap CGD cap_mim_m3_1 {VG VOUT} -w 18.7 -l 18.7 -note "inner Miller across the pass device, 0.7 pF"
cap CA cap_mim_m3_1 {FP VOUT} -w 7.1 -l 7.1 -note "0.1 pF into the PMOS cascode"
cap CB cap_mim_m3_1 {FN VOUT} -w 7.1 -l 7.1 -note "0.1 pF into the NMOS cascode"

# CQ has a narrow window. Its local loop through M7, the mirror and M8 has a gain that follows gm2,
# which is highest at 10 mA, and at 0.35 pF eight of 30 mismatch samples at ss_hot and 10 mA went
# unstable. At 0.3 pF it carries more of the supply ripple on VG into V1, and the rejection at ss_hot
# and 100 kHz fell from -28.2 to -27.8 dB. At 0.22 pF the output impedance at ff_hot peaks by 6.6 dB.
# Those figures are the schematic's. On the extracted core, with CM at 0.5 pF a side, the gate
# capacitor MPG on PG and M16K at 1.6 uA, the peak at ff_hot, 50 uA and 100 pF falls by about 0.4 dB
# for each 0.5 um of CQ's side, and 0.32 pF holds it at 5.7 dB against the 6 dB limit while 30
# mismatch samples at ss_hot and 10 mA keep 59.8 degrees or more.
cap CQ cap_mim_m3_1 {VG Y5} -w 12.6 -l 12.6 -note "Q reduction, 0.32 pF"
