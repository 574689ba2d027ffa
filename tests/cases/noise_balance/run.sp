* run of the noise bench on a renumbered comparator core
.include /nokit/sky130A/libs.tech/combined/continuous/models_fet.spice
.param vdd=1.8
.include cells.spice
VDD vdd 0 {vdd}
XDUT inp inn te strobe ibias cmp vddp vdd 0 comparator
.end
