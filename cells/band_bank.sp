* BAND BANK
.subckt band_bank np nn b0 b1 b2 b3 vss

* POSITIVE NODE
Cp0 np xp0 {30.5f*cscale}
Cp1 np xp1 {61f*cscale}
Cp2 np xp2 {122f*cscale}
Cp3 np xp3 {244f*cscale}
Nsp0 xp0 b0 vss vss nmos_lvt l=20n nfin=160 $ Q above 20 at 7 GHz with 30.5 fF (Ion 43 uA a fin, sizing tables)
Nsp1 xp1 b1 vss vss nmos_lvt l=20n nfin=320 $ scaled with its capacitor
Nsp2 xp2 b2 vss vss nmos_lvt l=20n nfin=640 $ scaled with its capacitor
Nsp3 xp3 b3 vss vss nmos_lvt l=20n nfin=1280 $ scaled with its capacitor

* NEGATIVE NODE
Cn0 nn xn0 {30.5f*cscale}
Cn1 nn xn1 {61f*cscale}
Cn2 nn xn2 {122f*cscale}
Cn3 nn xn3 {244f*cscale}
Nsn0 xn0 b0 vss vss nmos_lvt l=20n nfin=160 $ as Nsp0
Nsn1 xn1 b1 vss vss nmos_lvt l=20n nfin=320 $ as Nsp1
Nsn2 xn2 b2 vss vss nmos_lvt l=20n nfin=640 $ as Nsp2
Nsn3 xn3 b3 vss vss nmos_lvt l=20n nfin=1280 $ as Nsp3

* WIRING
Cwp0 xp0 vss {cwire}
Cwp1 xp1 vss {cwire}
Cwp2 xp2 vss {cwire}
Cwp3 xp3 vss {cwire}
Cwn0 xn0 vss {cwire}
Cwn1 xn1 vss {cwire}
Cwn2 xn2 vss {cwire}
Cwn3 xn3 vss {cwire}
.ends band_bank
