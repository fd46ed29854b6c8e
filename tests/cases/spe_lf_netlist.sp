* METERING TEST CELLS
.subckt cp a vctl vdd vss
Npump vctl a vss vss nmos_slvt l=20n nfin=8 $ outside lf, not metered
.ends cp
.subckt lf vctl vc vpre loop_en pre_vc pre_fil vdd vss
C2 vctl vdd 1p
R1 vctl x 1k
C1 x vdd 10p
Nlen vc loop_en vctl vss nmos_slvt l=20n nfin=80 $ joins two filter nodes
Npf1 x pre_fil vpre vss nmos_rvt l=20n
+ nfin=240 ; size on a continuation line
Rleak VC vdd 1g
Xguard vctl g vdd vss buf gain=1
.ends lf
