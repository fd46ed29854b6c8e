* TSPC 2/3 cell of the Vaucher chain
.subckt div23 fin fout modin modout p rst vdd vss

* STATE FLOP Q, q+ = not(q or m.p)
* Stage one is an AOI21 behind the clock PMOS, so the cell holds q low for one
* extra input period when m and p are both high. Both flops see q only through
* two or three gates (qd, qbd). A first stage discharges as soon as an input
* rises, even with the clock high, so q must not reach it before the second
* stage has evaluated.
Nq1 xq2 m vdd vdd pmos_lvt l=20n nfin=3 $ three PMOS in series charge xq within half a period
Nq2 xq2 p vdd vdd pmos_lvt l=20n nfin=3 $ series stack
Nq3 xq1 qd xq2 vdd pmos_lvt l=20n nfin=3 $ series stack
Nq4 xq fin xq1 vdd pmos_lvt l=20n nfin=3 $ clock next to xq, against charge sharing
Nq5 xq qd vss vss nmos_lvt l=20n nfin=1 $ discharge has the whole clock-high phase
Nq6 xq p xq3 vss nmos_lvt l=20n nfin=1 $ static bit next to xq, so p low isolates xq3
Nq7 xq3 m vss vss nmos_lvt l=20n nfin=1 $ swallow path, a full period of slack
Nq8 yq fin vdd vdd pmos_lvt l=20n nfin=2 $ precharge
Nq9 yq xq yq1 vss nmos_slvt l=20n nfin=2 $ evaluate, starts the clock-to-q path
Nq10 yq1 fin vss vss nmos_slvt l=20n nfin=2 $ evaluate
Nq11 q yq vdd vdd pmos_slvt l=20n nfin=3 $ output rise, critical path to the next cell; slvt gives 18% more Ion at ss (sizing tables)
Nq12 q yq q2 vss nmos_lvt l=20n nfin=2 $ output fall
Nq13 q2 fin vss vss nmos_lvt l=20n nfin=2 $ output fall
Nq14 q rst vss vss nmos_lvt l=20n nfin=2 $ reset, twice the series keeper

* MOD FLOP M, m+ = not(modin) and q
* The mod lines are active low, which saves an inverter in each cell's mod path.
Nm1 xm2 qbd vdd vdd pmos_slvt l=20n nfin=3 $ series stack, qbd settles first
Nm2 xm1 modin xm2 vdd pmos_slvt l=20n nfin=3 $ modin arrives last, at the end of the critical path
Nm3 xm fin xm1 vdd pmos_lvt l=20n nfin=3 $ clock next to xm against charge sharing, lvt against leakage onto xm
Nm4 xm modin vss vss nmos_lvt l=20n nfin=1 $ NOR pull-down
Nm5 xm qbd vss vss nmos_lvt l=20n nfin=1 $ NOR pull-down
Nm6 ym fin vdd vdd pmos_lvt l=20n nfin=1 $ precharge
Nm7 ym xm ym1 vss nmos_slvt l=20n nfin=2 $ evaluate, on the mod path
Nm8 ym1 fin vss vss nmos_slvt l=20n nfin=2 $ evaluate
Nm9 m ym vdd vdd pmos_slvt l=20n nfin=3 $ output rise, on the mod path
Nm10 m ym m2 vss nmos_lvt l=20n nfin=1 $ output fall
Nm11 m2 fin vss vss nmos_lvt l=20n nfin=1 $ output fall
Nm12 m rst vss vss nmos_lvt l=20n nfin=2 $ reset, twice the series keeper

* KEEPERS
* The second-stage nodes float while the clock is high and the outputs while
* it is low, for up to 4 ns in the last cell at the lowest band. Each keeper
* conducts only in the phase or state in which its node is left alone, so it
* never fights the stage that switches the node.
Nq15 q2 qb vss vss nmos_lvt l=20n nfin=1 $ keeper for q low, since yq is high whenever q is low and settled
Nq16 qk qb vdd vdd pmos_lvt l=20n nfin=1 $ keeper for q high while the clock is low
Nq17 q fin qk vdd pmos_lvt l=20n nfin=1 $ keeper, off while the output stage drives q
Nq18 yk xq vdd vdd pmos_lvt l=20n nfin=1 $ keeper for yq high, off while xq is high
Nq19 yq q yk vdd pmos_lvt l=20n nfin=1 $ keeper, next to yq so that q high isolates it
Nm13 m2 modout vss vss nmos_lvt l=20n nfin=1 $ keeper for m low
Nm14 mk modout vdd vdd pmos_lvt l=20n nfin=1 $ keeper for m high while the clock is low
Nm15 m fin mk vdd pmos_lvt l=20n nfin=1 $ keeper, off while the output stage drives m
Nm16 ymk xm vdd vdd pmos_lvt l=20n nfin=1 $ keeper for ym high, off while xm is high
Nm17 ym m ymk vdd pmos_lvt l=20n nfin=1 $ keeper, next to ym so that m high isolates it

* HOLD DELAY AND RESET
* In reset qd and qbd are both forced high, which keeps xq and xm low. Both
* second stages then stay precharged and never fight the reset pull-downs.
Ni1 rstb rst vdd vdd pmos_lvt l=20n nfin=1 $ static
Ni2 rstb rst vss vss nmos_lvt l=20n nfin=1 $ static
Ni3 qd qb vdd vdd pmos_lvt l=20n nfin=1 $ hold delay, minimum
Ni4 qd rstb vdd vdd pmos_lvt l=20n nfin=1 $ reset
Ni5 qd qb qd1 vss nmos_lvt l=20n nfin=1 $ hold delay, minimum
Ni6 qd1 rstb vss vss nmos_lvt l=20n nfin=1 $ reset
Ni7 qbd qd vdd vdd pmos_lvt l=20n nfin=1 $ hold delay, minimum
Ni8 qbd rstb vdd vdd pmos_lvt l=20n nfin=1 $ reset
Ni9 qbd qd qbd1 vss nmos_lvt l=20n nfin=2 $ opens xm's pull-up, two fins in series
Ni10 qbd1 rstb vss vss nmos_lvt l=20n nfin=2 $ reset

* OUTPUTS
Ni11 qb q vdd vdd pmos_slvt l=20n nfin=2 $ drives the output inverter
Ni12 qb q vss vss nmos_slvt l=20n nfin=2 $ drives the output inverter
Ni13 fout qb vdd vdd pmos_slvt l=20n nfin=4 $ next cell's clock, 18 fins or 0.8 fF of gate (sizing tables, 44 aF a fin)
Ni14 fout qb vss vss nmos_slvt l=20n nfin=4 $ next cell's clock, 18 fins or 0.8 fF of gate (sizing tables, 44 aF a fin)
Ni15 modout m vdd vdd pmos_slvt l=20n nfin=2 $ static, inverted copy of the dynamic m node
Ni16 modout m vss vss nmos_slvt l=20n nfin=2 $ static, inverted copy of the dynamic m node

* WIRE
Cxq1 xq1 vss {cwire}
Cxq2 xq2 vss {cwire}
Cxq3 xq3 vss {cwire}
Cxq xq vss {cwire}
Cyq yq vss {cwire}
Cyq1 yq1 vss {cwire}
Cq2 q2 vss {cwire}
Cqk qk vss {cwire}
Cyk yk vss {cwire}
Cq q vss {cwire}
Cxm1 xm1 vss {cwire}
Cxm2 xm2 vss {cwire}
Cxm xm vss {cwire}
Cym ym vss {cwire}
Cym1 ym1 vss {cwire}
Cm2 m2 vss {cwire}
Cmk mk vss {cwire}
Cymk ymk vss {cwire}
Cm m vss {cwire}
Crstb rstb vss {cwire}
Cqd qd vss {cwire}
Cqd1 qd1 vss {cwire}
Cqbd qbd vss {cwire}
Cqbd1 qbd1 vss {cwire}
Cqb qb vss {cwire}
Cfout fout vss {cwire}
Cmodout modout vss {cwire}
.ends div23
