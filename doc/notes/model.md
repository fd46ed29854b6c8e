# Phase-domain model

The model in model/ turns the block benches' measurements at one corner into the loop, noise and jitter figures, and predicts the loop's cycles for comparison with the transistors.

- **Linear loop** (loop.py). The pump gain is the mean of the up and down currents over 2π, the filter is C2, R and C1 to VDD, and the PFD's sampling is half a reference period of delay. It gives crossover, phase margin, the half-power bandwidth and peaking, and the error transfer.
- **Trim** (trim.py). The band search and the pump trim as the controller runs them. A count is read as the floor or the ceiling of its exact value, so each N is evaluated at every count difference the two phases allow, and the worst bandwidth and phase margin are kept.
- **Cycle model** (cycle.py). A tristate PFD with a reset width, unequal pump currents, the filter and a tuning curve, event by event. Between events the filter's two voltages are solved in closed form and the oscillator's phase is integrated by 3-point Gauss-Legendre quadrature, so the step size only sets the quadrature's sub-intervals.
- **Noise** (noise.py). Ring noise from one node's ISF in rad/C and its noise current over the cycle, for ten equivalent nodes. The pump, the filter resistor and the reference each reach the output through their own transfer, and the jitter is integrated from 10 kHz to 100 MHz.
- **Supply ripple** (jitter.py). dj_pp = p·A/(π·VDD·fm)·|E(j2π·fm)| with the worse of the static and ripple pushing.
- **Corner figures** (predict.py). evaluate() validates the model bench's measurements and returns bw_min_mhz, bw_max_mhz, pm_min_deg, rj_ps and dj_pp_ps with a row for each N. With mode "ref100" it runs the 100 MHz reference mode on the same measurements (section below).

## 100 MHz reference mode

The mode shares the ring, the bands and the filter with the integer mode, so the model runs it on the same measurements with its own reference, ratios, pump and trim rule:

| Item | Integer mode | 100 MHz mode |
|---|---|---|
| Reference, sampling delay | 250 MHz, 2 ns | 100 MHz, 5 ns |
| Ratios | 14 to 18 | 35 to 45 |
| Band search | against N·250 MHz | against N·100 MHz, the same search and band step |
| Trim counts | 64 cycles at ratio N, target 64 | 32 cycles at ratio 16, target 2N (search 16 cycles, target N) |
| Rule | 8 + icode = 294/delta | 8 + icode = 677·N/(64·delta), as (2·677·N + 64·delta) // (128·delta) |
| Pump | (8 + icode)·Iu | (8 + icode)·Iu with the range bit set, about 2·Iu |
| Codes the rule may pick | 6 to 21 | 8 to 28 |

At ratio 16 the count difference no longer carries 1/N, so the rule takes N in, and Icp·Kv/N stays near one value over N. The constant aims at 0.92 of the design point's Icp·Kv/N (design review R24): with the design unit of 1.5 uA and a window of 0.2 V, 677/64 gives 0.9198. The architecture's Modes section sets the aim, because 6 MHz and 45° both hold over the corners only for gains from 0.68 to 1.16 of the design gain, and the review allows ±24% of spread about it. after_trim_ref100() gives each row's gain against the design point's as well as its bandwidth and margin.

ref100_inputs() builds the mode's inputs from the integer mode's:

- The pump's unit, up/down ratio and noise are those measured with the range bit set, and are refused when missing.
- N = 35, 40 and 45 have the outputs of N = 14, 16 and 18, so they take those ratios' bias network noise and sensitivities as they are. A ratio between two integer ratios' outputs (3.6 GHz, for example) takes the larger of their two bias network densities at each offset and the nearer one's sensitivities. The sensitivities are printed only, except df/dvc, which is the mode's own.
- The local Kv of every ratio comes from the quadratic through the band's three measured tuning points, read at the ratio's own lock vc, as for the integer ratios.
- The reference floor is -150 dBc/Hz at 100 MHz, an assumed figure, since no reference is specified. The reference term goes with N², so at equal loop transfer the mode's reference jitter is 2.5 times the integer mode's.
- The ring's noise, the resistor and the PFD reset width are the integer mode's. The pump's duty in lock follows the 100 MHz period.

## Assumptions

| Quantity | Value | Why |
|---|---|---|
| Reference phase noise | -150 dBc/Hz, flat, at 250 MHz and at 100 MHz | no reference is specified |
| η in the ring equation | 0.75 | the usual value for a ring stage |
| Vchar in the ring equation | 47 mV | the budget's bracket of about 18 at 0.665 V |
| Ring noise at other N | scaled as f0² from the ISF run's frequency | the bands change the node capacitance, as in the ring equation |
| Lock vc | on the line between the two taps' frequencies | only the taps are counted |
| Search count | at the mean of the two taps' frequencies | the search holds vc at the middle tap |
| Halves in the trim rule | rounded up, (2·294 + delta) // (2·delta) | integer division in the controller |
| Pump on-time in lock | reset width plus the static error from the up/down ratio | charge balance per cycle |

The ring equation is printed beside the ISF result and does not enter the figures.

## Problems met

- **Euler step in the first settling prediction.** The first prediction stepped the filter and phase by Euler at 1 ps and was off by up to 0.4 ps from the exact solution over 64 cycles from a 100 ps lag (tt filter, Kv 4.6 GHz/V). The cycle model solves the filter exactly, and a 1 ps, 20 ps and 0.05 ps quadrature step now agree to far below 0.1 ps.
- **Cancellation at large R.** With R of 1 PΩ (the one-cycle hand test, where C2 alone keeps the charge), d_final·(1 - e^(-t/τ)) lost six digits. The filter uses expm1.
- **Test tolerances in seconds.** pytest.approx keeps an absolute tolerance of 1e-12 unless abs is given, which passes any error below a picosecond. A reference path with N in place of N² passed until every model test gave abs=0.
- **-3 dB against half power.** The closed-form bandwidth of a second-order loop is the half-power frequency, 0.13% above the -3 dB point that the first sizing script used. The model uses half power.
