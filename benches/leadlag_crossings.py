import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import crossings  # noqa: E402
import loop  # noqa: E402
import spice  # noqa: E402

CELLS = ["pfd", "bias"]
PERIOD = loop.PERIOD
START = 1e-9
EDGE = 20e-12
COARSE_STEP = 100e-12  # between the windows around the edges, where the step is held near 1.8 ps
SAMPLE = 0.9  # of the period after the reference edge, where the controller's flops would read the flags
LOAD = 2e-15  # on up, upb, dn and dnb, in place of the pump's switch gates
SKEWS_PS = (0, 10, -10, 20, -20, 25, -25, 30, -30, 35, -35, 40, -40, 50, -50, 60, -60, 70, -70, 80, -80, 100, -100)


class MeasureError(ValueError):
    pass


# CORNERS

def signoff_corners(path=crossings.LIMITS):
    """The specification's corners as (process, vdd, temp, rscale, cscale, cwire), by name."""
    try:
        corners = tomllib.loads(Path(path).read_text())["corner"]
        return {c["name"]: (c["process"].upper(), c["vdd"], c["temp"], c["params"]["rscale"],
                            c["params"]["cscale"], c["params"]["cwire"]) for c in corners}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise MeasureError(f"no corners in {path}: {error!r}") from error


# THRESHOLD

def flags_at(t, lead, lag, times, vdd):
    """(lead, lag) as booleans at each sample time."""
    return [(bool(np.interp(s, t, lead) > vdd / 2), bool(np.interp(s, t, lag) > vdd / 2)) for s in times]


def threshold(skews, flags):
    """(largest skew with the flag clear, smallest skew with it set), both magnitudes in ps.

    skews and flags are for one sign. Every skew past the first one that sets the
    flag must set it too, and zero must leave it clear, or the reading is refused.
    """
    pairs = sorted(zip(np.abs(skews), flags))
    if not pairs or pairs[0][1]:
        raise MeasureError("the flag is set at the smallest skew")
    first = next((k for k, (_, flag) in enumerate(pairs) if flag), None)
    if first is None:
        raise MeasureError(f"the flag is never set up to {pairs[-1][0]:g} ps")
    if not all(flag for _, flag in pairs[first:]):
        raise MeasureError("the flag clears again at a larger skew")
    return pairs[first - 1][0], pairs[first][0]


# DECK

def pwl(edges, vdd):
    points = ["0 0"]
    for edge in edges:
        for time, level in ((edge - EDGE / 2, 0), (edge + EDGE / 2, vdd),
                            (edge + PERIOD / 2 - EDGE / 2, vdd), (edge + PERIOD / 2 + EDGE / 2, 0)):
            points.append(f"{time:.6e} {level}")
    return "PWL(" + " ".join(points) + ")"


def deck(c, skews):
    # Below 0 C the PFD stalls at the windows' 1.8 ps, so cold corners take half of it, as in the loop bench.
    scale = loop.STEP_RETRIES[loop.COLD_ATTEMPT] if c["temp"] < 0 else 1.0
    ref = START + PERIOD * np.arange(len(skews))
    div = ref + np.asarray(skews) * 1e-12
    stop = ref[-1] + PERIOD
    windows = loop.fine_windows(np.asarray(skews) * 1e-12, START)
    return f"""pfd lead and lag against the skew of div after ref
.include {spice.env('SIGNOFF_HEADER')}
.include {spice.env('SIGNOFF_NETLIST')}
Vdd vdd 0 {c['vdd']}
Vref ref 0 {pwl(ref, c['vdd'])}
Vdiv div 0 {pwl(div, c['vdd'])}
Xbias ib vsw vfix vpre 0 0 vdd vdd 0 bias
Nib ib ib 0 0 nmos_lvt l=84n nfin=8
Xpfd ref div up upb dn dnb lead lag vfix vdd 0 pfd
Cup up 0 {LOAD}
Cupb upb 0 {LOAD}
Cdn dn 0 {LOAD}
Cdnb dnb 0 {LOAD}
.ic v(xpfd.uq)=0 v(xpfd.dq)=0
{loop.step_control(windows, scale)}
.options method=trap klu
.save v(lead) v(lag)
.control
tran 5e-12 {stop:.6e} 0 {COARSE_STEP:.1e}
wrdata leadlag.dat v(lead) v(lag)
quit
.endc
.end
""", ref


def step(c, folder):
    text, ref = deck(c, SKEWS_PS)
    spice.run(text, "leadlag", folder, allow=loop.OP_WARNINGS)
    t, (lead, lag) = spice.read_wrdata(folder / "leadlag.dat", 2)
    flags = flags_at(t, lead, lag, ref + SAMPLE * PERIOD, c["vdd"])
    skews = np.array(SKEWS_PS)
    print("# skew ps: lead lag  " + "  ".join(f"{s:+d}:{int(a)}{int(b)}" for s, (a, b) in zip(SKEWS_PS, flags)))
    found = {}
    for sign, name in ((1, "positive"), (-1, "negative")):
        side = [k for k, s in enumerate(skews) if s * sign > 0 or s == 0]
        for flag, label in ((0, "lead"), (1, "lag")):
            values = [flags[k][flag] for k in side]
            if any(values):
                low, high = threshold(skews[side], values)
                found[name] = (label, low, high)
                print(f"# div {'after' if sign > 0 else 'before'} ref: {label} set from {high:g} ps, clear at "
                      f"{low:g} ps")
    # ref leading (div after it) must set lead, and div leading must set lag
    if found.get("positive", ("",))[0] != "lead" or found.get("negative", ("",))[0] != "lag":
        raise MeasureError(f"expected lead for div after ref and lag for div before it, got {found}")
    spice.figure("threshold_after_ps", found["positive"][2], "{:g}")
    spice.figure("threshold_before_ps", found["negative"][2], "{:g}")
    return []


if __name__ == "__main__":
    crossings.CROSSINGS.update(signoff_corners())
    crossings.main(step, CELLS, "leadlag", 5)
