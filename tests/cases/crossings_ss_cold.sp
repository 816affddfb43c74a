* run at ss, 1.62 V, -40 C
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.temp -40
.param vdd=1.62
.include cells.spice
.end
