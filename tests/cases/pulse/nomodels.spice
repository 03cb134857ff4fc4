* header without the kit models
.temp 25
.param vdd=1.2
