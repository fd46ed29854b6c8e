# PFD lead and lag threshold over corners

The lock detector counts reference cycles with neither lead nor lag. The PFD sets lead when div comes after ref by more than its threshold and lag when div comes first, by sampling up and dn with a copy of the reset path plus a margin. The threshold was first measured at tt alone (27 to 33 ps) and inferred at the slow corners from the co-simulated settling runs' lock times.

## How it runs

`make crossings-leadlag` (benches/leadlag_crossings.py) runs the PFD cell alone at the four signoff corners and the four crossings of the note "Crossings". One transient steps div against ref through 0, ±10, ±20, ±25, ±30, ±35, ±40, ±50, ±60, ±70, ±80 and ±100 ps, one reference cycle each, with ideal 20 ps edges and 2 fF on up, upb, dn and dnb in place of the pump's switch gates. The flags are read at 0.9 of the period after each reference edge. The step is held near 1.8 ps around the edges (half of that below 0 °C, as in the loop bench). The script fails a corner when the flag is set at zero skew, clears again at a larger skew, is never set, or when the flag on either side is the wrong one.

## Results

Schematic (transistor) runs of the PFD cell. Each entry is the largest skew that left the flag clear and the smallest that set it.

| Corner | div after ref, lead (ps) | div before ref, lag (ps) | CPU (s) |
|---|---|---|---|
| tt | 30 to 35 | 30 to 35 | 101 |
| ss | 40 to 50 | 40 to 50 | 75 |
| ff | 20 to 25 | 20 to 25 | 130 |
| ss_wire2x | 70 to 80 | 80 to 100 | 75 |
| ss_cold_r0.8 | 35 to 40 | 35 to 40 | 72 |
| ss_hot_r0.8 | 40 to 50 | 40 to 50 | 73 |
| ff_hot_r1.2 | 30 to 35 | 30 to 35 | 69 |
| ff_cold_r1.2 | 20 to 25 | 20 to 25 | 129 |

With the PFD's inputs swapped in a scratch copy of the script (tt), the first set flag on the side where div comes after ref was lag, and the script failed the corner.

## What it means

The window is centred, and it is the same on both sides within the sweep's grid except at ss_wire2x. It follows the process and the wire load, from 20 to 25 ps at ff to 70 to 100 ps at ss_wire2x. The settling runs' lock times had put it at 54 to 81 ps at ss and ss_wire2x, which agrees at ss_wire2x and overstates it at ss.

The sampling clock is a copy of the reset path plus four long-gate and two short inverters, so it slows with the reset path. ss_wire2x differs from ss only by the doubled wire load, and it moves the threshold from 40 to 50 ps to 70 to 100 ps, so the sampling chain's margin grows with the wire load faster than the reset path does. The controller then asserts lock with up to about 80 ps of phase error at ss_wire2x. No row of the specification bounds the lock detector's window, and lock itself (settle_err_ps, at most 16.7 ps) does not depend on it. We keep the spread as an open item (lead-lag-threshold) until the sampling margin is taken from a delay that tracks less with the corner.
