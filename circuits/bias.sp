* Constant-gm bias with start-up
.subckt bias itail1 itail2 itail3 ils1 ils2 ils3 istarve vdd vss

* sizes in unit devices of about 4 uA each at tt; the output ratios are the fin counts
.param nu=24 kgm=16 lm=600n nref=4 nmu=24 ntail1=32 ntail2=32 ntail3=32 nls1=240 nls2=48 nls3=24 nstsrc=120 nstdio=6
.param rgm=18.5k

* beta multiplier core
* The NMOS pair runs in weak inversion, so its current is ln(K)*n*kT/q/R and its gm stays
* constant. The PMOS mirror runs long and in strong inversion, so a ratio error from its
* mismatch enters only through the logarithm.
Nmp3 vn vp vdd vdd pmos_rvt l={lm} nfin={nu} delvtrand={mismatch*agauss(0,avt,1)/sqrt(nu)} $ long mirror, low ratio error
Nmp4 vp vp vdd vdd pmos_rvt l={lm} nfin={nu} delvtrand={mismatch*agauss(0,avt,1)/sqrt(nu)} $ PMOS reference diode, one unit
Nmn1 vn vn vss vss nmos_rvt l=40n nfin={nu} delvtrand={mismatch*agauss(0,avt,1)/sqrt(nu)} $ weak inversion, 24 fins against 384 keep the offset of the pair near 3 mV
Nmn2 vp vn src vss nmos_rvt l=40n nfin={kgm*nu} delvtrand={mismatch*agauss(0,avt,1)/sqrt(kgm*nu)} $ K = 16 gives about 90 mV across rgm
Rgm src vss {rgm*rscale}

* start-up
* The pull-up is a very weak long device so that the running core holds xs near vss.
Nsp1 xs vss vdd vdd pmos_rvt l=1u nfin=1 delvtrand={mismatch*agauss(0,avt,1)} $ weak pull-up, tens of nA
Nsn2 xs vm vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,avt,1)/sqrt(8)} $ on the strong-inversion diode, holds xs near vss once the core runs
Nsn3 vp xs vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,avt,1)/sqrt(2)} $ kicks the PMOS gate low from the zero-current state

* NMOS mirror reference in strong inversion
Nmp5 vm vp vdd vdd pmos_rvt l={lm} nfin={nref*nu} delvtrand={mismatch*agauss(0,avt,1)/sqrt(nref*nu)} $ four units
Nmn5 vm vm vss vss nmos_rvt l={lm} nfin={nmu} delvtrand={mismatch*agauss(0,avt,1)/sqrt(nmu)} $ four units on few fins, so the mirror runs in strong inversion

* tail current sinks into the DIV2 PMOS diodes
Nt1 itail1 vm vss vss nmos_rvt l={lm} nfin={ntail1} delvtrand={mismatch*agauss(0,avt,1)/sqrt(ntail1)} $ 5 units, 20 uA, at the reference's density
Nt2 itail2 vm vss vss nmos_rvt l={lm} nfin={ntail2} delvtrand={mismatch*agauss(0,avt,1)/sqrt(ntail2)} $ 5 units, 20 uA
Nt3 itail3 vm vss vss nmos_rvt l={lm} nfin={ntail3} delvtrand={mismatch*agauss(0,avt,1)/sqrt(ntail3)} $ 5 units, 20 uA

* level-shifter current sources into the DIV2 NMOS diodes
* The later stages run at twice the floor found with ideal currents, since all
* outputs fall to two thirds of their tt value at ss -40 C.
Nl1 ils1 vp vdd vdd pmos_rvt l={lm} nfin={nls1} delvtrand={mismatch*agauss(0,avt,1)/sqrt(nls1)} $ 10 units, 40 uA, K_LS = 2
Nl2 ils2 vp vdd vdd pmos_rvt l={lm} nfin={nls2} delvtrand={mismatch*agauss(0,avt,1)/sqrt(nls2)} $ 2 units, 8 uA, K_LS = 0.4
Nl3 ils3 vp vdd vdd pmos_rvt l={lm} nfin={nls3} delvtrand={mismatch*agauss(0,avt,1)/sqrt(nls3)} $ 1 unit, 4 uA, K_LS = 0.2

* starving gate voltage for the DCO feet
Nss istarve vp vdd vdd pmos_rvt l={lm} nfin={nstsrc} delvtrand={mismatch*agauss(0,avt,1)/sqrt(nstsrc)} $ 5 units, 20 uA
Nsd istarve istarve vss vss nmos_rvt l=160n nfin={nstdio} delvtrand={mismatch*agauss(0,avt,1)/sqrt(nstdio)} $ six fins give 0.50 V at tt
Cst istarve vss {100f*cscale} $ holds istarve against kickback from the switching feet

* wire loads
Cvn vn vss {cwire*wire*cscale}
Cvp vp vss {cwire*wire*cscale}
Cvm vm vss {cwire*wire*cscale}
Csrc src vss {cwire*wire*cscale}
Cxs xs vss {cwire*wire*cscale}
.ends
