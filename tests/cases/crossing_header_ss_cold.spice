* ss_cold_r0.8
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1 num_threads=1 rshunt=1e9
.temp -40
.param vdd=0.665
.param rscale=0.8
.param cscale=0.9
.param cwire=1.5e-16
