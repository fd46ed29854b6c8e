# Bias: VDD-referenced outputs under supply ripple

The string sets vsw, vfix and the taps as fixed drops below VDD. Its bottom device Nbot has only 0.12 V of VDS at ss, so its current follows VDD through its drain conductance, and only the string loop corrects that. Above the loop's bandwidth the error reaches the outputs. With only small decoupling, an AC supply-transfer run gave 12% of the ripple on VDD - vsw and 20% on VDD - vfix at 50 MHz at ss (schematic).

vfix now has about 4 pF to VDD and vsw about 2 pF to vfix. A capacitor from vsw straight to VDD would hold only 0.175 V and stay unbiased. The share of the ripple that reaches the drop is now:

| Corner | VDD - vsw, 50 MHz | VDD - vfix, 50 MHz | Worst below 100 MHz |
|---|---|---|---|
| tt | 1.0% | 0.7% | 1.2% at 16 MHz |
| ss | 2.0% | 1.3% | 4.1% at 10 MHz |
| ff | 0.5% | 0.3% | 0.6% at 25 MHz |

The capacitors slow the start-up to about 0.85 µs from the start of a 200 ns supply ramp.

The cell has since moved to a threshold-gap reference with ideal capacitors. Its ripple figures are in the note on the bias cell and loop filter.
