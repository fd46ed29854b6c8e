* RING BIAS LOW-PASS
.subckt bias_lpf vsw vfix vswf vfixf byp vdd vss

* FILTERS TO VDD
* The capacitors go to vdd so that both outputs keep their VDD reference above
* the pole, where the ring's pushing is set. The pole sits far below the loop's
* bandwidth, where the error transfer removes what is left of the core's noise.
* Both capacitors stand for metal capacitors. A MOS capacitor of this size
* would leak far more gate current through its resistor than the ring does.
Rsw vsw vswf {2.65e6*rscale} $ 30 kHz with Csw at tt; carries about 1 nA, half of it the simulator's rshunt
Csw vswf vdd {2e-12*cscale} $ small, so that the bias cell still settles in its own time through Nbsw
Rfx rx vfixf {53e3*rscale} $ 30 kHz with Cfx at tt; the ring's gates leak 15 to 55 nA, which 265 kOhm turned into 18 mV
Cfx vfixf vdd {100e-12*cscale} $ large, so that Rfx and its drop can be small
Nser vfix bypb rx vss nmos_slvt l=20n nfin=16 $ opens Rfx while the follower drives vfixf; about 0.4 kOhm closed

* BYPASS
* Closed while the controller is in reset and in its start state, so the
* outputs settle with the bias cell and not with the 5 us filter.
Nbi bypb byp vss vss nmos_lvt l=20n nfin=1
Npi bypb byp vdd vdd pmos_lvt l=20n nfin=1
Nbsw vswf bypb vsw vdd pmos_rvt l=20n nfin=4 $ 6 ns with Csw; rvt, since its off conductance sits across 3 MOhm

* VFIX FOLLOWER
* vfix comes from a 13 kOhm divider in the bias cell, which would need over a
* microsecond to charge Cfx through a switch, so a unity-gain amplifier drives
* vfixf while byp is high. A switch across Rfx would close a positive loop
* through that divider around the follower, so Nser opens Rfx instead.
* Every path from vfixf or vfix to a rail passes an off rvt device while byp
* is low, because the slvt pair alone leaks about 1 uA at 125 C.
Ntgn tg byp vfix vss nmos_lvt l=20n nfin=1 $ tail gate on vfix while enabled
Ntgp tg byp vdd vdd pmos_lvt l=20n nfin=1 $ tail off while byp is low
Npe pe bypb vdd vdd pmos_rvt l=20n nfin=64 $ enable, stacked with Npt so that the off tail leaks little
Npt tail tg pe vdd pmos_lvt l=40n nfin=48 $ about 230 uA at VSG 0.45 V, slews Cfx by 0.45 V in 0.2 to 0.3 us
Npa ma vfix tail vdd pmos_slvt l=100n nfin=800 $ deep weak inversion, offset sigma near 1.4 mV with the mirror; 1600 fins left the whole-loop operating point unsolved
Npb fo vfixf tail vdd pmos_slvt l=100n nfin=800 $ as Npa, the feedback side
Nma ma ma mas vss nmos_lvt l=100n nfin=800 $ lvt puts VGS near vfix, so the mirror's VDS match; slvt left 4 mV of offset at ss
Nmb fo ma mbs vss nmos_lvt l=100n nfin=800 $ as Nma
Nmae mas byp vss vss nmos_rvt l=20n nfin=64 $ repeats Nmbe under Nma, so that the mirror's sources match
Nmbe mbs byp vss vss nmos_rvt l=20n nfin=64 $ enable, cuts Nmb's leakage from vfix while byp is low
Nfo fo byp vfixf vss nmos_rvt l=20n nfin=32 $ output switch
Nfh fo bypb vfix vss nmos_lvt l=20n nfin=2 $ holds fo at vfix while byp is low, so Nfo has only the filter's drop across it

* WIRING
Cw1 vswf vss {cwire}
Cw2 vfixf vss {cwire}
Cw3 bypb vss {cwire}
Cw4 rx vss {cwire}
Cw5 tg vss {cwire}
Cw6 pe vss {cwire}
Cw7 tail vss {cwire}
Cw8 ma vss {cwire}
Cw9 fo vss {cwire}
Cw10 mas vss {cwire}
Cw11 mbs vss {cwire}
.ends bias_lpf
