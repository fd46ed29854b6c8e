# PFD lead and lag threshold over corners

The lock detector counts reference cycles with neither lead nor lag. The PFD sets lead when div comes after ref by more than its threshold and lag when div comes first. The first PFD sampled up and dn with a copy of the reset path plus a margin, and its threshold was first measured at tt alone (27 to 33 ps). The current one samples each flop's output, delayed through a copy of the ring's fixed load, on the other flop's edge.

## How it runs

`make crossings-leadlag` (benches/leadlag_crossings.py) runs the PFD cell with its own bias cell, which gives it vfix, at the four signoff corners and the four crossings of the note "Crossings". One transient steps div against ref through 0, ±10, ±20, ±25, ±30, ±35, ±40, ±50, ±60, ±70, ±80 and ±100 ps, one reference cycle each, with ideal 20 ps edges and 2 fF on up, upb, dn and dnb in place of the pump's switch gates. The flags are read at 0.9 of the period after each reference edge. The step is held near 1.8 ps around the edges (half of that below 0 °C, as in the loop bench). The script fails a corner when the flag is set at zero skew, clears again at a larger skew, is never set, or when the flag on either side is the wrong one. The spe bench measures the same threshold to 1.25 ps with the pump as the load (note "PFD lock window from the ring's load bias").

## Results

Schematic (transistor) runs of the PFD cell. Each entry is the largest skew that left the flag clear and the smallest that set it, the same on both sides at every crossing. The old PFD, with its window from copies of the reset path, is given beside.

| Crossing | lead and lag (ps) | Old PFD (ps) | CPU (s) |
|---|---|---|---|
| ss_cold_r0.8 | 60 to 70 | 35 to 40 | 141 |
| ss_hot_r0.8 | 70 to 80 | 40 to 50 | 77 |
| ff_hot_r1.2 | 50 to 60 | 30 to 35 | 62 |
| ff_cold_r1.2 | 50 to 60 | 20 to 25 | 120 |

The CPU figures are of the new PFD with its bias cell, beside other workers' runs. With the final PFD only the crossings were run here. At the signoff corners the spe bench gives the same threshold with the pump as the load: 50 to 51 ps at ff, 55 to 60 ps at tt, 70 to 72 ps at ss and 79 to 81 ps at ss_wire2x. The old PFD gave 20 to 25, 30 to 35, 40 to 50 and 70 to 100 ps there on this script's grid. With the old PFD's inputs swapped in a scratch copy of the script (tt), the first set flag on the side where div comes after ref was lag, and the script failed the corner.

## What it means

The window now lies between 50 and 81 ps at every corner and crossing. It still follows the process, because its delay is a copy of the ring's fixed load and not of the ring's period, and it still grows with the wire load, by about 9 ps from ss to ss_wire2x. The passives move it little: the two crossings at 0.8 of the resistors read as ss, and the two at 1.2 as ff.
