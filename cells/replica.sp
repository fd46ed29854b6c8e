* REPLICA BIAS
.subckt replica vc vfix vsw vbn vdd vss

* HALF STAGE, ONE EIGHTH SCALE
Nrtail rtail vbn vss vss nmos_lvt l=40n nfin=25 $ ring Ntail / 8, 0.3 mA at tt
Nron rout vdd rtail vss nmos_slvt l=20n nfin=188 $ ring Ninp / 8, input fully on
Nrvc rout vc vdd vdd pmos_slvt l=40n nfin=10 $ ring Nvcp / 8
Nrfx rout vfix vdd vdd pmos_slvt l=40n nfin=26 $ ring Nfxp / 8

* AMPLIFIER BIAS FROM VFIX
Nbp bn vfix vdd vdd pmos_lvt l=40n nfin=4 $ 25 uA at VSG 0.45 V, has no zero-current state once vfix is up
Nbn bn bn vss vss nmos_lvt l=40n nfin=2 $ diode for the amplifier tail

* AMPLIFIER
* The pair's thermal noise reaches the ring through vbn, so the amplifier runs
* on more current than its speed needs and vbn carries the extra decoupling.
Natail atail bn vss vss nmos_lvt l=40n nfin=8 $ 4x Nbn, 90 uA at tt and 65 uA at ss; noise on vbn falls as 1/I
Nain amir rout atail vss nmos_slvt l=80n nfin=48 $ 0.7 uA a fin at ss, gm/ID near 18 (sizing tables, current per fin); slvt leaves atail near 0.27 V for the tail
Naref vbn vsw atail vss nmos_slvt l=80n nfin=48 $ as Nain
Namd amir amir vdd vdd pmos_slvt l=80n nfin=48 $ VSG near VDD - vbn (0.22 V at ss, gm/ID near 13), so amir sits at vbn and the pair has no systematic offset
Namo vbn amir vdd vdd pmos_slvt l=80n nfin=48 $ as Namd

* VBN DECOUPLING
* The drain is left on its own node, as in the ring's capacitors.
Ncap capb vbn vss vss nmos_lvt l=100n nfin=800 $ about 160 fF, keeps a vc step free of overshoot at ff

* START-UP
Nsuo vdd sun vbn vss nmos_lvt l=20n nfin=2 $ follower lifts vbn while it is below an NMOS threshold
Nsus sun vbn vss vss nmos_lvt l=20n nfin=4 $ turns the follower off once vbn is up
Nsul sun vfix vdd vdd pmos_lvt l=100n nfin=1 $ weak pull-up of the follower gate, 3.5 uA

* WIRING
Cwr rout vss {cwire}
Cwt rtail vss {cwire}
Cwb bn vss {cwire}
Cwa atail vss {cwire}
Cwm amir vss {cwire}
Cws sun vss {cwire}
Cwv vbn vss {cwire}
Cwc capb vss {cwire}
.ends replica
