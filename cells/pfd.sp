.subckt pfd ref div up upb dn dnb lead lag vfix vdd vss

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


* LEAD AND LAG
* dq clocks uq delayed by the window into the lead flop, and uq clocks dq
* delayed into the lag flop. Each delay is a rising edge pulled up through a
* copy of the ring's fixed load, whose gate sits on vfix at VSG 0.45 V, into a
* PMOS gate capacitor. The load slows at ss and the capacitor shrinks there,
* so the window spreads less over the corners than inverter delays do.
Nuw1 uwp vfix vdd vdd pmos_slvt l=40n nfin=4 $ ring load device at VSG 0.45 V; 4 fins with Nuw4 put the window near 60 ps at tt
Nuw2 uw uqb uwp vdd pmos_lvt l=20n nfin=4 $ switch, wide so that the load alone sets the current; below the load so that uwp never floats
Nuw3 uw uqb vss vss nmos_lvt l=20n nfin=4 $ empties the delay node as soon as the reset starts
Nuw4 vdd uw vdd vdd pmos_lvt l=40n nfin=28 $ about 2.6 fF at tt, 40 nm for the most gate charge a fin; drain on vdd, since a drain on its own node failed the whole loop's operating point
Nuw5 uwb uw vdd vdd pmos_lvt l=20n nfin=2 $ restores the slow edge; 2 fins keep the wire load a small share
Nuw6 uwb uw vss vss nmos_lvt l=20n nfin=2 $ restores the slow edge
Nuw7 ldat uwb vdd vdd pmos_lvt l=20n nfin=2 $ drives the lead flop's data gate
Nuw8 ldat uwb vss vss nmos_lvt l=20n nfin=2 $ drives the lead flop's data gate
Ndw1 dwp vfix vdd vdd pmos_slvt l=40n nfin=4 $ as Nuw1
Ndw2 dw dqb dwp vdd pmos_lvt l=20n nfin=4 $ as Nuw2
Ndw3 dw dqb vss vss nmos_lvt l=20n nfin=4 $ as Nuw3
Ndw4 vdd dw vdd vdd pmos_lvt l=40n nfin=28 $ as Nuw4
Ndw5 dwb dw vdd vdd pmos_lvt l=20n nfin=2 $ as Nuw5
Ndw6 dwb dw vss vss nmos_lvt l=20n nfin=2 $ as Nuw6
Ndw7 gdat dwb vdd vdd pmos_lvt l=20n nfin=2 $ as Nuw7
Ndw8 gdat dwb vss vss nmos_lvt l=20n nfin=2 $ as Nuw8

* LEAD FLOP (clock dq, data ldat)
* The clock phases come from local inverters. dqb rises with the clear, well
* before dq falls, and as a phase it let the late data run through both gates.
Nlc1 lcn dq vdd vdd pmos_lvt l=20n nfin=1 $ clock phase for the gates
Nlc2 lcn dq vss vss nmos_lvt l=20n nfin=1 $ clock phase for the gates
Nlc3 lcp lcn vdd vdd pmos_lvt l=20n nfin=1 $ clock phase for the gates
Nlc4 lcp lcn vss vss nmos_lvt l=20n nfin=1 $ clock phase for the gates
Nlm1 lm lcn ldat vss nmos_lvt l=20n nfin=2 $ master gate, open while dq is low
Nlm2 lm lcp ldat vdd pmos_lvt l=20n nfin=2 $ master gate, open while dq is low
Nlm3 lmb lm vdd vdd pmos_lvt l=20n nfin=2 $ master latch, drives the slave gate against its keeper
Nlm4 lmb lm vss vss nmos_lvt l=20n nfin=2 $ master latch, drives the slave gate against its keeper
Nlm5 lm lmb vdd vdd pmos_lvt l=80n nfin=1 $ weak keeper, flips within the 60 ps clock pulse at ss
Nlm6 lm lmb vss vss nmos_lvt l=80n nfin=1 $ weak keeper, flips within the 60 ps clock pulse at ss
Nls1 ls lcp lmb vss nmos_lvt l=20n nfin=2 $ slave gate, open while dq is high
Nls2 ls lcn lmb vdd pmos_lvt l=20n nfin=2 $ slave gate, open while dq is high
Nls3 lead ls vdd vdd pmos_lvt l=20n nfin=2 $ drives the controller's input
Nls4 lead ls vss vss nmos_lvt l=20n nfin=2 $ drives the controller's input
Nls5 ls lead vdd vdd pmos_lvt l=80n nfin=1 $ weak keeper, flips within the 60 ps clock pulse at ss
Nls6 ls lead vss vss nmos_lvt l=80n nfin=1 $ weak keeper, flips within the 60 ps clock pulse at ss

* LAG FLOP (clock uq, data gdat)
Ngc1 gcn uq vdd vdd pmos_lvt l=20n nfin=1 $ as Nlc1
Ngc2 gcn uq vss vss nmos_lvt l=20n nfin=1 $ as Nlc2
Ngc3 gcp gcn vdd vdd pmos_lvt l=20n nfin=1 $ as Nlc3
Ngc4 gcp gcn vss vss nmos_lvt l=20n nfin=1 $ as Nlc4
Ngm1 gm gcn gdat vss nmos_lvt l=20n nfin=2 $ as Nlm1
Ngm2 gm gcp gdat vdd pmos_lvt l=20n nfin=2 $ as Nlm2
Ngm3 gmb gm vdd vdd pmos_lvt l=20n nfin=2 $ as Nlm3
Ngm4 gmb gm vss vss nmos_lvt l=20n nfin=2 $ as Nlm4
Ngm5 gm gmb vdd vdd pmos_lvt l=80n nfin=1 $ as Nlm5
Ngm6 gm gmb vss vss nmos_lvt l=80n nfin=1 $ as Nlm6
Ngs1 gs gcp gmb vss nmos_lvt l=20n nfin=2 $ as Nls1
Ngs2 gs gcn gmb vdd pmos_lvt l=20n nfin=2 $ as Nls2
Ngs3 lag gs vdd vdd pmos_lvt l=20n nfin=2 $ as Nls3
Ngs4 lag gs vss vss nmos_lvt l=20n nfin=2 $ as Nls4
Ngs5 gs lag vdd vdd pmos_lvt l=80n nfin=1 $ as Nls5
Ngs6 gs lag vss vss nmos_lvt l=80n nfin=1 $ as Nls6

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
Cuwp uwp vss {cwire}
Cuw uw vss {cwire}
Cuwb uwb vss {cwire}
Cldat ldat vss {cwire}
Cdwp dwp vss {cwire}
Cdw dw vss {cwire}
Cdwb dwb vss {cwire}
Cgdat gdat vss {cwire}
Clcn lcn vss {cwire}
Clcp lcp vss {cwire}
Clm lm vss {cwire}
Clmb lmb vss {cwire}
Cls ls vss {cwire}
Clead lead vss {cwire}
Cgcn gcn vss {cwire}
Cgcp gcp vss {cwire}
Cgm gm vss {cwire}
Cgmb gmb vss {cwire}
Cgs gs vss {cwire}
Clag lag vss {cwire}

.ends pfd
