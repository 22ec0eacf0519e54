* CML to CMOS converter
.subckt cml_to_cmos inp inn out vdd vss

* PMOS comparator with an NMOS mirror load
* The CML high level sits at vdd, so the PMOS on that side has no gate drive
* at all and the comparison stays ratio-free at every corner.
Npn na inn vdd vdd pmos_slvt l=20n nfin=16 delvtrand={mismatch*agauss(0,avt,1)/sqrt(16)} $ 16 fins: with 8 the div8 tap stalled at ss -40 C with doubled wiring
Npp nb inp vdd vdd pmos_slvt l=20n nfin=16 delvtrand={mismatch*agauss(0,avt,1)/sqrt(16)} $ as Npn
Nna na na vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,avt,1)/sqrt(2)} $ mirror diode
Nnb nb na vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,avt,1)/sqrt(2)} $ 1:1 pull-down of nb

* output inverter, the div8 tap
Npo out nb vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,avt,1)/sqrt(2)} $ drives 2 fF wire, the TSPC clock and the logic
Nno out nb vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,avt,1)/sqrt(2)} $ as Npo

* wire loads
Cna na vss {cwire*wire*cscale}
Cnb nb vss {cwire*wire*cscale}
.ends
