* Dummy divider input tap
.subckt tap_dummy in vdd vss

* input inverter and source follower as at the divider input
* A resistor stands for the follower's current sink, since the dummy has no bias port.
Nip mid in vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,avt,1)/sqrt(2)} $ same device as the divider's input inverter
Nin mid in vss vss nmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,avt,1)/sqrt(2)} $ as Nip
Nsf out mid vdd vss nmos_slvt l=20n nfin=4 delvtrand={mismatch*agauss(0,avt,1)/sqrt(4)} $ same device as the divider's input follower
Rsf out vss {30k*rscale} $ about 10 uA, enough to keep the follower on across the swing

* wire loads
Cmid mid vss {cwire*wire*cscale}
Cout out vss {cwire*wire*cscale}
.ends
