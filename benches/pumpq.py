"""Charge per short UP-only and DN-only pulse of the transistor pump, with its bias cell."""

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import loop  # noqa: E402
import spice  # noqa: E402
from spe import MeasureError, cycle_charges  # noqa: E402
from model.trim import ICODE_HIGH, ICODE_LOW  # noqa: E402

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


def summary(q_up, q_dn, width, icode):
    """Charges, the mean currents over the pulse width and the unit current they imply."""
    if not (width > 0 and 0 <= icode < 32):
        raise MeasureError(f"width {width:g} s or icode {icode} out of range")
    i_up, i_dn = q_up / width, q_dn / width
    return {"q_up": q_up, "q_dn": q_dn, "width": width, "i_up": i_up, "i_dn": i_dn,
            "iu": 0.5 * (i_up + i_dn) / (8 + icode)}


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


def deck(c, vctl, icode, pulses, width, data):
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
Xcp up upb dn dnb vctl ib {loop.ports('icode')} vdd 0 cp
Vvctl vctl 0 {vctl:.5f}

* CONTROLS
{loop.bus('icode', icode)}{loop.bus('psel', loop.tap(c, vctl))}{controls}
{OPTIONS}
.save i(vvctl) i(vib)
.control
tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}
wrdata {data} i(vvctl) i(vib)
quit
.endc
.end
"""


def run(c, folder, vctl, icode, pulses, width, name):
    folder = Path(folder)
    data = folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    spice.run(deck(c, vctl, icode, pulses, width, data.name), name, folder, allow=loop.OP_WARNINGS)
    t, (current, unit) = spice.read_wrdata(data, 2)
    first = min(start for _, start in pulses)
    quiet = (t > first - QUIET) & (t < first - LEAD)
    if np.count_nonzero(quiet) < 2:
        raise MeasureError("no samples of the bias current before the first pulse")
    return charges(t, current, pulses, width), float(np.mean(unit[quiet]))


def pump_charges(c, folder, vctl, icode, width=100e-12):
    """Charge of one UP-only and one DN-only pulse into vctl held at vctl, as magnitudes.

    iu_bias is the bias cell's output current into the pump, for comparison.
    """
    pulses = [("up", FIRST), ("dn", FIRST + GAP)]
    name = f"pumpq_{icode}_{vctl * 1000:.0f}mv"
    (q_up, q_dn), iu_bias = run(c, folder, vctl, icode, pulses, width, name)
    return {**summary(q_up, q_dn, width, icode), "iu_bias": iu_bias}


def pulse_train(c, folder, vctl, icode, kind, count=TRAIN, width=100e-12):
    """Charge of each of count lone pulses of one kind, one reference period apart."""
    pulses = [(kind, FIRST + k * GAP) for k in range(count)]
    return run(c, folder, vctl, icode, pulses, width, f"train_{kind}_{icode}_{vctl * 1000:.0f}mv")[0]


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
    spread, ratchet = {}, {}
    for icode in (ICODE_LOW, ICODE_HIGH):
        for case, vsg in WINDOW.items():
            found = pump_charges(c, folder, c["vdd"] - vsg, icode)
            spread[(icode, case)] = found["q_dn"] / found["q_up"] - 1
            print(f"# icode {icode}, {case} vc: q_up {found['q_up'] * 1e15:.3f} fC, q_dn {found['q_dn'] * 1e15:.3f} fC, "
                  f"Iu {found['iu'] * 1e6:.4f} uA, bias {found['iu_bias'] * 1e6:.4f} uA")
        for kind in ("up", "dn"):
            train = pulse_train(c, folder, c["vdd"] - WINDOW["middle"], icode, kind)
            ratchet[(icode, kind)] = train[-1] / train[0] - 1
            print(f"# {kind} train, icode {icode}: " + " ".join(f"{charge * 1e15:.3f}" for charge in train) + " fC")

    key = largest(spread)
    spice.figure("dn_up_pct", 100 * spread[key])
    print(f"# dn_up_pct at icode {key[0]}, {key[1]} vc")
    key = largest(ratchet)
    spice.figure("ratchet_pct", 100 * ratchet[key])
    print(f"# ratchet_pct on the {key[1]} train at icode {key[0]}")
    print(f"# pumpq: {time.time() - began:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, MeasureError) as error:
        print(f"pumpq: {error}", file=sys.stderr)
        sys.exit(1)
