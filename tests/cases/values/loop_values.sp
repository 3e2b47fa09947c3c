* loop values with unequal numbers for the reader tests
.param loop_icp = 40u
.param loop_r1=9.1k loop_c1 = 15p
.param loop_c2  = 500f
