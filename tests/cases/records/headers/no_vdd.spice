* tt
.temp 27
