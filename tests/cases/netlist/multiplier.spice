.subckt top vdd vss a y
x1 vdd vss a y inv2 m=2
.ends
