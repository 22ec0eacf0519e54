* ff_cold temp=125.0 vdd=0.665
.include /opt/pdk/asap7/models/ngspice/7nm_FF.pm
.option seed=1 
.temp 125.0
.param vdd=0.665
.param rscale=0.85
.param cscale=0.85
.param wire=1
.param cwire=1.5e-16
.param avt=0.015
