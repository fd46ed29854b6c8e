* BIAS: IU, VSW, VFIX AND PRECHARGE TAPS
.subckt bias ib vsw vfix vpre psel0 psel1 psel2 vdd vss

* IU CORE
* Iu = Vgs(Nref)/Rb. Nref runs at 3 uA a fin with l=80n, where its Vgs stays
* within 1% over tt, ss and ff while the current follows 1/rscale (design note
* on reference densities). The flat point is outside the sizing tables, which
* stop at l=40n.
Rb ra vss {250.5k*rscale}
Npb ra pg vdd vdd pmos_lvt l=80n nfin=2 $ Iu into Rb
Nref rb ra vss vss nmos_lvt l=80n nfin=2 $ 3 uA a fin, flat Vgs point
Npr rb pg vdd vdd pmos_lvt l=80n nfin=8 $ 4 Iu into Nref
Ninv pg rb vss vss nmos_lvt l=80n nfin=1 $ inverting stage of the loop
Npd pg pg vdd vdd pmos_lvt l=80n nfin=2 $ mirror master, Iu
Ncc vss rb vss vss nmos_lvt l=80n nfin=6000 $ about 1 pF, dominant pole where the two paths through pg meet

* OUTPUT TO THE PUMP
Npo ib pg vdd vdd pmos_lvt l=80n nfin=2 $ Iu, same size and similar VSD as Npb

* NMOS MIRROR GATE
Npn nb pg vdd vdd pmos_lvt l=80n nfin=2 $ Iu
Nnd nb nb vss vss nmos_lvt l=80n nfin=1 $ diode, 1.5 uA a fin

* START-UP
* su is high only while the mirror is off. The pull-up is a weak stack so that
* Nsuo holds su near vss once the core runs and Nsuk leaks nothing into pg.
Nsu1 su1 vss vdd vdd pmos_rvt l=80n nfin=1
Nsu2 su2 vss su1 vdd pmos_rvt l=80n nfin=1
Nsu3 su3 vss su2 vdd pmos_rvt l=80n nfin=1
Nsu4 su vss su3 vdd pmos_rvt l=80n nfin=1 $ weak pull-up, four in series
Nsuo su nb vss vss nmos_lvt l=80n nfin=8 $ pulls su down once the core runs
Nsuk pg su vss vss nmos_rvt l=40n nfin=1 $ kicks the mirror gate low while su is high

* VDD-REFERENCED STRING
* A loop holds the drop from vdd to sense at the VSG of Nspd, so every node of
* the string is a fixed drop below vdd and the drops are resistor ratios times
* that VSG. Nbot sits near triode at the lowest tap (0.12 V at ss), which the
* loop absorbs. vfix divides between vdd and t0, so Rf and Rf2 can be moved
* without touching the string.
Rs vdd vsw {29.17k*rscale}
Ra vsw t7 {28.33k*rscale}
R76 t7 t6 {4.762k*rscale}
R65 t6 t5 {4.762k*rscale}
R54 t5 t4 {4.762k*rscale}
Rx t4 sense {0.287k*rscale}
Ry sense t3 {4.475k*rscale}
R32 t3 t2 {4.762k*rscale}
R21 t2 t1 {4.762k*rscale}
R10 t1 t0 {4.762k*rscale}
Nbot t0 sa vss vss nmos_slvt l=20n nfin=8 $ 12 uA, slvt keeps sa low and the pair out of triode
Rf vdd vfix {75.0k*rscale}
Rf2 vfix t0 {15.83k*rscale}

* STRING LOOP
* The pair compares sense with the diode Nspd, so its two devices see the same
* VSD and their drain-induced shifts cancel as vdd moves. A single PMOS sensing
* its own VSG moved the drops by 0.1%/% at ss.
Nspd dref dref vdd vdd pmos_lvt l=80n nfin=3 $ 3.5 uA a fin, flat VSG point
Nsld dref nb sx vss nmos_lvt l=80n nfin=60 $ with Nslb about 7 Iu
Nslb sx nb vss vss nmos_lvt l=80n nfin=9 $ triode foot, so dref's current ignores vdd
Nstl stl pg vdd vdd pmos_lvt l=80n nfin=4 $ tail, 2 Iu
Nspa sa dref stl vdd pmos_lvt l=40n nfin=4 $ 0.4 uA a fin, gm/ID above 18 (sizing tables, current per fin)
Nspb smb sense stl vdd pmos_lvt l=40n nfin=4
Nsmb smb smb vss vss nmos_lvt l=80n nfin=4 $ low-VGS mirror leaves VSD for the pair
Nsma sa smb vss vss nmos_lvt l=80n nfin=4
Nscc vss sa vss vss nmos_lvt l=80n nfin=6000 $ about 1 pF, dominant pole of the string loop

* DECOUPLING TO VDD
* Above the string loop's bandwidth the outputs must still follow vdd. vfix
* gets a capacitor to vdd, and vsw one to vfix because a capacitor across the
* 0.175 V from vdd to vsw would sit unbiased.
Ndfx vdd vfix vdd vdd pmos_slvt l=80n nfin=32000 $ about 4 pF at VSG 0.45
Ndsw vfix vsw vfix vss nmos_slvt l=80n nfin=18000 $ about 2 pF at VGS 0.275

* TAP SELECT
Ni0p s0b psel0 vdd vdd pmos_lvt l=20n nfin=1 $ each inverter drives four 1-fin gates
Ni0n s0b psel0 vss vss nmos_lvt l=20n nfin=1
Ni1p s1b psel1 vdd vdd pmos_lvt l=20n nfin=1
Ni1n s1b psel1 vss vss nmos_lvt l=20n nfin=1
Ni2p s2b psel2 vdd vdd pmos_lvt l=20n nfin=1
Ni2n s2b psel2 vss vss nmos_lvt l=20n nfin=1
Nm00 m0 s0b t0 vss nmos_lvt l=20n nfin=1 $ gate-only load, VGS of 0.3 V or more at every tap
Nm01 m0 psel0 t1 vss nmos_lvt l=20n nfin=1
Nm02 m1 s0b t2 vss nmos_lvt l=20n nfin=1
Nm03 m1 psel0 t3 vss nmos_lvt l=20n nfin=1
Nm04 m2 s0b t4 vss nmos_lvt l=20n nfin=1
Nm05 m2 psel0 t5 vss nmos_lvt l=20n nfin=1
Nm06 m3 s0b t6 vss nmos_lvt l=20n nfin=1
Nm07 m3 psel0 t7 vss nmos_lvt l=20n nfin=1
Nm10 n0 s1b m0 vss nmos_lvt l=20n nfin=1
Nm11 n0 psel1 m1 vss nmos_lvt l=20n nfin=1
Nm12 n1 s1b m2 vss nmos_lvt l=20n nfin=1
Nm13 n1 psel1 m3 vss nmos_lvt l=20n nfin=1
Nm20 tsel s2b n0 vss nmos_lvt l=20n nfin=1
Nm21 tsel psel2 n1 vss nmos_lvt l=20n nfin=1

* PRECHARGE BUFFER
* Two stages with Miller compensation. The input pair runs deep in weak
* inversion and its mirror is slvt, so the pair keeps its VSD at the lowest tap
* and the tail keeps its VSD at the highest.
Nbt bt pg vdd vdd pmos_lvt l=80n nfin=4 $ tail, 2 Iu
Nba ba vpre bt vdd pmos_lvt l=20n nfin=8 $ 0.2 uA a fin, below the gm/ID 18 column (sizing tables)
Nbb bg tsel bt vdd pmos_lvt l=20n nfin=8
Nbm ba ba vss vss nmos_slvt l=40n nfin=4 $ VGS near 0.2 V leaves the pair VSD at tap 0
Nbo bg ba vss vss nmos_slvt l=40n nfin=4
Nbn vpre bg vss vss nmos_slvt l=40n nfin=260 $ same fin current as the mirror, so bg rests at the mirror VGS
Nbp vpre pg vdd vdd pmos_lvt l=80n nfin=130 $ 65 Iu, about 100 uA, 22 pF up by 0.1 V in 25 ns
Nbc vpre bg vpre vss nmos_lvt l=80n nfin=20000 $ Miller capacitor, 22 aF a fin near zero bias (sizing tables, Cgg at VGS 0)

* WIRING
Cw1 ra vss {cwire}
Cw2 rb vss {cwire}
Cw3 pg vss {cwire}
Cw4 ib vss {cwire}
Cw5 nb vss {cwire}
Cw6 su1 vss {cwire}
Cw7 su vss {cwire}
Cw39 su2 vss {cwire}
Cw40 su3 vss {cwire}
Cw8 vsw vss {cwire}
Cw9 t7 vss {cwire}
Cw10 sense vss {cwire}
Cw11 t6 vss {cwire}
Cw12 t5 vss {cwire}
Cw13 t4 vss {cwire}
Cw14 t3 vss {cwire}
Cw15 t2 vss {cwire}
Cw16 t1 vss {cwire}
Cw17 t0 vss {cwire}
Cw19 vfix vss {cwire}
Cw20 dref vss {cwire}
Cw34 stl vss {cwire}
Cw35 smb vss {cwire}
Cw36 sa vss {cwire}
Cw37 sx vss {cwire}
Cw21 s0b vss {cwire}
Cw22 s1b vss {cwire}
Cw23 s2b vss {cwire}
Cw24 m0 vss {cwire}
Cw25 m1 vss {cwire}
Cw26 m2 vss {cwire}
Cw27 m3 vss {cwire}
Cw28 n0 vss {cwire}
Cw29 n1 vss {cwire}
Cw30 tsel vss {cwire}
Cw31 bt vss {cwire}
Cw32 ba vss {cwire}
Cw38 bg vss {cwire}
Cw33 vpre vss {cwire}
.ends bias
