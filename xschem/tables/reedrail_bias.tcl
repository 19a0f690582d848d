ports VIN VSS NBIAS PBIAS NCAS PCAS

# series string of res_high_po_0p35 segments from TOP to BOTTOM, inner nodes PREFIX2, PREFIX3, ...
proc resistor_chain {name count top bottom prefix length note} {
    for {set i 1} {$i <= $count} {incr i} {
        set upper [expr {$i == 1 ? $top : "$prefix$i"}]
        set lower [expr {$i == $count ? $bottom : "$prefix[expr {$i + 1}]"}]
        res $name$i res_high_po_0p35 [list $upper $lower VSS] -l $length -note $note
    }
}

group "BETA MULTIPLIER"
fet MREF nfet_01v8 {NBIAS NBIAS VSS VSS} -w 1 -l 4 -note "reference diode, 100 nA"
for {set i 1} {$i <= 8} {incr i} {
    fet MK$i nfet_01v8 {PBIAS NBIAS NR VSS} -w 1 -l 4 -note "K = 8 against MREF"
}
fet MP1 pfet_01v8 {NCAS PBIAS VIN VIN} -w 2 -l 4 -note "mirror into MREF"
fet MP2 pfet_01v8 {PBIAS PBIAS VIN VIN} -w 2 -l 4 -note "PBIAS diode, 100 nA"
resistor_chain RB 4 NR VSS NR 191 "0.77 Mohm, sets 100 nA"

# NCAS is one level shift above the MREF diode. The L=1 cascode's VGS and the L=4 sink's VGS
# nearly cancel, so the sink keeps about I*RN of VDS (PTAT, like the bias current)
group "NCAS LEVEL SHIFT"
resistor_chain RN 10 NCAS NBIAS NS 200 "2 Mohm, 0.2 V at 100 nA"

group "PCAS REPLICA"
resistor_chain RP 10 VIN PR PS 200 "2 Mohm, 0.2 V at 100 nA"
fet MPC pfet_01v8 {PCAS PCAS PR VIN} -w 2 -l 1 -note "replica of a W=2 L=1 cascode"
fet MNP nfet_01v8 {PCAS NBIAS VSS VSS} -w 1 -l 4 -note "unit sink"

# MST pulls PBIAS to ground while SU is high. Once NBIAS rises, MSN overpowers the weak pull-up
# and MST is left with VGS near zero. The pull-up is four L=20 devices because the kit's
# models stop at L=20.
group "START-UP"
for {set i 1} {$i <= 4} {incr i} {
    set drain [expr {$i == 1 ? "SU" : "SP$i"}]
    set source [expr {$i == 4 ? "VIN" : "SP[expr {$i + 1}]"}]
    fet MSP$i pfet_01v8 [list $drain NCAS $source VIN] -w 0.42 -l 20 -note "weak pull-up, fades as NCAS rises"
}
fet MSN nfet_01v8 {SU NBIAS VSS VSS} -w 1 -l 4 -note "pulls SU low once running"
fet MST nfet_01v8 {PBIAS SU VSS VSS} -w 0.42 -l 2 -note "start-up pull-down on PBIAS"
wire CWSU {SU VSS} 2f -note "wire load estimate"
