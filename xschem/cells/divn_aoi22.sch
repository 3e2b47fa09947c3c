v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
divn_aoi22.sch  --  divn AND-OR-invert 2-2
------------------------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -150 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -130 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -110 0 0 {name=p3 lab=a1}
C {devices/ipin.sym} -200 -90 0 0 {name=p4 lab=a2}
C {devices/ipin.sym} -200 -70 0 0 {name=p5 lab=b1}
C {devices/ipin.sym} -200 -50 0 0 {name=p6 lab=b2}
C {devices/opin.sym} -200 -30 0 0 {name=p7 lab=y}
C {devices/pfet_lvt.sym} 200 0 0 0 {name=M1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=a1}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=x}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {2 fins: two in series, each as wide as the inverter} 240 -60 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 580 0 0 0 {name=M2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 560 0 0 0 {name=l6 lab=a2}
C {devices/lab_pin.sym} 600 30 0 0 {name=l7 lab=x}
C {devices/lab_pin.sym} 600 0 0 0 {name=l8 lab=vdd}
T {2 fins: two in series, each as wide as the inverter} 620 -60 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 960 0 0 0 {name=M3 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l9 lab=x}
C {devices/lab_pin.sym} 940 0 0 0 {name=l10 lab=b1}
C {devices/lab_pin.sym} 980 30 0 0 {name=l11 lab=y}
C {devices/lab_pin.sym} 980 0 0 0 {name=l12 lab=vdd}
T {2 fins: two in series, each as wide as the inverter} 1000 -60 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 1340 0 0 0 {name=M4 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1360 -30 0 0 {name=l13 lab=x}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l14 lab=b2}
C {devices/lab_pin.sym} 1360 30 0 0 {name=l15 lab=y}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l16 lab=vdd}
T {2 fins: two in series, each as wide as the inverter} 1380 -60 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 1720 0 0 0 {name=M5 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1740 -30 0 0 {name=l17 lab=y}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l18 lab=a1}
C {devices/lab_pin.sym} 1740 30 0 0 {name=l19 lab=xa}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l20 lab=vss}
T {2 fins: two in series, each as wide as the inverter} 1760 -60 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 2100 0 0 0 {name=M6 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l21 lab=xa}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=a2}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l24 lab=vss}
T {2 fins: two in series, each as wide as the inverter} 2140 -60 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 200 200 0 0 {name=M7 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 170 0 0 {name=l25 lab=y}
C {devices/lab_pin.sym} 180 200 0 0 {name=l26 lab=b1}
C {devices/lab_pin.sym} 220 230 0 0 {name=l27 lab=xb}
C {devices/lab_pin.sym} 220 200 0 0 {name=l28 lab=vss}
T {2 fins: two in series, each as wide as the inverter} 240 140 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 580 200 0 0 {name=M8 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 600 170 0 0 {name=l29 lab=xb}
C {devices/lab_pin.sym} 560 200 0 0 {name=l30 lab=b2}
C {devices/lab_pin.sym} 600 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 600 200 0 0 {name=l32 lab=vss}
T {2 fins: two in series, each as wide as the inverter} 620 140 0 0 0.2 0.2 {}
