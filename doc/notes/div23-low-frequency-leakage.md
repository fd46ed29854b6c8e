# Wrong ratio at low input frequency: dynamic nodes leak at ss

At ss (0.665 V, 125 °C) with a 1 GHz input the divider read 10 instead of 18 (local transistor run with the ratio-check deck, outbuf driving the first cell). N = 14 at 1 GHz and both ratios at 2 GHz and above were correct. At 1 GHz the last cell's clock stays high or low for 4 ns.

The waveforms of the last cell showed two dynamic nodes giving way. The second-stage node yq of the state flop starts its clock-high phase about 0.15 V low, pulled down through the gate capacitance of the output stage as q falls, and then leaks to 0.35 V within 2.5 ns. The output stage then drives q to an intermediate level. The mod flop's ym leaked in the same way, and m stuck high, so the last cell's mod line asked for a swallow on every cycle and the chain divided as three cells (8 + 2).

Each flop now has keepers that conduct only where the node would otherwise float, so they never fight the stage that switches the node:

- the second-stage node is held high by two series PMOS gated by the first-stage output and by the flop output, which are both low exactly when that node must stay high through the clock-high phase,
- the output is held low through the output stage's own yq NMOS in series with an NMOS gated by the inverted output, and held high by two series PMOS gated by the inverted output and by the clock, which conduct only while the clock is low.

With the keepers ss at 1 GHz divides by 18 correctly. A later change that moved the mod path to slvt devices failed the same run again (counts 6 and 10), because the slvt clock PMOS of the mod flop's first stage let xm leak high while the clock was high, which turned the ym keeper off. That one device is back on lvt and the run reads 18 again. The bottom band at ss sits near 1.8 GHz, so this leaves margin below the lowest frequency the band search visits.
