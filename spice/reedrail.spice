* LOOPS WITH SEPARATE SENSE PINS
* VSENSE is where the common-gate cells read the output and FB is where the reference buffer reads
* its own. The stability and refbuf benches break the two loops there.
.subckt reedrail_open VIN VSS VREF VOUT VSENSE VREFB FB
xbias VIN VSS NBIAS PBIAS NCAS PCAS reedrail_bias
xbuf VIN VSS VREF VREFB NBIAS PBIAS FB reedrail_refbuf
xcore VIN VSS VOUT VREFB VG NBIAS PBIAS NCAS PCAS VSENSE reedrail_core
xpass VIN VG VOUT reedrail_pass

* wire load estimates
cw_vg VG VSS 20f
cw_vout VOUT VSS 60f
cw_vrefb VREFB VSS 15f
.ends reedrail_open

.subckt reedrail VIN VSS VREF VOUT
xreg VIN VSS VREF VOUT VOUT VREFB VREFB reedrail_open
.ends reedrail
