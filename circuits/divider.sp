* Divide-by-16 chain
.subckt divider inp inn rst div8 fb itail1 itail2 itail3 ils1 ils2 ils3 vdd vss

* input buffers
* The ring phases come from the lanes' trunks, whose load sets their edges.
* With every wire load doubled, a 40 to 50 ps edge at ss let the first
* DIV2's two latches race through the slow clock crossing, so each input
* passes one inverter, p4 to the true clock and p0 to the false one.
Nbpp ckp inn vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,avt,1)/sqrt(2)} $ 2+2 fins load ph4 as the 4-fin follower did; drives one follower gate
Nbpn ckp inn vss vss nmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,avt,1)/sqrt(2)} $ as Nbpp
Nbnp ckn inp vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,avt,1)/sqrt(2)} $ as Nbpp, from ph0
Nbnn ckn inp vss vss nmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,avt,1)/sqrt(2)} $ as Nbpp

* FMCML stages, K_LS = 2, 0.4, 0.2 with I_TAIL = 20 uA at tt
* The later stages take their clock pins swapped, so that every stage sits
* with its clock high while its neighbour is held in reset and the single
* master pull-down of each cell fixes the whole chain.
X1 ckp ckn o1p o1n rst itail1 ils1 vdd vss div2 nls=4 nsink=4
X2 o1n o1p o2p o2n rst itail2 ils2 vdd vss div2 nls=1 nsink=1
X3 o2n o2p o3p o3n rst itail3 ils3 vdd vss div2 nls=1 nsink=1

* div8 tap and fb
X4 o3p o3n div8 vdd vss cml_to_cmos
X5 div8 rst fb fbb vdd vss tspc_div2

* wire loads
Cckp ckp vss {cwire*wire*cscale}
Cckn ckn vss {cwire*wire*cscale}
Co1p o1p vss {cwire*wire*cscale}
Co1n o1n vss {cwire*wire*cscale}
Co2p o2p vss {cwire*wire*cscale}
Co2n o2n vss {cwire*wire*cscale}
Co3p o3p vss {cwire*wire*cscale}
Co3n o3n vss {cwire*wire*cscale}
Cfbb fbb vss {cwire*wire*cscale}
.ends
