**.subckt res2 a b
.param rfac=1
R1 a b {1k*rfac}
**.ends
.end
