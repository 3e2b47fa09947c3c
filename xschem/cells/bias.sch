v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch  --  beta multiplier, V/R pump reference and ladder
------------------------------------------------------------} 0 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=iref}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=vmid}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=vthl}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=vthh}
T {Ladder} 0 -80 0 0 0.4 0.4 {}
C {devices/res.sym} 0 60 0 0 {name=RL1 value=\{30k*rfac\}}
C {devices/lab_pin.sym} 0 30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 90 0 0 {name=l2 lab=vthh}
T {30 k: top three eighths, 8.8 uA ladder} 40 50 0 0 0.2 0.2 {}
C {devices/res.sym} 0 180 0 0 {name=RL2 value=\{10k*rfac\}}
C {devices/lab_pin.sym} 0 150 0 0 {name=l3 lab=vthh}
C {devices/lab_pin.sym} 0 210 0 0 {name=l4 lab=vmid}
T {10 k: one eighth} 40 170 0 0 0.2 0.2 {}
C {devices/res.sym} 0 300 0 0 {name=RL3 value=\{10k*rfac\}}
C {devices/lab_pin.sym} 0 270 0 0 {name=l5 lab=vmid}
C {devices/lab_pin.sym} 0 330 0 0 {name=l6 lab=vthl}
T {10 k: one eighth} 40 290 0 0 0.2 0.2 {}
C {devices/res.sym} 0 420 0 0 {name=RL4 value=\{30k*rfac\}}
C {devices/lab_pin.sym} 0 390 0 0 {name=l7 lab=vthl}
C {devices/lab_pin.sym} 0 450 0 0 {name=l8 lab=vss}
T {30 k: bottom three eighths} 40 410 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 540 0 0 {name=CVM value=\{1p*cfac\}}
C {devices/lab_pin.sym} 0 510 0 0 {name=l9 lab=vmid}
C {devices/lab_pin.sym} 0 570 0 0 {name=l10 lab=vss}
T {1 pF: absorbs the preset buffer kick, 20 ns recovery} 40 530 0 0 0.2 0.2 {}
C {devices/res.sym} 0 660 0 0 {name=RQ1 value=\{60k*rfac\}}
C {devices/lab_pin.sym} 0 630 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 0 690 0 0 {name=l12 lab=vq}
T {60 k: own divider, so the vmid capacitor does not slow the start} 40 650 0 0 0.2 0.2 {}
C {devices/res.sym} 0 780 0 0 {name=RQ2 value=\{20k*rfac\}}
C {devices/lab_pin.sym} 0 750 0 0 {name=l13 lab=vq}
C {devices/lab_pin.sym} 0 810 0 0 {name=l14 lab=vss}
T {20 k: vq = vdd/4} 40 770 0 0 0.2 0.2 {}
T {Beta multiplier} 700 -80 0 0 0.4 0.4 {}
C {devices/nfet_lvt.sym} 700 60 0 0 {name=MB1 model=nmos_lvt l=80n nfin=2}
C {devices/lab_pin.sym} 720 30 0 0 {name=l15 lab=nb}
C {devices/lab_pin.sym} 680 60 0 0 {name=l16 lab=nb}
C {devices/lab_pin.sym} 720 90 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 720 60 0 0 {name=l18 lab=vss}
T {2 fins: unit side of the multiplier} 760 50 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 700 180 0 0 {name=MB2 model=nmos_lvt l=80n nfin=16}
C {devices/lab_pin.sym} 720 150 0 0 {name=l19 lab=pb}
C {devices/lab_pin.sym} 680 180 0 0 {name=l20 lab=nb}
C {devices/lab_pin.sym} 720 210 0 0 {name=l21 lab=rb}
C {devices/lab_pin.sym} 720 180 0 0 {name=l22 lab=vss}
T {16 fins: eight times the unit side} 760 170 0 0 0.2 0.2 {}
C {devices/res.sym} 700 300 0 0 {name=RB value=\{12.5k*rfac\}}
C {devices/lab_pin.sym} 700 270 0 0 {name=l23 lab=rb}
C {devices/lab_pin.sym} 700 330 0 0 {name=l24 lab=vss}
T {12.5 k: sets the 10 uA multiplier current} 740 290 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 700 420 0 0 {name=MB3 model=pmos_lvt l=80n nfin=8}
C {devices/lab_pin.sym} 720 390 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 680 420 0 0 {name=l26 lab=pb}
C {devices/lab_pin.sym} 720 450 0 0 {name=l27 lab=nb}
C {devices/lab_pin.sym} 720 420 0 0 {name=l28 lab=vdd}
T {8 fins: 10 uA mirror} 760 410 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 700 540 0 0 {name=MB4 model=pmos_lvt l=80n nfin=8}
C {devices/lab_pin.sym} 720 510 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 680 540 0 0 {name=l30 lab=pb}
C {devices/lab_pin.sym} 720 570 0 0 {name=l31 lab=pb}
C {devices/lab_pin.sym} 720 540 0 0 {name=l32 lab=vdd}
T {8 fins: 10 uA diode} 760 530 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 700 660 0 0 {name=MB5 model=pmos_lvt l=80n nfin=8}
C {devices/lab_pin.sym} 720 630 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 680 660 0 0 {name=l34 lab=pb}
C {devices/lab_pin.sym} 720 690 0 0 {name=l35 lab=ibias}
C {devices/lab_pin.sym} 720 660 0 0 {name=l36 lab=vdd}
T {8 fins: 10 uA out to the oscillator} 760 650 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 700 780 0 0 {name=MB6 model=pmos_lvt l=80n nfin=8}
C {devices/lab_pin.sym} 720 750 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 680 780 0 0 {name=l38 lab=pb}
C {devices/lab_pin.sym} 720 810 0 0 {name=l39 lab=ot}
C {devices/lab_pin.sym} 720 780 0 0 {name=l40 lab=vdd}
T {8 fins: 10 uA amplifier tail, fast start} 760 770 0 0 0.2 0.2 {}
T {Start-up} 1400 -80 0 0 0.4 0.4 {}
C {devices/pfet_lvt.sym} 1400 60 0 0 {name=MS1 model=pmos_lvt l=1u nfin=1}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1380 60 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1420 90 0 0 {name=l43 lab=st}
C {devices/lab_pin.sym} 1420 60 0 0 {name=l44 lab=vdd}
T {1 fin, 1 um: weak pull-up, long to save current} 1460 50 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 1400 180 0 0 {name=MS2 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l45 lab=st}
C {devices/lab_pin.sym} 1380 180 0 0 {name=l46 lab=nb}
C {devices/lab_pin.sym} 1420 210 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1420 180 0 0 {name=l48 lab=vss}
T {1 fin, 80 nm: releases the kick only near full current} 1460 170 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 1400 300 0 0 {name=MS3 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l49 lab=pb}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l50 lab=st}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l51 lab=nb}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l52 lab=vss}
T {4 fins: kicks the multiplier out of zero current} 1460 290 0 0 0.2 0.2 {}
T {Pump reference} 2100 -80 0 0 0.4 0.4 {}
C {devices/pfet_lvt.sym} 2100 60 0 0 {name=MI1 model=pmos_lvt l=80n nfin=8}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l53 lab=ot}
C {devices/lab_pin.sym} 2080 60 0 0 {name=l54 lab=vx}
C {devices/lab_pin.sym} 2120 90 0 0 {name=l55 lab=od}
C {devices/lab_pin.sym} 2120 60 0 0 {name=l56 lab=vdd}
T {8 fins, 80 nm: PMOS pair, input near vdd/4} 2160 50 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 2100 180 0 0 {name=MI2 model=pmos_lvt l=80n nfin=8}
C {devices/lab_pin.sym} 2120 150 0 0 {name=l57 lab=ot}
C {devices/lab_pin.sym} 2080 180 0 0 {name=l58 lab=vq}
C {devices/lab_pin.sym} 2120 210 0 0 {name=l59 lab=vgx}
C {devices/lab_pin.sym} 2120 180 0 0 {name=l60 lab=vdd}
T {8 fins, 80 nm: matches its partner} 2160 170 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 2100 300 0 0 {name=MI3 model=nmos_lvt l=80n nfin=8}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l61 lab=od}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l62 lab=od}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l64 lab=vss}
T {8 fins, 80 nm: low diode voltage keeps the pair saturated at ss} 2160 290 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 2100 420 0 0 {name=MI4 model=nmos_lvt l=80n nfin=8}
C {devices/lab_pin.sym} 2120 390 0 0 {name=l65 lab=vgx}
C {devices/lab_pin.sym} 2080 420 0 0 {name=l66 lab=od}
C {devices/lab_pin.sym} 2120 450 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2120 420 0 0 {name=l68 lab=vss}
T {8 fins, 80 nm: matches the diode} 2160 410 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 2100 540 0 0 {name=MX model=pmos_lvt l=320n nfin=16}
C {devices/lab_pin.sym} 2120 510 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 2080 540 0 0 {name=l70 lab=vgx}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l71 lab=vx}
C {devices/lab_pin.sym} 2120 540 0 0 {name=l72 lab=vdd}
T {16 fins, 320 nm: carries vdd/4 over RX} 2160 530 0 0 0.2 0.2 {}
C {devices/res.sym} 2100 660 0 0 {name=RX value=\{13k*rfac\}}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l73 lab=vx}
C {devices/lab_pin.sym} 2100 690 0 0 {name=l74 lab=vss}
T {13 k: 13.5 uA at vdd/4, same kind as R1} 2140 650 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 2100 780 0 0 {name=MXO model=pmos_lvt l=320n nfin=16}
C {devices/lab_pin.sym} 2120 750 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 2080 780 0 0 {name=l76 lab=vgx}
C {devices/lab_pin.sym} 2120 810 0 0 {name=l77 lab=iref}
C {devices/lab_pin.sym} 2120 780 0 0 {name=l78 lab=vdd}
T {16 fins, 320 nm: long, so it copies the RX current to the pump} 2160 770 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 900 0 0 {name=CGX value=\{0.03p*cfac\}}
C {devices/lab_pin.sym} 2100 870 0 0 {name=l79 lab=vgx}
C {devices/lab_pin.sym} 2100 930 0 0 {name=l80 lab=vdd}
T {30 fF: dominant pole with the mirror gates, small so that iref is up within 5 ns at ss} 2140 890 0 0 0.2 0.2 {}
