* VCO
.subckt vco vc b0 b1 b2 b3 vsw vfix byp ck_out div vdd vss

* BIAS FILTER
Xlpf vsw vfix vswf vfixf byp vdd vss bias_lpf

* RING
Xs0 p0 n0 p1 n1 vc vfixf vbn vdd vss ring_stage
Xs1 p1 n1 p2 n2 vc vfixf vbn vdd vss ring_stage
Xs2 p2 n2 p3 n3 vc vfixf vbn vdd vss ring_stage
Xs3 p3 n3 p4 n4 vc vfixf vbn vdd vss ring_stage
Xs4 p4 n4 n0 p0 vc vfixf vbn vdd vss ring_stage

* BANDS
Xb0 p1 n1 b0 b1 b2 b3 vss band_bank
Xb1 p2 n2 b0 b1 b2 b3 vss band_bank
Xb2 p3 n3 b0 b1 b2 b3 vss band_bank
Xb3 p4 n4 b0 b1 b2 b3 vss band_bank
Xb4 p0 n0 b0 b1 b2 b3 vss band_bank

* SWING CONTROL
Xrep vc vfixf vswf vbn vdd vss replica

* OUTPUT
Xse p0 n0 se vdd vss de2se
Xob se ck_out div vdd vss outbuf

* WIRING
Cw0p p0 vss {cwire}
Cw0n n0 vss {cwire}
Cw1p p1 vss {cwire}
Cw1n n1 vss {cwire}
Cw2p p2 vss {cwire}
Cw2n n2 vss {cwire}
Cw3p p3 vss {cwire}
Cw3n n3 vss {cwire}
Cw4p p4 vss {cwire}
Cw4n n4 vss {cwire}
Cwb vbn vss {cwire}
Cws se vss {cwire}
.ends vco
