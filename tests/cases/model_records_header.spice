* ss_hot cload=0.0 iload=50u
.param MC_MM_SWITCH=0
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.temp 85
.param vdd=1.5
.param cload=0.0
