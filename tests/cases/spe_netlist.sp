* MISMATCH TEST CELLS
.subckt cp a b vdd vss
Nwide a b vss vss nmos_lvt l=84n nfin=100 $ wide
Nnarrow a b vdd vdd pmos_lvt l=20n
+ nfin=1 ; size on a continuation line
Cw a vss {cwire}
.ends cp
.subckt bias a b vdd vss
Nmirror a a vss vss nmos_lvt l=84n nfin=4 $ stays nominal
.ends bias
