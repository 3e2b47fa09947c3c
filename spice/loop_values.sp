* ------------------------------------------------------------------------------
* loop_values.sp  --  pump current and loop filter values
* ------------------------------------------------------------------------------
* The pump current is what the bias cell's vdd/4 reference sets through the
* pump mirrors at tt. The lpf cell, the behavioural blocks and the loop-gain
* script all take these lines.
.param loop_icp = 50u
.param loop_r1  = 7k
.param loop_c1  = 12p
.param loop_c2  = 0.4p
