"""Static phase error of the PFD and pump with seeded threshold mismatch, with every other current into the filter counted."""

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
from model.trim import ICODE_HIGH, ICODE_LOW, REF100_ICODE_HIGH  # noqa: E402

PERIOD = 4e-9
OFFSET = 0.25  # cycles from the start of the run to the first charge window
EDGE = 20e-12
STEP = 0.1e-12
MAX_STEP = 500e-12
# ngspice makes a run's first step a hundredth of the print step, or of a
# hundredth of the run where that is shorter, and doubles it while nothing
# moves. The seed and window runs give MAX_STEP as the print step, which takes
# about ten steps off the quiet start before the first edge. wrdata still
# writes every time point. The nominal run keeps STEP, because its third cycle
# moved by up to 3e-20 C at ff with the longer first step, which turned the
# last digit of one printed Icp.
PRINT_STEP = MAX_STEP
# The default charge tolerance (10 fC) is larger than every charge here, which
# leaves the truncation-error control idle and lets a step jump over an edge.
OPTIONS = ".options method=trap klu chgtol=3e-17"
SEEDS = range(1, 21)
SIGMA_ONE_FIN = 0.020  # V, divided by sqrt(nfin)
# Bias mismatch only scales Iu, which sink and source share. The filter's
# switches are drawn too because their off current follows their thresholds.
# lf comes after cp in the netlist, so the pump's draws of a seed stay the same.
MISMATCHED = ("pfd", "cp", "lf")
WINDOW = {"low": 0.545, "middle": 0.445, "high": 0.345}  # VSG = VDD - vc
TAPS = tuple(0.545 - k * 0.2 / 7 for k in range(8))  # VDD - vpre at each psel
FILTER_NODES = ("vctl", "x", "vc")  # the nodes of lf that hold the loop's charge
SWING = 0.175  # V, the ring's held input levels are VDD and VDD - SWING
STAGES = 5
# The header's rshunt puts 1 Gohm on every node, which at a metered node is
# 0.1 to 0.4 nA of false leak. The leak deck holds every filter node from a
# source, so it needs no shunt.
LEAK_OPTIONS = ".options rshunt=1e15"
# (icode, irange): the lowest and highest codes that the integer mode's trim may
# pick, and the highest of the doubled range, which the 100 MHz mode's trim may pick
RANGE_CODE = (REF100_ICODE_HIGH, 1)
CODES = ((ICODE_LOW, 0), (ICODE_HIGH, 0), RANGE_CODE)
CASES = [(code, case) for code in CODES for case in WINDOW]
# The doubled range's seeds run at the highest vc alone, and its nominal at all
# three. With every seed at all three vc, at every corner, its worst seed lay at
# the highest vc and 1.3 to 2.9 ps inside the worst of the integer mode's
# highest code (note "Pump range bit").
RANGE_SEED_VC = "high"
POWER_CASE = CASES.index(((ICODE_HIGH, 0), "middle"))  # supply power and reset width are read here
RANGE_NETS = ("irange_low", "irange_high")
RAMP = 2e-9  # supply ramp from zero, where the operating point is not found directly
RAMP_STOP = 20e-9
RAMP_MAX_STEP = 10e-12  # a control buffer stalls the ramp at 100 ps and above
PSEL = 4
GUIDES = tuple(CASES.index((code, "middle")) for code in CODES)  # cases whose operating point guides the rest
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


def farthest_taps(case):
    """The precharge taps farthest from the vc of a case, both where two tie."""
    distance = [abs(tap - WINDOW[case]) for tap in TAPS]
    return tuple(k for k, value in enumerate(distance) if value > max(distance) - 1e-9)


def with_leaks(find, currents, period=PERIOD):
    """(error, tap) of the largest magnitude over the taps of one case.

    currents maps each tap to the steady current into the filter (A), and
    find(charge) gives the skew at which the pump's charge plus that charge
    per cycle is zero.
    """
    if not currents:
        raise MeasureError("no leak currents for the case")
    found = {}
    for tap, current in currents.items():
        if current is None or not np.isfinite(current):
            raise MeasureError(f"leak current at tap {tap} is not finite ({current})")
        found[tap] = find(current * period)
    tap, value = worst(found)
    return value, tap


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


# LEAK

def metered(netlist, cell="lf", nodes=FILTER_NODES):
    """The netlist with an ammeter at every terminal by which an element of cell reaches a filter node.

    Returns the text and the meters as (element, meter) pairs. Capacitors carry
    nothing in an operating point, and an element with every terminal on the
    filter moves charge only within it, so neither is metered.
    """
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    out, meters, inside, seen, found = [], [], False, set(), False
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside, found = True, True
            seen = {word.lower() for word in words[2:]}
            out.append(line)
            continue
        if head == ".ends" and inside:
            missing = [node for node in nodes if node not in seen]
            if missing:
                raise MeasureError(f"{cell} holds no node {', '.join(missing)}")
            inside = False
        if not inside or not head or head[0] in "*.$;":
            out.append(line)
            continue
        code, comment = re.split(r"\s[$;]", line + " $", maxsplit=1)
        fields = code.split()
        kind = head[0]
        if kind == "n":
            count = 4
        elif kind in "rcldvi":
            count = 2
        elif kind == "x":
            count = next((k for k, word in enumerate(fields) if "=" in word), len(fields)) - 2
        else:
            raise MeasureError(f"cannot meter the element {fields[0]} of {cell}")
        if len(fields) < count + 1:
            raise MeasureError(f"element with too few terminals: {line.strip()}")
        terminals = [word.lower() for word in fields[1:count + 1]]
        seen |= set(terminals)
        on_filter = [k for k, node in enumerate(terminals) if node in nodes]
        if kind == "c" or not on_filter or len(on_filter) == count:
            out.append(line)
            continue
        for k in on_filter:
            meter = f"vlk_{head}_{k + 1}"
            out.append(f"{meter} {terminals[k]} {meter}_n 0")
            fields[k + 1] = f"{meter}_n"
            meters.append((head, meter))
        out.append(" ".join(fields))
    if not found:
        raise MeasureError(f"the netlist holds no subcircuit {cell}")
    return "\n".join(out) + "\n", meters


def leak_cases():
    """(case, tap) for every vc in WINDOW and every tap farthest from it."""
    return [(case, tap) for case in WINDOW for tap in farthest_taps(case)]


def leak_deck(netlist, corner, meters, data="leak.raw", nodeset=None):
    """Every current into the filter and vc, the pump's aside, in an operating point.

    Each (case, tap) of leak_cases has its own lf, whose vctl and vc are held at
    the case's vc, with vpre from a bias cell at that tap. The ring's gate load
    is five ring stages and the replica on the case's vc, each stage's inputs
    held at VDD and VDD - SWING, so that half the load devices sit at each end
    of the swing. The node voltages go to data, and nodeset (those of another
    leak deck) guides the operating point.
    """
    vdd = corner["vdd"]
    cases = leak_cases()
    taps = sorted({tap for _, tap in cases})
    text = ["spe leak: every current into the filter and vc at the taps farthest from each vc",
            f".include {spice.env('SIGNOFF_HEADER')}", f".include {netlist}", LEAK_OPTIONS,
            f"Vdd vdd 0 {vdd}", f"Vlo lo 0 {vdd - SWING:.5f}", "* CONTROLS"]
    for tap in taps:
        for bit in range(3):
            text.append(control_bit(f"psel{bit}t{tap}", tap >> bit & 1, vdd))
    text += [control_bit("loop_en", 1, vdd), control_bit("pre_vc", 0, vdd), control_bit("pre_fil", 0, vdd)]
    text.append("* TAPS")
    for tap in taps:
        psel = " ".join(f"psel{bit}t{tap}" for bit in range(3))
        text += [f"Xbias{tap} ib{tap} vsw{tap} vfix{tap} vpre{tap} {psel} vdd 0 bias",
                 f"Nib{tap} ib{tap} ib{tap} 0 0 nmos_lvt l=84n nfin=8 $ the pump's bias diode"]
    vectors = []
    for j, (case, tap) in enumerate(cases):
        vc = vdd - WINDOW[case]
        text += [f"* LEAK CASE {j}, {case} vc = {vc:.4f} V, tap {tap}",
                 f"Vhl{j} vctl{j} 0 {vc:.5f}", f"Vhc{j} vc{j} 0 {vc:.5f}",
                 f"Xlf{j} vctl{j} vc{j} vpre{tap} loop_en pre_vc pre_fil vdd 0 lf"]
        vectors += [f"i(v.xlf{j}.{meter})" for _, meter in meters]
    bias = taps[0]
    for i, case in enumerate(WINDOW):
        vc = vdd - WINDOW[case]
        text += [f"* RING GATE LOAD, {case} vc", f"Vrs{i} rs{i} 0 {vc:.5f}", f"Vring{i} rs{i} rg{i} 0",
                 f"Xrep{i} rg{i} vfix{bias} vsw{bias} vbn{i} vdd 0 replica"]
        for stage in range(STAGES):
            text.append(f"Xs{i}s{stage} vdd lo op{i}s{stage} on{i}s{stage} rg{i} vfix{bias} vbn{i} vdd 0 ring_stage")
        vectors.append(f"i(vring{i})")
    guesses = [f"v({node})={value:.6g}" for node, value in (nodeset or {}).items()]
    for first in range(0, len(guesses), 8):
        text.append((".nodeset " if first == 0 else "+ ") + " ".join(guesses[first:first + 8]))
    text += [".control", "op"] + [f"print {vector}" for vector in vectors]
    text += ["set filetype=ascii", f"write {data}", "quit", ".endc", ".end", ""]
    return "\n".join(text), vectors


def leak_currents(netlist, corner, folder, name, nodeset=None):
    """({case: {tap: {source: A into the filter}}}, node voltages), the sources being lf's elements and the ring.

    Without its rshunt the deck's operating point can fail from the default
    start (one seed of 20 at ss_cold_r0.8), so the seeds start from the
    nominal circuit's node voltages.
    """
    path = Path(netlist)
    text, meters = metered(path.read_text())
    metered_path = folder / f"{name}_metered.spice"
    metered_path.write_text(text)
    data = folder / f"{name}.raw"
    data.unlink(missing_ok=True)
    deck_text, vectors = leak_deck(metered_path, corner, meters, data.name, nodeset)
    log = spice.run(deck_text, name, folder, allow=(r"singular matrix",))
    if "singular matrix" in log and not re.search(r"(?i)(gmin|source) stepping completed", log):
        raise spice.SimError(f"{name}: the operating point failed with a singular matrix")
    if not data.exists():
        raise spice.SimError(f"{data} is missing")
    return leak_sources(spice.measures(log, vectors), meters), node_voltages(data.read_text())


def leak_sources(values, meters):
    """Currents into the filter by source from the printed ammeter currents of leak_deck.

    An ammeter's current flows from the filter node into the element, so each
    is negated. Every current must be present and finite.
    """
    found = {}
    for j, (case, tap) in enumerate(leak_cases()):
        sources = {}
        for element, meter in meters:
            value = values.get(f"i(v.xlf{j}.{meter})")
            if value is None or not np.isfinite(value):
                raise MeasureError(f"no finite current for {meter} of leak case {j}")
            sources[element] = sources.get(element, 0.0) - value
        ring = values.get(f"i(vring{list(WINDOW).index(case)})")
        if ring is None or not np.isfinite(ring):
            raise MeasureError(f"no finite ring gate current at the {case} vc")
        sources["ring"] = -ring
        found.setdefault(case, {})[tap] = sources
    return found


def leak_totals(sources):
    """{case: {tap: total A}} from leak_sources."""
    return {case: {tap: sum(parts.values()) for tap, parts in taps.items()} for case, taps in sources.items()}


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


def code_name(code):
    icode, irange = code
    return f"icode {icode}" + (", irange high" if irange else "")


def code_tag(code):
    """Short name of a code in figures and seed lines: 21, or 28r for the doubled range."""
    icode, irange = code
    return f"{icode}{'r' if irange else ''}"


def case_block(k, code, case, div_skews, supply, vdd):
    """Lines of case k (PFD, pump, bias cell and held filter), its .ic line and the nodes that line holds.

    ref rises at each reference edge and div at each of div_skews after it.
    """
    vc = vdd - WINDOW[case]
    icode, irange = code
    bits = " ".join(f"icode{bit}c{icode}" for bit in range(5))
    psel = " ".join(f"psel{bit}" for bit in range(3))
    lines = [f"* CASE {k}, {code_name(code)}, {case} vc = {vc:.4f} V",
             f"Vdda{k} vdda{k} 0 {supply}",
             clock(f"ref{k}", [0.0] * len(div_skews), vdd),
             clock(f"div{k}", list(div_skews), vdd),
             f"Xpfd{k} ref{k} div{k} up{k} upb{k} dn{k} dnb{k} lead{k} lag{k} vfix{k} vdd 0 pfd",
             f"Xcp{k} up{k} upb{k} dn{k} dnb{k} out{k} ib{k} {bits} {RANGE_NETS[irange]} vdda{k} 0 cp",
             f"Xbias{k} ib{k} vsw{k} vfix{k} vpre{k} {psel} vdda{k} 0 bias",
             f"Vm{k} out{k} vctl{k} 0",
             f"Xlf{k} vctl{k} vc{k} vpre{k} loop_en pre_vc pre_fil vdd 0 lf",
             f"Chold{k} vctl{k} 0 10n", f"Rhold{k} vctl{k} set{k} 1meg",
             f"Chvc{k} vc{k} 0 10n", f"Rhvc{k} vc{k} set{k} 1meg",
             f"Vset{k} set{k} 0 {vc:.5f}"]
    ic = f".ic v(vctl{k})={vc:.5f} v(vc{k})={vc:.5f} v(xpfd{k}.uq)=0 v(xpfd{k}.dq)=0"
    return lines, ic, {f"vctl{k}", f"vc{k}", f"xpfd{k}.uq", f"xpfd{k}.dq"}


def deck(netlist, corner, skews, data, nodeset=None, analysis="tran", cases=None, power=True,
         print_step=PRINT_STEP):
    """A PFD, a pump and a bias cell for each case of CASES, every vc with its own list of skews.

    cases picks some of CASES by index, and power=False leaves out the vectors
    of supply power and reset width. analysis "op" writes every node of a short
    transient into data instead, and "ramp" writes the last 100 ps of a supply
    ramp from zero.
    """
    vdd = corner["vdd"]
    ramp = analysis == "ramp"
    supply = f"PWL(0 0 {RAMP:.3e} {vdd})" if ramp else f"{vdd}"
    text = [f"spe: PFD and pump at each code and vc, {data}",
            f".include {spice.env('SIGNOFF_HEADER')}", f".include {netlist}",
            f"Vdd vdd 0 {supply}", "* CONTROLS"]
    for icode in sorted({icode for icode, _ in CODES}):
        for bit in range(5):
            text.append(control_bit(f"icode{bit}c{icode}", icode >> bit & 1, vdd, supply))
    for irange in sorted({irange for _, irange in CODES}):
        text.append(control_bit(RANGE_NETS[irange], irange, vdd, supply))
    for bit in range(3):
        text.append(control_bit(f"psel{bit}", PSEL >> bit & 1, vdd, supply))
    text += [control_bit("loop_en", 1, vdd, supply), control_bit("pre_vc", 0, vdd), control_bit("pre_fil", 0, vdd)]

    vectors, hold, held = [], [], set()
    cycles = None
    for k in range(len(CASES)) if cases is None else cases:
        code, case = CASES[k]
        cycles = skews[case]
        lines, ic, nodes = case_block(k, code, case, cycles + [cycles[-1]], supply, vdd)
        text += lines
        hold.append(ic)
        held |= nodes
        vectors += [f"i(vm{k})"]
    if power:
        vectors += [f"i(vdda{POWER_CASE})", f"v(up{POWER_CASE})", f"v(dn{POWER_CASE})"]
    # stop just past the last charge window, before the next rising edge
    stop = (len(cycles) + OFFSET) * PERIOD + 10 * EDGE
    text += hold
    # A seed started from the nominal node voltages needs no gmin or source
    # stepping, which otherwise costs as much as its transient.
    chosen = range(len(CASES)) if cases is None else cases
    guesses = [f"v({node})={value:.6g}" for node, value in (nodeset or {}).items()
               if node not in held and in_cases(node, chosen)]
    for first in range(0, len(guesses), 8):
        text.append((".nodeset " if first == 0 else "+ ") + " ".join(guesses[first:first + 8]))
    text.append(OPTIONS)
    if analysis == "op":
        # Only the first point is read. A 1 ps run with 1 ps steps takes 16 points
        # against 59 at 0.1 ps. A stop after the first point (stop after 1) would
        # take none, but ngspice then logs a stale fault of the operating point's
        # gmin stepping (at ff) as if the run had failed.
        text += [".control", f"tran {10 * STEP:.3e} {10 * STEP:.3e} 0 {10 * STEP:.3e}", "set filetype=ascii",
                 f"write {data}"]
    elif ramp:
        text += [".control", f"tran {STEP:.3e} {RAMP_STOP:.3e} {RAMP_STOP - 100e-12:.3e} {RAMP_MAX_STEP:.3e}",
                 "set filetype=ascii", f"write {data}"]
    else:
        text += [f".save {' '.join(vectors)}", ".control",
                 f"tran {print_step:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
                 f"wrdata {data} {' '.join(vectors)}"]
    text += ["quit", ".endc", ".end", ""]
    return "\n".join(text)


def in_cases(node, cases):
    """Whether a node belongs to one of the cases, or to none (supplies and shared control bits)."""
    match = CASE_NODE.fullmatch(node)
    return not match or int(match["case"]) in cases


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
        for k, (code, _) in enumerate(CASES):
            if code == CASES[source][0]:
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


def simulate(netlist, corner, skews, name, folder, nodeset=None, power=True, cases=None, print_step=PRINT_STEP):
    data = folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    chosen = list(range(len(CASES)) if cases is None else cases)
    # The latches send the operating point into gmin or source stepping, which
    # may note a singular matrix on its way; that is harmless once a stepping completes.
    text = deck(netlist, corner, skews, data.name, nodeset, power=power, cases=cases, print_step=print_step)
    log = spice.run(text, name, folder, allow=(r"singular matrix",))
    if "singular matrix" in log and not re.search(r"(?i)(gmin|source) stepping completed", log):
        raise spice.SimError(f"{name}: the operating point failed with a singular matrix")
    t, columns = spice.read_wrdata(data, len(chosen) + (3 if power else 0))
    charges = {}
    for column, k in enumerate(chosen):
        key = CASES[k]
        starts = PERIOD * (np.arange(len(skews[key[1]])) + OFFSET)
        charges[key] = list(cycle_charges(t, columns[column], starts, PERIOD))
    return charges, t, columns


# SEARCH

def nominal_search(netlist, corner, folder, nodeset=None, leaks=None, parts=None):
    """Charge at -BRACKET, 0 and +BRACKET, then the crossing between the two of opposite sign.

    The charge is linear in skew on either side of zero, with the sink current as
    its slope for a positive skew and the source current for a negative one.
    leaks ({case: {tap: A}}) adds each tap's steady current into the filter to
    the pump's charge, and the error is the worst over the taps. parts, where
    given, receives (tap, error of the pump alone) for each case.
    """
    skews = {case: [-BRACKET, 0.0, BRACKET] for case in WINDOW}
    charges, t, columns = simulate(netlist, corner, skews, "nominal", folder, nodeset, print_step=STEP)
    errors, slopes = {}, {}
    for key in CASES:
        low, middle, high = zip(skews[key[1]], charges[key])

        def find(charge, low=low, middle=middle, high=high):
            return refine(((low[0], low[1] + charge), (high[0], high[1] + charge)), (middle[0], middle[1] + charge))

        currents = {None: 0.0} if leaks is None else leaks[key[1]]
        errors[key], tap = with_leaks(find, currents)
        slopes[key] = (high[1] - low[1]) / (2 * BRACKET)
        if parts is not None:
            parts[key] = (tap, find(0.0))
    return errors, slopes, (t, columns)


def seed_search(netlist, corner, folder, name, centre, slopes, nodeset=None, leaks=None, parts=None, cases=None):
    """One cycle at centre (a skew for each vc), then a Newton step with the nominal slope of each pump.

    The step errs by the seed's change of pump current times its distance from
    its nominal crossing, a few percent of a few picoseconds. leaks and parts
    are those of nominal_search, and cases picks some of CASES by index.
    """
    skews = {case: [centre[case]] for case in WINDOW}
    charges, _, _ = simulate(netlist, corner, skews, name, folder, nodeset, power=False, cases=cases)
    errors = {}
    for key in charges:

        def find(charge, key=key):
            return newton_step(centre[key[1]], charges[key][0] + charge, slopes[key])

        errors[key], tap = with_leaks(find, {None: 0.0} if leaks is None else leaks[key[1]])
        if parts is not None:
            parts[key] = (tap, find(0.0))
    return errors


def seed_cases():
    """Indices of the cases that the seeds run: every case but those of the doubled range at other vc."""
    return [k for k, (code, case) in enumerate(CASES) if code != RANGE_CODE or case == RANGE_SEED_VC]


def shared_centres(errors):
    """Skew for each vc at which every code's pump runs: the mean of their nominal crossings."""
    centres = {}
    for case in WINDOW:
        found = [value for (_, own), value in errors.items() if own == case]
        if not found:
            raise MeasureError(f"no nominal crossing at the {case} vc")
        centres[case] = float(np.mean(found))
    return centres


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


def leak_report(label, sources):
    """One comment line a leak case, each source's current into the filter in nA."""
    for case, taps in sources.items():
        for tap, parts in taps.items():
            text = ", ".join(f"{source} {value * 1e9:+.3f}" for source, value in parts.items())
            print(f"# leak, {label}, {case} vc, tap {tap} (nA into the filter): {text}, "
                  f"total {sum(parts.values()) * 1e9:+.3f}")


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


def flag_times(count):
    """Times at which the flags of count reference cycles are read."""
    return (np.arange(count) + 0.5 + FLAG_SAMPLE) * PERIOD


def window_deck(netlist, corner, skews, data, nodeset=None):
    """The window case: div at each skew after ref, one reference cycle each, with the flags written."""
    vdd = corner["vdd"]
    k = WINDOW_CASE
    code, case = CASES[k]
    icode, irange = code
    text = [f"spe: lead and lag of a PFD with its pump, {data}",
            f".include {spice.env('SIGNOFF_HEADER')}", f".include {netlist}", f"Vdd vdd 0 {vdd}", "* CONTROLS"]
    text += [control_bit(f"icode{bit}c{icode}", icode >> bit & 1, vdd) for bit in range(5)]
    text.append(control_bit(RANGE_NETS[irange], irange, vdd))
    text += [control_bit(f"psel{bit}", PSEL >> bit & 1, vdd) for bit in range(3)]
    text += [control_bit("loop_en", 1, vdd), control_bit("pre_vc", 0, vdd), control_bit("pre_fil", 0, vdd)]
    skews = list(skews)
    lines, ic, held = case_block(k, code, case, skews + [0.0], f"{vdd}", vdd)
    text += lines + [ic]
    # the nominal deck's other cases and the other code's control bits are not here
    guesses = []
    for node, value in (nodeset or {}).items():
        match = CASE_NODE.fullmatch(node)
        bit = re.search(r"icode\dc(\d+)", node)
        other_range = any(net in node for net in RANGE_NETS if net != RANGE_NETS[irange])
        if node in held or (match and int(match["case"]) != k) or (bit and int(bit[1]) != icode) or other_range:
            continue
        guesses.append(f"v({node})={value:.6g}")
    for first in range(0, len(guesses), 8):
        text.append((".nodeset " if first == 0 else "+ ") + " ".join(guesses[first:first + 8]))
    # stop just past the last flag, before the next rising edge
    stop = flag_times(len(skews))[-1] + 10 * EDGE
    vectors = f"v(lead{k}) v(lag{k})"
    text += [OPTIONS, f".save {vectors}", ".control", f"tran {PRINT_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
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
    times = flag_times(len(skews))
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
    sources, leak_start = leak_currents(nominal_path, corner, folder, "leak")
    leak_report("nominal", sources)
    parts = {}
    nominal, slopes, (t, columns) = nominal_search(nominal_path, corner, folder, nominal_op, leak_totals(sources),
                                                   parts)
    for (code, case), value in nominal.items():
        tap, pump = parts[(code, case)]
        print(f"# nominal, {code_name(code)}, {case} vc: {value * 1e12:.2f} ps with the leak at tap {tap}, "
              f"{pump * 1e12:.2f} ps from the pump alone, Icp {-slopes[(code, case)] * 1e6:.2f} uA")

    centre = shared_centres(nominal)
    chosen = seed_cases()
    print(f"# the seeds run {code_name(RANGE_CODE)} at the {RANGE_SEED_VC} vc alone, where its worst seed lay at "
          "every corner when all three vc ran every seed; its nominal runs at all three")

    # reset width from the up pulse while div leads, pump and bias power at zero skew
    reset = pulse_width(t, columns[len(CASES) + 1], corner["vdd"] / 2, 0.0)
    inside = (t >= (1 + OFFSET) * PERIOD) & (t <= (2 + OFFSET) * PERIOD)
    power = -corner["vdd"] * np.trapezoid(columns[len(CASES)][inside], t[inside]) / PERIOD

    # SEEDS
    # Seed 0 is the nominal circuit. A seed moves the nominal error by a few
    # picoseconds, so where the nominal alone misses the row, the worst over
    # all samples misses it too, and neither the seeds nor the lock window
    # search are run.
    errors, failed = {(0, code, case): value for (code, case), value in nominal.items()}, []
    counted = {(0, code, case): part for (code, case), part in parts.items()}
    _, nominal_worst = worst(nominal)
    seeds = SEEDS
    nominal_misses = abs(nominal_worst) > row_limit()
    if nominal_misses:
        print(f"# the nominal circuit misses the row by itself ({abs(nominal_worst) * 1e12:.1f} ps), "
              "so the seeds and the lock window search are not run and the window figures are not printed")
        seeds = ()
    # every seed runs even after one fails, so that a failure is seen with the rest
    for seed in seeds:
        path = folder / f"seed{seed}.spice"
        path.write_text(with_mismatch(source, seed))
        parts = {}
        try:
            leaks = leak_totals(leak_currents(path, corner, folder, f"leak{seed}", leak_start)[0])
            print(f"# seed {seed} leak (nA into the filter): " + ", ".join(
                f"{case}/{tap} {value * 1e9:+.3f}" for case, taps in leaks.items() for tap, value in taps.items()))
            found = seed_search(path, corner, folder, f"seed{seed}", centre, slopes, nominal_op, leaks, parts,
                                chosen)
        except (spice.SimError, MeasureError) as error:
            failed.append(f"seed {seed}: {error}")
            print(f"# seed {seed} failed: {error}")
            continue
        for (code, case), value in found.items():
            errors[(seed, code, case)] = value
            counted[(seed, code, case)] = parts[(code, case)]
        print(f"# seed {seed}: " + ", ".join(f"{code_tag(code)}/{case} {value * 1e12:.2f} ps"
                                            for (code, case), value in found.items()))
    if failed:
        raise spice.SimError(f"{len(failed)} of {len(SEEDS)} seeds failed; first {failed[0]}")

    # RESULTS
    (seed, code, case), value = worst(errors)
    spice.figure("worst_ps", abs(value) * 1e12)
    spice.figure("worst_icode", code[0], "{:d}")
    spice.figure("worst_irange", code[1], "{:d}")
    spice.figure("worst_seed", seed, "{:d}")
    spice.figure("worst_vc", corner["vdd"] - WINDOW[case], "{:.4f}")
    spice.figure("worst_signed_ps", value * 1e12)
    tap, pump = counted[(seed, code, case)]
    spice.figure("worst_tap", tap, "{:d}")
    spice.figure("worst_leak_ps", (value - pump) * 1e12)
    (case, tap), leak = worst({(case, tap): current for case, taps in leak_totals(sources).items()
                               for tap, current in taps.items()})
    spice.figure("leak_na", leak * 1e9)
    print(f"# leak_na: nominal circuit, {case} vc, tap {tap}")
    for code, label in zip(CODES, ("low", "high", "range")):
        _, value = worst({key: error for key, error in errors.items() if key[1] == code})
        spice.figure(f"worst_{label}_code_ps", abs(value) * 1e12)
        spice.figure(f"icp_{label}_code_ua", -slopes[CASES[GUIDES[CODES.index(code)]]] * 1e6)
    spice.figure("nominal_ps", abs(nominal_worst) * 1e12)
    spice.figure("power_uw", power * 1e6)
    spice.figure("reset_ps", reset * 1e12)
    if not nominal_misses:
        lock_window(nominal_path, corner, folder, nominal_op)
    spice.figure("wall_s", time.time() - began, "{:.0f}")
    spice.figure("cpu_s", cpu_seconds(), "{:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, MeasureError) as error:
        print(f"spe: {error}", file=sys.stderr)
        sys.exit(1)
