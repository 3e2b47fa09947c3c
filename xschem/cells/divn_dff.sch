v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
divn_dff.sch  --  divn static master-slave flip-flop
------------------------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -150 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -130 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -110 0 0 {name=p3 lab=d}
C {devices/ipin.sym} -200 -90 0 0 {name=p4 lab=ck}
C {devices/opin.sym} -200 -70 0 0 {name=p5 lab=q}
C {devices/opin.sym} -200 -50 0 0 {name=p6 lab=qn}
C {devices/pfet_lvt.sym} 200 0 0 0 {name=M1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=ck}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=ckn}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {1 fin: local clock phase, four gate loads} 240 -60 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 580 0 0 0 {name=M2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l5 lab=ckn}
C {devices/lab_pin.sym} 560 0 0 0 {name=l6 lab=ck}
C {devices/lab_pin.sym} 600 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 600 0 0 0 {name=l8 lab=vss}
T {1 fin: local clock phase, four gate loads} 620 -60 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 960 0 0 0 {name=M3 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 940 0 0 0 {name=l10 lab=ckn}
C {devices/lab_pin.sym} 980 30 0 0 {name=l11 lab=cki}
C {devices/lab_pin.sym} 980 0 0 0 {name=l12 lab=vdd}
T {1 fin: local clock phase, four gate loads} 1000 -60 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 1340 0 0 0 {name=M4 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1360 -30 0 0 {name=l13 lab=cki}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l14 lab=ckn}
C {devices/lab_pin.sym} 1360 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l16 lab=vss}
T {1 fin: local clock phase, four gate loads} 1380 -60 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 1720 0 0 0 {name=M5 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1740 -30 0 0 {name=l17 lab=m1}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l18 lab=ckn}
C {devices/lab_pin.sym} 1740 30 0 0 {name=l19 lab=d}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l20 lab=vss}
T {1 fin: pass gate, keeper is off while it conducts} 1760 -60 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 2100 0 0 0 {name=M6 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l21 lab=m1}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=cki}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l23 lab=d}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l24 lab=vdd}
T {1 fin: pass gate, keeper is off while it conducts} 2140 -60 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 200 200 0 0 {name=M7 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 220 170 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 180 200 0 0 {name=l26 lab=m1}
C {devices/lab_pin.sym} 220 230 0 0 {name=l27 lab=m2}
C {devices/lab_pin.sym} 220 200 0 0 {name=l28 lab=vdd}
T {1 fin: master inverter, drives the slave pass gate} 240 140 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 580 200 0 0 {name=M8 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 600 170 0 0 {name=l29 lab=m2}
C {devices/lab_pin.sym} 560 200 0 0 {name=l30 lab=m1}
C {devices/lab_pin.sym} 600 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 600 200 0 0 {name=l32 lab=vss}
T {1 fin: master inverter, drives the slave pass gate} 620 140 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 960 200 0 0 {name=M9 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 980 170 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 940 200 0 0 {name=l34 lab=m2}
C {devices/lab_pin.sym} 980 230 0 0 {name=l35 lab=mpa}
C {devices/lab_pin.sym} 980 200 0 0 {name=l36 lab=vdd}
T {1 fin: clocked keeper, only holds the node} 1000 140 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 1340 200 0 0 {name=M10 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1360 170 0 0 {name=l37 lab=mpa}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l38 lab=ckn}
C {devices/lab_pin.sym} 1360 230 0 0 {name=l39 lab=m1}
C {devices/lab_pin.sym} 1360 200 0 0 {name=l40 lab=vdd}
T {1 fin: clocked keeper, only holds the node} 1380 140 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 1720 200 0 0 {name=M11 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1740 170 0 0 {name=l41 lab=m1}
C {devices/lab_pin.sym} 1700 200 0 0 {name=l42 lab=cki}
C {devices/lab_pin.sym} 1740 230 0 0 {name=l43 lab=mna}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l44 lab=vss}
T {1 fin: clocked keeper, only holds the node} 1760 140 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 2100 200 0 0 {name=M12 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 170 0 0 {name=l45 lab=mna}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l46 lab=m2}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2120 200 0 0 {name=l48 lab=vss}
T {1 fin: clocked keeper, only holds the node} 2140 140 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 200 400 0 0 {name=M13 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 220 370 0 0 {name=l49 lab=s1}
C {devices/lab_pin.sym} 180 400 0 0 {name=l50 lab=cki}
C {devices/lab_pin.sym} 220 430 0 0 {name=l51 lab=m2}
C {devices/lab_pin.sym} 220 400 0 0 {name=l52 lab=vss}
T {1 fin: pass gate, keeper is off while it conducts} 240 340 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 580 400 0 0 {name=M14 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=l53 lab=s1}
C {devices/lab_pin.sym} 560 400 0 0 {name=l54 lab=ckn}
C {devices/lab_pin.sym} 600 430 0 0 {name=l55 lab=m2}
C {devices/lab_pin.sym} 600 400 0 0 {name=l56 lab=vdd}
T {1 fin: pass gate, keeper is off while it conducts} 620 340 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 960 400 0 0 {name=M15 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 980 370 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 940 400 0 0 {name=l58 lab=s1}
C {devices/lab_pin.sym} 980 430 0 0 {name=l59 lab=s2}
C {devices/lab_pin.sym} 980 400 0 0 {name=l60 lab=vdd}
T {1 fin: slave inverter, keeper load only} 1000 340 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 1340 400 0 0 {name=M16 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1360 370 0 0 {name=l61 lab=s2}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l62 lab=s1}
C {devices/lab_pin.sym} 1360 430 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1360 400 0 0 {name=l64 lab=vss}
T {1 fin: slave inverter, keeper load only} 1380 340 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 1720 400 0 0 {name=M17 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1740 370 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1700 400 0 0 {name=l66 lab=s2}
C {devices/lab_pin.sym} 1740 430 0 0 {name=l67 lab=spa}
C {devices/lab_pin.sym} 1740 400 0 0 {name=l68 lab=vdd}
T {1 fin: clocked keeper, only holds the node} 1760 340 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 2100 400 0 0 {name=M18 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 370 0 0 {name=l69 lab=spa}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l70 lab=cki}
C {devices/lab_pin.sym} 2120 430 0 0 {name=l71 lab=s1}
C {devices/lab_pin.sym} 2120 400 0 0 {name=l72 lab=vdd}
T {1 fin: clocked keeper, only holds the node} 2140 340 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 200 600 0 0 {name=M19 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 220 570 0 0 {name=l73 lab=s1}
C {devices/lab_pin.sym} 180 600 0 0 {name=l74 lab=ckn}
C {devices/lab_pin.sym} 220 630 0 0 {name=l75 lab=sna}
C {devices/lab_pin.sym} 220 600 0 0 {name=l76 lab=vss}
T {1 fin: clocked keeper, only holds the node} 240 540 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 580 600 0 0 {name=M20 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 600 570 0 0 {name=l77 lab=sna}
C {devices/lab_pin.sym} 560 600 0 0 {name=l78 lab=s2}
C {devices/lab_pin.sym} 600 630 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 600 600 0 0 {name=l80 lab=vss}
T {1 fin: clocked keeper, only holds the node} 620 540 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 960 600 0 0 {name=M21 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 570 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 940 600 0 0 {name=l82 lab=s1}
C {devices/lab_pin.sym} 980 630 0 0 {name=l83 lab=q}
C {devices/lab_pin.sym} 980 600 0 0 {name=l84 lab=vdd}
T {2 fins: drives the next-state logic, shields the storage node} 1000 540 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 1340 600 0 0 {name=M22 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1360 570 0 0 {name=l85 lab=q}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l86 lab=s1}
C {devices/lab_pin.sym} 1360 630 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1360 600 0 0 {name=l88 lab=vss}
T {2 fins: drives the next-state logic, shields the storage node} 1380 540 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 1720 600 0 0 {name=M23 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1740 570 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1700 600 0 0 {name=l90 lab=q}
C {devices/lab_pin.sym} 1740 630 0 0 {name=l91 lab=qn}
C {devices/lab_pin.sym} 1740 600 0 0 {name=l92 lab=vdd}
T {1 fin: complement for the next-state logic} 1760 540 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 2100 600 0 0 {name=M24 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l93 lab=qn}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l94 lab=q}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l96 lab=vss}
T {1 fin: complement for the next-state logic} 2140 540 0 0 0.2 0.2 {}
