* test case: models left out
.option seed=3
.temp 27
.param vdd=1.8
