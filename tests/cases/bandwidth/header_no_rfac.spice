* header without rfac
.temp 25
.param vdd=0.7
.param cfac=1.0
