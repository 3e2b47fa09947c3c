* ------------------------------------------------------------------------------
* drivers.sp  --  bench input drivers
* ------------------------------------------------------------------------------
* scripts/netlist.tcl adds the junction geometry and wire loads, as on the cells,
* and writes build/netlist/drivers.spice, which the benches include. The drivers
* carry no mismatch, so a seed moves only the blocks under test.

* squaring inverter
.subckt drive_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2
Nn y a vss vss nmos_lvt l=20n nfin=2
.ends

* two-stage driver, fanout of about 2
.subckt drive a y vdd vss
Np1 mid a   vdd vdd pmos_lvt l=20n nfin=3
Nn1 mid a   vss vss nmos_lvt l=20n nfin=2
Np2 y   mid vdd vdd pmos_lvt l=20n nfin=6
Nn2 y   mid vss vss nmos_lvt l=20n nfin=4
.ends
