* run at ss, 1.62 V, -40 C
.include /opt/pdk/nokit/libs.tech/combined/continuous/parameters_fet_nokit.spice
.temp -40
.param vdd=1.62
.include cells.spice
.end
