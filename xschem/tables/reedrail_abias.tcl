ports VIN VSS VOUT VG ABL ABH

# Four L=0.15 fingers in series copy about 1/2000 of the pass current with 12 times the gate
# area of a single 1/N finger, so a 30 mV threshold offset no longer swings the copy
group "PASS REPLICA"
fet MA1A pfet_01v8 {A1B VG VIN VIN} -w 0.75 -l 0.15 -note "replica finger 1 of 4"
fet MA1B pfet_01v8 {A1C VG A1B VIN} -w 0.75 -l 0.15 -note "replica finger 2 of 4"
fet MA1C pfet_01v8 {A1D VG A1C VIN} -w 0.75 -l 0.15 -note "replica finger 3 of 4"
fet MA1D pfet_01v8 {AD VG A1D VIN} -w 0.75 -l 0.15 -note "replica finger 4 of 4"

group "DRAIN CASCODE"
fet MA2 pfet_01v8 {AN AC AD VIN} -w 5 -l 1 -nf 5 -note "holds AD at VOUT"
fet MA4 pfet_01v8 {AC AC VOUT VIN} -w 0.5 -l 1 -note "VSG replica of MA2 at 1/10 current"
fet MAC nfet_01v8 {AC AN VSS VSS} -w 1 -l 2 -note "1/10 copy into MA4"

# With no current in MA4, AC floats up to VIN and MA2 stays off, a stable zero state seen in
# the power-up transient. MAK leaks a few nA through MA4 so that AC always sits below VOUT.
fet MAK nfet_01v8 {AC AC VSS VSS} -w 0.42 -l 8 -note "keeps MA4 on, a few nA"

group "COPY MIRROR"
fet MA3 nfet_01v8 {AN AN VSS VSS} -w 10 -l 2 -nf 10 -note "diode, 25 nA to 5 uA"
fet MAL nfet_01v8 {ABL AN VSS VSS} -w 4 -l 2 -nf 4 -note "4/10 into GmL, 2 uA at 10 mA, for PSR at 100 kHz"
fet MAH nfet_01v8 {ABH AN VSS VSS} -w 4 -l 2 -nf 4 -note "4/10 into GmH, 2 uA at 10 mA, for PSR at 100 kHz"
