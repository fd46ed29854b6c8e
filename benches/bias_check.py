"""Bias and loop filter design bench: Iu, vsw, vfix, the taps, supply sensitivity, start-up and precharge."""

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

TAPS = 8
TAP_LOW, TAP_STEP = 0.545, 0.2 / 7  # drop from VDD of tap 0, and the step between taps
SUPPLY_STEP = 0.01
NOMINAL_TAP = 3
IB_HOLD = (0.25, 0.35)  # where the pump's diode holds ib
COMPLIANCE_VDD = 0.665
RAMP = 200e-9
STARTUP_STOP = 2e-6
STARTUP_STEP = 50e-12  # larger steps stall the ramp ("timestep too small")
SETTLED_V = 1e-3
SETTLED_I = 0.01  # relative
PRECHARGE_FROM, PRECHARGE_TO = 2, 6  # taps, about 0.11 V apart
PRECHARGE_START, CLOSE, LF_STOP = 0.3e-6, 0.6e-6, 0.75e-6
LF_STEP = 20e-12
DRIFT_DELAY, DRIFT_SPAN = 50e-9, 100e-9  # drift is read after the closing step has shared out
RING_GATE_FINS = 810  # vc load gates of the ring and replica


class MeasureError(ValueError):
    pass


# MEASUREMENTS

def supply_sensitivity(low, mid, high, step=SUPPLY_STEP):
    """Relative change of a quantity per relative change of VDD, the worse side.

    low, mid and high are the quantity at VDD·(1 - step), VDD and VDD·(1 + step).
    The sign is kept, so a drop that grows with VDD is positive.
    """
    values = np.array([low, mid, high], dtype=float)
    if not np.all(np.isfinite(values)) or mid == 0:
        raise MeasureError(f"supply points {low}, {mid}, {high} are not usable")
    if not 0 < step < 0.5:
        raise MeasureError(f"supply step {step} is out of range")
    down = (mid - low) / mid / step
    up = (high - mid) / mid / step
    return up if abs(up) >= abs(down) else down


def settle_time(t, v, final, tolerance, start=0.0):
    """Time after start from which v stays within tolerance of final to the end of the run."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not np.all(np.isfinite(v)):
        raise MeasureError("waveform must be two equal 1-D finite arrays")
    if tolerance <= 0:
        raise MeasureError(f"tolerance {tolerance} must be positive")
    keep = t >= start
    if not np.any(keep):
        raise MeasureError(f"run ends before {start:g} s")
    t, v = t[keep], v[keep]
    outside = np.nonzero(np.abs(v - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == t.size - 1:
        raise MeasureError(f"not within {tolerance:g} of {final:g} at the end of the run")
    return t[outside[-1] + 1] - start


def move_time(t, v, distance, start):
    """Time after start at which v has first moved distance from its value at start (either way)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not np.all(np.isfinite(v)):
        raise MeasureError("waveform must be two equal 1-D finite arrays")
    if distance == 0 or not t[0] <= start < t[-1]:
        raise MeasureError(f"distance {distance} or start {start:g} s is not usable")
    origin = np.interp(start, t, v)
    moved = np.nonzero((t > start) & (np.sign(distance) * (v - origin) >= abs(distance)))[0]
    if moved.size == 0:
        raise MeasureError(f"v never moves {distance:g} after {start:g} s")
    return t[moved[0]] - start


def tap_drop(k):
    return TAP_LOW - k * TAP_STEP


# DECKS

def control(name, level, vdd):
    """A control bit through a source resistance and a ctl_buf, as the controller drives it."""
    return (f"V{name} s{name} 0 {level}\nR{name} s{name} a{name} 1k\n"
            f"X{name} a{name} {name} vdd 0 ctl_buf\n")


def psel_bits(k, vdd):
    return "".join(control(f"psel{bit}", vdd * (k >> bit & 1), vdd) for bit in range(3))


def op_deck(c, supply, k):
    return f"""bias operating point
{spice.includes()}
Vdd vdd 0 {supply:.6g}
{psel_bits(k, supply)}
Xbias ib vsw vfix vpre psel0 psel1 psel2 vdd 0 bias
Vib ib ibd 0
Npump ibd ibd 0 0 nmos_lvt l=40n nfin=2
.control
op
let drop_vsw = v(vdd) - v(vsw)
let drop_vfix = v(vdd) - v(vfix)
let drop_vpre = v(vdd) - v(vpre)
let iu = i(vib)
let supply_current = -i(vdd)
print drop_vsw drop_vfix drop_vpre iu supply_current
.endc
.end
"""


def compliance_deck(c, supply):
    return f"""bias output against ib
{spice.includes()}
Vdd vdd 0 {supply:.6g}
{psel_bits(NOMINAL_TAP, supply)}
Xbias ib vsw vfix vpre psel0 psel1 psel2 vdd 0 bias
Vib ib 0 {IB_HOLD[0]}
.dc Vib {IB_HOLD[0] - 0.01} {IB_HOLD[1] + 0.01} 0.01
.control
run
let iu = i(vib)
meas dc iu_low find iu at={IB_HOLD[0]}
meas dc iu_high find iu at={IB_HOLD[1]}
.endc
.end
"""


def startup_deck(c):
    return f"""bias start-up from every node at 0
{spice.includes()}
Vdd vdd 0 pwl(0 0 {RAMP:.4g} {c['vdd']})
{psel_bits(NOMINAL_TAP, c['vdd'])}
Xbias ib vsw vfix vpre psel0 psel1 psel2 vdd 0 bias
Vib ib ibd 0
Npump ibd ibd 0 0 nmos_lvt l=40n nfin=2
.tran 10p {STARTUP_STOP:.4g} 0 {STARTUP_STEP:.4g}
.control
run
let drop_vsw = v(vdd) - v(vsw)
let drop_vfix = v(vdd) - v(vfix)
let iu = i(vib)
wrdata startup.txt drop_vsw drop_vfix iu
.endc
.end
"""


def lf_deck(c):
    vdd = c["vdd"]

    def step(name, before, after, at):
        return (f"V{name} s{name} 0 pwl(0 {before} {at:.6e} {before} {at + 20e-12:.6e} {after})\n"
                f"R{name} s{name} a{name} 1k\nX{name} a{name} {name} vdd 0 ctl_buf\n")

    bits = ""
    for bit in range(3):
        before, after = (vdd * (k >> bit & 1) for k in (PRECHARGE_FROM, PRECHARGE_TO))
        bits += step(f"psel{bit}", before, after, PRECHARGE_START)
    return f"""filter precharge to a tap, then the loop closed with no pump current
{spice.includes()}
Vdd vdd 0 {vdd}
{bits}{step("pre_vc", vdd, 0, CLOSE)}{step("pre_fil", vdd, 0, CLOSE)}{step("loop_en", 0, vdd, CLOSE)}
Xbias ib vsw vfix vpre psel0 psel1 psel2 vdd 0 bias
Npump ib ib 0 0 nmos_lvt l=40n nfin=2
Xlf vctl vc vpre loop_en pre_vc pre_fil vdd 0 lf
Nring ringd vc vdd vdd pmos_slvt l=40n nfin={RING_GATE_FINS}
.tran 10p {LF_STOP:.4g} 0 {LF_STEP:.4g}
.control
run
wrdata precharge.txt v(vpre) v(vctl) v(xlf.x) v(vc)
.endc
.end
"""


# RUNS

def operating_points(c, folder):
    names = ["drop_vsw", "drop_vfix", "drop_vpre", "iu", "supply_current"]
    points = {}
    for scale in (1 - SUPPLY_STEP, 1.0, 1 + SUPPLY_STEP):
        for k in range(TAPS):
            name = f"op_{k}_{scale:.2f}"
            log = spice.run(op_deck(c, c["vdd"] * scale, k), name, folder)
            points[(k, scale)] = spice.measures(log, names)
    return points


def report_points(c, points):
    scales = (1 - SUPPLY_STEP, 1.0, 1 + SUPPLY_STEP)
    nominal = points[(NOMINAL_TAP, 1.0)]
    spice.figure("iu_ua", nominal["iu"] * 1e6)
    spice.figure("iu_rscale_ua", nominal["iu"] * c["rscale"] * 1e6)
    spice.figure("iu_sens", supply_sensitivity(*(points[(NOMINAL_TAP, s)]["iu"] for s in scales)))
    for name in ("vsw", "vfix"):
        values = [points[(NOMINAL_TAP, s)][f"drop_{name}"] for s in scales]
        spice.figure(f"{name}_drop_mv", values[1] * 1e3)
        spice.figure(f"{name}_drop_sens", supply_sensitivity(*values))
        spice.figure(f"{name}_track_err", (values[2] - values[0]) / (2 * SUPPLY_STEP * c["vdd"]))
    worst_error, worst_sens = 0.0, 0.0
    for k in range(TAPS):
        values = [points[(k, s)]["drop_vpre"] for s in scales]
        spice.figure(f"tap{k}_drop_mv", values[1] * 1e3)
        error = values[1] - tap_drop(k)
        sens = supply_sensitivity(*values)
        worst_error = error if abs(error) > abs(worst_error) else worst_error
        worst_sens = sens if abs(sens) > abs(worst_sens) else worst_sens
    spice.figure("tap_worst_err_mv", worst_error * 1e3)
    spice.figure("tap_worst_sens", worst_sens)
    spice.figure("bias_power_uw", nominal["supply_current"] * c["vdd"] * 1e6)


def compliance(c, folder):
    for supply in sorted({c["vdd"], COMPLIANCE_VDD}):
        log = spice.run(compliance_deck(c, supply), f"compliance_{supply:.3f}", folder)
        found = spice.measures(log, ["iu_low", "iu_high"])
        tag = "" if supply == c["vdd"] else f"_{round(supply * 1000)}mv"
        spice.figure(f"iu_at_{IB_HOLD[0]:.2f}v{tag}_ua".replace(".", "p"), found["iu_low"] * 1e6)
        spice.figure(f"iu_at_{IB_HOLD[1]:.2f}v{tag}_ua".replace(".", "p"), found["iu_high"] * 1e6)
        spice.figure(f"iu_compliance{tag}_pct", (found["iu_low"] / found["iu_high"] - 1) * 100)


def startup(c, folder, nominal):
    spice.run(startup_deck(c), "startup", folder)
    t, (vsw, vfix, iu) = spice.read_wrdata(folder / "startup.txt", 3)
    times = [settle_time(t, vsw, nominal["drop_vsw"], SETTLED_V),
             settle_time(t, vfix, nominal["drop_vfix"], SETTLED_V),
             settle_time(t, iu, nominal["iu"], SETTLED_I * nominal["iu"])]
    spice.figure("startup_ns", max(times) * 1e9)
    spice.figure("startup_vsw_err_mv", (vsw[-1] - nominal["drop_vsw"]) * 1e3)
    spice.figure("startup_vfix_err_mv", (vfix[-1] - nominal["drop_vfix"]) * 1e3)


def precharge(c, folder):
    spice.run(lf_deck(c), "precharge", folder)
    t, (vpre, vctl, x, vc) = spice.read_wrdata(folder / "precharge.txt", 4)
    target = np.interp(CLOSE, t, vpre)
    start = np.interp(PRECHARGE_START, t, x)
    spice.figure("lf_step_mv", (target - start) * 1e3)
    spice.figure("lf_0v1_ns", move_time(t, x, 0.1 * np.sign(target - start), PRECHARGE_START) * 1e9)
    settled = max(settle_time(t[t < CLOSE], node[t < CLOSE], target, SETTLED_V, PRECHARGE_START)
                  for node in (vctl, x, vc))
    spice.figure("lf_1mv_ns", settled * 1e9)
    before = np.interp(CLOSE, t, vc)
    after = np.interp(CLOSE + DRIFT_DELAY, t, vc)
    spice.figure("lf_close_step_mv", (after - before) * 1e3)
    spice.figure("lf_drift_mv", (np.interp(CLOSE + DRIFT_DELAY + DRIFT_SPAN, t, vc) - after) * 1e3)


def main():
    start = time.time()
    c = spice.corner()
    folder = spice.workdir()
    points = operating_points(c, folder)
    report_points(c, points)
    compliance(c, folder)
    startup(c, folder, points[(NOMINAL_TAP, 1.0)])
    precharge(c, folder)
    print(f"# bias_check {c['name']}: {time.time() - start:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, MeasureError) as error:
        print(f"bias_check: {error}", file=sys.stderr)
        sys.exit(1)
