* Junction rule test cells
.subckt nand a b y vdd vss
Np1 y a vdd vdd pmos_rvt l=20n nfin=2 $ pull-up
Np2 y b vdd vdd pmos_rvt l=20n nfin=2
Nn1 y a mid vss nmos_rvt l=20n nfin=3 asej=1e-15
Nn2 mid b vss vss nmos_rvt l=20n nfin=3
Cmid mid vss {cwire*wire*cscale}
.ends

.subckt mixed in x vdd vss
+ params: fins=2
Nt node in vss vss nmos_rvt l=20n nfin={2*fins}
Np node in vdd vdd pmos_rvt l=20n nfin={fins}
Nq x in tap vss nmos_rvt l=20n nfin=1
Nr tap in vss vss nmos_rvt l=20n nfin=1
Rtap tap vss 1k
.ends
