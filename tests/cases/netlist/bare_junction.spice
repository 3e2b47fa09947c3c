.subckt inv2 vdd vss a y
NM1 y a vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm*vtsig,1)} asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07
NM2 y a vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm*vtsig,1)} asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07
NM3 y a vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm*vtsig,1)}
.ends
