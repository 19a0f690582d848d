* LOOP WITH A SEPARATE SENSE PIN
* VSENSE is where the common-gate cells read the output. The stability bench breaks the loop there,
* and VREFB is brought out so that the buffer's loop can be probed from the same bench.
.subckt reedrail_open VIN VSS VREF VOUT VSENSE VREFB
xbias VIN VSS NBIAS PBIAS NCAS PCAS reedrail_bias
xbuf VIN VSS VREF VREFB NBIAS PBIAS reedrail_refbuf
xcore VIN VSS VOUT VREFB VG NBIAS PBIAS NCAS PCAS VSENSE reedrail_core
xpass VIN VG VOUT reedrail_pass

* wire load estimates
cw_vg VG VSS 20f
cw_vout VOUT VSS 60f
cw_vrefb VREFB VSS 15f
.ends reedrail_open

.subckt reedrail VIN VSS VREF VOUT
xreg VIN VSS VREF VOUT VOUT VREFB reedrail_open
.ends reedrail
