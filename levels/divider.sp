* Programmable divider, four 2/3 cells with extended range, N = 8 to 31
.subckt divider fin fout ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 rst vdd vss

* CHAIN
* The mod lines are active low. The last cell always requests its swallow.
Xc0 fin f1 mod1 mod0 ndiv0 rst vdd vss div23
Xc1 f1 f2 mod2 mod1 ndiv1 rst vdd vss div23
Xc2 f2 f3 mod3x mod2 ndiv2 rst vdd vss div23
Xc3 f3 f4 vss mod3 p3 rst vdd vss div23

* EXTENDED RANGE
* With ndiv4 low the third cell ends the chain (N = 8 to 15) and the last cell's
* swallow is disabled, so mod3x = mod3 and ndiv4, p3 = ndiv3 and ndiv4.
Nx1 mod3xb mod3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, a cell period of slack
Nx2 mod3xb ndiv4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nx3 mod3xb mod3 x1 vss nmos_lvt l=20n nfin=1 $ minimum
Nx4 x1 ndiv4 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nx5 mod3x mod3xb vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nx6 mod3x mod3xb vss vss nmos_lvt l=20n nfin=1 $ minimum
Nx7 p3b ndiv3 vdd vdd pmos_lvt l=20n nfin=1 $ static bit
Nx8 p3b ndiv4 vdd vdd pmos_lvt l=20n nfin=1 $ static bit
Nx9 p3b ndiv3 x2 vss nmos_lvt l=20n nfin=1 $ static bit
Nx10 x2 ndiv4 vss vss nmos_lvt l=20n nfin=1 $ static bit
Nx11 p3 p3b vdd vdd pmos_lvt l=20n nfin=1 $ static bit
Nx12 p3 p3b vss vss nmos_lvt l=20n nfin=1 $ static bit

* OUTPUT
* fout is high for one input period once per division, its rising edge
* retimed by the first cell's clock.
Nb1 fout mod0 vdd vdd pmos_lvt l=20n nfin=4 $ drives the PFD input and its wire
Nb2 fout mod0 vss vss nmos_lvt l=20n nfin=4 $ drives the PFD input and its wire

* WIRE
Cf1 f1 vss {cwire}
Cf2 f2 vss {cwire}
Cf3 f3 vss {cwire}
Cf4 f4 vss {cwire}
Cmod0 mod0 vss {cwire}
Cmod1 mod1 vss {cwire}
Cmod2 mod2 vss {cwire}
Cmod3 mod3 vss {cwire}
Cmod3x mod3x vss {cwire}
Cmod3xb mod3xb vss {cwire}
Cp3 p3 vss {cwire}
Cp3b p3b vss {cwire}
Cx1 x1 vss {cwire}
Cx2 x2 vss {cwire}
Cfout fout vss {cwire}
.ends divider
