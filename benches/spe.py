"""Static phase error of the PFD and pump with seeded threshold mismatch."""

import re
import resource
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spice  # noqa: E402
import wave  # noqa: E402
from model.trim import ICODE_HIGH, ICODE_LOW  # noqa: E402

PERIOD = 4e-9
OFFSET = 0.25  # cycles from the start of the run to the first charge window
EDGE = 20e-12
STEP = 0.1e-12
MAX_STEP = 500e-12
# The default charge tolerance (10 fC) is larger than every charge here, which
# leaves the truncation-error control idle and lets a step jump over an edge.
OPTIONS = ".options method=trap klu chgtol=3e-17"
SEEDS = range(1, 21)
SIGMA_ONE_FIN = 0.020  # V, divided by sqrt(nfin)
MISMATCHED = ("pfd", "cp")  # bias mismatch only scales Iu, which sink and source share
WINDOW = {"low": 0.545, "middle": 0.445, "high": 0.345}  # VSG = VDD - vc
ICODES = (ICODE_LOW, ICODE_HIGH)  # the codes the trim rule may pick
CASES = [(icode, case) for icode in ICODES for case in WINDOW]
POWER_CASE = CASES.index((ICODE_HIGH, "middle"))  # supply power and reset width are read here
RAMP = 2e-9  # supply ramp from zero, where the operating point is not found directly
RAMP_STOP = 20e-9
RAMP_MAX_STEP = 10e-12  # a control buffer stalls the ramp at 100 ps and above
PSEL = 4
GUIDES = tuple(CASES.index((icode, "middle")) for icode in ICODES)  # cases whose operating point guides the rest
CASE_NODE = re.compile(r"(?P<stem>x?(?:vdda|ref|div|pfd|up|upb|dn|dnb|lead|lag|cp|out|ib|bias|vsw|vfix|vpre|"
                       r"vctl|lf|vc|set))(?P<case>\d+)(?P<rest>(?:_src|_in)?(?:\..*)?)")
BRACKET = 25e-12  # nominal skews either side of zero
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "saiga.limits.toml"
ROW = "static_phase_error"


class MeasureError(ValueError):
    pass


# MEASUREMENTS

def cycle_charges(t, current, starts, period):
    """Charge of current over each window [start, start + period], by the trapezoid rule."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or t.size < 2:
        raise MeasureError("time and current must be equal 1-D arrays of two or more samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current))):
        raise MeasureError("the current holds a non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not increasing")
    if not period > 0:
        raise MeasureError(f"period must be positive, got {period}")
    charges = []
    for start in np.atleast_1d(starts):
        stop = start + period
        if start < t[0] or stop > t[-1]:
            raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({t[0]:.4g} to {t[-1]:.4g} s)")
        inside = (t > start) & (t < stop)
        times = np.concatenate(([start], t[inside], [stop]))
        values = np.concatenate(([np.interp(start, t, current)], current[inside], [np.interp(stop, t, current)]))
        charges.append(float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))))
    return np.array(charges)


def zero_crossing(skew_a, charge_a, skew_b, charge_b):
    """Skew at which the charge, taken as linear between two points, is zero."""
    values = [skew_a, charge_a, skew_b, charge_b]
    if not all(np.isfinite(value) for value in values):
        raise MeasureError(f"non-finite point in {values}")
    if skew_a == skew_b:
        raise MeasureError("the two skews are equal")
    if charge_a == charge_b:
        raise MeasureError("the charge does not change with skew, so the pump or the PFD is dead")
    return skew_a - charge_a * (skew_b - skew_a) / (charge_b - charge_a)


def newton_step(skew, charge, slope):
    """Skew at which a charge of slope (charge per second of skew) through (skew, charge) is zero."""
    if not all(np.isfinite(value) for value in (skew, charge, slope)):
        raise MeasureError(f"non-finite input to the Newton step: {skew}, {charge}, {slope}")
    if slope >= 0:
        raise MeasureError(f"the charge must fall as div lags more, but its slope is {slope:.3g} C/s")
    return skew - charge / slope


def refine(bracket, point):
    """One regula falsi step: the crossing between point and the bracket end of opposite sign.

    bracket is ((skew, charge), (skew, charge)); point is (skew, charge). Where the
    bracket does not straddle zero, the point and the nearer end are extrapolated.
    """
    (skew_a, charge_a), (skew_b, charge_b) = bracket
    skew, charge = point
    if charge == 0:
        return skew
    if np.sign(charge_a) != np.sign(charge):
        return zero_crossing(skew_a, charge_a, skew, charge)
    if np.sign(charge_b) != np.sign(charge):
        return zero_crossing(skew_b, charge_b, skew, charge)
    nearer = min(bracket, key=lambda end: abs(end[0] - skew))
    return zero_crossing(nearer[0], nearer[1], skew, charge)


def row_limit(path=LIMITS, name=ROW):
    """The row's largest static phase error (s), read from the locked limits."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read the limits: {error}") from error
    found = [row for row in rows if row.get("name") == name]
    if len(found) != 1 or found[0].get("unit") != "ps" or not isinstance(found[0].get("max"), (int, float)):
        raise MeasureError(f"the limits hold no single row {name} with a max in ps")
    return found[0]["max"] * 1e-12


def worst(errors):
    """(key, value) of the largest magnitude in a dict of finite static phase errors."""
    if not errors:
        raise MeasureError("no static phase errors to pick from")
    for key, value in errors.items():
        if value is None or not np.isfinite(value):
            raise MeasureError(f"static phase error of {key} is not finite ({value})")
    key = max(errors, key=lambda name: abs(errors[name]))
    return key, errors[key]


# MISMATCH

def with_mismatch(netlist, seed, cells=MISMATCHED):
    """The netlist with delvtrand on every device of the named subcircuits, sigma = 20 mV / sqrt(nfin).

    Logical lines are joined first, so a size on a continuation line is found.
    In BSIM-CMG a positive delvtrand lowers the threshold magnitude.
    """
    rng = np.random.default_rng(seed)
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    out = []
    inside = None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1].lower()
        elif words and words[0].lower() == ".ends":
            inside = None
        if inside not in cells or not re.match(r"\s*n", line, re.IGNORECASE):
            out.append(line)
            continue
        code, comment = re.split(r"\s[$;]", line + " $", maxsplit=1)
        fins = re.search(r"\bnfin\s*=\s*([0-9.]+)", code, re.IGNORECASE)
        if not fins:
            raise MeasureError(f"device without nfin: {line.strip()}")
        if re.search(r"\bdelvtrand\s*=", code, re.IGNORECASE):
            raise MeasureError(f"device already has delvtrand: {line.strip()}")
        shift = rng.normal(0.0, SIGMA_ONE_FIN / np.sqrt(float(fins[1])))
        out.append(f"{code.rstrip()} delvtrand={shift:.6e}")
    return "\n".join(out) + "\n"


# DECK

def clock(name, skews, vdd):
    """PWL clock with a rising edge at (n + 1/2) period + skews[n], through 1 kohm into a ctl_buf.

    Every input node has some capacitance, because a bare gate behind 1 kohm is a
    sub-picosecond pole that stalls the time step.
    """
    points = ["0 0"]
    for n, skew in enumerate(skews):
        rise = (n + 0.5) * PERIOD + skew
        fall = rise + PERIOD / 2
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {vdd}", f"{fall:.6e} {vdd}", f"{fall + EDGE:.6e} 0"]
    return (f"V{name} {name}_src 0 PWL({' '.join(points)})\n"
            f"R{name} {name}_src {name}_in 1k\n"
            f"C{name} {name}_in 0 5f\n"
            f"X{name} {name}_in {name} vdd 0 ctl_buf\n")


def control_bit(name, high, vdd, supply=None):
    """A static control bit through 1 kohm and a ctl_buf; a high bit follows supply where one is given."""
    return (f"V{name} {name}_src 0 {(supply or vdd) if high else 0}\n"
            f"R{name} {name}_src {name}_in 1k\n"
            f"C{name} {name}_in 0 1p\n"
            f"X{name} {name}_in {name} vdd 0 ctl_buf\n")


def deck(netlist, corner, skews, data, nodeset=None, analysis="tran", cases=None, power=True):
    """A PFD, a pump and a bias cell for each code and each vc in WINDOW, every vc with its own list of skews.

    cases picks some of CASES by index, and power=False leaves out the vectors
    of supply power and reset width. analysis "op" writes every node of a short
    transient into data instead, and "ramp" writes the last 100 ps of a supply
    ramp from zero.
    """
    vdd = corner["vdd"]
    ramp = analysis == "ramp"
    supply = f"PWL(0 0 {RAMP:.3e} {vdd})" if ramp else f"{vdd}"
    text = [f"spe: PFD and pump at two codes and three vc, {data}",
            f".include {spice.env('SIGNOFF_HEADER')}", f".include {netlist}",
            f"Vdd vdd 0 {supply}", "* CONTROLS"]
    for icode in ICODES:
        for bit in range(5):
            text.append(control_bit(f"icode{bit}c{icode}", icode >> bit & 1, vdd, supply))
    for bit in range(3):
        text.append(control_bit(f"psel{bit}", PSEL >> bit & 1, vdd, supply))
    text += [control_bit("loop_en", 1, vdd, supply), control_bit("pre_vc", 0, vdd), control_bit("pre_fil", 0, vdd)]
    psel = " ".join(f"psel{bit}" for bit in range(3))

    vectors, hold, held = [], [], set()
    cycles = None
    for k in range(len(CASES)) if cases is None else cases:
        icode, case = CASES[k]
        vc = vdd - WINDOW[case]
        cycles = skews[case]
        code = " ".join(f"icode{bit}c{icode}" for bit in range(5))
        text += [f"* CASE {k}, icode {icode}, {case} vc = {vc:.4f} V",
                 f"Vdda{k} vdda{k} 0 {supply}",
                 clock(f"ref{k}", [0.0] * (len(cycles) + 1), vdd),
                 clock(f"div{k}", cycles + [cycles[-1]], vdd),
                 f"Xpfd{k} ref{k} div{k} up{k} upb{k} dn{k} dnb{k} lead{k} lag{k} vfix{k} vdd 0 pfd",
                 f"Xcp{k} up{k} upb{k} dn{k} dnb{k} out{k} ib{k} {code} vdda{k} 0 cp",
                 f"Xbias{k} ib{k} vsw{k} vfix{k} vpre{k} {psel} vdda{k} 0 bias",
                 f"Vm{k} out{k} vctl{k} 0",
                 f"Xlf{k} vctl{k} vc{k} vpre{k} loop_en pre_vc pre_fil vdd 0 lf",
                 f"Chold{k} vctl{k} 0 10n", f"Rhold{k} vctl{k} set{k} 1meg",
                 f"Chvc{k} vc{k} 0 10n", f"Rhvc{k} vc{k} set{k} 1meg",
                 f"Vset{k} set{k} 0 {vc:.5f}"]
        hold.append(f".ic v(vctl{k})={vc:.5f} v(vc{k})={vc:.5f} v(xpfd{k}.uq)=0 v(xpfd{k}.dq)=0")
        held |= {f"vctl{k}", f"vc{k}", f"xpfd{k}.uq", f"xpfd{k}.dq"}
        vectors += [f"i(vm{k})"]
    if power:
        vectors += [f"i(vdda{POWER_CASE})", f"v(up{POWER_CASE})", f"v(dn{POWER_CASE})"]
    # stop just past the last charge window, before the next rising edge
    stop = (len(cycles) + OFFSET) * PERIOD + 10 * EDGE
    text += hold
    # A seed started from the nominal node voltages needs no gmin or source
    # stepping, which otherwise costs as much as its transient.
    guesses = [f"v({node})={value:.6g}" for node, value in (nodeset or {}).items() if node not in held]
    for first in range(0, len(guesses), 8):
        text.append((".nodeset " if first == 0 else "+ ") + " ".join(guesses[first:first + 8]))
    text.append(OPTIONS)
    if analysis == "op":
        text += [".control", f"tran {STEP:.3e} {10 * STEP:.3e}", "set filetype=ascii", f"write {data}"]
    elif ramp:
        text += [".control", f"tran {STEP:.3e} {RAMP_STOP:.3e} {RAMP_STOP - 100e-12:.3e} {RAMP_MAX_STEP:.3e}",
                 "set filetype=ascii", f"write {data}"]
    else:
        text += [f".save {' '.join(vectors)}", ".control",
                 f"tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
                 f"wrdata {data} {' '.join(vectors)}"]
    text += ["quit", ".endc", ".end", ""]
    return "\n".join(text)


def operating_point(netlist, corner, folder):
    """Node voltages at the start of a run at zero skew, internal device nodes left out.

    A plain op fails at ff, so the operating point is taken from the first point
    of a short transient, which holds the same .ic nodes as every other run.
    The operating point of one case at each code, copied to the other cases at
    that code, guides it past gmin stepping. Where that fails (a latched
    equaliser), the voltages at the end of a supply ramp from zero guide a
    second attempt.
    """
    skews = {case: [0.0] for case in WINDOW}
    try:
        part = solve(netlist, corner, folder, skews, "operating_point_part", "op", cases=GUIDES)
        return solve(netlist, corner, folder, skews, "operating_point", "op", spread(part))
    except (spice.SimError, MeasureError) as error:
        print(f"# operating point not found directly ({error}), ramping the supplies")
    ramped = solve(netlist, corner, folder, skews, "supply_ramp", "ramp")
    return solve(netlist, corner, folder, skews, "operating_point_ramped", "op", ramped)


def spread(voltages, guides=None):
    """Node voltages of the guide cases copied to every case at the same code; shared nodes are kept."""
    guides = GUIDES if guides is None else guides
    found = {}
    for node, value in voltages.items():
        match = CASE_NODE.fullmatch(node)
        if not match:
            found[node] = value
            continue
        source = int(match["case"])
        if source not in guides:
            raise MeasureError(f"node {node} belongs to case {source}, which is not a guide")
        for k, (icode, _) in enumerate(CASES):
            if icode == CASES[source][0]:
                found[f"{match['stem']}{k}{match['rest']}"] = value
    return found


def solve(netlist, corner, folder, skews, name, analysis, nodeset=None, cases=None):
    data = folder / f"{name}.raw"
    data.unlink(missing_ok=True)
    log = spice.run(deck(netlist, corner, skews, data.name, nodeset, analysis, cases), name, folder,
                    allow=(r"singular matrix",))
    if "singular matrix" in log and not re.search(r"(?i)(gmin|source) stepping completed", log):
        raise spice.SimError(f"{name}: failed with a singular matrix")
    if not data.exists():
        raise spice.SimError(f"{data} is missing")
    return node_voltages(data.read_text())


def node_voltages(raw):
    """Node voltages of the first point of an ASCII raw file.

    Currents and the internal nodes of a device (names holding #) are left out.
    """
    names = re.search(r"^Variables:\n(.*?)^Values:\n(.*)", raw, re.MULTILINE | re.DOTALL)
    if not names:
        raise MeasureError("the operating point is not an ASCII raw file")
    variables = [line.split() for line in names[1].splitlines()]
    if any(len(fields) != 3 for fields in variables):
        raise MeasureError("garbled variable list in the operating point")
    tokens = names[2].split()
    if len(tokens) < len(variables) + 1:
        raise MeasureError("the operating point holds fewer values than variables")
    try:
        values = [float(token) for token in tokens[1:len(variables) + 1]]
    except ValueError as error:
        raise MeasureError(f"garbled value in the operating point: {error}") from error
    voltages = {}
    for (_, name, kind), value in zip(variables, values):
        node = re.fullmatch(r"v\((.+)\)", name)
        if kind == "voltage" and node and "#" not in name:
            voltages[node[1]] = value
    if not voltages:
        raise MeasureError("the operating point holds no node voltages")
    return voltages


def simulate(netlist, corner, skews, name, folder, nodeset=None, power=True):
    data = folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    # The latches send the operating point into gmin or source stepping, which
    # may note a singular matrix on its way; that is harmless once a stepping completes.
    log = spice.run(deck(netlist, corner, skews, data.name, nodeset, power=power), name, folder,
                    allow=(r"singular matrix",))
    if "singular matrix" in log and not re.search(r"(?i)(gmin|source) stepping completed", log):
        raise spice.SimError(f"{name}: the operating point failed with a singular matrix")
    t, columns = spice.read_wrdata(data, len(CASES) + (3 if power else 0))
    charges = {}
    for k, key in enumerate(CASES):
        starts = PERIOD * (np.arange(len(skews[key[1]])) + OFFSET)
        charges[key] = list(cycle_charges(t, columns[k], starts, PERIOD))
    return charges, t, columns


# SEARCH

def nominal_search(netlist, corner, folder, nodeset=None):
    """Charge at -BRACKET, 0 and +BRACKET, then the crossing between the two of opposite sign.

    The charge is linear in skew on either side of zero, with the sink current as
    its slope for a positive skew and the source current for a negative one.
    """
    skews = {case: [-BRACKET, 0.0, BRACKET] for case in WINDOW}
    charges, t, columns = simulate(netlist, corner, skews, "nominal", folder, nodeset)
    errors, slopes = {}, {}
    for key in CASES:
        low, middle, high = zip(skews[key[1]], charges[key])
        errors[key] = refine((low, high), middle)
        slopes[key] = (high[1] - low[1]) / (2 * BRACKET)
    return errors, slopes, (t, columns)


def seed_search(netlist, corner, folder, name, centre, slopes, nodeset=None):
    """One cycle at centre (a skew for each vc), then a Newton step with the nominal slope of each pump.

    The step errs by the seed's change of pump current times its distance from
    its nominal crossing, a few percent of a few picoseconds.
    """
    skews = {case: [centre[case]] for case in WINDOW}
    charges, _, _ = simulate(netlist, corner, skews, name, folder, nodeset, power=False)
    return {key: newton_step(centre[key[1]], charges[key][0], slopes[key]) for key in CASES}


def shared_centres(errors):
    """Skew for each vc at which both codes' pumps run: the mean of their nominal crossings."""
    return {case: float(np.mean([errors[(icode, case)] for icode in ICODES])) for case in WINDOW}


def pulse_width(t, v, level, after):
    """Width of the first pulse of v that rises through level after the time after."""
    rises = wave.crossings(t, v, level, "rise")
    falls = wave.crossings(t, v, level, "fall")
    rises = rises[rises > after]
    if rises.size == 0:
        raise MeasureError(f"no pulse rises after {after:.4g} s")
    later = falls[falls > rises[0]]
    if later.size == 0:
        raise MeasureError("the pulse does not end")
    return later[0] - rises[0]


# LOCK WINDOW
# One PFD, loaded by a pump at the high code with its bias cell and filter at
# the middle vc, steps div against ref one reference cycle at a time. Each
# flag is read late in its cycle, where the controller's flops would read it.

WINDOW_CASE = POWER_CASE
WINDOW_COARSE = (0.0, 20e-12, 40e-12, 60e-12, 80e-12, 100e-12, 130e-12)
WINDOW_POINTS = 3  # skews added inside each side's bracket a round
WINDOW_RESOLUTION = 2e-12
WINDOW_ROUNDS = 4
FLAG_SAMPLE = 0.9  # of the period after the reference edge


def side_threshold(skews, leads, lags, side):
    """(largest skew that left the side's flag clear, smallest that set it) for one side.

    side is +1 for div after ref, where lead must set and lag must stay clear,
    and -1 for div before ref, the other way round. skews are signed, and only
    those of the side's sign (and zero) count. The flag must be clear at the
    smallest skew and stay set past the first that sets it.
    """
    if not len(skews) == len(leads) == len(lags):
        raise MeasureError(f"{len(skews)} skews but {len(leads)} lead and {len(lags)} lag readings")
    own, other = (leads, lags) if side > 0 else (lags, leads)
    pairs = sorted((abs(s), bool(a), bool(b)) for s, a, b in zip(skews, own, other) if s * side >= 0)
    if not pairs:
        raise MeasureError("no skew on this side")
    name = "lead" if side > 0 else "lag"
    wrong = [size for size, _, flag in pairs if flag]
    if wrong:
        raise MeasureError(f"the wrong flag is set for {name} at {wrong[0] * 1e12:.1f} ps")
    if pairs[0][1]:
        raise MeasureError(f"{name} is set at the smallest skew, {pairs[0][0] * 1e12:.1f} ps")
    first = next((k for k, (_, flag, _) in enumerate(pairs) if flag), None)
    if first is None:
        raise MeasureError(f"{name} is never set up to {pairs[-1][0] * 1e12:.1f} ps")
    if not all(flag for _, flag, _ in pairs[first:]):
        raise MeasureError(f"{name} clears again past {pairs[first][0] * 1e12:.1f} ps")
    return pairs[first - 1][0], pairs[first][0]


def search_window(measure, coarse=WINDOW_COARSE, points=WINDOW_POINTS, resolution=WINDOW_RESOLUTION,
                  rounds=WINDOW_ROUNDS):
    """Brackets of lead and lag, each narrowed to resolution.

    measure takes a list of signed skews and returns (leads, lags), one flag of
    each a skew. The first round runs coarse on both sides, and every later
    round runs points skews evenly inside each bracket wider than resolution.
    Returns {+1: (clear, set), -1: (clear, set)} as magnitudes.
    """
    skews = sorted({s for size in coarse for s in (size, -size)})
    seen = {}
    for _ in range(rounds):
        leads, lags = measure(skews)
        if len(leads) != len(skews) or len(lags) != len(skews):
            raise MeasureError(f"{len(skews)} skews run but {len(leads)} lead and {len(lags)} lag readings")
        for skew, lead, lag in zip(skews, leads, lags):
            seen[skew] = (lead, lag)
        order = sorted(seen)
        found = {side: side_threshold(order, [seen[s][0] for s in order], [seen[s][1] for s in order], side)
                 for side in (1, -1)}
        skews = []
        for side, (clear, set_) in found.items():
            if set_ - clear > resolution * (1 + 1e-6):
                step = (set_ - clear) / (points + 1)
                skews += [side * (clear + step * k) for k in range(1, points + 1)]
        if not skews:
            return found
    raise MeasureError(f"the brackets are still wider than {resolution * 1e12:g} ps after {rounds} rounds: {found}")


def window_deck(netlist, corner, skews, data, nodeset=None):
    """The window case: div at each skew after ref, one reference cycle each, with the flags written."""
    vdd = corner["vdd"]
    k = WINDOW_CASE
    icode, case = CASES[k]
    vc = vdd - WINDOW[case]
    code = " ".join(f"icode{bit}c{icode}" for bit in range(5))
    text = [f"spe: lead and lag of a PFD with its pump, {data}",
            f".include {spice.env('SIGNOFF_HEADER')}", f".include {netlist}", f"Vdd vdd 0 {vdd}", "* CONTROLS"]
    text += [control_bit(f"icode{bit}c{icode}", icode >> bit & 1, vdd) for bit in range(5)]
    text += [control_bit(f"psel{bit}", PSEL >> bit & 1, vdd) for bit in range(3)]
    text += [control_bit("loop_en", 1, vdd), control_bit("pre_vc", 0, vdd), control_bit("pre_fil", 0, vdd)]
    psel = " ".join(f"psel{bit}" for bit in range(3))
    skews = list(skews)
    text += [f"* CASE {k}, icode {icode}, {case} vc = {vc:.4f} V",
             f"Vdda{k} vdda{k} 0 {vdd}",
             clock(f"ref{k}", [0.0] * (len(skews) + 1), vdd),
             clock(f"div{k}", skews + [0.0], vdd),
             f"Xpfd{k} ref{k} div{k} up{k} upb{k} dn{k} dnb{k} lead{k} lag{k} vfix{k} vdd 0 pfd",
             f"Xcp{k} up{k} upb{k} dn{k} dnb{k} out{k} ib{k} {code} vdda{k} 0 cp",
             f"Xbias{k} ib{k} vsw{k} vfix{k} vpre{k} {psel} vdda{k} 0 bias",
             f"Vm{k} out{k} vctl{k} 0",
             f"Xlf{k} vctl{k} vc{k} vpre{k} loop_en pre_vc pre_fil vdd 0 lf",
             f"Chold{k} vctl{k} 0 10n", f"Rhold{k} vctl{k} set{k} 1meg",
             f"Chvc{k} vc{k} 0 10n", f"Rhvc{k} vc{k} set{k} 1meg",
             f"Vset{k} set{k} 0 {vc:.5f}",
             f".ic v(vctl{k})={vc:.5f} v(vc{k})={vc:.5f} v(xpfd{k}.uq)=0 v(xpfd{k}.dq)=0"]
    held = {f"vctl{k}", f"vc{k}", f"xpfd{k}.uq", f"xpfd{k}.dq"}
    # the nominal deck's other cases and the other code's control bits are not here
    guesses = []
    for node, value in (nodeset or {}).items():
        match = CASE_NODE.fullmatch(node)
        bit = re.search(r"icode\dc(\d+)", node)
        if node in held or (match and int(match["case"]) != k) or (bit and int(bit[1]) != icode):
            continue
        guesses.append(f"v({node})={value:.6g}")
    for first in range(0, len(guesses), 8):
        text.append((".nodeset " if first == 0 else "+ ") + " ".join(guesses[first:first + 8]))
    stop = (len(skews) + 0.5 + FLAG_SAMPLE) * PERIOD
    vectors = f"v(lead{k}) v(lag{k})"
    text += [OPTIONS, f".save {vectors}", ".control", f"tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
             f"wrdata {data} {vectors}", "quit", ".endc", ".end", ""]
    return "\n".join(text)


def window_flags(netlist, corner, folder, skews, name, nodeset=None):
    """(leads, lags) read at FLAG_SAMPLE of the period after each reference edge."""
    data = folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    log = spice.run(window_deck(netlist, corner, skews, data.name, nodeset), name, folder,
                    allow=(r"singular matrix",))
    if "singular matrix" in log and not re.search(r"(?i)(gmin|source) stepping completed", log):
        raise spice.SimError(f"{name}: the operating point failed with a singular matrix")
    t, (lead, lag) = spice.read_wrdata(data, 2)
    times = (np.arange(len(skews)) + 0.5 + FLAG_SAMPLE) * PERIOD
    if times[-1] > t[-1]:
        raise MeasureError(f"{name}: the run ends at {t[-1]:.4g} s, before the last flag")
    half = corner["vdd"] / 2
    return list(np.interp(times, t, lead) > half), list(np.interp(times, t, lag) > half)


def lock_window(netlist, corner, folder, nodeset=None):
    """Brackets of lead and lag, printed with the window's figures."""
    runs = iter(range(WINDOW_ROUNDS))

    def measure(skews):
        name = f"window{next(runs)}"
        leads, lags = window_flags(netlist, corner, folder, skews, name, nodeset)
        print(f"# {name}: " + " ".join(f"{s * 1e12:+.1f}:{int(a)}{int(b)}" for s, a, b in zip(skews, leads, lags)))
        return leads, lags

    found = search_window(measure)
    for side, label in ((1, "lead"), (-1, "lag")):
        clear, set_ = found[side]
        print(f"# {label}: clear at {clear * 1e12:.1f} ps, set at {set_ * 1e12:.1f} ps")
    spice.figure("window_min_ps", min(set_ for _, set_ in found.values()) * 1e12)
    spice.figure("window_max_ps", max(clear for clear, _ in found.values()) * 1e12)
    spice.figure("window_lead_ps", found[1][1] * 1e12)
    spice.figure("window_lag_ps", found[-1][1] * 1e12)
    return found


def cpu_seconds():
    """CPU time of this process and the ngspice runs it waited for, the bench's core time."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime


def main():
    began = time.time()
    corner = spice.corner()
    folder = spice.workdir()
    source = Path(spice.env("SIGNOFF_NETLIST")).read_text()

    # NOMINAL
    nominal_path = folder / "nominal.spice"
    nominal_path.write_text(source)
    nominal_op = operating_point(nominal_path, corner, folder)
    nominal, slopes, (t, columns) = nominal_search(nominal_path, corner, folder, nominal_op)
    for (icode, case), value in nominal.items():
        print(f"# nominal, icode {icode}, {case} vc: {value * 1e12:.2f} ps, Icp {-slopes[(icode, case)] * 1e6:.2f} uA")

    centre = shared_centres(nominal)

    # reset width from the up pulse while div leads, pump and bias power at zero skew
    reset = pulse_width(t, columns[len(CASES) + 1], corner["vdd"] / 2, 0.0)
    inside = (t >= (1 + OFFSET) * PERIOD) & (t <= (2 + OFFSET) * PERIOD)
    power = -corner["vdd"] * np.trapezoid(columns[len(CASES)][inside], t[inside]) / PERIOD

    # SEEDS
    # Seed 0 is the nominal circuit. A seed moves the nominal error by a few
    # picoseconds, so where the nominal alone misses the row, the worst over
    # all samples misses it too and the seeds are not run.
    errors, failed = {(0, icode, case): value for (icode, case), value in nominal.items()}, []
    _, nominal_worst = worst(nominal)
    seeds = SEEDS
    if abs(nominal_worst) > row_limit():
        print(f"# the nominal circuit misses the row by itself ({abs(nominal_worst) * 1e12:.1f} ps), "
              "so the seeds are not run")
        seeds = ()
    # every seed runs even after one fails, so that a failure is seen with the rest
    for seed in seeds:
        path = folder / f"seed{seed}.spice"
        path.write_text(with_mismatch(source, seed))
        try:
            found = seed_search(path, corner, folder, f"seed{seed}", centre, slopes, nominal_op)
        except (spice.SimError, MeasureError) as error:
            failed.append(f"seed {seed}: {error}")
            print(f"# seed {seed} failed: {error}")
            continue
        for (icode, case), value in found.items():
            errors[(seed, icode, case)] = value
        print(f"# seed {seed}: " + ", ".join(f"{icode}/{case} {value * 1e12:.2f} ps"
                                            for (icode, case), value in found.items()))
    if failed:
        raise spice.SimError(f"{len(failed)} of {len(SEEDS)} seeds failed; first {failed[0]}")

    # RESULTS
    (seed, icode, case), value = worst(errors)
    spice.figure("worst_ps", abs(value) * 1e12)
    spice.figure("worst_icode", icode, "{:d}")
    spice.figure("worst_seed", seed, "{:d}")
    spice.figure("worst_vc", corner["vdd"] - WINDOW[case], "{:.4f}")
    spice.figure("worst_signed_ps", value * 1e12)
    for code, label in ((ICODE_LOW, "low"), (ICODE_HIGH, "high")):
        _, value = worst({key: error for key, error in errors.items() if key[1] == code})
        spice.figure(f"worst_{label}_code_ps", abs(value) * 1e12)
        spice.figure(f"icp_{label}_code_ua", -slopes[(code, "middle")] * 1e6)
    spice.figure("nominal_ps", abs(nominal_worst) * 1e12)
    spice.figure("power_uw", power * 1e6)
    spice.figure("reset_ps", reset * 1e12)
    lock_window(nominal_path, corner, folder, nominal_op)
    spice.figure("wall_s", time.time() - began, "{:.0f}")
    spice.figure("cpu_s", cpu_seconds(), "{:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, MeasureError) as error:
        print(f"spe: {error}", file=sys.stderr)
        sys.exit(1)
