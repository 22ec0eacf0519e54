* ss_hot
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1 
.temp 125
.param vdd=0.665
.param rscale=1.15
.param cscale=1.15
.param wire=1
.param cwire=1.5e-16
.param avt=0.015
