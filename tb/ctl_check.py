"""Controller check under Icarus against the band search and trim rule of model/trim.py."""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import trim  # noqa: E402

SOURCES = [ROOT / "rtl" / "saiga_ctl.sv", ROOT / "tb" / "ctl_check.sv"]
FREF = 250e6
SEARCH_TAP = 4
RATIOS = range(14, 19)
REF100_RATIOS = trim.REF100_RATIOS
LOCKED, FAIL = 6, 7

# BAND LAWS
# top (Hz), step, span and bend of the testbench's band law
TYPICAL = (6.5e9, 0.10, 0.22, 1.0)
NAMED = [
    ("typical", TYPICAL, range(14, 19)),
    ("slow", (5.2e9, 0.07, 0.21, 1.0), range(14, 19)),
    ("fast", (9.2e9, 0.15, 0.24, 1.0), range(14, 19)),
    ("narrow", (6.5e9, 0.10, 0.12, 1.0), range(14, 19)),
    # tap 4 near the fast end, so the search keeps a band that the target lies below
    ("step down", (4.8e9, 0.20, 0.15, 3.0), [14]),
    ("step down", (4.7e9, 0.20, 0.15, 3.0), [16]),
    # tap 4 near the slow end, and in the last case band 0 counted at the end of the search
    ("step up", (6.1e9, 0.10, 0.06, 0.2), [15]),
    ("step up", (8.1e9, 0.10, 0.04, 0.2), [17]),
    ("step up", (4.5e9, 0.15, 0.15, 0.2), [15]),
    # the target lies in the gap between two bands
    ("gap", (8.2e9, 0.20, 0.04, 0.2), [14]),
    ("gap", (4.8e9, 0.20, 0.04, 1.0), [14]),
    ("above top", (3.0e9, 0.10, 0.22, 1.0), [16]),
    ("below bottom", (20.0e9, 0.10, 0.22, 1.0), [14]),
]
SWEEP = [(top, step, span, 1.0) for top in np.linspace(5.0e9, 9.5e9, 7) for step, span in ((0.08, 0.2), (0.12, 0.25))]

KEYS = ("band", "icode", "kv", "search", "tap0", "psel", "stepped", "lock", "loss", "cal_fail", "state", "ndiv",
        "cycles")
RESULT = re.compile(r"^result " + " ".join(rf"{key}=(?P<{key}>-?\d+)" for key in KEYS) + r"$")


class CheckError(RuntimeError):
    pass


def tap_hz(law, band, tap):
    top, step, span, bend = law
    return top / (1.0 + step * band) * (1.0 - span * (tap / 7.0) ** bend)


def table(law):
    bands = range(trim.BANDS)
    return tuple(np.array([tap_hz(law, b, tap) for b in bands]) for tap in (0, 7, SEARCH_TAP))


def counting(n, ref100=False):
    """Reference (Hz), divider ratio while counting, and the search's and trim's windows and targets."""
    if ref100:
        return trim.REF100_FREF, trim.REF100_COUNT_RATIO, trim.REF100_SEARCH_CYCLES, n, trim.REF100_TAP_CYCLES, 2 * n
    return FREF, n, 32, 32, trim.TAP_CYCLES, trim.TAP_CYCLES


def expected(law, n, ref100=False):
    """Band the controller must end on, whether calibration fails, and whether a count sits within one of a threshold."""
    fref, ratio, search_cycles, search_target, tap_cycles, tap_target = counting(n, ref100)
    f_fast, f_slow, f_middle = table(law)
    target = n * fref
    searched = trim.search_band(f_fast, f_slow, target, f_middle)

    counts = search_cycles * f_middle / (ratio * fref)
    ambiguous = search_target - 1 < counts[0] < search_target
    kept = 0
    for bit in (8, 4, 2, 1):
        ambiguous |= search_target - 1 < counts[kept | bit] < search_target
        if counts[kept | bit] >= search_target:
            kept |= bit
    # The neighbour wins when its reading and the kept band's add up to more than twice the target
    if counts[kept] >= search_target and kept < trim.BANDS - 1:
        pair = counts[kept], counts[kept + 1]
        ambiguous |= sum(np.floor(pair)) <= 2 * search_target < sum(np.ceil(pair))

    fails = False
    final = searched
    try:
        final = trim.window_band(trim.Bands(f_fast, f_slow, 0.0, 0.2), searched, target)
    except trim.TrimError:
        fails = True
        if target > f_fast[searched] and searched > 0:
            final = searched - 1
        elif target < f_slow[searched] and searched < trim.BANDS - 1:
            final = searched + 1
    for band in {searched, final}:
        fast, slow = (tap_cycles * f[band] / (ratio * fref) for f in (f_fast, f_slow))
        ambiguous |= tap_target - 1 < fast < tap_target or tap_target < slow < tap_target + 1
    return searched, final, fails, bool(ambiguous)


# SIMULATION

def build(folder, sources=SOURCES):
    image = Path(folder) / "ctl_check.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in sources], check=True)
    return image


def simulate(image, *arguments):
    run = subprocess.run(["vvp", "-n", str(image)] + list(arguments), capture_output=True, text=True, timeout=120)
    if run.returncode != 0:
        raise CheckError(f"vvp exited with {run.returncode}: {run.stderr.strip()}")
    return run.stdout.splitlines()


def result(lines):
    for line in lines:
        match = RESULT.match(line.strip())
        if match:
            return {key: int(value) for key, value in match.groupdict().items()}
    raise CheckError("no result line")


def law_arguments(law, n, *extra, ref100=False):
    top, step, span, bend = law
    return [f"+top_hz={top}", f"+step={step}", f"+span={span}", f"+bend={bend}", f"+ndiv={n}",
            f"+ref100={int(ref100)}"] + list(extra)


def half_up(numerator, denominator):
    return (2 * numerator + denominator) // (2 * denominator)


# CHECKS

def check_rules(image):
    misses = []
    seen = 0
    for line in simulate(image, "+rules"):
        words = line.split()
        if words[:1] == ["code100"]:
            n, delta, code = int(words[1]), int(words[2]), int(words[3])
            seen += 1
            if code != trim.pick_icode_ref100(n, delta):
                misses.append(f"N {n}, delta {delta}: icode {code}, pick_icode_ref100 "
                              f"{trim.pick_icode_ref100(n, delta)}")
        elif words[:1] == ["code"]:
            delta, code = int(words[1]), int(words[2])
            seen += 1
            if code != trim.pick_icode(delta):
                misses.append(f"delta {delta}: icode {code}, pick_icode {trim.pick_icode(delta)}")
        elif words[:1] == ["tap"]:
            above, delta, tap = int(words[1]), int(words[2]), int(words[3])
            seen += 1
            if tap != min(half_up(7 * above, delta), 7):
                misses.append(f"preset tap for {above} of {delta}: {tap}")
    if seen != 1023 + sum(delta + 1 for delta in range(1, 256)) + 1023 * len(REF100_RATIOS):
        misses.append(f"rule lines read: {seen}")
    return misses


def check_case(image, law, n, ref100=False):
    fref, ratio, _, _, tap_cycles, tap_target = counting(n, ref100)
    searched, band, fails, ambiguous = expected(law, n, ref100)
    row = result(simulate(image, *law_arguments(law, n, ref100=ref100)))
    f_fast, f_slow, _ = table(law)
    target = n * fref
    misses = []
    if row["ndiv"] != n:
        misses.append(f"ndiv reads {row['ndiv']}")

    if fails:
        if ambiguous and row["state"] == LOCKED:
            return row, ambiguous, misses
        if not (row["cal_fail"] == 1 and row["state"] == FAIL and row["lock"] == 0):
            misses.append(f"expected cal_fail, got {row}")
        if row["band"] != band and not ambiguous:
            misses.append(f"failed on band {row['band']}, expected {band}")
        return row, ambiguous, misses

    if ambiguous:
        if abs(row["band"] - band) > 1 or not f_slow[row["band"]] <= target <= f_fast[row["band"]]:
            misses.append(f"band {row['band']} does not reach the target (expected {band})")
    else:
        if row["band"] != band:
            misses.append(f"band {row['band']}, expected {band}")
        if row["stepped"] != (band != searched):
            misses.append(f"trim stepped {row['stepped']}, search expected on {searched}")
    if not (row["lock"] == 1 and row["state"] == LOCKED and row["cal_fail"] == 0):
        misses.append(f"not locked: {row}")
    fast, slow = (trim.readings(trim.counts(f[row["band"]], ratio, fref, tap_cycles)) for f in (f_fast, f_slow))
    low, high = fast[0] - slow[-1], fast[-1] - slow[0]
    if not low <= row["kv"] <= high:
        misses.append(f"kv_count {row['kv']} outside {low} to {high}")
    rule = (lambda delta: trim.pick_icode_ref100(n, delta)) if ref100 else trim.pick_icode
    if row["kv"] <= 0 or row["icode"] != rule(row["kv"]):
        misses.append(f"icode {row['icode']} for delta {row['kv']}")
    if row["psel"] != min(half_up(7 * (row["tap0"] - tap_target), row["kv"]), 7):
        misses.append(f"preset tap {row['psel']} for tap 0 count {row['tap0']} and delta {row['kv']}")
    return row, ambiguous, misses


def check_reset(image, law, n, cycles):
    searched, band, fails, ambiguous = expected(law, n)
    row = result(simulate(image, *law_arguments(law, n, f"+reset_at={cycles}")))
    if row["state"] == LOCKED and row["lock"] == 1 and row["ndiv"] == n and (row["band"] == band or ambiguous):
        return []
    return [f"after a reset {cycles} cycles in: {row}, expected lock on band {band}"]


def check_burst(image, flags, lost):
    row = result(simulate(image, *law_arguments(TYPICAL, 16, f"+burst={flags}")))
    if row["loss"] == lost and row["lock"] == 1 and row["state"] == LOCKED:
        return []
    return [f"{flags} flag cycles: loss_of_lock {row['loss']}, lock {row['lock']}, state {row['state']}"]


def check_stuck(image, flags, state, cal_fail):
    row = result(simulate(image, *law_arguments(TYPICAL, 16, f"+stuck={flags}")))
    if row["state"] == state and row["cal_fail"] == cal_fail and row["lock"] == 1:
        return []
    return [f"{flags} flag cycles after closing: {row}"]


def check_registers(image):
    lines = simulate(image, *law_arguments(TYPICAL, 16, "+registers=1"))
    errors = [line for line in lines if line.startswith("register miss")]
    summary = [line for line in lines if line.startswith("registers errors=")]
    if summary != ["registers errors=0"]:
        errors.append(f"register summary: {summary}")
    return errors


def main():
    failures = 0
    strict = 0

    def report(name, misses, note=""):
        nonlocal failures
        failures += bool(misses)
        print(f"{name:36s} {'ok' if not misses else 'FAIL'} {note}")
        for miss in misses:
            print(f"    {miss}")

    with tempfile.TemporaryDirectory() as folder:
        image = build(folder)
        report("rules", check_rules(image))

        cases = [(name, law, n, False) for name, law, ns in NAMED for n in ns]
        cases += [(f"sweep {law[0] / 1e9:.2f} GHz {law[1]}", law, n, False) for law in SWEEP for n in RATIOS]
        # 100 MHz reference: the same targets from 3.5 to 4.5 GHz
        cases += [(f"{name} 100 MHz", law, n, True) for name, law, ns in NAMED[:4] for n in REF100_RATIOS]
        cases += [(f"sweep {law[0] / 1e9:.2f} GHz {law[1]} 100 MHz", law, n, True) for law in SWEEP
                  for n in REF100_RATIOS[::2]]
        for name, law, n, ref100 in cases:
            row, ambiguous, misses = check_case(image, law, n, ref100)
            strict += not ambiguous
            note = f"band {row['band']} kv {row['kv']} icode {row['icode']} psel {row['psel']} " \
                   f"stepped {row['stepped']} state {row['state']} after {row['cycles']} cycles" + \
                   (" (a count at a threshold)" if ambiguous else "")
            report(f"{name} N={n}", misses, note)

        for cycles in (40, 100, 200, 400):
            report(f"reset {cycles} cycles in", check_reset(image, NAMED[1][1], 15, cycles))
        report("three flag cycles keep lock", check_burst(image, 3, 0))
        report("four flag cycles drop lock", check_burst(image, 4, 1))
        report("flags for 200 cycles, then lock", check_stuck(image, 200, LOCKED, 0))
        report("flags for 300 cycles, lock in fail", check_stuck(image, 300, FAIL, 1))
        report("registers", check_registers(image))

    print(f"strict band checks = {strict}")
    print(f"failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
