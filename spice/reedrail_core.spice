* reedrail_core: error amplifier and adaptive bias, the unit drawn in Magic

.subckt reedrail_core VIN VSS VOUT VREFB VG NBIAS PBIAS NCAS PCAS
xerramp VIN VSS VOUT VREFB VG NBIAS PBIAS NCAS PCAS ABL ABH reedrail_erramp
xabias VIN VSS VOUT VG ABL ABH reedrail_abias
.ends reedrail_core
