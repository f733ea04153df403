* tt
.option method=gear reltol=1e-4
.temp 27
.param vdd=1.2
