* Analog part of the PLL, every block on transistors
.subckt saiga_analog ref ck_out div_clk lead lag vc b0 b1 b2 b3 icode0 icode1 icode2 icode3 icode4 irange
+ ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 ndiv5 div_rst psel0 psel1 psel2 pre_vc pre_fil loop_en bias_byp vdd vss

* PHASE DETECTOR AND PUMP
Xpfd ref div_clk up upb dn dnb lead lag vfix vdd vss pfd
Xcp up upb dn dnb vctl ib icode0 icode1 icode2 icode3 icode4 irange vdd vss cp
Xbias ib vsw vfix vpre psel0 psel1 psel2 vdd vss bias

* FILTER
Xlf vctl vc vpre loop_en pre_vc pre_fil vdd vss lf

* OSCILLATOR AND DIVIDER
Xvco vc b0 b1 b2 b3 vsw vfix bias_byp ck_out div vdd vss vco
Xdiv div div_clk ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 ndiv5 div_rst vdd vss divider

* WIRING
Cwup up vss {cwire}
Cwupb upb vss {cwire}
Cwdn dn vss {cwire}
Cwdnb dnb vss {cwire}
Cwvctl vctl vss {cwire}
Cwib ib vss {cwire}
Cwvsw vsw vss {cwire}
Cwvfix vfix vss {cwire}
Cwvpre vpre vss {cwire}
Cwdiv div vss {cwire}
.ends saiga_analog
