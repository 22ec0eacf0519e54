* TDC sampler flip-flop
.subckt tdc_sampler d clk q vdd vss

* precharge while clk is low
Npr1 sb clk vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,avt,1)/sqrt(1)} $ resets sb in the low half of the period
Npr2 rb clk vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,avt,1)/sqrt(1)} $ resets rb, matched to Npr1

* regenerative pair
Npx1 sb rb vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,avt,1)/sqrt(1)} $ one fin keeps the pair light for a few-ps time constant
Npx2 rb sb vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,avt,1)/sqrt(1)} $ matched to Npx1
Nnx1 sb rb a vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,avt,1)/sqrt(2)} $ two fins so the NMOS pair leads the regeneration
Nnx2 rb sb b vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,avt,1)/sqrt(2)} $ matched to Nnx1

* The reference branch has its gate tied high. A high d out-pulls it four to one, and a low d lets it win.
Nin a d t vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,avt,1)/sqrt(4)} $ four fins against one give a decisive imbalance when d is high
Nref b vdd t vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,avt,1)/sqrt(1)} $ one fin sets the decision current that d must beat
Ntl t clk vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,avt,1)/sqrt(2)} $ two fins: fast evaluation, light load on the fb line

* output latch
* A NAND set/reset latch takes sb and rb, so q keeps the last decision while both sit
* precharged high, and every node has a driven DC path whatever clk does.
Npq1 q sb vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,avt,1)/sqrt(1)} $ sets q on sb low, within tens of ps into a wire and one logic input
Npq2 q qb vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,avt,1)/sqrt(1)} $ holds a one through precharge
Nnq1 q qb nq vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,avt,1)/sqrt(1)} $ late input next to q for a quick fall
Nnq2 nq sb vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,avt,1)/sqrt(1)} $ one fin, the same gate load on sb as Nnb2 puts on rb
Npb1 qb rb vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,avt,1)/sqrt(1)} $ mirrors Npq1, so sb and rb carry equal loads and the pair stays balanced
Npb2 qb q vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,avt,1)/sqrt(1)} $ holds qb high while q is low
Nnb1 qb q nqb vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,avt,1)/sqrt(1)} $ matched to Nnq1
Nnb2 nqb rb vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,avt,1)/sqrt(1)} $ matched to Nnq2

* wire loads
Csb sb vss {cwire*wire*cscale}
Crb rb vss {cwire*wire*cscale}
Ca a vss {cwire*wire*cscale}
Cb b vss {cwire*wire*cscale}
Ct t vss {cwire*wire*cscale}
Cqb qb vss {cwire*wire*cscale}
Cnq nq vss {cwire*wire*cscale}
Cnqb nqb vss {cwire*wire*cscale}
.ends tdc_sampler
