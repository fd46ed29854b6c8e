import os
import resource
import signal
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice"
CONFIG = spice.ROOT / "signoff" / "saiga.toml"
LIMITS = spice.ROOT / "signoff" / "saiga.limits.toml"

# name: (process, vdd, temp, rscale, cscale, cwire)
CROSSINGS = {
    "ss_cold_r0.8": ("SS", 0.665, -40, 0.8, 0.9, 0.15e-15),
    "ss_hot_r0.8": ("SS", 0.665, 125, 0.8, 0.9, 0.15e-15),
    "ff_hot_r1.2": ("FF", 0.665, 125, 1.2, 1.1, 0.15e-15),
    "ff_cold_r1.2": ("FF", 0.735, -40, 1.2, 1.1, 0.15e-15),
}


class CrossingError(RuntimeError):
    pass


# CORNER HEADER

def options(path=CONFIG):
    """The [spice] options of the signoff configuration, which signoff puts on every header's .option line."""
    try:
        text = tomllib.loads(Path(path).read_text())["spice"]["options"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise CrossingError(f"no [spice] options in {path}: {error!r}") from error
    if not isinstance(text, str):
        raise CrossingError(f"the [spice] options in {path} are not a string")
    return text


def header(name, config=CONFIG):
    """The corner header as signoff writes it, with the crossing's models, temperature, supply and passives."""
    process, vdd, temp, rscale, cscale, cwire = CROSSINGS[name]
    lines = [f"* {name}", f".include {MODELS / f'7nm_{process}.pm'}", f".option seed=1 {options(config)}",
             f".temp {temp}", f".param vdd={vdd}",
             f".param rscale={rscale}", f".param cscale={cscale}", f".param cwire={cwire}"]
    return "\n".join(lines) + "\n"


def prepare(name, folder, cells):
    """Writes the header and netlist of one crossing and points the bench helpers at them."""
    process, vdd, temp, rscale, cscale, cwire = CROSSINGS[name]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(name))
    (folder / "cells.spice").write_text(
        "".join(f"* {cell}\n" + (spice.ROOT / "cells" / f"{cell}.sp").read_text() + "\n" for cell in cells))
    os.environ.update({
        "SIGNOFF_CORNER": name, "SIGNOFF_PROCESS": process.lower(), "SIGNOFF_VDD": str(vdd),
        "SIGNOFF_TEMP": str(temp), "SIGNOFF_RSCALE": str(rscale), "SIGNOFF_CSCALE": str(cscale),
        "SIGNOFF_CWIRE": str(cwire), "SIGNOFF_SEED": "",
        "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
        "SIGNOFF_DIR": str(folder),
    })


# ROWS

def limit(row, path=LIMITS):
    """(min, max) of a spec row in the locked limits, None where the row sets no bound."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"cannot read the limits: {error!r}") from error
    found = [entry for entry in rows if entry.get("name") == row]
    if len(found) != 1:
        raise CrossingError(f"the limits hold {len(found)} rows named {row}")
    bounds = tuple(found[0].get(key) for key in ("min", "max"))
    if bounds == (None, None) or any(not isinstance(bound, (int, float, type(None))) for bound in bounds):
        raise CrossingError(f"row {row} has no numeric min or max")
    return bounds


def judge(row, value, path=LIMITS):
    """Prints value against the row's limit; True if it passes."""
    low, high = limit(row, path)
    if value is None or not np.isfinite(value):
        raise CrossingError(f"row {row}: no finite figure ({value})")
    passed = (low is None or value >= low) and (high is None or value <= high)
    bound = f">= {low:g}" if high is None else f"<= {high:g}" if low is None else f"{low:g} to {high:g}"
    print(f"row {row}: {value:.4g} against {bound}, {'pass' if passed else 'MISS'}")
    return passed


def recorded(call, *args):
    """Runs call with spice.figure recording as well as printing; returns the figures by name."""
    found, plain = {}, spice.figure

    def figure(name, value, fmt="{:.4g}"):
        plain(name, value, fmt)
        found[name] = value

    spice.figure = figure
    try:
        call(*args)
    finally:
        spice.figure = plain
    return found


# RUNS

def children():
    """Process ids of this process's children, the ngspice run in progress."""
    pids = []
    for task in Path(f"/proc/{os.getpid()}/task").iterdir():
        pids += (task / "children").read_text().split()
    return [int(pid) for pid in pids]


def cpu_seconds():
    """CPU time of this process and of the runs it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime


def run(name, root, cells, step, minutes):
    """One crossing: 'pass', 'MISS row ...' or 'FAILED reason'.

    step(c, folder) runs the bench steps and returns the rows it missed.
    """
    print(f"== {name}: {' '.join(str(value) for value in CROSSINGS[name])}", flush=True)
    prepare(name, root / name, cells)
    expired = []

    # A run past the deadline is killed, and so is every later one, because
    # some benches try other starts after a failed run.
    def stop(signum, frame):
        if not expired:
            print(f"# {name}: over {minutes:g} minutes, stopping its runs", file=sys.stderr)
        expired.append(time.time())
        for pid in children():
            os.kill(pid, signal.SIGKILL)

    previous = signal.signal(signal.SIGALRM, stop)
    signal.setitimer(signal.ITIMER_REAL, 60 * minutes, 1.0)
    try:
        missed = step(spice.corner(), spice.workdir())
        outcome = "pass" if not missed else "MISS " + " ".join(missed)
    except Exception as error:  # every failure of a crossing is reported, and the next crossing runs
        reason = f"stalled, stopped after {minutes:g} minutes" if expired else f"{type(error).__name__}: {error}"
        outcome = f"FAILED {reason}"
    finally:
        signal.setitimer(signal.ITIMER_REAL, 0)
        signal.signal(signal.SIGALRM, previous)
    if expired and not outcome.startswith("FAILED"):
        outcome = f"FAILED stalled, stopped after {minutes:g} minutes"
    print(f"{name}: {outcome}", flush=True)
    return outcome


def main(step, cells, block, minutes, argv=None):
    argv = sys.argv[1:] if argv is None else argv
    root = Path(argv[0]).resolve() if argv else spice.ROOT / "build" / "crossings" / block
    names = argv[1:] or list(CROSSINGS)
    unknown = [name for name in names if name not in CROSSINGS]
    if unknown:
        raise SystemExit(f"unknown crossings: {' '.join(unknown)}")
    results = []
    for name in names:
        began, cpu = time.time(), cpu_seconds()
        outcome = run(name, root, cells, step, minutes)
        results.append((name, outcome, time.time() - began, cpu_seconds() - cpu))

    # SUMMARY
    print(f"== {block} crossings")
    for name, outcome, wall, cpu in results:
        print(f"{name:14s} {wall:6.0f} s wall {cpu:6.0f} s CPU  {outcome}")
    print(f"{block}: {cpu_seconds():.0f} s of CPU")
    if any(outcome != "pass" for _, outcome, _, _ in results):
        sys.exit(1)
