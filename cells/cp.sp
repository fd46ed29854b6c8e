.subckt cp up upb dn dnb vctl ib icode0 icode1 icode2 icode3 icode4 irange vdd vss

* BIAS INPUT
Nib ib ib vss vss nmos_lvt l=84n nfin=4 $ one unit with Nih: 0.19 uA a fin (0.38 with irange high), weak inversion past gm/ID 18 at ss (sizing tables), so with irange low the sink keeps saturation at vctl = 0.12 V

* SINK GATE FILTER
* The sink repeats the noise of Iu and of the input diode up to 29 times (72
* with irange high), which was nine tenths of the pump's output noise. A
* low-pass on the mirror gates takes it out above about 2 MHz. Cgf charges from Iu alone at power-up, so it is held to
* what settles within the bias start-up (1% at 0.70 us and 0.1% at 0.86 us from
* the supply ramp at ss). A code change shares the charge on Cgf with the
* gates of the group switched in, and the sink is then about 200 ns from 1%.
Rgf ib gn {1e3*rscale} $ small against 1/gm of the input diode (about 35 kOhm at ss), so it adds little noise of its own
Cgf gn vss {1.8e-12*cscale} $ largest that settles in the bias start-up at ss

* CODE INVERTERS
Nci0 icb0 icode0 vdd vdd pmos_lvt l=20n nfin=1 $ static control bit
Ncj0 icb0 icode0 vss vss nmos_lvt l=20n nfin=1 $ static control bit
Nci1 icb1 icode1 vdd vdd pmos_lvt l=20n nfin=1 $ static control bit
Ncj1 icb1 icode1 vss vss nmos_lvt l=20n nfin=1 $ static control bit
Nci2 icb2 icode2 vdd vdd pmos_lvt l=20n nfin=1 $ static control bit
Ncj2 icb2 icode2 vss vss nmos_lvt l=20n nfin=1 $ static control bit
Nci3 icb3 icode3 vdd vdd pmos_lvt l=20n nfin=1 $ static control bit
Ncj3 icb3 icode3 vss vss nmos_lvt l=20n nfin=1 $ static control bit
Nci4 icb4 icode4 vdd vdd pmos_lvt l=20n nfin=1 $ static control bit
Ncj4 icb4 icode4 vss vss nmos_lvt l=20n nfin=1 $ static control bit

* SINK ARRAY (8 + icode units of Iu)
Nsk0 xn gn vss vss nmos_lvt l=84n nfin=64 $ eight units, always on
Nsk1 xn gs1 vss vss nmos_lvt l=84n nfin=8 $ one unit
Nsk2 xn gs2 vss vss nmos_lvt l=84n nfin=16 $ two units
Nsk3 xn gs3 vss vss nmos_lvt l=84n nfin=32 $ four units
Nsk4 xn gs4 vss vss nmos_lvt l=84n nfin=64 $ eight units
Nsk5 xn gs5 vss vss nmos_lvt l=84n nfin=128 $ sixteen units
Nsg1 gs1 icode0 gn vss nmos_lvt l=20n nfin=1 $ gate switch, carries no current
Nsg2 gs2 icode1 gn vss nmos_lvt l=20n nfin=1 $ gate switch, carries no current
Nsg3 gs3 icode2 gn vss nmos_lvt l=20n nfin=1 $ gate switch, carries no current
Nsg4 gs4 icode3 gn vss nmos_lvt l=20n nfin=2 $ gate switch, carries no current, two fins against its thermal noise
Nsg5 gs5 icode4 gn vss nmos_lvt l=20n nfin=4 $ gate switch, carries no current, four fins so its on-resistance noise on sixteen units stays small
Nsz1 gs1 icb0 vss vss nmos_rvt l=20n nfin=1 $ holds an unused unit off, low leakage
Nsz2 gs2 icb1 vss vss nmos_rvt l=20n nfin=1 $ holds an unused unit off, low leakage
Nsz3 gs3 icb2 vss vss nmos_rvt l=20n nfin=1 $ holds an unused unit off, low leakage
Nsz4 gs4 icb3 vss vss nmos_rvt l=20n nfin=1 $ holds an unused unit off, low leakage
Nsz5 gs5 icb4 vss vss nmos_rvt l=20n nfin=1 $ holds an unused unit off, low leakage

* SOURCE REFERENCE
Npd vbp vbp vdd vdd pmos_lvt l=84n nfin=256 $ thirty-two source units, diode fed by the equaliser, wide against the offset it adds

* SOURCE ARRAY (8 + icode units of Iu)
Nsr0 xp vbp vdd vdd pmos_lvt l=84n nfin=64 $ eight units, always on
Nsr1 xp gp1 vdd vdd pmos_lvt l=84n nfin=8 $ one unit
Nsr2 xp gp2 vdd vdd pmos_lvt l=84n nfin=16 $ two units
Nsr3 xp gp3 vdd vdd pmos_lvt l=84n nfin=32 $ four units
Nsr4 xp gp4 vdd vdd pmos_lvt l=84n nfin=64 $ eight units
Nsr5 xp gp5 vdd vdd pmos_lvt l=84n nfin=128 $ sixteen units
Npg1 gp1 icb0 vbp vdd pmos_lvt l=20n nfin=1 $ gate switch, carries no current
Npg2 gp2 icb1 vbp vdd pmos_lvt l=20n nfin=1 $ gate switch, carries no current
Npg3 gp3 icb2 vbp vdd pmos_lvt l=20n nfin=1 $ gate switch, carries no current
Npg4 gp4 icb3 vbp vdd pmos_lvt l=20n nfin=1 $ gate switch, carries no current
Npg5 gp5 icb4 vbp vdd pmos_lvt l=20n nfin=1 $ gate switch, carries no current
Npz1 gp1 icode0 vdd vdd pmos_rvt l=20n nfin=1 $ holds an unused unit off, low leakage
Npz2 gp2 icode1 vdd vdd pmos_rvt l=20n nfin=1 $ holds an unused unit off, low leakage
Npz3 gp3 icode2 vdd vdd pmos_rvt l=20n nfin=1 $ holds an unused unit off, low leakage
Npz4 gp4 icode3 vdd vdd pmos_rvt l=20n nfin=1 $ holds an unused unit off, low leakage
Npz5 gp5 icode4 vdd vdd pmos_rvt l=20n nfin=1 $ holds an unused unit off, low leakage

* STEERING SWITCHES
Nwn1 vctl up xn vss nmos_slvt l=20n nfin=8 $ sink onto vctl, low threshold for the top of the window, 270 uA of Ion at ss (sizing tables, nmos_slvt 20 nm)
Nwn2 dum upb xn vss nmos_slvt l=20n nfin=8 $ sink into the dummy node, same as its twin
Nwp1 vctl dnb xp vdd pmos_slvt l=20n nfin=12 $ source onto vctl, low threshold for the bottom of the window, 340 uA of Ion at ss (sizing tables, pmos_slvt 20 nm)
Nwp2 dum dn xp vdd pmos_slvt l=20n nfin=12 $ source into the dummy node, same as its twin

* EQUALISER
* The amplifier compares dum with vctl and sets the source diode's current, so
* it holds dum at vctl through the source array. In equilibrium the dummy
* branch carries no net current, which matches the source to the sink. Its
* output is folded into an NMOS mirror because the pair's drains cannot reach
* vbp when vctl is low.
* The cross-coupled pair under the diodes cancels three quarters of their
* conductance. A plain diode load gives a gain near one, which left every
* error in the tail, mirror and reference currents at the input as about
* 40 mV per unit of current ratio.
Nte vbt ib vss vss nmos_lvt l=84n nfin=128 $ sixteen units for the tail reference, wide against mismatch
Ntd vbt vbt vdd vdd pmos_lvt l=84n nfin=128 $ tail reference diode, wide against mismatch
Ntl tl vbt vdd vdd pmos_lvt l=84n nfin=512 $ tail, sixty-four units
Nea oa vctl tl vdd pmos_slvt l=42n nfin=256 $ input pair, low threshold to reach VDD-0.345, wide against offset, weak inversion past gm/ID 18 (sizing tables)
Neb ob dum tl vdd pmos_slvt l=42n nfin=256 $ input pair, low threshold to reach VDD-0.345, wide against offset
Nma oa oa vss vss nmos_slvt l=84n nfin=256 $ diode, low threshold for headroom under the pair
Nmb ob ob vss vss nmos_slvt l=84n nfin=256 $ diode, low threshold for headroom under the pair
Nxa oa ob vss vss nmos_slvt l=84n nfin=192 $ cross-coupled, three quarters of the diode, stays clear of latching with mismatch
Nxb ob oa vss vss nmos_slvt l=84n nfin=192 $ cross-coupled, three quarters of the diode
Nmo vbp ob vss vss nmos_slvt l=84n nfin=360 $ all of the source diode's current, falls as dum rises, ratio sets dum at vctl across the window at tt, ss and ff
* The loop must stay slower than any pulse. A lone UP or DN pulse takes the
* sink or the source out of the dummy branch, and a loop that answered within
* the pulse would move the source current while it is steered onto vctl (see
* the note "Pump source moved during a lone pulse"). The capacitor on dum gives
* the loop a time constant of 1 to 2 ns, so a 200 ps lone pulse moves the
* source by about 1%, and dum still settles within a few nanoseconds.
* The drain of the capacitor is left on its own net, because a drain shorted
* to its source makes the matrix singular in this model.
Ncd dcap vdd dum vss nmos_lvt l=200n nfin=8000 $ dominant pole of the equalising loop, about 3 pF on dum with the rest of the node (slope of dum under a held DN pulse at tt)

* RANGE BIT
* irange takes Nih out of the input diode, so every mirror of ib carries twice
* its current: the sink, the equaliser's tail and, through the equaliser, the
* source. Ratios and filter stay as they are. These devices come last, so the
* devices above keep the mismatch draws of every seed of the spe testbench.
Nih ib gh vss vss nmos_lvt l=84n nfin=4 $ other half of the input diode, same as Nib
Nhg gh irb ib vss nmos_rvt l=20n nfin=8 $ gate switch, carries no current, eight fins so its on-resistance noise adds 0.6% to the pump's at ss (3.7% with one), rvt so that off it takes nothing from ib
Nhz gh irange vss vss nmos_rvt l=20n nfin=1 $ holds the half off, low leakage
Nri irb irange vdd vdd pmos_lvt l=20n nfin=1 $ static control bit
Nrj irb irange vss vss nmos_lvt l=20n nfin=1 $ static control bit

* WIRE LOAD
Cirb irb vss {cwire}
Cgh gh vss {cwire}
Cicb0 icb0 vss {cwire}
Cicb1 icb1 vss {cwire}
Cicb2 icb2 vss {cwire}
Cicb3 icb3 vss {cwire}
Cicb4 icb4 vss {cwire}
Cgn gn vss {cwire}
Cxn xn vss {cwire}
Cxp xp vss {cwire}
Cgs1 gs1 vss {cwire}
Cgs2 gs2 vss {cwire}
Cgs3 gs3 vss {cwire}
Cgs4 gs4 vss {cwire}
Cgs5 gs5 vss {cwire}
Cgp1 gp1 vss {cwire}
Cgp2 gp2 vss {cwire}
Cgp3 gp3 vss {cwire}
Cgp4 gp4 vss {cwire}
Cgp5 gp5 vss {cwire}
Cvbp vbp vss {cwire}
Cvbt vbt vss {cwire}
Cdum dum vss {cwire}
Cdcap dcap vss {cwire}
Ctl tl vss {cwire}
Coa oa vss {cwire}
Cob ob vss {cwire}
Cvctl vctl vss {cwire}

.ends cp
