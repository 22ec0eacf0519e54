* Dummy divider input tap
.subckt tap_dummy in vdd vss

* source follower, whose 4-fin gate loads a phase about as the divider's 2+2-fin input inverter does
* An inverter here as well made the divider bench's operating point fail at ff -40 C.
* A resistor stands for the follower's current sink, since the dummy has no bias port.
Nsf out in vdd vss nmos_slvt l=20n nfin=4 delvtrand={mismatch*agauss(0,avt,1)/sqrt(4)} $ same device as the first DIV2's input follower
Rsf out vss {30k*rscale} $ about 10 uA, enough to keep the follower on across the swing

* wire loads
Cout out vss {cwire*wire*cscale}
.ends
