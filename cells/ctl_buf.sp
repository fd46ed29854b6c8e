* CONTROL BIT BUFFER
.subckt ctl_buf a y vdd vss
Nn1 mid a vss vss nmos_rvt l=20n nfin=2 $ front stage of the kit's BUFx2 cell
Np1 mid a vdd vdd pmos_rvt l=20n nfin=2 $ same
Nn2 y mid vss vss nmos_rvt l=20n nfin=4 $ output; control inputs are a few fins of gate
Np2 y mid vdd vdd pmos_rvt l=20n nfin=4 $ same
Cmid mid vss {cwire}
Cy y vss {cwire}
.ends ctl_buf
