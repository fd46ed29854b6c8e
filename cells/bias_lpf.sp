* RING BIAS LOW-PASS
.subckt bias_lpf vsw vfix vswf vfixf byp vdd vss

* FILTERS TO VDD
* The capacitors go to vdd so that both outputs keep their VDD reference above
* the pole, where the ring's pushing is set. The pole sits far below the loop's
* bandwidth, where the error transfer removes what is left of the core's noise.
Rsw vsw vswf {265e3*rscale} $ 30 kHz with Csw at tt, no DC current flows
Csw vswf vdd {20e-12*cscale}
Rfx vfix vfixf {265e3*rscale} $ 30 kHz with Cfx at tt, carries only the gate leakage of the loads
Cfx vfixf vdd {20e-12*cscale}

* BYPASS
* Closed while the controller is in reset and in its start state, so the
* outputs settle with the bias cell and not with the 5 us filter.
Nbi bypb byp vss vss nmos_lvt l=20n nfin=1
Npi bypb byp vdd vdd pmos_lvt l=20n nfin=1
Nbfx vfix byp vfixf vss nmos_slvt l=20n nfin=4 $ VGS near 0.42 V at vfix, about 4 kOhm, 80 ns with Cfx
Nbsw vswf bypb vsw vdd pmos_slvt l=20n nfin=4 $ VSG near 0.5 V at vsw, about 4 kOhm

* WIRING
Cw1 vswf vss {cwire}
Cw2 vfixf vss {cwire}
Cw3 bypb vss {cwire}
.ends bias_lpf
