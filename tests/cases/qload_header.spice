* tt, as sign-off writes it for a command bench, without device models
.option seed=1
.temp 25
.param vdd=1.2
