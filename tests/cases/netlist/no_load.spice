.subckt inv2 vdd vss a y
NM1 mid a vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm*vtsig,1)}
NM2 y a mid vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm*vtsig,1)}
.ends
