* ------------------------------------------------------------------------------
* drivers.spice  --  behavioural bench driver for the osc stand-in
* ------------------------------------------------------------------------------
.subckt drive a y vdd vss
bout y vss v = 0.5*v(vdd, vss)*(1 + tanh((v(a, vss) - {0.5*vdd})/0.01))
.ends
