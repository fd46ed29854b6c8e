"""Charge per short UP-only and DN-only pulse of the transistor pump, with its bias cell."""

import json
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import loop  # noqa: E402
import spice  # noqa: E402
from spe import MeasureError, cycle_charges  # noqa: E402
from model import trim  # noqa: E402
from model.trim import ICODE_HIGH, ICODE_LOW, REF100_ICODE_HIGH, REF100_ICODE_LOW  # noqa: E402

EDGE = 20e-12
FIRST = 2e-9  # first pulse, after the operating point has settled
GAP = 4e-9  # one reference period between pulses
QUIET = 1e-9  # background window before each pulse
LEAD = 100e-12  # charge window opens this early
TAIL = 500e-12  # and closes this long after the pulse
STEP = 1e-12
MAX_STEP = 5e-12  # 50 ps moves the charge of a pulse by up to 2% from one pulse to the next
# The default charge tolerance (10 fC) is larger than a pulse's charge and lets a
# step jump over an edge, as in the spe testbench.
OPTIONS = ".options method=trap klu chgtol=3e-17"
WINDOW = {"low": 0.545, "middle": 0.445, "high": 0.345}  # VSG = VDD - vc
TRAIN = 8  # pulses in the ratchet check
PARAMS = Path(__file__).resolve().parent.parent / "tests" / "cases"
LOCK_N = 16  # the model bench measures its pump at this ratio's lock vc


# MEASUREMENTS

def pulse_charge(t, current, start, stop, quiet):
    """Charge of current over [start, stop] less the mean current over the quiet window times its length.

    quiet is (begin, end), a stretch without pulses that gives the background.
    """
    for begin, end in ((start, stop), quiet):
        if not end > begin:
            raise MeasureError(f"empty window {begin:.4g} to {end:.4g} s")
    background = cycle_charges(t, current, [quiet[0]], quiet[1] - quiet[0])[0] / (quiet[1] - quiet[0])
    return cycle_charges(t, current, [start], stop - start)[0] - background * (stop - start)


def charges(t, current, pulses, width):
    """Charge into vctl of each (kind, start) pulse, as a magnitude, with the background taken before it.

    i(vvctl) is positive when the pump pushes current into vctl, so an UP pulse
    must give a negative charge and a DN pulse a positive one.
    """
    found = []
    for kind, start in pulses:
        charge = pulse_charge(t, current, start - LEAD, start + width + TAIL, (start - QUIET, start - LEAD))
        sign = {"up": -1, "dn": 1}[kind]
        if not sign * charge > 0:
            raise MeasureError(f"{kind} pulse at {start:.4g} s moved {charge:.3g} C, the wrong sign or none")
        found.append(sign * charge)
    return found


def units(icode, irange):
    """Units of Iu in Icp: (8 + icode)·(1 + irange)."""
    if isinstance(icode, bool) or isinstance(irange, bool) or icode not in range(32) or irange not in (0, 1):
        raise MeasureError(f"icode {icode!r} or irange {irange!r} out of range")
    return (8 + icode) * (1 + irange)


def summary(q_up, q_dn, width, icode, irange=0):
    """Charges, the mean currents over the pulse width and the unit current Iu they imply."""
    if not width > 0:
        raise MeasureError(f"width {width:g} s out of range")
    count = units(icode, irange)
    i_up, i_dn = q_up / width, q_dn / width
    return {"q_up": q_up, "q_dn": q_dn, "width": width, "i_up": i_up, "i_dn": i_dn, "irange": irange,
            "iu": 0.5 * (i_up + i_dn) / count}


def unit_at_codes(found):
    """(Iu, i_up/i_dn) over several codes of one range, as the model bench takes them.

    found maps icode to a summary. Each code's up and down currents are divided
    by its units and averaged over the codes, and Iu is the mean of the two.
    """
    if not found:
        raise MeasureError("no pump codes to take the unit from")
    ranges = {entry["irange"] for entry in found.values()}
    if len(ranges) != 1:
        raise MeasureError(f"the codes were measured at more than one range: {sorted(ranges)}")
    irange = ranges.pop()
    i_up = np.mean([entry["i_up"] / units(icode, irange) for icode, entry in found.items()])
    i_dn = np.mean([entry["i_dn"] / units(icode, irange) for icode, entry in found.items()])
    if not (np.isfinite(i_up) and np.isfinite(i_dn) and i_up > 0 and i_dn > 0):
        raise MeasureError(f"up {i_up:.3g} A and down {i_dn:.3g} A a unit must be positive")
    return float(0.5 * (i_up + i_dn)), float(i_up / i_dn)


def lock_vc(params, n=LOCK_N):
    """vc at which the band that the search and trim keep for N reaches N·fref, from a model parameter set.

    The band's three tuning points are fitted by a quadratic, as the model bench
    finds its lock points.
    """
    try:
        bands = trim.Bands(np.asarray(params["band_f_tap0"], dtype=float), np.asarray(params["band_f_tap7"],
                                                                                      dtype=float),
                           float(params["tap_vc"][0]), float(params["tap_vc"][-1]))
        target = n * float(params["fref"])
        band = trim.trimmed_band(bands, n, float(params["fref"]))
        points = params["band_tuning"].get(str(band))
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise MeasureError(f"the parameter set has no usable band table: {error!r}") from error
    if points is None:
        raise MeasureError(f"band {band} for N = {n} has no tuning points")
    vc, f = (np.asarray(row, dtype=float) for row in points)
    if vc.shape != (3,) or f.shape != (3,) or not np.all(np.diff(vc) > 0) or not np.all(np.diff(f) < 0):
        raise MeasureError(f"band {band} needs three rising vc with falling frequency, got {points}")
    a, b, d = np.polyfit(vc, f, 2)
    roots = np.roots([a, b, d - target]).astype(complex)
    roots = roots[np.abs(roots.imag) < 1e-12].real
    roots = roots[(roots >= vc[0] - 1e-3) & (roots <= vc[-1] + 1e-3)]
    if roots.size != 1:
        raise MeasureError(f"band {band} does not reach {target:.4g} Hz once between {vc[0]} and {vc[-1]} V")
    return band, float(roots[0])


def read_params(corner, folder=PARAMS):
    """The model parameter set of a corner from tests/cases."""
    path = Path(folder) / f"logic_params_{corner}.json"
    try:
        return json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error


# DECK

def steering(pulses, kind, width, vdd, inverted):
    """PWL of one steering input: high through each pulse of the kind, or low if inverted."""
    rest, active = (vdd, 0) if inverted else (0, vdd)
    points = [f"0 {rest}"]
    for which, start in pulses:
        if which != kind:
            continue
        for moment, level in ((start - EDGE / 2, rest), (start + EDGE / 2, active),
                              (start + width - EDGE / 2, active), (start + width + EDGE / 2, rest)):
            points.append(f"{moment:.6e} {level}")
    return f"PWL({' '.join(points)})"


def deck(c, vctl, icode, pulses, width, data, irange=0):
    """Bias cell and pump, vctl held by a source, the steering inputs through ctl_buf drivers.

    pulses is a list of (kind, start), kind up or dn, with start the input's
    crossing of half supply.
    """
    vdd = c["vdd"]
    stop = max(start for _, start in pulses) + width + TAIL + 100e-12
    controls = "".join(loop.control(net, steering(pulses, kind, width, vdd, inverted))
                       for net, kind, inverted in (("up", "up", False), ("upb", "up", True),
                                                   ("dn", "dn", False), ("dnb", "dn", True)))
    return f"""pump charge per pulse
{spice.includes()}
{loop.supplies()}
* BLOCKS
Xbias ibias vsw vfix vpre {loop.ports('psel')} vdd 0 bias
Vib ibias ib 0
Xcp up upb dn dnb vctl ib {loop.ports('icode')} irange vdd 0 cp
Vvctl vctl 0 {vctl:.5f}

* CONTROLS
{loop.bus('icode', icode)}{loop.control('irange', irange)}{loop.bus('psel', loop.tap(c, vctl))}{controls}
{OPTIONS}
.save i(vvctl) i(vib)
.control
tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}
wrdata {data} i(vvctl) i(vib)
quit
.endc
.end
"""


def run(c, folder, vctl, icode, pulses, width, name, irange=0):
    folder = Path(folder)
    data = folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    spice.run(deck(c, vctl, icode, pulses, width, data.name, irange), name, folder, allow=loop.OP_WARNINGS)
    t, (current, unit) = spice.read_wrdata(data, 2)
    first = min(start for _, start in pulses)
    quiet = (t > first - QUIET) & (t < first - LEAD)
    if np.count_nonzero(quiet) < 2:
        raise MeasureError("no samples of the bias current before the first pulse")
    return charges(t, current, pulses, width), float(np.mean(unit[quiet]))


def run_name(stem, icode, irange, vctl):
    return f"{stem}_{icode}{'_r1' if irange else ''}_{vctl * 1000:.0f}mv"


def pump_charges(c, folder, vctl, icode, irange=0, width=100e-12):
    """Charge of one UP-only and one DN-only pulse into vctl held at vctl, as magnitudes.

    iu_bias is the bias cell's output current into the pump, for comparison.
    """
    units(icode, irange)
    pulses = [("up", FIRST), ("dn", FIRST + GAP)]
    (q_up, q_dn), iu_bias = run(c, folder, vctl, icode, pulses, width, run_name("pumpq", icode, irange, vctl),
                                irange)
    return {**summary(q_up, q_dn, width, icode, irange), "iu_bias": iu_bias}


def pulse_train(c, folder, vctl, icode, kind, count=TRAIN, width=100e-12, irange=0):
    """Charge of each of count lone pulses of one kind, one reference period apart."""
    pulses = [(kind, FIRST + k * GAP) for k in range(count)]
    return run(c, folder, vctl, icode, pulses, width, run_name(f"train_{kind}", icode, irange, vctl), irange)[0]


# BENCH

def largest(values):
    """Key of the value of largest magnitude in a dict of finite numbers."""
    if not values:
        raise MeasureError("nothing to pick from")
    for key, value in values.items():
        if not np.isfinite(value):
            raise MeasureError(f"{key} is not finite ({value})")
    return max(values, key=lambda key: abs(values[key]))


def main():
    began = time.time()
    c = spice.corner()
    folder = spice.workdir()
    for irange, codes, prefix in ((0, (ICODE_LOW, ICODE_HIGH), ""), (1, (REF100_ICODE_LOW, REF100_ICODE_HIGH), "ref100_")):
        spread, ratchet, compliance = {}, {}, {}
        for icode in codes:
            for case, vsg in WINDOW.items():
                found = pump_charges(c, folder, c["vdd"] - vsg, icode, irange)
                spread[(icode, case)] = found["q_dn"] / found["q_up"] - 1
                if case != "middle":
                    compliance[(icode, case)] = found["iu"] / found["iu_bias"] - 1
                print(f"# irange {irange}, icode {icode}, {case} vc: q_up {found['q_up'] * 1e15:.3f} fC, "
                      f"q_dn {found['q_dn'] * 1e15:.3f} fC, Iu {found['iu'] * 1e6:.4f} uA, "
                      f"bias {found['iu_bias'] * 1e6:.4f} uA")
            for kind in ("up", "dn"):
                train = pulse_train(c, folder, c["vdd"] - WINDOW["middle"], icode, kind, irange=irange)
                ratchet[(icode, kind)] = train[-1] / train[0] - 1
                print(f"# {kind} train, irange {irange}, icode {icode}: "
                      + " ".join(f"{charge * 1e15:.3f}" for charge in train) + " fC")

        key = largest(spread)
        spice.figure(f"{prefix}dn_up_pct", 100 * spread[key])
        print(f"# {prefix}dn_up_pct at icode {key[0]}, {key[1]} vc")
        key = largest(ratchet)
        spice.figure(f"{prefix}ratchet_pct", 100 * ratchet[key])
        print(f"# {prefix}ratchet_pct on the {key[1]} train at icode {key[0]}")
        key = largest(compliance)
        spice.figure(f"{prefix}compliance_pct", 100 * compliance[key])
        print(f"# {prefix}compliance_pct: Icp against (8 + icode)·(1 + irange) times the bias current, "
              f"at icode {key[0]}, {key[1]} vc")

    # UNIT OF THE DOUBLED RANGE
    band, lock = lock_vc(read_params(c["name"]))
    found = {icode: pump_charges(c, folder, lock, icode, 1) for icode in (REF100_ICODE_LOW, REF100_ICODE_HIGH)}
    iu, up_to_down = unit_at_codes(found)
    for icode, entry in found.items():
        print(f"# irange 1, icode {icode}, vctl {lock:.4f} V: i_up {entry['i_up'] * 1e6:.3f} uA, "
              f"i_dn {entry['i_dn'] * 1e6:.3f} uA")
    spice.figure("iu_ref100", iu, "{:.6e}")
    spice.figure("up_to_down_ref100", up_to_down, "{:.5f}")
    print(f"# iu_ref100 and up_to_down_ref100 at the lock vc of N = {LOCK_N} (band {band}, {lock:.4f} V) from "
          f"the model parameters in tests/cases/logic_params_{c['name']}.json")
    print(f"# pumpq: {time.time() - began:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, MeasureError) as error:
        print(f"pumpq: {error}", file=sys.stderr)
        sys.exit(1)
