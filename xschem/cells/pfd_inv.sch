v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
pfd_inv.sch  --  unit inverter of the detector
------------------------------------------------------------------------------} -40 -300 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=a}
C {devices/opin.sym} 200 0 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -200 -100 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 100 0 0 {name=p4 lab=vss}
C {devices/pfet_lvt.sym} 0 -60 0 0 {name=MP model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=y}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l4 lab=vdd}
T {1 fin: unit cell, the delay and reset paths are counted in it} 50 -105 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 0 60 0 0 {name=MN model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l5 lab=y}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 20 90 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 60 0 0 {name=l8 lab=vss}
T {1 fin: equal rise and fall with 1 fin p} 50 15 0 0 0.2 0.2 {}
