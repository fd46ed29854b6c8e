* DIFFERENTIAL TO FULL-SWING CLOCK
.subckt de2se inp inn out vdd vss

* The ring outputs sit within 175 mV of VDD, so the inputs are NMOS gates. Two
* mirror amplifiers of opposite sense give both clock phases, and each input
* sees one pair device on a diode node and one on an output, so both ring
* outputs carry the same load (1.3 fF at tt).

* MIRROR AMPLIFIER A, oa follows inp
Nnta ta vdd vss vss nmos_lvt l=20n nfin=6 $ tail in triode, about 180 uA at tt with no bias line to route
Nn1a xa inp ta vss nmos_lvt l=20n nfin=12 $ 7.4 uA/fin at balance, gm/ID near 11 (sizing tables), switches on 175 mV
Nn2a oa inn ta vss nmos_lvt l=20n nfin=12 $ same
Npda xa xa vdd vdd pmos_lvt l=20n nfin=12 $ sets the balance level near the inverter trip point
Npma oa xa vdd vdd pmos_lvt l=20n nfin=12 $ same

* MIRROR AMPLIFIER B, ob follows inn
Nntb tb vdd vss vss nmos_lvt l=20n nfin=6 $ as Nnta
Nn1b xb inn tb vss nmos_lvt l=20n nfin=12 $ as Nn1a
Nn2b ob inp tb vss nmos_lvt l=20n nfin=12 $ as Nn1a
Npdb xb xb vdd vdd pmos_lvt l=20n nfin=12 $ as Npda
Npmb ob xb vdd vdd pmos_lvt l=20n nfin=12 $ as Npda

* INVERTERS
Nnia ia oa vss vss nmos_lvt l=20n nfin=3 $ 4 fins of load, edges near 10 ps
Npia ia oa vdd vdd pmos_lvt l=20n nfin=3 $ same
Nnib ib ob vss vss nmos_lvt l=20n nfin=3 $ as Nnia
Npib ib ob vdd vdd pmos_lvt l=20n nfin=3 $ as Npia

* CROSS COUPLING
* Each mirror amplifier alone is 2 to 4% short of 50% duty, because its
* balance level is not exactly the inverter trip point. Both phases carry the
* same error, so the weak latch between ia and ib pulls their crossings
* together and cancels most of it. A 2-fin latch slows the edges by 5 ps and
* gains nothing.
Nnca ia ib vss vss nmos_lvt l=20n nfin=1 $ a third of the inverters
Npca ia ib vdd vdd pmos_lvt l=20n nfin=1 $ same
Nncb ib ia vss vss nmos_lvt l=20n nfin=1 $ same
Npcb ib ia vdd vdd pmos_lvt l=20n nfin=1 $ same

* OUTPUT
Nnout out ia vss vss nmos_lvt l=20n nfin=4 $ drives the outbuf input stage of 8 fins
Npout out ia vdd vdd pmos_lvt l=20n nfin=4 $ same
Nndum dum ib vss vss nmos_lvt l=20n nfin=4 $ dummy, keeps ia and ib loaded alike
Npdum dum ib vdd vdd pmos_lvt l=20n nfin=4 $ same

* WIRE LOADS
Cta ta vss {cwire}
Ctb tb vss {cwire}
Cxa xa vss {cwire}
Cxb xb vss {cwire}
Coa oa vss {cwire}
Cob ob vss {cwire}
Cia ia vss {cwire}
Cib ib vss {cwire}
Cdum dum vss {cwire}
Cout out vss {cwire}
.ends de2se
