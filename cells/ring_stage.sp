* RING STAGE
.subckt ring_stage inp inn outp outn vc vfix vbn vdd vss

* TAIL
Ntail tail vbn vss vss nmos_lvt l=40n nfin=200 $ 2.3 mA at tt, 11 uA a fin near gm/ID 8 (sizing tables, current per fin); 2x Lmin against flicker

* PAIR
Ninp outn inp tail vss nmos_slvt l=20n nfin=1500 $ under 1 uA a fin at balance, past gm/ID 18 (sizing tables), so 175 mV switches it fully
Ninn outp inn tail vss nmos_slvt l=20n nfin=1500 $ as Ninp

* LOADS
Nvcp outp vc vdd vdd pmos_slvt l=40n nfin=80 $ tuned share, 28% of the load conductance mid-window, Kv near 1.1 f a volt
Nfxp outp vfix vdd vdd pmos_slvt l=40n nfin=208 $ fixed share; with Nvcp about 60 ohm at VSG 0.45 V (sizing tables, PMOS as a triode load)
Nvcn outn vc vdd vdd pmos_slvt l=40n nfin=80 $ as Nvcp
Nfxn outn vfix vdd vdd pmos_slvt l=40n nfin=208 $ as Nfxp

* NODE CAPACITANCE
* The gate sits on vfix so that VSG stays near 0.45 V at any VDD. A gate-to-vss
* capacitor pushed the ring by -0.26 %/%. The drain is left on its own node because
* a device with drain and source shorted upsets the operating-point search.
Ncpp capp vfix outp vdd pmos_slvt l=40n nfin=1900 $ about 150 fF of channel, Q near 70 at 5 GHz; sets band 0 near 7 GHz at tt
Ncpn capn vfix outn vdd pmos_slvt l=40n nfin=1900 $ as Ncpp

* WIRING
Cwp outp vss {cwire}
Cwn outn vss {cwire}
Cwt tail vss {cwire}
Cwcp capp vss {cwire}
Cwcn capn vss {cwire}
.ends ring_stage
