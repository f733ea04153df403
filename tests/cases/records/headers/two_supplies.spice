* tt
.temp 27
.param vdd=1.2
.param vdd=1.32
