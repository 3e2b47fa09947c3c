v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
pfd_nand_unit.sch  --  precharge window gate of the detector
------------------------------------------------------------------------------} -40 -300 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -40 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -300 0 0 0 {name=p2 lab=b}
C {devices/opin.sym} 300 0 0 0 {name=p3 lab=y}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 140 0 0 {name=p5 lab=vss}
C {devices/pfet_lvt.sym} -100 -80 0 0 {name=MPA model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -80 -110 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -120 -80 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} -80 -50 0 0 {name=l3 lab=y}
C {devices/lab_pin.sym} -80 -80 0 0 {name=l4 lab=vdd}
T {1 fin: pulls up at the input fall, matched to MPB} -50 -125 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 100 -80 0 0 {name=MPB model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 120 -110 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 80 -80 0 0 {name=l6 lab=b}
C {devices/lab_pin.sym} 120 -50 0 0 {name=l7 lab=y}
C {devices/lab_pin.sym} 120 -80 0 0 {name=l8 lab=vdd}
T {2 fins: its rise ends the window, and 2 fins place the end where the fast zone meets T_res - T_D} 150 -125 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 0 60 0 0 {name=MNA model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l9 lab=y}
C {devices/lab_pin.sym} -20 60 0 0 {name=l10 lab=a}
C {devices/lab_pin.sym} 20 90 0 0 {name=l11 lab=mid}
C {devices/lab_pin.sym} 20 60 0 0 {name=l12 lab=vss}
T {1 fin: opens the window long before any release, so slow is fine} 50 15 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 0 180 0 0 {name=MNB model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 150 0 0 {name=l13 lab=mid}
C {devices/lab_pin.sym} -20 180 0 0 {name=l14 lab=b}
C {devices/lab_pin.sym} 20 210 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 180 0 0 {name=l16 lab=vss}
T {1 fin: second of the stack, light load on the inverted delayed input} 50 135 0 0 0.2 0.2 {}
