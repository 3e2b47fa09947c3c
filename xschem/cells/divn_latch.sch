v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
divn_latch.sch  --  divn static latch, transparent while e is high
------------------------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -150 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -130 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -110 0 0 {name=p3 lab=d}
C {devices/ipin.sym} -200 -90 0 0 {name=p4 lab=e}
C {devices/ipin.sym} -200 -70 0 0 {name=p5 lab=eb}
C {devices/opin.sym} -200 -50 0 0 {name=p6 lab=y}
C {devices/opin.sym} -200 -30 0 0 {name=p7 lab=z}
T {input gate} 60 -110 0 0 0.3 0.3 {}
C {devices/nfet_lvt.sym} 200 0 0 0 {name=M1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=x}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=e}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=d}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {1 fin: passes a held level, no speed needed} 240 -60 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 580 0 0 0 {name=M2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l5 lab=x}
C {devices/lab_pin.sym} 560 0 0 0 {name=l6 lab=eb}
C {devices/lab_pin.sym} 600 30 0 0 {name=l7 lab=d}
C {devices/lab_pin.sym} 600 0 0 0 {name=l8 lab=vdd}
T {1 fin: passes a held level, no speed needed} 620 -60 0 0 0.2 0.2 {}
T {storage loop, y = not d, z = d} 60 190 0 0 0.3 0.3 {}
C {devices/pfet_lvt.sym} 200 300 0 0 {name=M3 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 220 270 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 180 300 0 0 {name=l10 lab=x}
C {devices/lab_pin.sym} 220 330 0 0 {name=l11 lab=y}
C {devices/lab_pin.sym} 220 300 0 0 {name=l12 lab=vdd}
T {1 fin: loads only z and the reload gate} 240 240 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 580 300 0 0 {name=M4 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l13 lab=y}
C {devices/lab_pin.sym} 560 300 0 0 {name=l14 lab=x}
C {devices/lab_pin.sym} 600 330 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 600 300 0 0 {name=l16 lab=vss}
T {1 fin: loads only z and the reload gate} 620 240 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 960 300 0 0 {name=M5 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 270 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 940 300 0 0 {name=l18 lab=y}
C {devices/lab_pin.sym} 980 330 0 0 {name=l19 lab=z}
C {devices/lab_pin.sym} 980 300 0 0 {name=l20 lab=vdd}
T {2 fins: drives an output, the feedback and logic} 1000 240 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 1340 300 0 0 {name=M6 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1360 270 0 0 {name=l21 lab=z}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l22 lab=y}
C {devices/lab_pin.sym} 1360 330 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1360 300 0 0 {name=l24 lab=vss}
T {2 fins: drives an output, the feedback and logic} 1380 240 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 200 600 0 0 {name=M7 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 220 570 0 0 {name=l25 lab=x}
C {devices/lab_pin.sym} 180 600 0 0 {name=l26 lab=eb}
C {devices/lab_pin.sym} 220 630 0 0 {name=l27 lab=z}
C {devices/lab_pin.sym} 220 600 0 0 {name=l28 lab=vss}
T {1 fin: feedback gate, holds x while e is low} 240 540 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 580 600 0 0 {name=M8 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 600 570 0 0 {name=l29 lab=x}
C {devices/lab_pin.sym} 560 600 0 0 {name=l30 lab=e}
C {devices/lab_pin.sym} 600 630 0 0 {name=l31 lab=z}
C {devices/lab_pin.sym} 600 600 0 0 {name=l32 lab=vdd}
T {1 fin: feedback gate, holds x while e is low} 620 540 0 0 0.2 0.2 {}
