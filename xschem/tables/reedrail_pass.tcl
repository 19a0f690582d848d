ports VIN VG VOUT

group "PASS DEVICE"
fet MP pfet_01v8 {VOUT VG VIN VIN} -w 500 -l 0.15 -nf 100 -note "10 mA at 0.25 V VSD with VG at 0.15 V, ss_cold"

group "WIRE LOADS"
wire CWG {VG VIN} 30f -note "gate bus over 100 fingers"
wire CWO {VOUT VIN} 30f -note "drain bus over 100 fingers"
