.subckt pfd ref div up upb dn dnb lead lag vdd vss

* UP FLIP-FLOP (clock ref, data high)
Nua1 ua ud vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nua2 ua ub vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nua3 ua ud ua_x vss nmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nua4 ua_x ub vss vss nmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nub1 ub ua vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nub2 ub ref vdd vdd pmos_lvt l=20n nfin=3 $ clock input, matched to the dn side
Nub3 ub clrb vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nub4 ub ref ub_x1 vss nmos_lvt l=20n nfin=3 $ clock input, three-stack pull-down
Nub5 ub_x1 ua ub_x2 vss nmos_lvt l=20n nfin=3 $ three-stack pull-down
Nub6 ub_x2 clrb vss vss nmos_lvt l=20n nfin=3 $ three-stack pull-down
Nuc1 uc ub vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nuc2 uc ref vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nuc3 uc ud vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nuc4 uc ref uc_x1 vss nmos_lvt l=20n nfin=3 $ three-stack pull-down
Nuc5 uc_x1 ub uc_x2 vss nmos_lvt l=20n nfin=3 $ three-stack pull-down
Nuc6 uc_x2 ud vss vss nmos_lvt l=20n nfin=3 $ three-stack pull-down
Nud1 ud uc vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nud2 ud clrb vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nud3 ud uc ud_x vss nmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nud4 ud_x clrb vss vss nmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nuq1 uq ub vdd vdd pmos_lvt l=20n nfin=3 $ drives the reset gate and the output buffers
Nuq2 uq uqb vdd vdd pmos_lvt l=20n nfin=3 $ drives the reset gate and the output buffers
Nuq3 uq ub uq_x vss nmos_lvt l=20n nfin=3 $ drives the reset gate and the output buffers
Nuq4 uq_x uqb vss vss nmos_lvt l=20n nfin=3 $ drives the reset gate and the output buffers
Nur1 uqb uc vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nur2 uqb uq vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nur3 uqb clrb vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nur4 uqb clrb uqb_x1 vss nmos_lvt l=20n nfin=3 $ clear enters first, three-stack
Nur5 uqb_x1 uq uqb_x2 vss nmos_lvt l=20n nfin=3 $ three-stack pull-down
Nur6 uqb_x2 uc vss vss nmos_lvt l=20n nfin=3 $ three-stack pull-down

* DN FLIP-FLOP (clock div, data high)
Nda1 da dd vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nda2 da db vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nda3 da dd da_x vss nmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nda4 da_x db vss vss nmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Ndb1 db da vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Ndb2 db div vdd vdd pmos_lvt l=20n nfin=3 $ clock input, matched to the up side
Ndb3 db clrb vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Ndb4 db div db_x1 vss nmos_lvt l=20n nfin=3 $ clock input, three-stack pull-down
Ndb5 db_x1 da db_x2 vss nmos_lvt l=20n nfin=3 $ three-stack pull-down
Ndb6 db_x2 clrb vss vss nmos_lvt l=20n nfin=3 $ three-stack pull-down
Ndc1 dc db vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Ndc2 dc div vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Ndc3 dc dd vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Ndc4 dc div dc_x1 vss nmos_lvt l=20n nfin=3 $ three-stack pull-down
Ndc5 dc_x1 db dc_x2 vss nmos_lvt l=20n nfin=3 $ three-stack pull-down
Ndc6 dc_x2 dd vss vss nmos_lvt l=20n nfin=3 $ three-stack pull-down
Ndd1 dd dc vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Ndd2 dd clrb vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Ndd3 dd dc dd_x vss nmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Ndd4 dd_x clrb vss vss nmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Ndq1 dq db vdd vdd pmos_lvt l=20n nfin=3 $ drives the reset gate and the output buffers
Ndq2 dq dqb vdd vdd pmos_lvt l=20n nfin=3 $ drives the reset gate and the output buffers
Ndq3 dq db dq_x vss nmos_lvt l=20n nfin=3 $ drives the reset gate and the output buffers
Ndq4 dq_x dqb vss vss nmos_lvt l=20n nfin=3 $ drives the reset gate and the output buffers
Ndr1 dqb dc vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Ndr2 dqb dq vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Ndr3 dqb clrb vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Ndr4 dqb clrb dqb_x1 vss nmos_lvt l=20n nfin=3 $ clear enters first, three-stack
Ndr5 dqb_x1 dq dqb_x2 vss nmos_lvt l=20n nfin=3 $ three-stack pull-down
Ndr6 dqb_x2 dc vss vss nmos_lvt l=20n nfin=3 $ three-stack pull-down

* RESET GATE AND DELAY
* The chain delays the clear by about 40 ps so that both pulses always reach
* full swing at the pump, which removes the dead zone.
Nrs1 rstb uq vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nrs2 rstb dq vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nrs3 rstb uq rstb_x vss nmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nrs4 rstb_x dq vss vss nmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nrd1 rd1 rstb vdd vdd pmos_lvt l=40n nfin=1 $ long gate slows the delay stage
Nrd2 rd1 rstb vss vss nmos_lvt l=40n nfin=1 $ long gate slows the delay stage
Nrd3 rd2 rd1 vdd vdd pmos_lvt l=40n nfin=1 $ long gate slows the delay stage
Nrd4 rd2 rd1 vss vss nmos_lvt l=40n nfin=1 $ long gate slows the delay stage
Nrd5 rd3 rd2 vdd vdd pmos_lvt l=40n nfin=1 $ long gate slows the delay stage
Nrd6 rd3 rd2 vss vss nmos_lvt l=40n nfin=1 $ long gate slows the delay stage
Nrd7 rd4 rd3 vdd vdd pmos_lvt l=40n nfin=1 $ long gate slows the delay stage
Nrd8 rd4 rd3 vss vss nmos_lvt l=40n nfin=1 $ long gate slows the delay stage
Nrd9 rd5 rd4 vdd vdd pmos_lvt l=20n nfin=2 $ restores the edge for the clear inputs
Nrd10 rd5 rd4 vss vss nmos_lvt l=20n nfin=2 $ restores the edge for the clear inputs
Nrd11 clrb rd5 vdd vdd pmos_lvt l=20n nfin=4 $ drives ten clear inputs
Nrd12 clrb rd5 vss vss nmos_lvt l=20n nfin=4 $ drives ten clear inputs

* UP OUTPUTS
* up passes two inverters and upb a transmission gate and one inverter, so both
* edges leave together. The weak cross-coupled pair aligns the crossings.
Nuo1 uo1 uq vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nuo2 uo1 uq vss vss nmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nuo3 up uo1 vdd vdd pmos_lvt l=20n nfin=4 $ drives the pump's switch gates
Nuo4 up uo1 vss vss nmos_lvt l=20n nfin=4 $ drives the pump's switch gates
Nuo5 uo2 vdd uq vss nmos_lvt l=20n nfin=2 $ transmission gate in place of an inverter delay
Nuo6 uo2 vss uq vdd pmos_lvt l=20n nfin=2 $ transmission gate in place of an inverter delay
Nuo7 upb uo2 vdd vdd pmos_lvt l=20n nfin=4 $ drives the pump's switch gates
Nuo8 upb uo2 vss vss nmos_lvt l=20n nfin=4 $ drives the pump's switch gates
Nuo9 up upb vdd vdd pmos_lvt l=20n nfin=1 $ weak, aligns the crossing
Nuo10 up upb vss vss nmos_lvt l=20n nfin=1 $ weak, aligns the crossing
Nuo11 upb up vdd vdd pmos_lvt l=20n nfin=1 $ weak, aligns the crossing
Nuo12 upb up vss vss nmos_lvt l=20n nfin=1 $ weak, aligns the crossing

* DN OUTPUTS
Ndo1 do1 dq vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Ndo2 do1 dq vss vss nmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Ndo3 dn do1 vdd vdd pmos_lvt l=20n nfin=4 $ drives the pump's switch gates
Ndo4 dn do1 vss vss nmos_lvt l=20n nfin=4 $ drives the pump's switch gates
Ndo5 do2 vdd dq vss nmos_lvt l=20n nfin=2 $ transmission gate in place of an inverter delay
Ndo6 do2 vss dq vdd pmos_lvt l=20n nfin=2 $ transmission gate in place of an inverter delay
Ndo7 dnb do2 vdd vdd pmos_lvt l=20n nfin=4 $ drives the pump's switch gates
Ndo8 dnb do2 vss vss nmos_lvt l=20n nfin=4 $ drives the pump's switch gates
Ndo9 dn dnb vdd vdd pmos_lvt l=20n nfin=1 $ weak, aligns the crossing
Ndo10 dn dnb vss vss nmos_lvt l=20n nfin=1 $ weak, aligns the crossing
Ndo11 dnb dn vdd vdd pmos_lvt l=20n nfin=1 $ weak, aligns the crossing
Ndo12 dnb dn vss vss nmos_lvt l=20n nfin=1 $ weak, aligns the crossing

* LEAD SAMPLE CLOCK
* A copy of the reset path (gate, delay, clear to output) plus about 30 ps, so
* uq is sampled that long after the end of a reset-width pulse.
Nus1 us1 uq vdd vdd pmos_lvt l=20n nfin=2 $ copy of the reset gate
Nus2 us1 vdd vdd vdd pmos_lvt l=20n nfin=2 $ copy of the reset gate, input tied high
Nus3 us1 uq us1_x vss nmos_lvt l=20n nfin=2 $ copy of the reset gate
Nus4 us1_x vdd vss vss nmos_lvt l=20n nfin=2 $ copy of the reset gate, input tied high
Nus5 us2 us1 vdd vdd pmos_lvt l=40n nfin=1 $ copy of the delay stage
Nus6 us2 us1 vss vss nmos_lvt l=40n nfin=1 $ copy of the delay stage
Nus7 us3 us2 vdd vdd pmos_lvt l=40n nfin=1 $ copy of the delay stage
Nus8 us3 us2 vss vss nmos_lvt l=40n nfin=1 $ copy of the delay stage
Nus9 us4 us3 vdd vdd pmos_lvt l=40n nfin=1 $ copy of the delay stage
Nus10 us4 us3 vss vss nmos_lvt l=40n nfin=1 $ copy of the delay stage
Nus11 us5 us4 vdd vdd pmos_lvt l=40n nfin=1 $ copy of the delay stage
Nus12 us5 us4 vss vss nmos_lvt l=40n nfin=1 $ copy of the delay stage
Nus13 us6 us5 vdd vdd pmos_lvt l=20n nfin=2 $ copy of the edge restorer
Nus14 us6 us5 vss vss nmos_lvt l=20n nfin=2 $ copy of the edge restorer
Nus15 us7 us6 vdd vdd pmos_lvt l=20n nfin=4 $ copy of the clear driver
Nus16 us7 us6 vss vss nmos_lvt l=20n nfin=4 $ copy of the clear driver
Nus17 us8 us7 vdd vdd pmos_lvt l=20n nfin=2 $ copy of the clear gate of the flip-flop
Nus18 us8 us7 us8_x1 vss nmos_lvt l=20n nfin=3 $ copy of the clear gate, three-stack
Nus19 us8_x1 vdd us8_x2 vss nmos_lvt l=20n nfin=3 $ copy of the clear gate, input tied high
Nus20 us8_x2 vdd vss vss nmos_lvt l=20n nfin=3 $ copy of the clear gate, input tied high
Nus21 us9 us8 vdd vdd pmos_lvt l=20n nfin=3 $ copy of the output gate of the flip-flop
Nus22 us9 us8 us9_x vss nmos_lvt l=20n nfin=3 $ copy of the output gate
Nus23 us9_x vdd vss vss nmos_lvt l=20n nfin=3 $ copy of the output gate, input tied high
Nus24 us10 us9 vdd vdd pmos_lvt l=40n nfin=1 $ about 30 ps past the reset width
Nus25 us10 us9 vss vss nmos_lvt l=40n nfin=1 $ about 30 ps past the reset width
Nus26 us11 us10 vdd vdd pmos_lvt l=40n nfin=1 $ about 30 ps past the reset width
Nus27 us11 us10 vss vss nmos_lvt l=40n nfin=1 $ about 30 ps past the reset width
Nus28 us12 us11 vdd vdd pmos_lvt l=40n nfin=1 $ about 30 ps past the reset width
Nus29 us12 us11 vss vss nmos_lvt l=40n nfin=1 $ about 30 ps past the reset width
Nus30 us13 us12 vdd vdd pmos_lvt l=40n nfin=1 $ about 30 ps past the reset width
Nus31 us13 us12 vss vss nmos_lvt l=40n nfin=1 $ about 30 ps past the reset width
Nus34 us14 us13 vdd vdd pmos_lvt l=40n nfin=1 $ about 30 ps past the reset width
Nus35 us14 us13 vss vss nmos_lvt l=40n nfin=1 $ about 30 ps past the reset width
Nus36 us15 us14 vdd vdd pmos_lvt l=40n nfin=1 $ about 30 ps past the reset width
Nus37 us15 us14 vss vss nmos_lvt l=40n nfin=1 $ about 30 ps past the reset width
Nus38 us16 us15 vdd vdd pmos_lvt l=20n nfin=1 $ trims the sampling point
Nus39 us16 us15 vss vss nmos_lvt l=20n nfin=1 $ trims the sampling point
Nus40 us17 us16 vdd vdd pmos_lvt l=20n nfin=1 $ trims the sampling point
Nus41 us17 us16 vss vss nmos_lvt l=20n nfin=1 $ trims the sampling point
Nus32 uck us17 vdd vdd pmos_lvt l=20n nfin=2 $ restores the clock edge
Nus33 uck us17 vss vss nmos_lvt l=20n nfin=2 $ restores the clock edge

* LAG SAMPLE CLOCK
Nds1 ds1 dq vdd vdd pmos_lvt l=20n nfin=2 $ copy of the reset gate
Nds2 ds1 vdd vdd vdd pmos_lvt l=20n nfin=2 $ copy of the reset gate, input tied high
Nds3 ds1 dq ds1_x vss nmos_lvt l=20n nfin=2 $ copy of the reset gate
Nds4 ds1_x vdd vss vss nmos_lvt l=20n nfin=2 $ copy of the reset gate, input tied high
Nds5 ds2 ds1 vdd vdd pmos_lvt l=40n nfin=1 $ copy of the delay stage
Nds6 ds2 ds1 vss vss nmos_lvt l=40n nfin=1 $ copy of the delay stage
Nds7 ds3 ds2 vdd vdd pmos_lvt l=40n nfin=1 $ copy of the delay stage
Nds8 ds3 ds2 vss vss nmos_lvt l=40n nfin=1 $ copy of the delay stage
Nds9 ds4 ds3 vdd vdd pmos_lvt l=40n nfin=1 $ copy of the delay stage
Nds10 ds4 ds3 vss vss nmos_lvt l=40n nfin=1 $ copy of the delay stage
Nds11 ds5 ds4 vdd vdd pmos_lvt l=40n nfin=1 $ copy of the delay stage
Nds12 ds5 ds4 vss vss nmos_lvt l=40n nfin=1 $ copy of the delay stage
Nds13 ds6 ds5 vdd vdd pmos_lvt l=20n nfin=2 $ copy of the edge restorer
Nds14 ds6 ds5 vss vss nmos_lvt l=20n nfin=2 $ copy of the edge restorer
Nds15 ds7 ds6 vdd vdd pmos_lvt l=20n nfin=4 $ copy of the clear driver
Nds16 ds7 ds6 vss vss nmos_lvt l=20n nfin=4 $ copy of the clear driver
Nds17 ds8 ds7 vdd vdd pmos_lvt l=20n nfin=2 $ copy of the clear gate of the flip-flop
Nds18 ds8 ds7 ds8_x1 vss nmos_lvt l=20n nfin=3 $ copy of the clear gate, three-stack
Nds19 ds8_x1 vdd ds8_x2 vss nmos_lvt l=20n nfin=3 $ copy of the clear gate, input tied high
Nds20 ds8_x2 vdd vss vss nmos_lvt l=20n nfin=3 $ copy of the clear gate, input tied high
Nds21 ds9 ds8 vdd vdd pmos_lvt l=20n nfin=3 $ copy of the output gate of the flip-flop
Nds22 ds9 ds8 ds9_x vss nmos_lvt l=20n nfin=3 $ copy of the output gate
Nds23 ds9_x vdd vss vss nmos_lvt l=20n nfin=3 $ copy of the output gate, input tied high
Nds24 ds10 ds9 vdd vdd pmos_lvt l=40n nfin=1 $ about 30 ps past the reset width
Nds25 ds10 ds9 vss vss nmos_lvt l=40n nfin=1 $ about 30 ps past the reset width
Nds26 ds11 ds10 vdd vdd pmos_lvt l=40n nfin=1 $ about 30 ps past the reset width
Nds27 ds11 ds10 vss vss nmos_lvt l=40n nfin=1 $ about 30 ps past the reset width
Nds28 ds12 ds11 vdd vdd pmos_lvt l=40n nfin=1 $ about 30 ps past the reset width
Nds29 ds12 ds11 vss vss nmos_lvt l=40n nfin=1 $ about 30 ps past the reset width
Nds30 ds13 ds12 vdd vdd pmos_lvt l=40n nfin=1 $ about 30 ps past the reset width
Nds31 ds13 ds12 vss vss nmos_lvt l=40n nfin=1 $ about 30 ps past the reset width
Nds34 ds14 ds13 vdd vdd pmos_lvt l=40n nfin=1 $ about 30 ps past the reset width
Nds35 ds14 ds13 vss vss nmos_lvt l=40n nfin=1 $ about 30 ps past the reset width
Nds36 ds15 ds14 vdd vdd pmos_lvt l=40n nfin=1 $ about 30 ps past the reset width
Nds37 ds15 ds14 vss vss nmos_lvt l=40n nfin=1 $ about 30 ps past the reset width
Nds38 ds16 ds15 vdd vdd pmos_lvt l=20n nfin=1 $ trims the sampling point
Nds39 ds16 ds15 vss vss nmos_lvt l=20n nfin=1 $ trims the sampling point
Nds40 ds17 ds16 vdd vdd pmos_lvt l=20n nfin=1 $ trims the sampling point
Nds41 ds17 ds16 vss vss nmos_lvt l=20n nfin=1 $ trims the sampling point
Nds32 dck ds17 vdd vdd pmos_lvt l=20n nfin=2 $ restores the clock edge
Nds33 dck ds17 vss vss nmos_lvt l=20n nfin=2 $ restores the clock edge

* LEAD FLIP-FLOP (clock uck, data uq)
Nla1 la ld vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nla2 la lb vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nla3 la ld la_x vss nmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nla4 la_x lb vss vss nmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nlb1 lb la vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nlb2 lb uck vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nlb3 lb uck lb_x vss nmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nlb4 lb_x la vss vss nmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nlc1 lc lb vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nlc2 lc uck vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nlc3 lc ld vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nlc4 lc uck lc_x1 vss nmos_lvt l=20n nfin=3 $ three-stack pull-down
Nlc5 lc_x1 lb lc_x2 vss nmos_lvt l=20n nfin=3 $ three-stack pull-down
Nlc6 lc_x2 ld vss vss nmos_lvt l=20n nfin=3 $ three-stack pull-down
Nld1 ld lc vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nld2 ld uq vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nld3 ld lc ld_x vss nmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nld4 ld_x uq vss vss nmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nlq1 lq lb vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nlq2 lq lqb vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nlq3 lq lb lq_x vss nmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nlq4 lq_x lqb vss vss nmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nlr1 lqb lc vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nlr2 lqb lq vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nlr3 lqb lc lqb_x vss nmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nlr4 lqb_x lq vss vss nmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nlo1 lead lqb vdd vdd pmos_lvt l=20n nfin=2 $ drives the controller's input
Nlo2 lead lqb vss vss nmos_lvt l=20n nfin=2 $ drives the controller's input

* LAG FLIP-FLOP (clock dck, data dq)
Nga1 ga gd vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nga2 ga gb vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nga3 ga gd ga_x vss nmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Nga4 ga_x gb vss vss nmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Ngb1 gb ga vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Ngb2 gb dck vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Ngb3 gb dck gb_x vss nmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Ngb4 gb_x ga vss vss nmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Ngc1 gc gb vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Ngc2 gc dck vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Ngc3 gc gd vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Ngc4 gc dck gc_x1 vss nmos_lvt l=20n nfin=3 $ three-stack pull-down
Ngc5 gc_x1 gb gc_x2 vss nmos_lvt l=20n nfin=3 $ three-stack pull-down
Ngc6 gc_x2 gd vss vss nmos_lvt l=20n nfin=3 $ three-stack pull-down
Ngd1 gd gc vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Ngd2 gd dq vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Ngd3 gd gc gd_x vss nmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Ngd4 gd_x dq vss vss nmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Ngq1 gq gb vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Ngq2 gq gqb vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Ngq3 gq gb gq_x vss nmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Ngq4 gq_x gqb vss vss nmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Ngr1 gqb gc vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Ngr2 gqb gq vdd vdd pmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Ngr3 gqb gc gqb_x vss nmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Ngr4 gqb_x gq vss vss nmos_lvt l=20n nfin=2 $ logic sizing as the kit's x1 cells
Ngo1 lag gqb vdd vdd pmos_lvt l=20n nfin=2 $ drives the controller's input
Ngo2 lag gqb vss vss nmos_lvt l=20n nfin=2 $ drives the controller's input

* WIRE LOAD
Cua ua vss {cwire}
Cua_x ua_x vss {cwire}
Cub ub vss {cwire}
Cub_x1 ub_x1 vss {cwire}
Cub_x2 ub_x2 vss {cwire}
Cuc uc vss {cwire}
Cuc_x1 uc_x1 vss {cwire}
Cuc_x2 uc_x2 vss {cwire}
Cud ud vss {cwire}
Cud_x ud_x vss {cwire}
Cuq uq vss {cwire}
Cuq_x uq_x vss {cwire}
Cuqb uqb vss {cwire}
Cuqb_x1 uqb_x1 vss {cwire}
Cuqb_x2 uqb_x2 vss {cwire}
Cda da vss {cwire}
Cda_x da_x vss {cwire}
Cdb db vss {cwire}
Cdb_x1 db_x1 vss {cwire}
Cdb_x2 db_x2 vss {cwire}
Cdc dc vss {cwire}
Cdc_x1 dc_x1 vss {cwire}
Cdc_x2 dc_x2 vss {cwire}
Cdd dd vss {cwire}
Cdd_x dd_x vss {cwire}
Cdq dq vss {cwire}
Cdq_x dq_x vss {cwire}
Cdqb dqb vss {cwire}
Cdqb_x1 dqb_x1 vss {cwire}
Cdqb_x2 dqb_x2 vss {cwire}
Crstb rstb vss {cwire}
Crstb_x rstb_x vss {cwire}
Crd1 rd1 vss {cwire}
Crd2 rd2 vss {cwire}
Crd3 rd3 vss {cwire}
Crd4 rd4 vss {cwire}
Crd5 rd5 vss {cwire}
Cclrb clrb vss {cwire}
Cuo1 uo1 vss {cwire}
Cuo2 uo2 vss {cwire}
Cup up vss {cwire}
Cupb upb vss {cwire}
Cdo1 do1 vss {cwire}
Cdo2 do2 vss {cwire}
Cdn dn vss {cwire}
Cdnb dnb vss {cwire}
Cus1 us1 vss {cwire}
Cus1_x us1_x vss {cwire}
Cus2 us2 vss {cwire}
Cus3 us3 vss {cwire}
Cus4 us4 vss {cwire}
Cus5 us5 vss {cwire}
Cus6 us6 vss {cwire}
Cus7 us7 vss {cwire}
Cus8 us8 vss {cwire}
Cus8_x1 us8_x1 vss {cwire}
Cus8_x2 us8_x2 vss {cwire}
Cus9 us9 vss {cwire}
Cus9_x us9_x vss {cwire}
Cus10 us10 vss {cwire}
Cus11 us11 vss {cwire}
Cus12 us12 vss {cwire}
Cus13 us13 vss {cwire}
Cus14 us14 vss {cwire}
Cus15 us15 vss {cwire}
Cus16 us16 vss {cwire}
Cus17 us17 vss {cwire}
Cuck uck vss {cwire}
Cds1 ds1 vss {cwire}
Cds1_x ds1_x vss {cwire}
Cds2 ds2 vss {cwire}
Cds3 ds3 vss {cwire}
Cds4 ds4 vss {cwire}
Cds5 ds5 vss {cwire}
Cds6 ds6 vss {cwire}
Cds7 ds7 vss {cwire}
Cds8 ds8 vss {cwire}
Cds8_x1 ds8_x1 vss {cwire}
Cds8_x2 ds8_x2 vss {cwire}
Cds9 ds9 vss {cwire}
Cds9_x ds9_x vss {cwire}
Cds10 ds10 vss {cwire}
Cds11 ds11 vss {cwire}
Cds12 ds12 vss {cwire}
Cds13 ds13 vss {cwire}
Cds14 ds14 vss {cwire}
Cds15 ds15 vss {cwire}
Cds16 ds16 vss {cwire}
Cds17 ds17 vss {cwire}
Cdck dck vss {cwire}
Cla la vss {cwire}
Cla_x la_x vss {cwire}
Clb lb vss {cwire}
Clb_x lb_x vss {cwire}
Clc lc vss {cwire}
Clc_x1 lc_x1 vss {cwire}
Clc_x2 lc_x2 vss {cwire}
Cld ld vss {cwire}
Cld_x ld_x vss {cwire}
Clq lq vss {cwire}
Clq_x lq_x vss {cwire}
Clqb lqb vss {cwire}
Clqb_x lqb_x vss {cwire}
Clead lead vss {cwire}
Cga ga vss {cwire}
Cga_x ga_x vss {cwire}
Cgb gb vss {cwire}
Cgb_x gb_x vss {cwire}
Cgc gc vss {cwire}
Cgc_x1 gc_x1 vss {cwire}
Cgc_x2 gc_x2 vss {cwire}
Cgd gd vss {cwire}
Cgd_x gd_x vss {cwire}
Cgq gq vss {cwire}
Cgq_x gq_x vss {cwire}
Cgqb gqb vss {cwire}
Cgqb_x gqb_x vss {cwire}
Clag lag vss {cwire}

.ends pfd
