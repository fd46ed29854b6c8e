* CLOCK OUTPUT BUFFER
.subckt outbuf in out div vdd vss

* INPUT STAGE
Nnfront mid in vss vss nmos_lvt l=20n nfin=4 $ fanout near 4 into the two drivers
Npfront mid in vdd vdd pmos_lvt l=20n nfin=4 $ same

* FORWARDING DRIVER
* Forwarding driver input (24 fins a side) and 10 fF of wire make about 15 fF.
Nnout out mid vss vss nmos_lvt l=20n nfin=12 $ 18 ps rise, 14 ps fall (20-80%) into 15 fF at tt; Ion 43 uA/fin (sizing tables)
Npout out mid vdd vdd pmos_lvt l=20n nfin=12 $ same; PMOS Ion is within 10% of NMOS at tt

* DIVIDER DRIVER
* Kept apart from out so the divider's kickback stays off ck_out.
Nndiv div mid vss vss nmos_lvt l=20n nfin=3 $ first 2/3 cell, 2 to 4 fins of gate
Npdiv div mid vdd vdd pmos_lvt l=20n nfin=3 $ same

* WIRE LOADS
Cmid mid vss {cwire}
Cout out vss {cwire}
Cdiv div vss {cwire}
.ends outbuf
