* ff_cold temp=-40.0 rscale=1.15 cscale=1.15
.include /opt/pdk/asap7/models/ngspice/7nm_FF.pm
.option seed=1 
.temp -40.0
.param vdd=0.735
.param rscale=1.15
.param cscale=1.15
.param wire=1
.param cwire=1.5e-16
.param avt=0.015
