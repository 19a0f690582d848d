* VSENSE is the sense line of the common-gate cells and the adaptive bias. The level above joins it
* to VOUT at the pass device, and the stability testbench breaks the loop there.
.subckt reedrail_core VIN VSS VOUT VREFB VG NBIAS PBIAS NCAS PCAS VSENSE
xerramp VIN VSS VOUT VREFB VG NBIAS PBIAS NCAS PCAS ABL ABH VSENSE reedrail_erramp
xabias VIN VSS VSENSE VG ABL ABH reedrail_abias
.ends reedrail_core
