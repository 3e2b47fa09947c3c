v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/nfet_lvt.sym} 0 60 0 0 {name=M1 nfin=2 l=20n model=nmos_lvt}
C {devices/lab_pin.sym} -20 60 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=y}
C {devices/lab_pin.sym} 20 30 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 20 90 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 20 60 0 0 {name=l6 lab=vss}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -60 0 0 {name=p3 lab=a}
C {devices/opin.sym} -200 -40 0 0 {name=p4 lab=y}
