* filter of 7 kOhm, 12 pF and 0.4 pF, as scripts/netlist.tcl writes it
.subckt lpf vctl vc1 vss
*.iopin vctl
*.iopin vc1
*.iopin vss
R1 vctl vc1 {7k*rfac} m=1
C1 vc1 vss {12p*cfac} m=1
C2 vctl vss {0.4p*cfac} m=1
.ends
