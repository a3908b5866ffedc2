* tt
.temp 27
.param vdd=1.8
.param vl=0.35
.param wire_corner=0
