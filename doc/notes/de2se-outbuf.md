# Clock output path: de2se, outbuf and ctl_buf

## Design

The ring's outputs sit between VDD and VDD - 175 mV, so de2se takes them on NMOS gates. A PMOS pair would have under 100 mV of source-gate voltage there and would not conduct. Two mirror amplifiers of opposite sense turn the differential swing into two rail-to-rail phases, oa following inp and ob following inn. Each ring output drives one pair device whose drain is a diode node and one whose drain is an amplifier output, so both ring outputs see the same load of 1.3 fF at tt.

Each amplifier alone gives a duty cycle 2 to 4% short of 50%, because its balance level (VDD - VSG of the 12-fin diode, about 0.30 V at tt) is not exactly the trip point of the inverter after it. The error is the same in both phases, so a weak cross-coupled inverter pair between the two inverted phases (ia, ib) pulls their crossings together and cancels most of it. With 8-fin mirror diodes the balance level is lower and a single amplifier gives only 35 to 37%, which the latch cannot fully recover (48.0 to 48.8%).

The tails are NMOS devices with their gates at VDD, working in triode, which keeps de2se free of a bias line. They carry about 180 µA each at tt and follow the corner by roughly ±40%.

outbuf is an input inverter (4 fins a side) driving two separate inverters: 12 fins a side for ck_out into the forwarding driver (24-fin inverter and 10 fF), and 3 fins a side for the first 2/3 divider cell. Both outputs have the sense of the input. At 4 GHz ck_out rises in 18 ps and falls in 14 ps (20 to 80%) at tt, 27 and 19 ps at ss, 13 and 11 ps at ff.

ctl_buf is two inverters of 2 and 4 fins a side on rvt devices, a little lighter than the kit's BUFx2 cell (2 then 6 fins), so control bits reach the analog blocks with standard-cell edges. Its delay is 18 ps for both edges at tt from a 1 kΩ source into 2 fF.

## Ports

| Cell | Ports | Function |
|---|---|---|
| de2se | inp inn out vdd vss | out is high while inp is above inn |
| outbuf | in out div vdd vss | out and div follow in |
| ctl_buf | a y vdd vss | y follows a |

## Results

Transistor-level runs of de2se followed by outbuf. Each input is a sine of 175 mV peak to peak centred at VDD - 87.5 mV, in antiphase, through 100 Ω with 50 fF on each input node. ck_out carries a 24-fin inverter and 10 fF, and div a 2-fin inverter. Duty cycle is measured at ck_out at VDD/2 over ten cycles. Delay runs from the rising zero crossing of inp - inn to the rising edge of ck_out. Current is the mean supply current of de2se and outbuf over whole cycles (the loads have their own supply). The frequencies are scaled by 0.75 at ss and 1.25 at ff.

| Corner | Frequency (GHz) | Duty at ck_out (%) | Duty at div (%) | Delay (ps) | Current (µA) |
|---|---|---|---|---|---|
| tt | 2.4 | 49.97 | 50.17 | 54.8 | 380 |
| tt | 4.0 | 50.17 | 50.48 | 46.4 | 401 |
| tt | 6.9 | 50.54 | 51.11 | 40.4 | 441 |
| tt | 8.3 | 50.71 | 51.41 | 38.9 | 460 |
| ss | 1.8 | 50.04 | 50.34 | 70.0 | 261 |
| ss | 3.0 | 50.24 | 50.78 | 60.3 | 276 |
| ss | 4.0 | 50.40 | 51.14 | 56.2 | 288 |
| ss | 5.2 | 50.58 | 51.55 | 53.2 | 303 |
| ss | 6.2 | 50.69 | 51.90 | 51.5 | 315 |
| ss | 6.9 | 50.73 | – | 50 | 324 |
| ss | 8.3 | 50.74 | – | 49 | 339 |
| ff | 3.0 | 50.04 | 50.07 | 44.2 | 553 |
| ff | 4.0 | 50.15 | 50.23 | 39.7 | 568 |
| ff | 5.0 | 50.27 | 50.37 | 36.9 | 583 |
| ff | 8.6 | 50.72 | 50.90 | 31.8 | 638 |
| ff | 10.4 | 50.94 | 51.17 | 30.5 | 665 |

At 4 GHz and tt, de2se and outbuf draw 401 µA together, or 0.28 mW, against a budget of 1.0 mW for de2se and the buffer. Every run toggled once per input cycle.

The same check was run off the signoff corners:

| Case | Frequency (GHz) | Duty at ck_out (%) |
|---|---|---|
| ss models, 0.665 V, -40 °C | 1.8 / 4.0 / 6.2 | 49.86 / 50.09 / 50.36 |
| ff models, 0.665 V, 125 °C | 3.0 / 4.0 / 10.4 | 50.49 / 50.70 / 51.86 |
| ss, wire loads doubled | 4.0 / 6.2 | 50.62 / 51.02 |
| input swing 120 mV (tt 4.0, ss 6.2, ff 10.4) | | 49.67 / 50.24 / 50.24 |
| input swing 250 mV (tt 4.0, ss 6.2, ff 10.4) | | 50.37 / 50.76 / 51.11 |

## Mismatch

A threshold offset of 3σ (17 mV) on one 12-fin pair device moves the duty cycle by about 1.5% at every corner, and 35 mV on one 3-fin inverter NMOS moves it by 1.5% too. Offsets on devices of both amplifiers partly cancel. A rough sum over the pairs, mirrors and inverters gives σ near 1.7%, so a 3σ die can leave the ±3% window. No seeded run was made. Longer or wider pair devices and mirrors are the remedy if a seeded check shows the spread.
