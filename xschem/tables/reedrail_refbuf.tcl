ports VIN VSS VREF VREFB NBIAS PBIAS FB

group "INPUT PAIR"
fet MTAIL nfet_01v8 {TAIL NBIAS VSS VSS} -w 2 -l 4 -nf 2 -note "200 nA tail"
fet MINN nfet_01v8 {N1 FB TAIL VSS} -w 5 -l 4 -note "inverting input, 20 um2 for offset"
fet MINP nfet_01v8 {N2 VREF TAIL VSS} -w 5 -l 4 -note "non-inverting input, 20 um2 for offset"

# The cascode gates sit on VREF, and the lower threshold of the lvt devices leaves the pair
# about 0.13 V of VDS at ss_cold
group "INPUT CASCODES"
fet MCN nfet_01v8_lvt {D1 VREF N1 VSS} -w 5 -l 1 -note "matches the pair's VDS"
fet MCP nfet_01v8_lvt {X1 VREF N2 VSS} -w 5 -l 1 -note "current buffer for Cbuffer"

group "MIRROR"
fet MLD pfet_01v8_lvt {D1 D1 VIN VIN} -w 4 -l 5 -note "mirror diode, 20 um2 for offset"
fet MLO pfet_01v8_lvt {X1 D1 VIN VIN} -w 4 -l 5 -note "mirror, 20 um2 for offset"

group "OUTPUT STAGE"
fet MOUT pfet_01v8_lvt {VREFB X1 VIN VIN} -w 10 -l 1 -note "sources the Gm cells, wide for X1 headroom"
fet MSINK nfet_01v8 {VREFB NBIAS VSS VSS} -w 1 -l 4 -note "100 nA floor"

# Cbuffer returns to the grounded cascode source N2 and not to X1. VREFB then follows a quiet
# node at high frequency, while X1 still tracks VIN through the mirror.
group "COMPENSATION"
cap CBUF cap_mim_m3_1 {N2 VREFB} -w 12 -l 12 -note "0.3 pF, indirect Miller"

group "WIRE LOADS"
wire CWX1 {X1 VSS} 3f -note "wire load estimate"
wire CWD1 {D1 VSS} 3f -note "wire load estimate"
wire CWN2 {N2 VSS} 2f -note "wire load estimate"
