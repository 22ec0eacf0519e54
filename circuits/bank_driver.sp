* DCO bank bit driver
.subckt bank_driver in out vdd vss fins=1

* inverter sized with its bank net
* Every instance gets one NMOS fin for every eight fins of switch gate on its net, so that
* all bank nets have the same fanout and the bits of a carry change within a few picoseconds.
Nn out in vss vss nmos_rvt l=20n nfin={fins} delvtrand={mismatch*agauss(0,avt,1)/sqrt(fins)} $ a bank net falls in about 4 ps at tt
Np out in vdd vdd pmos_rvt l=20n nfin={2*fins} delvtrand={mismatch*agauss(0,avt,1)/sqrt(2*fins)} $ twice the NMOS, so that a connecting bit leads an opening one by about 3 ps
.ends
