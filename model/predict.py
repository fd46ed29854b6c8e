import math

import numpy as np

from model import jitter, noise, trim
from model.loop import LoopError

NDIV = (14, 15, 16, 17, 18)
FREF = 250e6
NOISE_OFFSET = 1e6  # Hz, where the ring model is set beside the paper's equation


class ModelInputError(ValueError):
    pass


# INPUT

SCALARS = {
    "vdd": "V",
    "temp_c": "deg C",
    "iu": "A, pump unit current, mean of up and down",
    "up_to_down": "i_up/i_dn",
    "r": "ohm",
    "c1": "F",
    "c2": "F",
    "reset_width": "s",
    "isf_f0": "Hz",
    "node_flicker_corner": "Hz",
    "pump_noise_slow": "A^2/Hz, slow against a pump pulse",
    "pump_noise_fast": "A^2/Hz, white far past the inverse pulse width",
    "ring_power": "W",
    "swing": "V",
    "pushing_static_pct": "%/%",
    "pushing_ripple_pct": "%/%",
}
SIGNED = {"temp_c", "pushing_static_pct", "pushing_ripple_pct"}
ZERO_ALLOWED = {"reset_width", "node_flicker_corner", "pump_noise_slow", "pump_noise_fast"}
ARRAYS = {"band_f_tap0": 16, "band_f_tap7": 16, "tap_vc": 8, "isf_phase": None, "isf": None, "node_white": None,
          "bias_noise_freq": None}
BIAS = ("bias_noise", "sensitivity")
TUNING_NODES = ("vc", "vfix", "vsw", "vbn")  # every node that sets the ring's frequency
OPTIONAL = {"fref": FREF, "ns": NDIV, "nodes": noise.RING_NODES, "mode": "integer"}
MODES = {"integer": (FREF, NDIV, noise.REFERENCE_FLOOR),
         "ref100": (trim.REF100_FREF, trim.REF100_RATIOS, noise.REF100_REFERENCE_FLOOR)}
DJ_INPUTS = ("vdd", "iu", "up_to_down", "r", "c1", "c2", "pushing_static_pct", "pushing_ripple_pct",
             "band_f_tap0", "band_f_tap7", "tap_vc", "band_tuning")
LOOP_INPUTS = ("iu", "up_to_down", "r", "c1", "c2", "band_f_tap0", "band_f_tap7", "tap_vc", "band_tuning")


def _scalar(key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ModelInputError(f"{key} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ModelInputError(f"{key} is not finite")
    if key not in SIGNED and (value < 0 or (value == 0 and key not in ZERO_ALLOWED)):
        raise ModelInputError(f"{key} must be positive, got {value}")
    return value


def _array(key, value, size):
    try:
        values = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelInputError(f"{key} is not a row of numbers") from error
    if values.ndim != 1 or values.size == 0 or (size is not None and values.size != size):
        raise ModelInputError(f"{key} must hold {size or 'a row of'} values, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ModelInputError(f"{key} holds a value that is not finite")
    return values


def validate(measured, needed=None):
    """Checked copy of the measurements, with the optional entries filled in.

    needed names a subset of the entries (as DJ_INPUTS does); by default every one is needed.
    """
    if not isinstance(measured, dict):
        raise ModelInputError("measurements must be a dict")
    required = set(SCALARS) | set(ARRAYS) | set(BIAS) | {"band_tuning"} if needed is None else set(needed)
    known = required | set(OPTIONAL)
    unknown = set(measured) - known
    missing = required - set(measured)
    if unknown:
        raise ModelInputError(f"unknown measurement {sorted(unknown)}")
    if missing:
        raise ModelInputError(f"missing measurement {sorted(missing)}")

    data = {key: _scalar(key, measured[key]) for key in SCALARS if key in required}
    data.update({key: _array(key, measured[key], size) for key, size in ARRAYS.items() if key in required})
    mode = measured.get("mode", "integer")
    if mode not in MODES:
        raise ModelInputError(f"mode must be one of {', '.join(MODES)}, got {mode!r}")
    fref, ratios, _ = MODES[mode]
    data["mode"] = mode
    data["fref"] = _scalar("fref", measured.get("fref", fref))
    data["nodes"] = _scalar("nodes", measured.get("nodes", noise.RING_NODES))
    ns = measured.get("ns", ratios)
    if not isinstance(ns, (list, tuple)) or not ns or not all(isinstance(n, int) and n > 0 for n in ns):
        raise ModelInputError(f"ns must be a list of division ratios, got {ns!r}")
    data["ns"] = tuple(ns)
    # the 100 MHz mode's counts and rule hold only at its own reference and ratios
    if mode == "ref100" and (data["fref"] != fref or not set(ns) <= set(ratios)):
        raise ModelInputError(f"the 100 MHz mode runs at {fref:g} Hz with N from {ratios[0]} to {ratios[-1]}, "
                              f"got {data['fref']:g} Hz and N {list(ns)}")

    for key in ("band_f_tap0", "band_f_tap7", "node_white"):
        if key in data and (np.any(data[key] < 0) or (key != "node_white" and np.any(data[key] == 0))):
            raise ModelInputError(f"{key} holds a negative or zero value")
    if np.any(np.diff(data["tap_vc"]) <= 0):
        raise ModelInputError("tap_vc must rise from tap 0 to tap 7")
    if "isf" in data and data["isf"].shape != data["isf_phase"].shape:
        raise ModelInputError("isf and isf_phase differ in length")
    if "node_white" in data and data["node_white"].size not in (1, data["isf"].size):
        raise ModelInputError("node_white must be one value or one for each ISF sample")

    if "bias_noise" in required:
        if "bias_noise_freq" not in data:
            raise ModelInputError("bias_noise needs bias_noise_freq")
        data["bias_noise"] = _bias_noise(measured["bias_noise"], data["bias_noise_freq"], data["ns"])
    if "sensitivity" in required:
        data["sensitivity"] = _sensitivity(measured["sensitivity"], data["ns"])

    tuning = measured["band_tuning"]
    if not isinstance(tuning, dict) or not tuning:
        raise ModelInputError("band_tuning must map a band to its (vc, f) points")
    data["band_tuning"] = {}
    for band, points in tuning.items():
        if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < trim.BANDS:
            raise ModelInputError(f"band_tuning has a band {band!r} outside 0 to 15")
        try:
            vc, f = points
        except (TypeError, ValueError) as error:
            raise ModelInputError(f"band_tuning[{band}] must be a pair (vc, f)") from error
        vc, f = _array(f"band_tuning[{band}] vc", vc, None), _array(f"band_tuning[{band}] f", f, None)
        if vc.size != f.size or vc.size < 3 or np.unique(vc).size != vc.size or np.any(f <= 0):
            raise ModelInputError(f"band_tuning[{band}] needs three or more distinct vc with positive f")
        data["band_tuning"][band] = (vc, f)
    return data


def _by_n(name, value, ns):
    if not isinstance(value, dict) or any(isinstance(n, bool) or not isinstance(n, int) for n in value):
        raise ModelInputError(f"{name} must map each N (int) to its entry")
    missing, unknown = set(ns) - set(value), set(value) - set(ns)
    if missing or unknown:
        raise ModelInputError(f"{name} lacks N {sorted(missing)} or holds N {sorted(unknown)} outside ns")
    return value


def _bias_noise(sources, freq, ns):
    """{source: {n: frequency noise on freq}}, checked against the jitter band and ns."""
    low, high = noise.JITTER_BAND
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if (np.any(freq <= 0) or np.any(np.diff(freq) <= 0) or freq[0] > low * (1 + 1e-9)
            or freq[-1] < high * (1 - 1e-9) or np.count_nonzero(inside) < 16):
        raise ModelInputError(f"bias_noise_freq must rise, stay positive and cover {low:g} to {high:g} Hz "
                              "with 16 points or more inside")
    if not isinstance(sources, dict) or not sources:
        raise ModelInputError("bias_noise must map each source of the bias network to its noise by N")
    checked = {}
    for source, by_n in sources.items():
        if not isinstance(source, str) or not source or source in ("ring", "pump", "resistor", "reference"):
            raise ModelInputError(f"bias_noise has a source named {source!r}")
        by_n = _by_n(f"bias_noise[{source}]", by_n, ns)
        checked[source] = {}
        for n in ns:
            values = _array(f"bias_noise[{source}][{n}]", by_n[n], freq.size)
            if np.any(values < 0):
                raise ModelInputError(f"bias_noise[{source}][{n}] holds a negative density")
            checked[source][n] = values
    return checked


def _sensitivity(value, ns):
    """{n: {node: df/dv}} for every node in TUNING_NODES (Hz/V, signed)."""
    checked = {}
    for n, nodes in _by_n("sensitivity", value, ns).items():
        if not isinstance(nodes, dict) or set(nodes) != set(TUNING_NODES):
            raise ModelInputError(f"sensitivity[{n}] must give exactly {', '.join(TUNING_NODES)}")
        checked[n] = {}
        for node in TUNING_NODES:
            slope = nodes[node]
            if isinstance(slope, bool) or not isinstance(slope, (int, float, np.integer, np.floating)) \
                    or not math.isfinite(slope):
                raise ModelInputError(f"sensitivity[{n}][{node}] must be a finite number, got {slope!r}")
            checked[n][node] = float(slope)
    return checked


def table(data):
    return trim.Bands(data["band_f_tap0"], data["band_f_tap7"], data["tap_vc"][0], data["tap_vc"][-1])


def needed_bands(band_f_tap0, band_f_tap7, tap_vc, ns=NDIV, fref=FREF):
    """Bands whose local Kv evaluate() will ask band_tuning for."""
    bands = trim.Bands(np.asarray(band_f_tap0, float), np.asarray(band_f_tap7, float), tap_vc[0], tap_vc[-1])
    return sorted({trim.trimmed_band(bands, n, fref) for n in ns})


def neighbours(f_out, ns=NDIV, fref=FREF):
    """The ratios of ns whose outputs lie nearest below and above f_out (Hz), or the one that hits it.

    Another mode's ratio takes what was measured at these, since the output
    frequency, not the ratio, sets the ring's lock point.
    """
    outputs = {n: n * fref for n in ns}
    exact = [n for n, f in outputs.items() if abs(f - f_out) <= 1e-9 * f_out]
    if exact:
        return exact[:1]
    below = [n for n, f in outputs.items() if f < f_out]
    above = [n for n, f in outputs.items() if f > f_out]
    if not below or not above:
        raise ModelInputError(f"{f_out / 1e9:.4g} GHz lies outside the measured outputs")
    return [max(below, key=outputs.get), min(above, key=outputs.get)]


REF100_PUMP = ("iu", "up_to_down", "pump_noise_slow", "pump_noise_fast", "reset_width")


def ref100_inputs(measured, pump, vc_slopes=None):
    """The 100 MHz mode's measurements from the integer mode's, for evaluate().

    pump holds the entries of REF100_PUMP measured with the pump's range bit
    set. Every other entry is the integer mode's, since the modes share the
    ring, the bands and the filter. A ratio whose output the integer ratios
    also reach takes that ratio's bias noise and sensitivities. Between two
    of them it takes the larger of their bias noise densities at each offset,
    and the nearer one's sensitivities (the lower on a tie). vc_slopes may
    give df/dvc at each N's own lock point for the sensitivities.
    """
    if not isinstance(pump, dict) or set(pump) != set(REF100_PUMP):
        raise ModelInputError(f"the pump with its range bit set must give exactly {', '.join(REF100_PUMP)}")
    if not isinstance(measured, dict) or "bias_noise" not in measured or "sensitivity" not in measured:
        raise ModelInputError("the integer mode's measurements need bias_noise and sensitivity")
    ns = tuple(measured.get("ns", NDIV))
    fref = measured.get("fref", FREF)
    sources = {source: {} for source in measured["bias_noise"]}
    sensitivity = {}
    for n in trim.REF100_RATIOS:
        f_out = n * trim.REF100_FREF
        around = neighbours(f_out, ns, fref)
        for source, by_n in measured["bias_noise"].items():
            if any(m not in by_n for m in around):
                raise ModelInputError(f"bias_noise[{source}] has no entry for N {around}")
            sources[source][n] = np.max([np.asarray(by_n[m], dtype=float) for m in around], axis=0)
        nearest = min(around, key=lambda m: abs(m * fref - f_out))
        if nearest not in measured["sensitivity"]:
            raise ModelInputError(f"sensitivity has no entry for N {nearest}")
        sensitivity[n] = dict(measured["sensitivity"][nearest])
        if vc_slopes is not None:
            sensitivity[n]["vc"] = vc_slopes[n]
    return dict(measured, **pump, mode="ref100", fref=trim.REF100_FREF, ns=trim.REF100_RATIOS,
                bias_noise=sources, sensitivity=sensitivity)


def local_kv(tuning):
    """kv(band, vc): slope magnitude of a quadratic fit of f(vc) on each measured band (Hz/V)."""
    fits = {band: np.polyfit(vc, f, 2) for band, (vc, f) in tuning.items()}

    def kv(band, vc):
        if band not in fits:
            raise ModelInputError(f"band_tuning has no points on band {band}")
        return abs(np.polyval(np.polyder(fits[band]), vc))

    return kv


# FIGURES

def trimmed_rows(data):
    try:
        if data["mode"] == "ref100":
            return trim.after_trim_ref100(table(data), data["ns"], data["iu"], local_kv(data["band_tuning"]),
                                          data["r"], data["c1"], data["c2"], data["up_to_down"])
        return trim.after_trim(table(data), data["ns"], data["iu"], local_kv(data["band_tuning"]),
                               data["r"], data["c1"], data["c2"], data["up_to_down"], data["fref"])
    except (trim.TrimError, LoopError) as error:
        raise ModelInputError(f"trim: {error}") from error


def loop_limits(measured):
    """bw_min_mhz, bw_max_mhz, pm_min_deg and the gain's spread from LOOP_INPUTS alone, before any noise run.

    The gain is Icp·Kv/N against the design point's, lowest and highest over N and the count phases.
    """
    data = validate(measured, LOOP_INPUTS)
    rows = trimmed_rows(data)
    bw_min, bw_max, pm_min = trim.limits(rows)
    return {"bw_min_mhz": bw_min / 1e6, "bw_max_mhz": bw_max / 1e6, "pm_min_deg": pm_min,
            "gain": (min(row.gain[0] for row in rows), max(row.gain[1] for row in rows)), "trimmed": rows}


def ripple_jitter(row, pushing, vdd):
    """Peak-to-peak ripple jitter of one trimmed row (s), the worse of its loops."""
    return max(jitter.ripple_jitter(pushing, vdd, loop) for loop in row.loops)


def det_jitter(measured):
    """dj_pp_ps from the entries in DJ_INPUTS alone, before the ring's noise is measured."""
    data = validate(measured, DJ_INPUTS)
    pushing = jitter.worse_pushing(data["pushing_static_pct"], data["pushing_ripple_pct"])
    return max(ripple_jitter(row, pushing, data["vdd"]) for row in trimmed_rows(data)) * 1e12


def det_jitter_floor(measured):
    """dj_pp_ps from the static pushing alone, which dj_pp_ps can only exceed.

    measured needs DJ_INPUTS less pushing_ripple_pct, which is left out of the figure.
    """
    return det_jitter(dict(measured, pushing_ripple_pct=0.0))


def evaluate(measured):
    """Loop, noise and jitter figures at one corner from the model bench's measurements.

    measured holds (units in brackets, arrays as lists or NumPy rows):

    | key | value |
    |---|---|
    | vdd, temp_c | supply (V) and temperature (deg C) of the corner |
    | band_f_tap0, band_f_tap7 | 16 frequencies each (Hz), every band with vc on tap 0 and on tap 7 |
    | tap_vc | 8 rising tap voltages (V), tap 0 first |
    | band_tuning | {band: (vc list, f list)}, three or more points on every band in needed_bands() |
    | iu | pump unit current (A), 0.5·(i_up + i_dn)/(8 + icode) from charge per short pulse |
    | up_to_down | i_up/i_dn |
    | r, c1, c2 | the product filter at this corner (ohm, F, F) |
    | reset_width | time both pumps are on in lock (s) |
    | isf_phase, isf | one ring node's impulse sensitivity (rad/C) against the cycle's phase (rad, rising, within 2π) |
    | isf_f0 | ring frequency of the ISF run (Hz) |
    | node_white | that node's white noise current (A²/Hz, single-sided), one value or one for each ISF sample |
    | node_flicker_corner | 1/f corner of that current (Hz), so that the density is white·(1 + corner/f) |
    | pump_noise_slow | pump output noise with both halves on that is slow against a pulse, as a white level (A²/Hz) |
    | pump_noise_fast | the part of it that is white far past the inverse pulse width (A²/Hz) |
    | bias_noise_freq | rising frequencies (Hz) covering 10 kHz to 100 MHz with 16 points or more inside |
    | bias_noise | {source: {n: ring frequency noise (Hz²/Hz, single-sided) on bias_noise_freq at N's lock point}} |
    | sensitivity | {n: {"vc", "vfix", "vsw", "vbn": the ring's df/dv (Hz/V, signed)}} |
    | ring_power, swing | ring power (W) and differential swing R_L·I (V) at isf_f0 |
    | pushing_static_pct, pushing_ripple_pct | pushing (% per %) from the supply step and under the 50 MHz ripple |
    | mode | optional: "integer" (default) or "ref100", which sets the trim rule and the defaults below |
    | fref, ns, nodes | optional: 250e6 and (14, ..., 18), or 100e6 and (35, ..., 45) in ref100; 10 |

    In ref100, iu, up_to_down, the pump's noise and reset_width are those with the
    pump's range bit set. The bench sums the nodes that one bias source drives coherently. The sources are
    independent and add in power. A missing, unknown or garbled entry raises
    ModelInputError. Returns bw_min_mhz, bw_max_mhz, pm_min_deg, rj_ps, dj_pp_ps, the
    per-N rows with rj by source, notes for the bench to print, and the output noise
    by source at the N with the largest jitter (for plot()).
    """
    data = validate(measured)
    fref, temp_k = data["fref"], data["temp_c"] + 273.15
    floor = MODES[data["mode"]][2]
    rows = trimmed_rows(data)
    bw_min, bw_max, pm_min = trim.limits(rows)

    try:
        ring = noise.ring_noise(data["isf_phase"], data["isf"], data["node_white"], data["node_flicker_corner"],
                                data["isf_f0"], int(data["nodes"]))
    except noise.NoiseError as error:
        raise ModelInputError(f"ring noise: {error}") from error
    # in lock both pumps are on for the reset width, and one of them longer by the static error
    ratio = data["up_to_down"]
    static = data["reset_width"] * abs(1 - ratio if ratio > 1 else 1 / ratio - 1)
    duty = (data["reset_width"] + static) * fref
    pushing = jitter.worse_pushing(data["pushing_static_pct"], data["pushing_ripple_pct"])

    # RANDOM JITTER BY N
    f = noise.grid()
    sources = list(data["bias_noise"])
    per_n, worst = [], None
    for row in rows:
        f0 = row.n * fref
        bias = {source: noise.loglog_resample(f, data["bias_noise_freq"], data["bias_noise"][source][row.n])
                for source in sources}
        chosen = None
        for loop in row.loops:
            parts = noise.output_noise(loop, f, f0, ring, bias, data["pump_noise_slow"], data["pump_noise_fast"],
                                       duty, temp_k, floor)
            total = noise.rms_jitter(f, sum(parts.values()), f0)
            if chosen is None or total > chosen[0]:
                chosen = (total, parts)
        rj, parts = chosen
        if worst is None or rj > worst[0]:
            worst = (rj, row.n, parts)
        dj = ripple_jitter(row, pushing, data["vdd"])
        per_n.append({"n": row.n, "band": row.band, "vc": row.vc, "kv": row.kv, "delta": row.delta,
                      "icode": row.icode, "bw_mhz": tuple(x / 1e6 for x in row.bandwidth),
                      "peaking_db": row.peaking, "pm_deg": row.phase_margin, "gain": row.gain,
                      "rj_ps": rj * 1e12, "dj_pp_ps": dj * 1e12,
                      "rj_by_source_ps": {name: noise.rms_jitter(f, values, f0) * 1e12
                                          for name, values in parts.items()}})

    # NOTES
    rj_total, rj_n, parts = worst
    model_l = float(ring.ssb(NOISE_OFFSET))
    paper_l = float(noise.ring_equation(NOISE_OFFSET, data["isf_f0"], data["ring_power"], data["vdd"],
                                        data["swing"], temp_k))
    notes = [f"N {row['n']}: band {row['band']}, vc {row['vc']:.4f} V, Kv {row['kv'] / 1e9:.3f} GHz/V, "
             f"delta {row['delta'][0]} to {row['delta'][1]}, icode {row['icode'][0]} to {row['icode'][1]}, "
             f"Icp·Kv/N {row['gain'][0]:.3f} to {row['gain'][1]:.3f} of the design point's, "
             f"f-3dB {row['bw_mhz'][0]:.2f} to {row['bw_mhz'][1]:.2f} MHz, PM {row['pm_deg']:.1f} deg, "
             f"rj {row['rj_ps']:.2f} ps, dj {row['dj_pp_ps']:.2f} ps pp" for row in per_n]
    notes += [f"N {row['n']} rj by source (the noisier trim outcome): "
              + ", ".join(f"{name} {value:.2f} ps" for name, value in row["rj_by_source_ps"].items())
              + f", {row['rj_ps']:.2f} ps in all" for row in per_n]
    notes += [f"N {n} ring sensitivity at the lock point: "
              + ", ".join(f"{node} {data['sensitivity'][n][node] / 1e9:+.3f}" for node in TUNING_NODES) + " GHz/V"
              for n in data["ns"]]
    notes += [
        f"ring at {data['isf_f0'] / 1e9:.3f} GHz from the ISF and device noise: "
        f"{10 * math.log10(model_l):.1f} dBc/Hz at 1 MHz, 1/f^3 corner {ring.corner() / 1e3:.0f} kHz, "
        f"period jitter {noise.period_jitter(model_l, NOISE_OFFSET, data['isf_f0']) * 1e15:.0f} fs",
        f"ring by Eq. 3 of the ring-versus-LC study at {data['ring_power'] * 1e3:.2f} mW, "
        f"swing {data['swing'] * 1e3:.0f} mV: {10 * math.log10(paper_l):.1f} dBc/Hz at 1 MHz, "
        f"period jitter {noise.period_jitter(paper_l, NOISE_OFFSET, data['isf_f0']) * 1e15:.0f} fs",
        f"rj worst at N {rj_n}, {rj_total * 1e12:.2f} ps; bias network sources {', '.join(sources)}, "
        f"reference floor {floor:.0f} dBc/Hz at {fref / 1e6:.0f} MHz assumed",
        f"pushing {pushing:.3f} %/% (static {data['pushing_static_pct']:.3f}, "
        f"ripple {data['pushing_ripple_pct']:.3f}), pump on {duty * 100:.2f}% of the period, "
        f"its noise slow {data['pump_noise_slow']:.3g} A^2/Hz times duty^2 and fast "
        f"{data['pump_noise_fast']:.3g} A^2/Hz times duty",
    ]
    return {
        "bw_min_mhz": bw_min / 1e6,
        "bw_max_mhz": bw_max / 1e6,
        "pm_min_deg": pm_min,
        "rj_ps": rj_total * 1e12,
        "dj_pp_ps": max(row["dj_pp_ps"] for row in per_n),
        "gain": (min(row.gain[0] for row in rows), max(row.gain[1] for row in rows)),
        "rows": per_n,
        "notes": notes,
        "spectrum": {"n": rj_n, "f": f, "parts": parts, "network": tuple(sources)},
    }


def plot(result, path, corner):
    spectrum = result["spectrum"]
    noise.plot(path, spectrum["f"], spectrum["parts"],
               f"{corner}, N = {spectrum['n']}: output phase noise by source (model)",
               network=spectrum["network"])
