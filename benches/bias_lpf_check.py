import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bias_check  # noqa: E402
import crossings  # noqa: E402
import leadlag_crossings  # noqa: E402
import osc  # noqa: E402
import spe  # noqa: E402
import spice  # noqa: E402

CELLS = ["bias", "bias_lpf", "ring_stage", "band_bank", "replica", "de2se", "outbuf", "ctl_buf"]
VSG = 0.445  # middle of the control window
PSEL = 4
STAGES = 5

# band holding 4 GHz nearest its middle (osc bench and the crossings note)
BANDS = {"tt": 7, "ss": 2, "ff": 13, "ss_wire2x": 2,
         "ss_cold_r0.8": 7, "ss_hot_r0.8": 3, "ff_hot_r1.2": 7, "ff_cold_r1.2": 12}
TARGET = 4.0e9
OFFSET = 5e-3  # V on vfix or vsw for the ring's sensitivity
SUPPLY_STEP = 0.05
SEEDS = range(1, 21)  # threshold mismatch of the follower, sigma = 20 mV / sqrt(nfin)

AC_START, AC_STOP, AC_POINTS = 10.0, 100e6, 20  # Hz, points a decade
RIPPLE = 50e6  # Hz
RAMP = 200e-9
OPEN = 1.5e-6  # byp falls, long after the bias cell has settled
OPEN_STOP = OPEN + 0.5e-6
STARTUP_STEP = 50e-12
FIT = (50e-9, 450e-9)  # after the edge: the window whose line gives the step at the edge
BEFORE = 50e-9  # mean over this time before the edge
STEP_AT = 0.5e-6
STEP_RISE = 10e-9
STEP_STOP = STEP_AT + 25e-6
STEP_MAX = 2e-9
FAST = 0.5e-6  # after the supply step, by when the bias cell itself has settled

# LIMITS
POLE_MAX = 100e3  # Hz, where the bias network's jitter stays near 1 ps
BYPASS_TAU_MAX = 0.18e-6  # a fifth of the bias cell's start-up
OPEN_SHIFT_MAX = 40e6  # Hz, half the 2% placement margin of the band budget at 4 GHz
INJECTION_MAX = 1e6  # Hz, 1/60 of a count of the 64-cycle trim at 4 GHz
LEAK_MAX = 0.01  # off bypass against the resistor, in current and in conductance
TAIL_MAX = 8e6  # Hz, 0.2% of 4 GHz after a 5% supply step


class MeasureError(ValueError):
    pass


# MEASUREMENTS

def pole(f, h):
    """First frequency at which |h| has fallen to 1/sqrt(2) of its value at the lowest frequency.

    f must rise, and the crossing is interpolated in log f.
    """
    f = np.asarray(f, dtype=float)
    h = np.abs(np.asarray(h, dtype=float))
    if f.ndim != 1 or f.shape != h.shape or f.size < 2 or not np.all(np.isfinite(h)) or np.any(f <= 0):
        raise MeasureError("frequency and transfer must be equal 1-D finite arrays with f above 0")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequency does not rise")
    if h[0] <= 0:
        raise MeasureError("no transfer at the lowest frequency")
    level = h[0] / np.sqrt(2)
    below = np.nonzero(h < level)[0]
    if below.size == 0:
        raise MeasureError(f"transfer stays above -3 dB up to {f[-1]:.3g} Hz")
    k = below[0]
    x0, x1 = np.log(f[k - 1]), np.log(f[k])
    return float(np.exp(x0 + (level - h[k - 1]) * (x1 - x0) / (h[k] - h[k - 1])))


def edge_step(t, v, edge, fit=FIT, before=BEFORE):
    """Step of v at edge: a line fitted over edge + fit, taken back to edge, less the mean over the time before.

    The filter's own slow drift after the edge is linear over the fit window,
    so the line removes it, where a plain difference of two samples would not.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or not np.all(np.isfinite(v)):
        raise MeasureError("waveform must be two equal 1-D finite arrays")
    ahead = (t >= edge - before) & (t < edge)
    after = (t >= edge + fit[0]) & (t <= edge + fit[1])
    if ahead.sum() < 2 or after.sum() < 3 or t[-1] < edge + fit[1]:
        raise MeasureError(f"too few samples around the edge at {edge:.4g} s")
    slope, intercept = np.polyfit(t[after] - edge, v[after], 1)
    return float(intercept - osc.window_mean(t, v, edge - before, edge)), float(slope)


def sensitivity(f_low, f_high, offset=OFFSET):
    """df/dv (Hz/V) from the frequencies at -offset and +offset."""
    if not (np.isfinite(f_low) and np.isfinite(f_high) and f_low > 0 and f_high > 0) or offset <= 0:
        raise MeasureError(f"frequencies {f_low}, {f_high} or offset {offset} are not usable")
    return (f_high - f_low) / (2 * offset)


def shift(sens_fix, sens_sw, d_fix, d_sw):
    """Frequency change (Hz) from changes of vfixf and vswf (V) through the ring's sensitivities."""
    return sens_fix * d_fix + sens_sw * d_sw


def spread(values):
    """(mean, sample standard deviation) of two or more finite values."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError(f"need two or more finite values, got {values}")
    return float(values.mean()), float(values.std(ddof=1))


def judge(name, value, limit, unit, scale):
    """Prints |value| against limit; True if within."""
    passed = abs(value) <= limit
    print(f"check {name}: {value * scale:.4g} {unit} against {limit * scale:g}, {'pass' if passed else 'MISS'}")
    return passed


# DECKS

def control(name, level, load):
    """A control bit through 1 kOhm and a ctl_buf. A bare gate behind the resistor is a
    sub-picosecond pole, which stalled the step at the byp edge (ff_cold_r1.2), so its
    input node carries load."""
    return (f"V{name} s{name} 0 {level}\nR{name} s{name} a{name} 1k\nC{name} a{name} 0 {load}\n"
            f"X{name} a{name} {name} vdd 0 ctl_buf\n")


def controls(vdd):
    return "".join(control(f"psel{bit}", vdd * (PSEL >> bit & 1), "1p") for bit in range(3))


def load_deck(c, title, supply, byp, commands, ac="", netlist=None):
    """Bias cell, low-pass and the ring's gate load: five stages held still and the replica.

    The stages' inputs sit at their outputs' common level, so nothing
    switches and the run can be microseconds long. ac names the series
    source (vsw or vfix) that carries the AC stimulus.
    """
    ac_fix = " AC 1" if ac == "vfix" else ""
    ac_sw = " AC 1" if ac == "vsw" else ""
    if ac == "vdd":
        supply += " AC 1"
    stages = "".join(f"Xs{k} cm cm o{k}p o{k}n vc vfixf vbn vdd 0 ring_stage\n" for k in range(STAGES))
    includes = spice.includes()
    if netlist:
        includes = includes.replace(spice.env("SIGNOFF_NETLIST"), str(netlist))
    return f"""{title}
{includes}

* SUPPLY
Vdd vdd 0 {supply}

* BIAS
{controls(c['vdd'])}Xbias ib vsw vfix vpre psel0 psel1 psel2 vdd 0 bias
Nib ib ib 0 0 nmos_lvt l=80n nfin=2

* LOW-PASS
Vsws vsw vswi 0{ac_sw}
Vfxs vfix vfixi 0{ac_fix}
Xlpf vswi vfixi vswf vfixf byp vdd 0 bias_lpf
{control("byp", byp, "5f")}
* RING'S GATE LOAD
Bcm cm 0 V=v(vdd)-{0.5 * osc.SWING}
Bvc vc 0 V=v(vdd)-{VSG}
{stages}Xrep vc vfixf vswf vbn vdd 0 replica

.options gmin=1e-10
.control
{commands}
.endc
.end
"""


OP_NAMES = ["vfix", "vfixf", "vsw", "vswf", "i_fix", "i_sw", "follower_i", "follower_gate_i", "sw_sw_i", "sw_sw_g"]


def op_control():
    return ("op\n"
            "let vfix = v(vfixi)\nlet vfixf = v(vfixf)\nlet vsw = v(vswi)\nlet vswf = v(vswf)\n"
            "let i_fix = @r.xlpf.rfx[i]\nlet i_sw = @r.xlpf.rsw[i]\n"
            "let follower_i = @n.xlpf.nfo[ids]\nlet follower_gate_i = @n.xlpf.npb[igtot]\n"
            "let sw_sw_i = @n.xlpf.nbsw[ids]\nlet sw_sw_g = @n.xlpf.nbsw[gds]\n"
            f"print {' '.join(OP_NAMES)}\nquit")


def ripple_control():
    return (f"ac lin 1 {RIPPLE:g} {RIPPLE:g}\n"
            "let fix = mag(v(vdd)-v(vfixf))/mag(v(vdd))\nlet sw = mag(v(vdd)-v(vswf))/mag(v(vdd))\n"
            "let fix_bias = mag(v(vdd)-v(vfixi))/mag(v(vdd))\nlet sw_bias = mag(v(vdd)-v(vswi))/mag(v(vdd))\n"
            "print fix sw fix_bias sw_bias\nquit")


def ac_control(node):
    return (f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}\n"
            f"let h = mag(v({node}f)/v({node}i))\nwrdata ac_{node}.txt h\nquit")


# RUNS

def operating_point(c, folder, name, scale, byp, netlist=None):
    vdd = c["vdd"] * scale
    log = spice.run(load_deck(c, f"bias low-pass operating point, byp {byp}", f"{vdd:.6f}",
                              f"{vdd:.6f}" if byp else "0", op_control(), netlist=netlist), name, folder,
                    allow=osc.OP_WARNINGS)
    return spice.measures(log, OP_NAMES)


def follower_offsets(c, folder, seeds=SEEDS):
    """vfixf - vfix with byp high for each seed of threshold mismatch in the low-pass cell."""
    source = Path(spice.env("SIGNOFF_NETLIST")).read_text()
    offsets = []
    for seed in seeds:
        netlist = folder / f"cells_seed{seed:02d}.spice"
        netlist.write_text(spe.with_mismatch(source, seed, cells=("bias_lpf",)))
        point = operating_point(c, folder, f"op_byp1_seed{seed:02d}", 1.0, 1, netlist)
        offsets.append(point["vfixf"] - point["vfix"])
    return offsets


def ac_pole(c, folder, node, byp):
    name = f"ac_{node}_byp{byp}"
    spice.run(load_deck(c, f"bias low-pass transfer of {node}, byp {byp}", f"{c['vdd']:.6f}",
                        f"{c['vdd']:.6f}" if byp else "0", ac_control(node).replace(f"ac_{node}.txt", f"{name}.txt"),
                        ac=node), name, folder, allow=osc.OP_WARNINGS)
    f, (h,) = spice.read_wrdata(folder / f"{name}.txt", 1)
    return pole(f, h)


def ripple(c, folder):
    """Share of a supply ripple at RIPPLE on VDD - vfixf and VDD - vswf, and on the bias cell's own outputs."""
    log = spice.run(load_deck(c, "supply ripple on the bias drops, byp low", f"{c['vdd']:.6f}", "0",
                              ripple_control(), ac="vdd"), "ripple", folder, allow=osc.OP_WARNINGS)
    return spice.measures(log, ["fix", "sw", "fix_bias", "sw_bias"])


def startup_and_open(c, folder):
    vdd = c["vdd"]
    supply = f"PWL(0 0 {RAMP:.4g} {vdd})"
    byp = f"PWL(0 0 {RAMP:.4g} {vdd} {OPEN:.6g} {vdd} {OPEN + 20e-12:.6g} 0)"
    commands = (f"tran 10p {OPEN_STOP:.6g} 0 {STARTUP_STEP:.4g}\n"
                "wrdata startup.txt v(vfixi) v(vfixf) v(vswi) v(vswf)\nquit")
    spice.run(load_deck(c, "bias low-pass start-up with byp high, then byp falls", supply, byp, commands),
              "startup", folder)
    t, (vfix, vfixf, vsw, vswf) = spice.read_wrdata(folder / "startup.txt", 4)
    early = t < OPEN
    times = {}
    for name, v in (("vfix", vfix), ("vfixf", vfixf), ("vsw", vsw), ("vswf", vswf)):
        final = osc.window_mean(t, v, OPEN - BEFORE, OPEN)
        times[name] = bias_check.settle_time(t[early], v[early], final, bias_check.SETTLED_V)
    steps = {name: edge_step(t, v, OPEN) for name, v in (("vfixf", vfixf), ("vswf", vswf))}
    return times, steps


def supply_step(c, folder):
    vdd = c["vdd"]
    supply = f"PWL(0 {vdd} {STEP_AT:.4g} {vdd} {STEP_AT + STEP_RISE:.4g} {vdd * (1 + SUPPLY_STEP):.6f})"
    commands = (f"tran 1n {STEP_STOP:.6g} 0 {STEP_MAX:.4g}\n"
                "wrdata step.txt v(vfixi) v(vfixf) v(vswi) v(vswf) v(vdd)\nquit")
    spice.run(load_deck(c, "bias low-pass after a 5% supply step, byp low", supply, "0", commands),
              "step", folder)
    t, waves = spice.read_wrdata(folder / "step.txt", 5)
    return t, dict(zip(("vfix", "vfixf", "vsw", "vswf", "vdd"), waves))


def ring(c, folder, name, band, predicted, **options):
    freq, _, _ = osc.run_point(c, folder, name, band, VSG, predicted, **options)
    return freq


def step(c, folder):
    osc._REFERENCE.clear()
    osc.STEP_CAP[0] = osc.MAX_STEP
    if c["name"] not in BANDS:
        raise MeasureError(f"no band for corner {c['name']}")
    band = BANDS[c["name"]]
    missed = []

    # DC DROP AND LEAKAGE
    low = operating_point(c, folder, "op_byp0", 1.0, 0)
    high = operating_point(c, folder, "op_byp1", 1.0, 1)
    stepped = operating_point(c, folder, "op_byp0_step", 1 + SUPPLY_STEP, 0)
    drop_fix = low["vfixf"] - low["vfix"]
    drop_sw = low["vswf"] - low["vsw"]
    spice.figure("drop_fix_mv", drop_fix * 1e3)
    spice.figure("drop_sw_mv", drop_sw * 1e3)
    spice.figure("current_fix_na", -low["i_fix"] * 1e9)
    spice.figure("current_sw_na", -low["i_sw"] * 1e9)
    rfix = (low["vfix"] - low["vfixf"]) / low["i_fix"]
    rsw = (low["vsw"] - low["vswf"]) / low["i_sw"]
    spice.figure("r_fix_kohm", rfix / 1e3)
    spice.figure("r_sw_kohm", rsw / 1e3)
    follower = abs(low["follower_i"]) + abs(low["follower_gate_i"])
    leak = {"follower_i": follower / abs(low["i_fix"]), "switch_i": abs(low["sw_sw_i"] / low["i_sw"]),
            "switch_g": low["sw_sw_g"] * rsw}
    for name, value in leak.items():
        spice.figure(f"off_{name}_pct", 100 * value)
    worst = max(leak, key=leak.get)
    if not judge(f"off bypass ({worst}) against the resistor", leak[worst], LEAK_MAX, "%", 100):
        missed.append("leak")

    # FOLLOWER OFFSET
    spice.figure("follower_offset_mv", (high["vfixf"] - high["vfix"]) * 1e3)
    spice.figure("vfix_byp_move_mv", (low["vfix"] - high["vfix"]) * 1e3)
    mean, sigma = spread(follower_offsets(c, folder))
    spice.figure("follower_offset_seeds_mean_mv", mean * 1e3)
    spice.figure("follower_offset_seeds_sigma_mv", sigma * 1e3)

    # POLES
    poles = {f"{node}_byp{byp}": ac_pole(c, folder, node, byp) for node in ("vfix", "vsw") for byp in (0, 1)}
    for name, value in poles.items():
        spice.figure(f"pole_{name}_khz", value / 1e3)
    for node in ("vfix", "vsw"):
        if not judge(f"pole of {node}", poles[f"{node}_byp0"], POLE_MAX, "kHz", 1e-3):
            missed.append(f"pole_{node}")
        tau = 1 / (2 * np.pi * poles[f"{node}_byp1"])
        spice.figure(f"bypass_tau_{node}_ns", tau * 1e9)
        if not judge(f"bypass time constant of {node}", tau, BYPASS_TAU_MAX, "us", 1e6):
            missed.append(f"bypass_{node}")

    # SUPPLY RIPPLE
    for name, value in ripple(c, folder).items():
        spice.figure(f"ripple_{name}_pct", 100 * value)

    # START-UP WITH BYP HIGH, THEN BYP FALLS
    times, steps = startup_and_open(c, folder)
    for name, value in times.items():
        spice.figure(f"startup_{name}_ns", value * 1e9)
    spice.figure("startup_lag_fix_ns", (times["vfixf"] - times["vfix"]) * 1e9)
    spice.figure("startup_lag_sw_ns", (times["vswf"] - times["vsw"]) * 1e9)
    for name, (size, slope) in steps.items():
        spice.figure(f"open_step_{name}_uv", size * 1e6)
        spice.figure(f"open_slope_{name}_mv_per_us", slope * 1e-3)

    # SUPPLY STEP
    t, waves = supply_step(c, folder)
    fast = STEP_AT + STEP_RISE + FAST
    early = {name: float(np.interp(fast, t, waves[name])) for name in ("vfixf", "vswf", "vfix", "vsw")}
    for name in ("vfix", "vsw"):
        spice.figure(f"step_{name}_left_mv", (stepped[name] - early[name]) * 1e3)
    tail_fix = stepped["vfixf"] - early["vfixf"]
    tail_sw = stepped["vswf"] - early["vswf"]
    spice.figure("tail_fix_mv", tail_fix * 1e3)
    spice.figure("tail_sw_mv", tail_sw * 1e3)
    spice.figure("tail_fix_end_mv", (stepped["vfixf"] - waves["vfixf"][-1]) * 1e3)

    # RING
    bypassed = ring(c, folder, "ring_byp1", band, TARGET, bypass=1)
    sens = {}
    for node, index in (("vfix", 1), ("vsw", 0)):
        found = []
        for sign in (-1, 1):
            offsets = [0.0, 0.0]
            offsets[index] = sign * OFFSET
            found.append(ring(c, folder, f"ring_{node}_{'up' if sign > 0 else 'down'}", band, bypassed,
                              bypass=1, offsets=offsets))
        sens[node] = sensitivity(*found)
        spice.figure(f"df_d{node}_ghz_per_v", sens[node] / 1e9)
    filtered = ring(c, folder, "ring_byp0", band, bypassed)
    supplied = ring(c, folder, "ring_byp0_step", band, bypassed, vdd_scale=1 + SUPPLY_STEP)
    spice.figure("ring_ghz", filtered / 1e9)
    spice.figure("drop_shift_mhz", shift(sens["vfix"], sens["vsw"], drop_fix, drop_sw) / 1e6)
    opened = filtered - bypassed
    spice.figure("open_shift_mhz", opened / 1e6)
    spice.figure("open_shift_predicted_mhz", shift(sens["vfix"], sens["vsw"], low["vfixf"] - high["vfixf"],
                                                   low["vswf"] - high["vswf"]) / 1e6)
    spice.figure("open_shift_seeds_sigma_mhz", abs(sens["vfix"]) * sigma / 1e6)
    if not judge("ring shift from bypass to filter", opened, OPEN_SHIFT_MAX, "MHz", 1e-6):
        missed.append("open")
    injection = shift(sens["vfix"], sens["vsw"], steps["vfixf"][0], steps["vswf"][0])
    spice.figure("open_step_khz", injection / 1e3)
    if not judge("ring step when byp falls", injection, INJECTION_MAX, "kHz", 1e-3):
        missed.append("injection")
    tail = shift(sens["vfix"], sens["vsw"], tail_fix, tail_sw)
    # static pushing that the filter's drops add, in %/% like the push bench
    moved = shift(sens["vfix"], sens["vsw"], stepped["vfixf"] - stepped["vfix"] - drop_fix,
                  stepped["vswf"] - stepped["vsw"] - drop_sw)
    spice.figure("drop_pushing_pct", 100 * moved / filtered / (100 * SUPPLY_STEP))
    spice.figure("step_static_mhz", (supplied - filtered) / 1e6)
    spice.figure("step_tail_mhz", tail / 1e6)
    if not judge("slow tail after a 5% supply step", tail, TAIL_MAX, "MHz", 1e-6):
        missed.append("tail")
    return missed


if __name__ == "__main__":
    corners = leadlag_crossings.signoff_corners()
    names = sys.argv[2:] or list(corners) + list(crossings.CROSSINGS)
    crossings.CROSSINGS.update(corners)
    root = sys.argv[1] if len(sys.argv) > 1 else str(spice.ROOT / "build" / "crossings" / "bias_lpf")
    crossings.main(step, CELLS, "bias_lpf", 20, [root, *names])
