* reedrail_core: error amplifier and adaptive bias, the unit drawn in Magic
* VSENSE is the common-gate cells' own line to the rail, joined to VOUT at the pass device.

.subckt reedrail_core VIN VSS VOUT VREFB VG NBIAS PBIAS NCAS PCAS VSENSE
xerramp VIN VSS VOUT VREFB VG NBIAS PBIAS NCAS PCAS ABL ABH VSENSE reedrail_erramp
xabias VIN VSS VOUT VG ABL ABH reedrail_abias
.ends reedrail_core
