"""Runs ngspice decks for the command benches and reads back their results."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import cpu  # noqa: F401  prints the bench's CPU time at exit

ROOT = Path(__file__).resolve().parent.parent
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"

# ngspice prints these for a run that went wrong, and still exits 0 for some
FATAL = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|singular matrix|doAnalyses|"
    r"simulation\(s\) aborted|no such (vector|file)|could not find|unknown (subckt|model)|"
    r"measure .* failed|out of interval|not found",
    re.IGNORECASE,
)


class SimError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SimError(f"{name} is not set: run this bench through signoff")
    return value


def corner():
    return {
        "name": env("SIGNOFF_CORNER"),
        "vdd": float(env("SIGNOFF_VDD")),
        "temp": float(env("SIGNOFF_TEMP")),
        "rscale": float(env("SIGNOFF_RSCALE")),
        "cscale": float(env("SIGNOFF_CSCALE")),
        "cwire": float(env("SIGNOFF_CWIRE")),
    }


def workdir():
    path = Path(env("SIGNOFF_DIR"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def includes():
    """The corner header, this bench's cells and the levels above them."""
    lines = [f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}"]
    for level in sorted((ROOT / "levels").glob("*.sp")):
        lines.append(f".include {level}")
    return "\n".join(lines)


def run(deck, name, folder=None, allow=()):
    """Writes deck as NAME.sp, runs it in batch and returns the log text.

    Raises SimError on a non-zero exit or on any fatal line in the log, since
    ngspice can abort a transient and still exit 0. allow lists regular
    expressions of log lines that this deck expects (a measure that may fail).
    """
    folder = Path(folder or workdir())
    folder.mkdir(parents=True, exist_ok=True)
    # Parallel runs share a folder, and a rewrite would leave the file empty for a
    # moment, so it is written only when it differs.
    init, text = folder / ".spiceinit", f"osdi {OSDI}\nset num_threads=1\n"
    if not init.exists() or init.read_text() != text:
        init.write_text(text)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    start = time.time()
    with subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        log = process.stdout.read()
        # wait4 gives this run's own CPU time, where parallel runs share the bench's total
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log_path.write_text(log)
    print(f"# {name}: ngspice {time.time() - start:.1f} s, {usage.ru_utime + usage.ru_stime:.1f} s of CPU",
          file=sys.stderr)
    if process.returncode != 0:
        raise SimError(f"{name}: ngspice exit {process.returncode}, see {log_path}")
    for line in log.splitlines():
        if FATAL.search(line) and not any(re.search(a, line) for a in allow):
            raise SimError(f"{name}: {line.strip()} (see {log_path})")
    return log


def measures(log, names):
    """Values of .meas or print lines 'name = value' in a log; each must be present once."""
    found = {}
    for name in names:
        hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE | re.IGNORECASE)
        if not hits:
            raise SimError(f"no value for {name} in the log")
        found[name] = float(hits[-1])
    return found


def read_wrdata(path, columns):
    """Reads an ngspice wrdata file of COLUMNS vectors; returns time and one array a vector."""
    path = Path(path)
    if not path.exists():
        raise SimError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimError(f"{path} is garbled: {error}") from error
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise SimError(f"{path}: expected {2 * columns} columns and some rows, got {data.shape}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def figure(name, value, fmt="{:.4g}"):
    """Prints one figure for signoff as 'name = number'."""
    if value is None or not np.isfinite(value):
        raise SimError(f"figure {name} has no finite value ({value})")
    print(f"{name} = {fmt.format(value)}")
