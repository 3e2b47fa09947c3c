* the filter reads loop_r1, loop_c1 and loop_c2
.subckt lpf vctl vc1 vss
R1 vctl vc1 {loop_r1*rfac} m=1
C1 vc1 vss {loop_c1*cfac} m=1
C2 vctl vss {loop_c2*cfac} m=1
.ends
.subckt other a b
R1 a b {1k*rfac} m=1
.ends
