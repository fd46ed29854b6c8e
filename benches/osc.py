"""Oscillator bench: every band at both ends of the control window."""

import csv
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
import wave  # noqa: E402

BANDS = 16
WINDOW = {"fast": 0.545, "slow": 0.345}  # VSG = VDD - vc
WINDOW_V = WINDOW["fast"] - WINDOW["slow"]
COVER = (3.5, 4.5)  # GHz
TARGET = 4.0  # GHz
PSEL = 4
STEPS_PER_CYCLE = 50
# Steps of 4 ps and more stall ASAP7 transients ("timestep too small") at random
# points, so the step is capped at 3 ps. A stalled run is repeated at the next
# smaller step of the ladder, which then caps the rest of the bench. At ff most
# runs stall at 3 ps and none that we tried at 2 ps, while halving had left the
# whole bench at 1.3 ps, far finer than 50 steps a cycle.
STEP_LADDER = (3e-12, 2e-12, 1.5e-12, 1e-12)
MAX_STEP = STEP_LADDER[0]
STEP_CAP = [MAX_STEP]  # lowered for the rest of the bench once a run stalls
SETTLE = 2  # cycles dropped after the kick
MEASURE = 4  # cycles measured
MARGIN = 0.05  # share by which a frequency may miss its prediction
SPAN = 0.8  # first guess of slow over fast
SETTLED = 0.003  # largest period change between the two halves of the measurement
FIRST_GUESS = (8e9, 0.25)  # Hz and margin for the fastest band
SWING = 0.175
STAGES = 5
ATTEMPTS = 10  # runs of one point, over every start, step and length
OP_WARNINGS = (r"^Warning: singular matrix",)  # shorted decoupling devices during gmin stepping
# The operating point of the ring with the bias cell failed (NaN) for some bands
# at tt and ff with the default gmin of 1e-12; 1e-10 S leaves at most 70 pA on
# a junction, far below any current in these circuits.
OPTIONS = ".options method=trap gmin=1e-10"
# Without a nodeset of every node the first Newton solve meets a singular
# matrix in the bias cell, and gmin stepping then took 900 to 3000 iterations.
# Source stepping alone finds the same point (within 1 uV) in 350 to 650, so a
# deck whose nodeset fails tries it before gmin stepping.
STEPPING = {"source": " gminsteps=0", "gmin": ""}


class MeasureError(ValueError):
    pass


# MEASUREMENTS

def settled_frequency(t, v, level, settle=SETTLE, cycles=MEASURE, tolerance=SETTLED):
    """Mean frequency over the last cycles periods of rising crossings.

    The first settle periods are never used. The two halves of the measured
    periods must agree within tolerance, so a ring still settling raises.
    """
    rises = wave.crossings(t, v, level, "rise")
    if rises.size < settle + cycles + 1:
        raise MeasureError(f"{max(rises.size - 1, 0)} periods, {settle + cycles} needed")
    rises = rises[-(cycles + 1):]
    periods = np.diff(rises)
    half = cycles // 2
    early, late = periods[:half].mean(), periods[half:].mean()
    if abs(late - early) > tolerance * late:
        raise MeasureError(f"period moves from {early:.5g} s to {late:.5g} s, not settled")
    return cycles / (rises[-1] - rises[0]), (rises[0], rises[-1])


def window_mean(t, v, start, stop):
    """Mean of v over [start, stop] by the trapezoid rule."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start))


def band_table(rows, bands=BANDS):
    """Array of (slow, fast) frequency for each band from rows of (band, end, f).

    Every band needs exactly one finite, positive frequency at each end, and
    the fast end (lowest vc) must be the higher one.
    """
    table = np.full((bands, 2), np.nan)
    for band, end, freq in rows:
        if end not in WINDOW or not 0 <= band < bands or band != int(band):
            raise MeasureError(f"row ({band}, {end}) is not a band and a window end")
        column = 0 if end == "slow" else 1
        if not np.isnan(table[int(band), column]):
            raise MeasureError(f"band {band} has two {end} rows")
        if not (np.isfinite(freq) and freq > 0):
            raise MeasureError(f"band {band} {end}: frequency {freq}")
        table[int(band), column] = freq
    missing = [f"{band} {end}" for band in range(bands) for column, end in enumerate(("slow", "fast"))
               if np.isnan(table[band, column])]
    if missing:
        raise MeasureError(f"no frequency for band {', '.join(missing)}")
    wrong = np.nonzero(table[:, 1] <= table[:, 0])[0]
    if wrong.size:
        raise MeasureError(f"band {wrong[0]} is not faster at low vc: {table[wrong[0]]}")
    return table


def covering(table, low=COVER[0], high=COVER[1]):
    """Bands whose span meets [low, high]."""
    return [band for band, (slow, fast) in enumerate(table) if fast >= low and slow <= high]


def overlap_pct(table, low=COVER[0], high=COVER[1]):
    """Least overlap of adjacent bands among those meeting [low, high], in % of the narrower span.

    A gap between two bands gives a negative overlap.
    """
    bands = covering(table, low, high)
    pairs = [(a, a + 1) for a in bands if a + 1 in bands]
    if not pairs:
        raise MeasureError(f"fewer than two adjacent bands meet {low} to {high} GHz: {bands}")
    worst = None
    for a, b in pairs:
        shared = min(table[a, 1], table[b, 1]) - max(table[a, 0], table[b, 0])
        narrower = min(table[a, 1] - table[a, 0], table[b, 1] - table[b, 0])
        share = 100 * shared / narrower
        if worst is None or share < worst[0]:
            worst = (share, a, b)
    return worst


def pick_band(table, target=TARGET):
    """Band whose span holds target nearest its middle, as a share of the span.

    table is an array of (slow, fast) rows or a mapping of band to (slow, fast).
    """
    best = None
    for band, (slow, fast) in (table.items() if isinstance(table, dict) else enumerate(table)):
        if slow <= target <= fast:
            offset = abs(target - 0.5 * (slow + fast)) / (fast - slow)
            if best is None or offset < best[0]:
                best = (offset, band)
    if best is None:
        raise MeasureError(f"no band reaches {target} GHz")
    return best[1]


def at_frequency(f_slow, f_fast, value_slow, value_fast, target):
    """A quantity interpolated linearly in frequency between the two window ends."""
    if f_fast == f_slow:
        raise MeasureError("both window ends give the same frequency")
    return value_slow + (value_fast - value_slow) * (target - f_slow) / (f_fast - f_slow)


def smaller_step(step, ladder=STEP_LADDER):
    """Largest step of the ladder below step, or None once the ladder is spent."""
    below = [rung for rung in ladder if rung < step * (1 - 1e-6)]
    return max(below) if below else None


# NETLIST PIECES

def ring_kick(prefix, swing=SWING, charge_time=20e-12, node_cap=400e-15):
    """Current pulses that set the ring nodes near their places in the cycle.

    A start by .ic failed the first operating point at ff, so the ring starts
    from its balanced operating point and these pulses give each node a share
    of half the swing that follows its phase. node_cap only scales the kick.
    """
    lines = []
    for stage in range(STAGES):
        share = np.cos(-np.pi * stage / STAGES)
        current = node_cap * 0.5 * swing * share / charge_time
        for node, sign in ((f"p{stage}", 1), (f"n{stage}", -1)):
            amplitude = sign * current
            lines.append(f"Ikick{node} 0 {prefix}{node} PWL(0 0 2p {amplitude:.4e} "
                         f"{charge_time * 1e12:.0f}p {amplitude:.4e} {charge_time * 1e12 + 2:.0f}p 0)")
    return "\n".join(lines) + "\n"


def ring_nodeset(prefix, vdd, swing=SWING, vbn=0.45):
    """Operating-point guesses; at ff some bands found no operating point without them."""
    guesses = [f"v({prefix}{side}{stage})={vdd - 0.5 * swing:.4f}" for stage in range(STAGES) for side in "pn"]
    guesses += [f"v({prefix}xrep.rout)={vdd - swing:.4f}", f"v({prefix}vbn)={vbn:.3f}",
                f"v(vsw)={vdd - swing:.4f}", f"v(vfix)={vdd - 0.45:.4f}"]
    return ".nodeset " + " ".join(guesses) + "\n"


def read_nodes(log, required=("vsw", "vfix", "xvco.vbn")):
    """Node voltages of a 'print all' listing, leaving out nodes inside devices."""
    found = {}
    for name, value in re.findall(r"^\s*(\S+) = ([-+0-9.eE]+)\s*$", log, re.MULTILINE):
        if "#" not in name:
            found[name] = float(value)
    missing = [name for name in required if name not in found]
    if missing:
        raise MeasureError(f"no operating point for {', '.join(missing)}")
    return found


REFERENCE_BANDS = (8, 15, 0, 4, 12)
# operating-point guesses and stepping, the last pair that worked first
STARTS = [("reference", "source"), ("reference", "gmin"), ("ring", "source"), ("ring", "gmin")]
_REFERENCE = {}


def control_bits(band, psel=PSEL, bypass=0):
    """Logic level of every control net for one band."""
    bits = {f"b{k}": (band >> k) & 1 for k in range(4)}
    bits.update({f"psel{k}": (psel >> k) & 1 for k in range(3)})
    bits["byp"] = bypass
    return bits


def control_nodes(net, nodes):
    """Nodes of one control net, its source and its buffer, as {pattern: voltage} with the net as {}."""
    found = {}
    for node, value in nodes.items():
        if node in (net, f"{net}_drv", f"{net}_in"):
            found[node.replace(net, "{}", 1)] = value
        elif node.startswith(f"x{net}."):
            found["x{}" + node[len(net) + 1:]] = value
    return found


def point_nodeset(reference, band, vsg, vdd, bypass=0):
    """.nodeset line for one band and VSG from the node voltages of a reference operating point.

    reference is (band, nodes) at the same VDD. Each control net and its
    buffer take the levels of a reference net at the same logic level, and
    vc follows VSG. The operating point then converges in about six Newton
    iterations. With any node left out of the set it fell back to source
    stepping (350 to 700 iterations).
    """
    reference_band, nodes = reference
    levels = {}
    for net, bit in control_bits(reference_band).items():
        found = control_nodes(net, nodes)
        if "{}" not in found:
            raise MeasureError(f"the reference operating point holds no node {net}")
        levels.setdefault(bit, found)
    nodes = dict(nodes)
    for net, bit in control_bits(band, bypass=bypass).items():
        if bit not in levels:
            raise MeasureError(f"the reference holds no control net at level {bit}")
        for pattern, value in levels[bit].items():
            nodes[pattern.format(net)] = value
    nodes["vc"] = nodes["vc_drv"] = vdd - vsg
    return ".nodeset " + " ".join(f"v({node})={value:.6f}" for node, value in sorted(nodes.items())) + "\n"


def reference_point(c, folder, vdd):
    """Band and node voltages of one band's operating point at vdd, or None.

    The operating point of the ring with the bias cell failed (NaN after gmin
    and source stepping) for a few bands at each corner, and which ones moved
    with every small change. One that converges gives the rest a start near
    their answer (point_nodeset). Bands are tried in turn, and without any
    answer the decks keep only the guesses of ring_nodeset.
    """
    key = round(vdd, 6)
    if key not in _REFERENCE:
        _REFERENCE[key] = None
        vsg = 0.5 * (WINDOW["fast"] + WINDOW["slow"])
        for band in REFERENCE_BANDS:
            name = f"op_b{band:02d}_{round(vdd * 1e4):04d}"
            for stepping in STEPPING:
                try:
                    log = spice.run(deck(c, band, vsg, 0, 0, "", vdd / c["vdd"], analysis="op", stepping=stepping),
                                    name, folder, allow=OP_WARNINGS)
                    _REFERENCE[key] = (band, read_nodes(log))
                    break
                except (spice.SimError, MeasureError) as error:
                    print(f"# {name}, {stepping} stepping: {error}", file=sys.stderr)
            if _REFERENCE[key]:
                break
    return _REFERENCE[key]


def control(net, level):
    return (f"V{net} {net}_drv 0 {'{vdd}' if level else '0'}\n"
            f"R{net} {net}_drv {net}_in 1k\n"
            f"X{net} {net}_in {net} vddl 0 ctl_buf\n")


def bus(name, width, value):
    return "".join(control(f"{name}{k}", (value >> k) & 1) for k in range(width))


TAILS = [f"@n.xvco.xs{stage}.ntail[ids]" for stage in range(STAGES)]


def deck(c, band, vsg, step, stop, data, vdd_scale=1.0, guess="", analysis="tran", stepping="source",
         bypass=0, offsets=None):
    """offsets (vsw, vfix) in V put sources between the bias cell's outputs and the vco's bias ports."""
    vdd = c["vdd"] * vdd_scale
    if offsets:
        ports = "vswo vfixo"
        shifts = f"Vswo vswo vsw {offsets[0]:.6f}\nVfixo vfixo vfix {offsets[1]:.6f}\n"
    else:
        ports, shifts = "vsw vfix", ""
    if analysis == "op":
        commands = "op\nprint all\nquit"
    else:
        commands = (f"save v(ck_out) v(vdd) {' '.join(TAILS)}\n"
                    f"tran {step:.4e} {stop:.5e} 0 {step:.4e}\n"
                    f"wrdata {data} v(ck_out) v(vdd) {' '.join(TAILS)}\nquit")
    return f"""oscillator, band {band}, VSG {vsg:.4f} V, VDD {vdd:.4f} V
{spice.includes()}

* SUPPLIES
Vsupply vdd_src 0 {vdd:.5f}
Rsupply vdd_src vdd 0.2
Vlogic vddl_src 0 {vdd:.5f}
Rlogic vddl_src vddl 0.2

* BIAS
Xbias ib vsw vfix vpre psel0 psel1 psel2 vdd 0 bias
Nib ib ib 0 0 nmos_lvt l=80n nfin=2

* CONTROLS
{bus('psel', 3, PSEL)}{bus('b', 4, band)}
* CONTROL VOLTAGE FROM VDD
Bvc vc_drv 0 V=v(vdd)-{vsg:.5f}
Rvc vc_drv vc 1k

* OSCILLATOR
Xvco vc b0 b1 b2 b3 {ports} byp ck_out div vdd 0 vco
{shifts}{control('byp', bypass)}
* FORWARDING DRIVER INPUT
Nfwdp fwd ck_out vddl vddl pmos_lvt l=20n nfin=24
Nfwdn fwd ck_out 0 0 nmos_lvt l=20n nfin=24
Cfwd ck_out 0 10f
Cfwdo fwd 0 {{cwire}}

* DIVIDER INPUT
Ndivp dvo div vddl vddl pmos_lvt l=20n nfin=4
Ndivn dvo div 0 0 nmos_lvt l=20n nfin=4
Cdvo dvo 0 {{cwire}}

* START-UP KICK
{ring_kick('xvco.')}{guess or ring_nodeset('xvco.', vdd)}{OPTIONS}{STEPPING[stepping]}
.control
{commands}
.endc
.end
"""


def run_point(c, folder, name, band, vsg, predicted, margin=MARGIN, vdd_scale=1.0,
              settle=SETTLE, cycles=MEASURE, step=None, bypass=0, offsets=None):
    """Frequency (Hz), ring power (W) and the step used (s) at one band and VSG.

    predicted (Hz) sets the run length, and the step unless step is given.
    A run whose operating point fails is repeated with the next start in
    STARTS, one that stalls later is repeated at the next step of
    STEP_LADDER, and one too short for its cycles or not yet settled is
    repeated half as long again.
    """
    step = min(STEP_CAP[0], step or 1 / (STEPS_PER_CYCLE * predicted * (1 + margin)))
    stop = (settle + cycles + 1) / (predicted * (1 - margin))
    starts = iter(list(STARTS))
    start = next(starts)
    for _ in range(ATTEMPTS):
        guess_name, stepping = start
        reference = reference_point(c, folder, c["vdd"] * vdd_scale) if guess_name == "reference" else None
        guess = point_nodeset(reference, band, vsg, c["vdd"] * vdd_scale, bypass) if reference else ""
        try:
            spice.run(deck(c, band, vsg, step, stop, f"{name}.dat", vdd_scale, guess, stepping=stepping,
                           bypass=bypass, offsets=offsets),
                      name, folder, allow=OP_WARNINGS)
        except spice.SimError as error:
            text = str(error).lower()
            if "op failed" in text or "operating point" in text:
                start = next(starts, None)
                if start is None:
                    raise
            elif "timestep too small" in text:
                step = smaller_step(step)
                if step is None:
                    raise
                STEP_CAP[0] = min(STEP_CAP[0], step)
            else:
                raise
            continue
        STARTS.remove(start)
        STARTS.insert(0, start)
        t, (out, vdd, *tails) = spice.read_wrdata(folder / f"{name}.dat", 2 + STAGES)
        try:
            freq, (begin, end) = settled_frequency(t, out, 0.5 * c["vdd"] * vdd_scale, settle, cycles)
        except MeasureError as error:
            if "needed" not in str(error) and "settled" not in str(error):
                raise MeasureError(f"{name}: {error}") from error
            stop *= 1.5
            continue
        return freq, window_mean(t, vdd * sum(tails), begin, end), step
    raise MeasureError(f"{name}: no result after {ATTEMPTS} runs")


def predict(fast):
    """Next band's fast-end frequency and margin from those measured so far.

    1/f is taken as linear in the code.
    """
    if not fast:
        return FIRST_GUESS
    if len(fast) == 1:
        return 0.92 * fast[0], 2 * MARGIN
    return 1 / (2 / fast[-1] - 1 / fast[-2]), MARGIN


# REPORT

def write_csv(path, c, table, powers):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "end", "vsg_v", "vc_v", "f_ghz", "ring_mw"])
        for band in range(BANDS):
            for column, end in enumerate(("slow", "fast")):
                vsg = WINDOW[end]
                writer.writerow([band, end, f"{vsg:.3f}", f"{c['vdd'] - vsg:.4f}",
                                 f"{table[band, column]:.5f}", f"{powers[band][column] * 1e3:.4f}"])


def read_tuning(path):
    """Rows of (band, end, vc, f) from a tuning.csv written by this bench."""
    rows = []
    with open(path, newline="") as handle:
        for number, row in enumerate(csv.DictReader(handle), start=2):
            try:
                rows.append((int(row["band"]), row["end"], float(row["vc_v"]), float(row["f_ghz"])))
            except (KeyError, TypeError, ValueError) as error:
                raise MeasureError(f"{path} line {number} is garbled: {error}") from error
    if not rows:
        raise MeasureError(f"{path} holds no rows")
    band_table([(band, end, freq) for band, end, _, freq in rows])
    return rows


def draw(axes, rows, title):
    for band in sorted({row[0] for row in rows}):
        points = sorted((vc, freq) for number, _, vc, freq in rows if number == band)
        vc, freq = zip(*points)
        axes.plot(vc, freq, "-o", markersize=2.5, linewidth=1)
        axes.annotate(str(band), (vc[-1], freq[-1]), fontsize=6, xytext=(3, -2), textcoords="offset points")
    axes.axhspan(*COVER, color="0.9", zorder=0)
    axes.set_xlabel("vc (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title, fontsize=9)
    axes.grid(linewidth=0.3)


def plot(csv_path, png_path, title):
    """Tuning lines of every band from a tuning.csv written by this bench."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = read_tuning(csv_path)
    figure, axes = plt.subplots(figsize=(5.5, 4), dpi=90)
    draw(axes, rows, title)
    figure.tight_layout()
    figure.savefig(png_path)


def plot_corners(png_path, corner_csvs):
    """One panel of tuning lines for each (corner, tuning.csv), two panels a row."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    tables = [(corner, read_tuning(path)) for corner, path in corner_csvs]
    rows = (len(tables) + 1) // 2
    figure, axes = plt.subplots(rows, 2, figsize=(9, 3.4 * rows), dpi=80, sharey=True, squeeze=False)
    for panel, (corner, table) in zip(axes.flat, tables):
        draw(panel, table, f"Tuning at {corner}, every band (osc bench)")
    for panel in list(axes.flat)[len(tables):]:
        panel.set_visible(False)
    figure.tight_layout()
    figure.savefig(png_path)


def main():
    start = time.time()
    c = spice.corner()
    folder = spice.workdir()

    # BANDS, FASTEST FIRST
    rows, powers, fastest, span = [], {}, [], SPAN
    for band in range(BANDS):
        fast, power_fast, _ = run_point(c, folder, f"osc_b{band:02d}_fast", band, WINDOW["fast"], *predict(fastest))
        slow, power_slow, _ = run_point(c, folder, f"osc_b{band:02d}_slow", band, WINDOW["slow"], fast * span)
        span = slow / fast
        rows += [(band, "fast", fast / 1e9), (band, "slow", slow / 1e9)]
        powers[band] = (power_slow, power_fast)
        fastest.append(fast)
    table = band_table(rows)
    write_csv(folder / "tuning.csv", c, table, powers)

    # FIGURES
    overlap, low_band, high_band = overlap_pct(table)
    spice.figure("low_ghz", table.min())
    spice.figure("high_ghz", table.max())
    spice.figure("overlap_pct", overlap)
    spice.figure("overlap_band", low_band, "{:d}")
    band = pick_band(table)
    slow, fast = table[band]
    spice.figure("kv_band", band, "{:d}")
    spice.figure("kv_ghz_per_v", (fast - slow) / WINDOW_V)
    spice.figure("kv_per_f_per_v", (fast - slow) / WINDOW_V / TARGET)
    spice.figure("ring_power_mw", 1e3 * at_frequency(slow, fast, *powers[band], TARGET))
    low = pick_band(table, COVER[0])
    spice.figure("ring_power_3g5_mw", 1e3 * at_frequency(*table[low], *powers[low], COVER[0]))
    for band in range(BANDS):
        spice.figure(f"band{band:02d}_slow_ghz", table[band, 0])
        spice.figure(f"band{band:02d}_fast_ghz", table[band, 1])
    print(f"# osc: {time.time() - start:.0f} s", file=sys.stderr)
    print(f"# osc run time {time.time() - start:.0f} s")


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--plot":
        plot(sys.argv[2], sys.argv[3], "Tuning at tt, every band (osc bench)")
        sys.exit(0)
    # --plot-corners PNG CORNER=tuning.csv ...
    if len(sys.argv) >= 4 and sys.argv[1] == "--plot-corners":
        try:
            plot_corners(sys.argv[2], [argument.split("=", 1) for argument in sys.argv[3:]])
        except (ValueError, OSError) as error:
            print(f"osc: {error}", file=sys.stderr)
            sys.exit(1)
        sys.exit(0)
    try:
        main()
    except (spice.SimError, MeasureError, wave.WaveError) as error:
        print(f"osc: {error}", file=sys.stderr)
        sys.exit(1)
