# Programmable divider

The divider is a Vaucher chain of four TSPC 2/3 cells with the extended-range gates, covering N = 8 to 31 from a 5-bit binary code. The product uses N = 14 to 18. Each cell divides its input by 2, or by 3 once in a whole division cycle when its p bit is set and its mod input is active. The last active cell asks for its swallow on every one of its own cycles, so the mod request travels from the slowest cell back to the fastest and is retimed by each cell's own clock on the way.

## Cell

Each div23 holds two TSPC flip-flops clocked by fin, both on the rising edge:

- the state flop, q+ = not(q or m·p), whose first stage is an AOI21,
- the mod flop, m+ = not(modin) and q, whose first stage is a NOR2.

fout is q through two inverters and modout is m inverted, so the mod lines are active low. The first stages see q only through two or three gates (qd, qbd), because a TSPC first stage discharges as soon as an input rises and q would otherwise reach it before the second stage has evaluated. In every stack the clock device sits next to the dynamic node. Keepers hold the second-stage nodes and both outputs in the phases where they would float, which the last cell needs at the lowest band (see the note on low-frequency leakage). rst, active high, forces qd and qbd high and pulls q and m low, so the whole chain rests with every clock low and every mod line inactive.

## Extended range

With ndiv4 high all four cells are active and N = 16 + 8·ndiv3 + 4·ndiv2 + 2·ndiv1 + ndiv0. With ndiv4 low the third cell's mod input is forced active and the last cell's p bit is forced low, so the first three cells form the chain and N = 8 + 4·ndiv2 + 2·ndiv1 + ndiv0 (ndiv3 must then be high). fout is the inverted mod line of the first cell, a pulse one input period wide whose rising edge is retimed by the first cell's clock.

| N | ndiv4..0 | Active cells |
|---|---|---|
| 14 | 01110 | 3 |
| 15 | 01111 | 3 |
| 16 | 10000 | 4 |
| 17 | 10001 | 4 |
| 18 | 10010 | 4 |

## Ports

| Subcircuit | Ports | Function |
|---|---|---|
| div23 | fin fout modin modout p rst vdd vss | fin divided by 2, or by 3 once per cycle; modin and modout active low |
| divider | fin fout ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 rst vdd vss | fout pulses once every N input cycles; rst high holds the chain |

## Ratio check

The ratio check runs the divider on transistors with outbuf driving the first cell, as in the product. A pulse source with 20 ps edges drives outbuf's input through 200 Ω, and outbuf's ck_out carries 15 fF. The program bits come from DC sources behind 2 kΩ, a ctl_buf's output resistance at tt, with {cwire} on each bit, and rst from a PWL source through 1 kΩ and a ctl_buf. fout carries 1 fF. (The program bits had ctl_bufs of their own until these were found to be a tenth of the deck's transistors for bits that never switch.) Each of N = 14 to 18 runs at 4 GHz and at 1.2 times the top band's highest frequency for 3.2·N input cycles after rst falls. The count is the number of input rising edges in each whole output period after the first output edge, and the error is the largest |count - N| over every period of every run. A run whose output gives fewer than two edges counts as off by N.

The top frequency is 8.3 GHz at tt, ss and ss_wire2x, and 10.4 GHz at ff. The slow corners keep the tt figure, although their top band is lower. ff allows a quarter more than tt for the spread of the transistors and the band capacitors. Every deck sets rshunt because the divider has no operating point at -40 °C without it (see the note on the ff operating point).
