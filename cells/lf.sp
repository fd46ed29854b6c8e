* LOOP FILTER AND PRESET SWITCHES
.subckt lf vctl vc vpre loop_en pre_vc pre_fil vdd vss

* FILTER, REFERENCED TO VDD
* Sized once at tt and N = 16 for Icp 30 uA and Kv 4.6 GHz/V. The pump code
* that the trim picks holds the loop gain as Kv spreads.
C2 vctl vdd {2.74e-12*cscale}
R1 vctl x {3.93e3*rscale}
C1 x vdd {27.4e-12*cscale}

* SWITCHES
* vc stays within 0.12 to 0.39 V, so each switch sees a VGS of at least
* 0.345 V and plain NMOS devices pass the whole window. A PMOS half would add
* less conductance than charge. The preset switches are off while the loop is
* closed, with vpre up to 0.2 V from vc, and every nA they pass is 0.2 ps of
* static phase error. rvt passes 1/15 of the off current of slvt at 125 C for
* the same on-resistance at the window top (design note on the filter
* switch leak), so they are rvt, sized to the slvt devices' resistance at ss.
Nlen vc loop_en vctl vss nmos_slvt l=20n nfin=80 $ about 150 ohm at ss and the window top, under 3% of R; on whenever the loop is closed, so its off current stays inside the filter
Npvc vc pre_vc vpre vss nmos_rvt l=20n nfin=20 $ about 1.8 kOhm at ss, 3 kOhm at -40 C; drives only the ring's load gates, under 1 ns
Npf2 vctl pre_fil vpre vss nmos_rvt l=20n nfin=60 $ about 600 ohm into C2, as the slvt device it replaces
Npf1 x pre_fil vpre vss nmos_rvt l=20n nfin=240 $ about 150 ohm into C1 at ss (270 ohm at -40 C), 5 ns, far inside the precharge buffer's slew

* WIRING
Cw1 x vss {cwire}
Cw2 vctl vss {cwire}
Cw3 vc vss {cwire}
.ends lf
