# Pump range bit

The 100 MHz reference mode needs about 2.5 times the integer mode's pump current on the same filter, so the pump gets a range bit that doubles its unit: Icp = (8 + icode)·Iu·(1 + irange).

## Design

The input diode on ib is split into two halves of four fins, Nib and Nih. With irange low both are diodes and the pump is the one we had. With irange high Nhg disconnects the gate of Nih and Nhz holds it off, so Iu flows through four fins and every mirror of ib carries twice its current. That is the sink, the equaliser's tail and, through the equaliser, the source diode and the source. All the ratios stay as they were, so the equaliser balances the same way. The diode works in weak inversion, where its gm follows its current and not its fins, so the gate filter's pole (Rgf, Cgf and the diode) does not move either.

| Port | Direction | Function |
|---|---|---|
| irange | in | high doubles the current of each unit, low in the integer mode |

The range devices come last in the cell, so the spe testbench draws the same offsets for every device above them. Only Nib's draw changes (four fins in place of eight), and the filter's switches, which come after the pump, draw the next numbers of each seed.

We also looked at a second copy of the sink and source arrays switched in by irange. It needs about 38 more devices and puts twice the drain capacitance on xn and xp in the integer mode too. In a scratch copy with both arrays doubled (ss, vctl = 0.12 V, DC sink current with UP held) it gave 67.2 µA against 65.0 µA from the split diode, against 91.3 µA ideal, so the current density of the sink is not what limits the compliance.

## Integer mode

Against the cell before the range bit (commit c3a1fec), with irange tied low:

- pumpq at tt, ss, ff and ss_wire2x (transistors, schematic): every charge and Iu at icode 6 and 21 and three vc, and the pulse trains, within 0.13%.
- Pump noise at ss (model bench's pump noise deck, icode 21, vctl 0.1694 V): 3.316e-22 A²/Hz against 3.298e-22, as the white level of equal power from 10 kHz to 10 MHz. The difference is Nhg's on-resistance noise.
- spe testbench at tt, both runs side by side on the same machine: worst_ps 10.24 against 10.49 ps, nominal_ps 5.60 against 5.62 ps. The six nominal cases agree within 0.08 ps. Seed by seed the errors differ by up to 0.99 ps (standard deviation 0.39 ps), because Nib and Nih draw new offsets and the filter's switches draw shifted ones.

## Doubled range

pumpq with irange high (transistors, schematic, one 100 ps UP-only and one DN-only pulse, vctl held). Compliance is Icp against (8 + icode)·2 times the bias cell's current, as the integer mode's is read.

| Corner | icode 28 at VDD - 0.545 V | icode 28 at VDD - 0.345 V | icode 8 at VDD - 0.545 V | Integer mode, icode 21 at VDD - 0.545 V |
|---|---|---|---|---|
| tt | -13.3% | -1.3% | -8.4% | -7.6% |
| ss | -27.8% | -3.8% | -16.9% | -13.9% |
| ff | -8.0% | +0.4% | -5.2% | -4.8% |
| ss_wire2x | -27.9% | -4.0% | -17.0% | -14.1% |

The compliance at the bottom of the window is missed in the doubled range. At ss and vctl = 0.12 V, 65 µA through the steering switch Nwn1 drops 61 mV (about 0.94 kΩ), which leaves the sink 59 mV, under two thermal voltages at 125 °C, so it is well out of saturation. The current at the lock points is what the loop sees, and the model takes it from iu_ref100. A wider Nwn1 and Nwn2 would mend it, but they would also load the PFD's up and upb and change the charge that the switches inject in the integer mode, so they are left as they are. No locked row holds the compliance, and the pending row pump-compliance still quotes the integer mode alone.

The equaliser holds dum at vctl in the doubled range (DC sweep of the pump and its bias cell with both halves steered into dum, vctl from VDD - 0.545 to VDD - 0.345 V in 25 mV steps). dum - vctl lies between -2.3 and +8.3 mV for icode 8 and 28, largest at ss and the lowest vc, against -1.5 to +5.4 mV for icode 21 with irange low. The charges of the UP-only and the DN-only pulse agree within 3.9% at the lowest vc (ss, icode 28) and within 0.9% at the middle and highest vc, and a train of eight pulses at the middle vc moves by at most 0.26%.

The unit that the model takes in this mode is iu_ref100, the mean of the up and down currents of icode 8 and 28 each divided by 2·(8 + icode), so Icp = 2·(8 + icode)·iu_ref100. It is read at the lock vc of N = 16 from the corner's model parameter set (tests/cases/logic_params_CORNER.json), where the model bench reads iu.

| Corner | vctl | iu_ref100 | up_to_down_ref100 | iu of the integer mode |
|---|---|---|---|---|
| tt | 0.2437 V | 1.4387 µA | 1.00220 | 1.4755 µA |
| ss | 0.1694 V | 1.1087 µA | 0.99944 | 1.1851 µA |
| ff | 0.2861 V | 1.8299 µA | 0.99812 | 1.8632 µA |
| ss_wire2x | 0.2670 V | 1.2091 µA | 1.00760 | 1.2589 µA |

With Nih held in the diode (Nhg's gate on vdd and Nhz's on vss, scratch copy, tt) iu_ref100 reads 0.7351 µA, half its value, and the spe testbench's nominal Icp of icode 28 at the middle vc falls from 106.8 to 54.5 µA.

## Noise and settling

Pump noise with both halves on (model bench's pump noise deck at each corner's N = 16 lock vc, irange high through a scratch copy of the deck), white level of equal power from 10 kHz to 10 MHz:

| Corner | icode 21, irange low | icode 28, irange high | Slow part, irange high |
|---|---|---|---|
| tt | 5.78e-22 A²/Hz | 2.61e-21 A²/Hz | 95.6% |
| ss | 3.32e-22 A²/Hz | 9.60e-22 A²/Hz | 93.3% |
| ff | 9.27e-22 A²/Hz | 4.47e-21 A²/Hz | 96.7% |
| ss_wire2x | 3.88e-22 A²/Hz | 1.61e-21 A²/Hz | 94.0% |

Divided by the square of the units in Icp, the doubled range is 22 to 53% quieter than icode 21 with irange low. The devices behind the gate filter fall by 20 dB or more between the loop's band and 1 GHz, except some that carry at most 1.4% of the total (ss), against 1.7% in the integer mode. At ff the deck's operating point failed at exactly 0.2861 V with irange high and solved 0.7 mV either side, so the ff figure is at 0.2868 V.

The sink's settling after a code change is unchanged (ss, sink and source both into dum, sink and source currents metered in a scratch copy):

| Step | Within 1% | Within 0.1% |
|---|---|---|
| icode 13 to 21, irange low | 25 ns | 180 ns |
| icode 20 to 28, irange high | at once | 150 ns |
| icode 8 to 28, irange high | 50 ns | 250 ns |
| irange low to high at icode 28 | 310 ns | 490 ns |

A change of irange moves gn by about 30 mV through the diode's 1/gm into Cgf, so it takes longer than a code change. It comes with a mode write, which restarts the sequence, so it has settled within the band search, before the trim and the close.

## Static phase error

The spe testbench runs icode 28 with irange high beside icode 6 and 21, in the nominal search at the three vc and in the 20 seeds at the highest vc alone. With every seed at all three vc, at every corner, its worst seed lay at the highest vc, and it stayed inside the worst of icode 21:

| Corner | icode 28, low vc | middle vc | high vc | icode 21, worst |
|---|---|---|---|---|
| tt | -7.80 ps | -7.86 ps | -8.44 ps | -10.33 ps |
| ss | -5.01 ps | -8.90 ps | -10.23 ps | -12.12 ps |
| ff | -6.57 ps | -6.62 ps | -6.80 ps | -8.14 ps |
| ss_wire2x | -5.53 ps | -10.65 ps | -12.09 ps | -14.99 ps |

Those runs had one lvt fin in Nhg. With the cell and the bench as committed, worst_ps is 10.24 ps at tt, 12.12 ps at ss, 8.15 ps at ff and 14.61 ps at ss_wire2x, each set by icode 21 at seed 8 or 20, and the doubled range's worst is 8.44, 10.23, 6.83 and 11.97 ps.

## CPU time

The spe testbench at tt took 629 s of CPU against 520 s before, both run at once on a machine with a load average of 9 to 11 on eight cores. The seed decks grew from 377 to 458 s and the nominal run from 43 to 67 s. At ss it took 591 s, at ff 695 s (853 s of wall time, close to the bench's 15 minutes on that loaded machine) and at ss_wire2x 555 s. pumpq now takes about 290 to 320 s of CPU a corner, against 140 to 150 s, and is not run in CI.

## Design failures met

- **Gate switch noise.** With one lvt fin in Nhg, its on-resistance noise reached the mirror through Nih's gate and raised the integer mode's pump noise by 3.7% at ss. Four lvt fins cut that to 1.1% but leaked enough from ib with irange high to take 0.35% off iu_ref100. Eight rvt fins add 0.55% and take nothing measurable.
- **Spe testbench past its time limit.** With icode 28 at the three vc in every seed deck (nine cases), the run at ff did not finish within the bench's 15 minutes on the loaded machine. The seeds now run the doubled range at the highest vc alone.
