v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lpf.sch  --  second-order loop filter
------------------------------------------------------------} 0 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vctl}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vc1}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vss}
T {Filter} 0 -80 0 0 0.4 0.4 {}
C {devices/res.sym} 0 60 0 0 {name=R1 value=\{loop_r1*rfac\}}
C {devices/lab_pin.sym} 0 30 0 0 {name=l1 lab=vctl}
C {devices/lab_pin.sym} 0 90 0 0 {name=l2 lab=vc1}
T {R1: zero near 1.9 MHz, with C1} 40 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 180 0 0 {name=C1 value=\{loop_c1*cfac\}}
C {devices/lab_pin.sym} 0 150 0 0 {name=l3 lab=vc1}
C {devices/lab_pin.sym} 0 210 0 0 {name=l4 lab=vss}
T {C1: integrating capacitor} 40 170 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 300 0 0 {name=C2 value=\{loop_c2*cfac\}}
C {devices/lab_pin.sym} 0 270 0 0 {name=l5 lab=vctl}
C {devices/lab_pin.sym} 0 330 0 0 {name=l6 lab=vss}
T {C2: ripple pole, C1/C2 = 30} 40 290 0 0 0.2 0.2 {}
