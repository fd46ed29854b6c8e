* Programmable divider, five 2/3 cells with extended range, N = 8 to 63
.subckt divider fin fout ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 ndiv5 rst vdd vss

* CHAIN
* The mod lines are active low. The last active cell always requests its swallow.
Xc0 fin f1 mod1 mod0 p0 rst vdd vss div23
Xc1 f1 f2 mod2 mod1 p1 rst vdd vss div23
Xc2 f2 f3 mod3x mod2 p2 rst vdd vss div23
Xc3 f3 f4 mod4x mod3 p3 rst3 vdd vss div23
Xc4 f4 f5 vss mod4 p4 rst4 vdd vss div23

* LOAD PULSE
* The bits are loaded when mod2 falls, three input periods before the output
* edge. Every cell has read its bit of the current cycle by then, and the first
* read of the next cycle comes one input period after the output edge. en is
* also high through rst, so the latches follow the bits while the chain is held.
Nr1 rstb rst vdd vdd pmos_lvt l=20n nfin=1 $ static
Nr2 rstb rst vss vss nmos_lvt l=20n nfin=1 $ static
Nd1 late1 mod2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum on the mod line
Nd2 late1 mod2 vss vss nmos_lvt l=20n nfin=1 $ minimum on the mod line
Nd3 late2 late1 vdd vdd pmos_lvt l=40n nfin=1 $ pulse width, 0.7 times the current at twice the length (sizing tables)
Nd4 late2 late1 vss vss nmos_lvt l=20n nfin=1 $ pulse width
Nd5 late3 late2 vdd vdd pmos_lvt l=40n nfin=1 $ pulse width
Nd6 late3 late2 vss vss nmos_lvt l=20n nfin=1 $ pulse width
Nd7 late4 late3 vdd vdd pmos_lvt l=40n nfin=1 $ pulse width
Nd8 late4 late3 vss vss nmos_lvt l=20n nfin=1 $ pulse width
Nd9 late late4 vdd vdd pmos_lvt l=40n nfin=1 $ pulse width
Nd10 late late4 vss vss nmos_lvt l=20n nfin=1 $ pulse width
Ne1 load rstb vdd vdd pmos_lvt l=20n nfin=1 $ OAI21, load = not((mod2 or late) and rstb)
Ne2 load mod2 e1 vdd pmos_lvt l=20n nfin=1 $ series pair into one inverter
Ne3 e1 late vdd vdd pmos_lvt l=20n nfin=1 $ series pair
Ne4 load mod2 e2 vss nmos_lvt l=20n nfin=1 $ pull-down, minimum
Ne5 load late e2 vss nmos_lvt l=20n nfin=1 $ ends the pulse
Ne6 e2 rstb vss vss nmos_lvt l=20n nfin=1 $ pull-down, minimum
Ne7 enb load vdd vdd pmos_lvt l=20n nfin=3 $ 7 transmission gates, 7 clocked inverters and en's driver
Ne8 enb load vss vss nmos_lvt l=20n nfin=3 $ same
Ne9 en enb vdd vdd pmos_lvt l=20n nfin=3 $ 7 transmission gates and 7 clocked inverters, 14 fins
Ne10 en enb vss vss nmos_lvt l=20n nfin=3 $ same

* BIT LATCHES
* A transmission gate writes each latch during the pulse, and a clocked
* inverter holds it for the rest of the cycle. The latch nodes drive the cells'
* p inputs and the chain's length.
Nt1 t1 ndiv4 vdd vdd pmos_lvt l=20n nfin=1 $ NOR, three cells when ndiv4 and ndiv5 are low
Nt2 threed ndiv5 t1 vdd pmos_lvt l=20n nfin=1 $ NOR, static
Nt3 threed ndiv4 vss vss nmos_lvt l=20n nfin=1 $ NOR, static
Nt4 threed ndiv5 vss vss nmos_lvt l=20n nfin=1 $ NOR, static

Nl01 ndiv0 en p0 vss nmos_lvt l=20n nfin=1 $ write, a few ps into the latch node
Nl02 ndiv0 enb p0 vdd pmos_lvt l=20n nfin=1 $ write
Nl03 p0b p0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nl04 p0b p0 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nl05 l0p p0b vdd vdd pmos_lvt l=20n nfin=1 $ hold, static between loads
Nl06 p0 en l0p vdd pmos_lvt l=20n nfin=1 $ clock next to the latch node
Nl07 p0 enb l0n vss nmos_lvt l=20n nfin=1 $ clock next to the latch node
Nl08 l0n p0b vss vss nmos_lvt l=20n nfin=1 $ hold

Nl11 ndiv1 en p1 vss nmos_lvt l=20n nfin=1 $ write
Nl12 ndiv1 enb p1 vdd pmos_lvt l=20n nfin=1 $ write
Nl13 p1b p1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nl14 p1b p1 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nl15 l1p p1b vdd vdd pmos_lvt l=20n nfin=1 $ hold
Nl16 p1 en l1p vdd pmos_lvt l=20n nfin=1 $ clock next to the latch node
Nl17 p1 enb l1n vss nmos_lvt l=20n nfin=1 $ clock next to the latch node
Nl18 l1n p1b vss vss nmos_lvt l=20n nfin=1 $ hold

Nl21 ndiv2 en p2 vss nmos_lvt l=20n nfin=1 $ write
Nl22 ndiv2 enb p2 vdd pmos_lvt l=20n nfin=1 $ write
Nl23 p2b p2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nl24 p2b p2 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nl25 l2p p2b vdd vdd pmos_lvt l=20n nfin=1 $ hold
Nl26 p2 en l2p vdd pmos_lvt l=20n nfin=1 $ clock next to the latch node
Nl27 p2 enb l2n vss nmos_lvt l=20n nfin=1 $ clock next to the latch node
Nl28 l2n p2b vss vss nmos_lvt l=20n nfin=1 $ hold

Nl31 ndiv3 en p3 vss nmos_lvt l=20n nfin=1 $ write
Nl32 ndiv3 enb p3 vdd pmos_lvt l=20n nfin=1 $ write
Nl33 p3b p3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nl34 p3b p3 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nl35 l3p p3b vdd vdd pmos_lvt l=20n nfin=1 $ hold
Nl36 p3 en l3p vdd pmos_lvt l=20n nfin=1 $ clock next to the latch node
Nl37 p3 enb l3n vss nmos_lvt l=20n nfin=1 $ clock next to the latch node
Nl38 l3n p3b vss vss nmos_lvt l=20n nfin=1 $ hold

Nl41 ndiv4 en p4 vss nmos_lvt l=20n nfin=1 $ write
Nl42 ndiv4 enb p4 vdd pmos_lvt l=20n nfin=1 $ write
Nl43 p4b p4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nl44 p4b p4 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nl45 l4p p4b vdd vdd pmos_lvt l=20n nfin=1 $ hold
Nl46 p4 en l4p vdd pmos_lvt l=20n nfin=1 $ clock next to the latch node
Nl47 p4 enb l4n vss nmos_lvt l=20n nfin=1 $ clock next to the latch node
Nl48 l4n p4b vss vss nmos_lvt l=20n nfin=1 $ hold

Nl51 ndiv5 en five vss nmos_lvt l=20n nfin=1 $ write, five cells
Nl52 ndiv5 enb five vdd pmos_lvt l=20n nfin=1 $ write
Nl53 fiveb five vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nl54 fiveb five vss vss nmos_lvt l=20n nfin=1 $ minimum
Nl55 l5p fiveb vdd vdd pmos_lvt l=20n nfin=1 $ hold
Nl56 five en l5p vdd pmos_lvt l=20n nfin=1 $ clock next to the latch node
Nl57 five enb l5n vss nmos_lvt l=20n nfin=1 $ clock next to the latch node
Nl58 l5n fiveb vss vss nmos_lvt l=20n nfin=1 $ hold

Nl61 threed en three vss nmos_lvt l=20n nfin=1 $ write, three cells
Nl62 threed enb three vdd pmos_lvt l=20n nfin=1 $ write
Nl63 threeb three vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nl64 threeb three vss vss nmos_lvt l=20n nfin=1 $ minimum
Nl65 l6p threeb vdd vdd pmos_lvt l=20n nfin=1 $ hold
Nl66 three en l6p vdd pmos_lvt l=20n nfin=1 $ clock next to the latch node
Nl67 three enb l6n vss nmos_lvt l=20n nfin=1 $ clock next to the latch node
Nl68 l6n threeb vss vss nmos_lvt l=20n nfin=1 $ hold

* CHAIN LENGTH
* A cell outside the chain is held in reset, so it rejoins from the same state
* whenever the chain grows. The cell before it then requests its own swallow:
* mod3x = mod3 and not three, mod4x = mod4 and five.
Nx1 rst3 threeb vdd vdd pmos_lvt l=20n nfin=1 $ NAND, rst3 = rst or three; 4 input periods of slack
Nx2 rst3 rstb vdd vdd pmos_lvt l=20n nfin=1 $ NAND
Nx3 rst3 threeb x1 vss nmos_lvt l=20n nfin=2 $ series pair into 6 fins of reset gates
Nx4 x1 rstb vss vss nmos_lvt l=20n nfin=2 $ series pair
Nx5 rst4 five vdd vdd pmos_lvt l=20n nfin=1 $ NAND, rst4 = rst or not five
Nx6 rst4 rstb vdd vdd pmos_lvt l=20n nfin=1 $ NAND
Nx7 rst4 five x2 vss nmos_lvt l=20n nfin=2 $ series pair into 6 fins of reset gates
Nx8 x2 rstb vss vss nmos_lvt l=20n nfin=2 $ series pair
Nx9 mod3xb mod3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, four input periods of slack
Nx10 mod3xb threeb vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nx11 mod3xb mod3 x3 vss nmos_lvt l=20n nfin=1 $ minimum
Nx12 x3 threeb vss vss nmos_lvt l=20n nfin=1 $ minimum
Nx13 mod3x mod3xb vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nx14 mod3x mod3xb vss vss nmos_lvt l=20n nfin=1 $ minimum
Nx15 mod4xb mod4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, eight input periods of slack
Nx16 mod4xb five vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nx17 mod4xb mod4 x4 vss nmos_lvt l=20n nfin=1 $ minimum
Nx18 x4 five vss vss nmos_lvt l=20n nfin=1 $ minimum
Nx19 mod4x mod4xb vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nx20 mod4x mod4xb vss vss nmos_lvt l=20n nfin=1 $ minimum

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
Cf5 f5 vss {cwire}
Cmod0 mod0 vss {cwire}
Cmod1 mod1 vss {cwire}
Cmod2 mod2 vss {cwire}
Cmod3 mod3 vss {cwire}
Cmod4 mod4 vss {cwire}
Cmod3x mod3x vss {cwire}
Cmod3xb mod3xb vss {cwire}
Cmod4x mod4x vss {cwire}
Cmod4xb mod4xb vss {cwire}
Cx1 x1 vss {cwire}
Cx2 x2 vss {cwire}
Cx3 x3 vss {cwire}
Cx4 x4 vss {cwire}
Crst3 rst3 vss {cwire}
Crst4 rst4 vss {cwire}
Crstb rstb vss {cwire}
Clate1 late1 vss {cwire}
Clate2 late2 vss {cwire}
Clate3 late3 vss {cwire}
Clate4 late4 vss {cwire}
Clate late vss {cwire}
Cload load vss {cwire}
Cen en vss {cwire}
Cenb enb vss {cwire}
Ce1 e1 vss {cwire}
Ce2 e2 vss {cwire}
Cthreed threed vss {cwire}
Ct1 t1 vss {cwire}
Cp0 p0 vss {cwire}
Cp1 p1 vss {cwire}
Cp2 p2 vss {cwire}
Cp3 p3 vss {cwire}
Cp4 p4 vss {cwire}
Cfive five vss {cwire}
Cthree three vss {cwire}
Cp0b p0b vss {cwire}
Cp1b p1b vss {cwire}
Cp2b p2b vss {cwire}
Cp3b p3b vss {cwire}
Cp4b p4b vss {cwire}
Cfiveb fiveb vss {cwire}
Cthreeb threeb vss {cwire}
Cfout fout vss {cwire}
.ends divider
