* BIAS: IU, VSW, VFIX AND PRECHARGE TAPS
.subckt bias ib vsw vfix vpre psel0 psel1 psel2 vdd vss

* IU CORE
* Iu = dV/Rb, where dV is the threshold gap between an rvt and an slvt device
* (about 0.125 V). The gap is a work-function difference, so it holds within 1%
* over process, temperature and a current that follows 1/rscale, where a single
* VGS moves by up to 20% (note on the bias crossings). Both devices run below
* 0.2 uA a fin at l=200n, deep in weak inversion, where dV hardly depends on the
* current. Each is a self-cascode (a wide top device over a triode foot) so that
* the VDS of Nsb, which moves with vdd, does not move dV. The loop through the
* two mirrors is positive with a gain below one (about 0.2 by hand, from the
* degeneration by Rb), so the core needs no compensation capacitor. The devices sit outside the sizing tables, which stop
* at l=40n, and were chosen by the sweep in the note on the bias crossings.
Rb ra vss {84.07k*rscale}
Nra g g rx vss nmos_rvt l=200n nfin=144 $ top, 12 times the foot
Nraf rx g vss vss nmos_rvt l=200n nfin=12 $ 0.13 uA a fin at tt
Nsb pg g sb vss nmos_slvt l=200n nfin=120 $ top, 12 times the foot
Nsbf sb g ra vss nmos_slvt l=200n nfin=10 $ 1.2 times the density of Nraf, the flattest dV over corners and crossings

* PMOS MIRROR
* Every copy that must match is the same self-cascode unit, 24 fins over a 2-fin
* foot per Iu. From 0.25 V to 0.45 V of VSD it holds its current within 1% at
* every corner, where a single 80 nm device moves by 4% to 7%.
Npd pg pg pdx vdd pmos_slvt l=80n nfin=24 $ master, Iu
Npdf pdx pg vdd vdd pmos_slvt l=80n nfin=2
Npa g pg pax vdd pmos_slvt l=80n nfin=24 $ Iu into Nra
Npaf pax pg vdd vdd pmos_slvt l=80n nfin=2
Npo ib pg pox vdd pmos_slvt l=80n nfin=24 $ Iu to the pump
Npof pox pg vdd vdd pmos_slvt l=80n nfin=2
Npn nb pg pnx vdd pmos_slvt l=80n nfin=24 $ Iu, tells the start-up that the core runs
Npnf pnx pg vdd vdd pmos_slvt l=80n nfin=2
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
* The string loop holds t7 at dref. Every node of the string is then a fixed
* drop below vdd, a resistor ratio times dV. Nbot sits near triode at the
* lowest tap (0.12 V at ss), which the loop absorbs. vfix divides between vdd and
* t0, so Rf and Rf2 can be moved without touching the string.
Rs vdd vsw {29.17k*rscale}
Ra vsw t7 {28.33k*rscale}
R76 t7 t6 {4.762k*rscale}
R65 t6 t5 {4.762k*rscale}
R54 t5 t4 {4.762k*rscale}
R43 t4 t3 {4.762k*rscale}
R32 t3 t2 {4.762k*rscale}
R21 t2 t1 {4.762k*rscale}
R10 t1 t0 {4.762k*rscale}
Nbot t0 sa vss vss nmos_slvt l=20n nfin=8 $ 12 uA, slvt keeps sa low and the pair out of triode
Rf vdd vfix {75.0k*rscale}
Rf2 vfix t0 {15.83k*rscale}

* STRING LOOP
* Nsld and Rk copy Nsb and Rb at four times the width, so 4 Iu flows through
* Rref with no mirror in between, and dref sits 4·dV·Rref/Rb below vdd. t7 is
* the compare point because dref must leave the copy about 0.2 V of VDS at
* 0.665 V.
Rref vdd dref {57.52k*rscale}
Cref vdd dref {0.5p*cscale} $ keeps dref on vdd above 5 MHz against the drain of Nsld
Nsld dref g sk vss nmos_slvt l=200n nfin=480 $ 4 Iu
Nsldf sk g sx vss nmos_slvt l=200n nfin=40 $ four times Nsbf
Rk sx vss {21.02k*rscale} $ Rb/4
Nstl stl pg vdd vdd pmos_slvt l=80n nfin=4 $ tail, about 2 Iu
Nspa sa dref stl vdd pmos_slvt l=40n nfin=4 $ 0.4 uA a fin, below the gm/ID 18 column (sizing tables, current per fin)
Nspb smb t7 stl vdd pmos_slvt l=40n nfin=4
Nsmb smb smb vss vss nmos_lvt l=80n nfin=4 $ low-VGS mirror leaves VSD for the pair
Nsma sa smb vss vss nmos_lvt l=80n nfin=4
Cscc sa vss {0.27p*cscale} $ dominant pole of the string loop

* DECOUPLING TO VDD
* Above the string loop's bandwidth the outputs must still follow vdd. These
* and the other capacitors of the cell are ideal, like the filter's. MOS
* capacitors of 6000 to 32000 fins gave singular matrices in the operating
* point and stalled transients in every deck that held the cell (design note
* on the capacitors).
Cdfx vfix vdd {5.7p*cscale}
Cdsw vsw vdd {2.3p*cscale}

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
Nbt bt pg vdd vdd pmos_slvt l=80n nfin=3 $ tail, about 1.7 Iu
Nba ba vpre bt vdd pmos_lvt l=20n nfin=8 $ 0.2 uA a fin, below the gm/ID 18 column (sizing tables)
Nbb bg tsel bt vdd pmos_lvt l=20n nfin=8
Nbm ba ba vss vss nmos_slvt l=40n nfin=4 $ VGS near 0.2 V leaves the pair VSD at tap 0
Nbo bg ba vss vss nmos_slvt l=40n nfin=4
Nbn vpre bg vss vss nmos_slvt l=40n nfin=260 $ same fin current as the mirror, so bg rests at the mirror VGS
Nbp vpre pg vdd vdd pmos_slvt l=80n nfin=108 $ about 65 Iu, 100 uA at tt
Cbc vpre bg {0.44p*cscale} $ Miller capacitor

* WIRING
Cw1 ra vss {cwire}
Cw2 g vss {cwire}
Cw3 pg vss {cwire}
Cw4 ib vss {cwire}
Cw5 nb vss {cwire}
Cw6 su1 vss {cwire}
Cw7 su vss {cwire}
Cw39 su2 vss {cwire}
Cw40 su3 vss {cwire}
Cw8 vsw vss {cwire}
Cw9 t7 vss {cwire}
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
Cw42 pax vss {cwire}
Cw43 pdx vss {cwire}
Cw44 pox vss {cwire}
Cw45 pnx vss {cwire}
Cw46 rx vss {cwire}
Cw47 sb vss {cwire}
Cw48 sk vss {cwire}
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
