* Four-stage ring DCO
.subckt dco ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 en istarve c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 vdd vss

* ring, crossed between stages and straight at the closure
Xs1 ph3 ph7 ph0 ph4 en istarve vdd vss dco_stage
Xs2 ph4 ph0 ph1 ph5 en istarve vdd vss dco_stage
Xs3 ph5 ph1 ph2 ph6 en istarve vdd vss dco_stage
Xs4 ph6 ph2 ph3 ph7 en istarve vdd vss dco_stage

* bank bit drivers
* A code bit of 1 drives its bank bit low and so removes capacitance, which makes the
* frequency rise with the code. Each driver is sized with its net, eight banks of switch
* gates, so that the bits of a carry change together.
Xic0 c0 cb0 vdd vss bank_driver fins=8
Xic1 c1 cb1 vdd vss bank_driver fins=16
Xic2 c2 cb2 vdd vss bank_driver fins=32
Xic3 c3 cb3 vdd vss bank_driver fins=64
Xic4 c4 cb4 vdd vss bank_driver fins=128
Xic5 c5 cb5 vdd vss bank_driver fins=256
Xif0 f0 fb0 vdd vss bank_driver fins=1
Xif1 f1 fb1 vdd vss bank_driver fins=1
Xif2 f2 fb2 vdd vss bank_driver fins=1
Xif3 f3 fb3 vdd vss bank_driver fins=2
Xif4 f4 fb4 vdd vss bank_driver fins=4
Xif5 f5 fb5 vdd vss bank_driver fins=8
Xif6 f6 fb6 vdd vss bank_driver fins=8
Xif7 f7 fb7 vdd vss bank_driver fins=16

* coarse banks, one per ring node
Xc0 ph0 cb0 cb1 cb2 cb3 cb4 cb5 vss coarse_bank
Xc1 ph1 cb0 cb1 cb2 cb3 cb4 cb5 vss coarse_bank
Xc2 ph2 cb0 cb1 cb2 cb3 cb4 cb5 vss coarse_bank
Xc3 ph3 cb0 cb1 cb2 cb3 cb4 cb5 vss coarse_bank
Xc4 ph4 cb0 cb1 cb2 cb3 cb4 cb5 vss coarse_bank
Xc5 ph5 cb0 cb1 cb2 cb3 cb4 cb5 vss coarse_bank
Xc6 ph6 cb0 cb1 cb2 cb3 cb4 cb5 vss coarse_bank
Xc7 ph7 cb0 cb1 cb2 cb3 cb4 cb5 vss coarse_bank

* fine arrays, one per ring node
Xf0 ph0 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 vss fine_array
Xf1 ph1 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 vss fine_array
Xf2 ph2 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 vss fine_array
Xf3 ph3 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 vss fine_array
Xf4 ph4 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 vss fine_array
Xf5 ph5 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 vss fine_array
Xf6 ph6 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 vss fine_array
Xf7 ph7 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 vss fine_array

* wire loads of the bank bit nets
Ccb0 cb0 vss {cwire*wire*cscale}
Ccb1 cb1 vss {cwire*wire*cscale}
Ccb2 cb2 vss {cwire*wire*cscale}
Ccb3 cb3 vss {cwire*wire*cscale}
Ccb4 cb4 vss {cwire*wire*cscale}
Ccb5 cb5 vss {cwire*wire*cscale}
Cfb0 fb0 vss {cwire*wire*cscale}
Cfb1 fb1 vss {cwire*wire*cscale}
Cfb2 fb2 vss {cwire*wire*cscale}
Cfb3 fb3 vss {cwire*wire*cscale}
Cfb4 fb4 vss {cwire*wire*cscale}
Cfb5 fb5 vss {cwire*wire*cscale}
Cfb6 fb6 vss {cwire*wire*cscale}
Cfb7 fb7 vss {cwire*wire*cscale}
.ends
