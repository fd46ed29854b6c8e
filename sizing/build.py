#!/usr/bin/env python3
"""Builds the device and ring-stage sizing tables from ngspice sweeps.

Usage: python sizing/build.py OUT_DIR
"""

import csv
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402
import wave  # noqa: E402

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice"

CORNERS = {
    "tt": {"model": "7nm_TT.pm", "vdd": 0.70, "temp": 25},
    "ss": {"model": "7nm_SS.pm", "vdd": 0.665, "temp": 125},
    "ff": {"model": "7nm_FF.pm", "vdd": 0.735, "temp": -40},
}
DEVICES = ["nmos_lvt", "pmos_lvt", "nmos_slvt", "pmos_slvt"]
LENGTHS = [20, 40]
VGS_STEP = 0.01
GM_ID = [5, 8, 10, 12, 15, 18]
TRIODE_VSG = [0.35, 0.45, 0.55]

# RING STAGE GRID
VSW = 0.175
LOADS_R = [50, 100, 200, 400]
LOADS_C = [0.1e-12, 0.2e-12, 0.4e-12, 0.8e-12]
STAGES = 5
PAIR_FIN_CURRENT = 2e-6  # tail current per pair fin; denser pairs lose swing at ss
TAIL_FIN_CURRENT = 10e-6
DENSITY_POINT = (100, 0.4e-12)
DENSITIES = [8e-6, 4e-6, 2e-6, 1e-6]
PERIODS = 20
STEPS_PER_PERIOD = 100


def vds_points(vdd):
    return [0.1, round(vdd / 2, 4), vdd]


# DEVICE SWEEPS

def device_deck(corner):
    info = CORNERS[corner]
    vdd = info["vdd"]
    lines = [f"* sizing sweep {corner}", f".include {MODELS / info['model']}", f".temp {info['temp']}",
             "vg g 0 0", "egp gp 0 g 0 -1", "vdn dn 0 0", "edp dp 0 dn 0 -1"]
    names = []
    for device in DEVICES:
        for length in LENGTHS:
            name = f"n{device.replace('_', '')}{length}"
            if device.startswith("nmos"):
                lines.append(f"{name} dn g 0 0 {device} l={length}n nfin=1")
            else:
                lines.append(f"{name} dp gp 0 0 {device} l={length}n nfin=1")
            names.append((device, length, name))

    vectors = []
    for _, _, name in names:
        vectors += [f"@{name}[ids]", f"@{name}[gm]", f"@{name}[gds]", f"@{name}[cgg]"]
    lines += [".control", "save " + " ".join(vectors)]
    for index, vds in enumerate(vds_points(vdd)):
        lines += [f"alter vdn dc = {vds}", f"dc vg 0 {vdd + VGS_STEP / 2:.4f} {VGS_STEP}",
                  f"wrdata sweep{index}.txt " + " ".join(vectors)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def sweep_devices(corner, folder):
    deck, names = device_deck(corner)
    spice.run(deck, f"devices_{corner}", folder)
    rows = []
    for index, vds in enumerate(vds_points(CORNERS[corner]["vdd"])):
        vgs, columns = spice.read_wrdata(folder / f"sweep{index}.txt", 4 * len(names))
        for k, (device, length, _) in enumerate(names):
            ids, gm, gds, cgg = (np.abs(c) for c in columns[4 * k:4 * k + 4])
            for j in range(vgs.size):
                gm_id = gm[j] / ids[j] if ids[j] > 0 else float("nan")
                rows.append({
                    "corner": corner, "device": device, "l_nm": length, "vds": vds,
                    "vgs": round(vgs[j], 4), "id_ua": ids[j] * 1e6, "gm_us": gm[j] * 1e6,
                    "gds_us": gds[j] * 1e6, "gm_id": gm_id,
                    "ft_ghz": gm[j] / (2 * math.pi * cgg[j]) * 1e-9, "cgg_af": cgg[j] * 1e18,
                })
    return rows


def at_gm_id(rows, target):
    """Interpolates a sweep at one gm/ID on the strong-inversion side of its peak."""
    gm_id = np.array([r["gm_id"] for r in rows])
    if not np.any(np.isfinite(gm_id)):
        raise ValueError("sweep has no finite gm/ID")
    peak = int(np.nanargmax(gm_id))
    side = rows[peak:]
    values = np.array([r["gm_id"] for r in side])
    if not (values[-1] <= target <= values[0]):
        return None
    order = np.argsort(values)
    out = {"gm_id": target}
    for key in ("vgs", "id_ua", "ft_ghz", "cgg_af", "gm_us", "gds_us"):
        out[key] = float(np.interp(target, values[order], np.array([r[key] for r in side])[order]))
    out["gain"] = out["gm_us"] / out["gds_us"]
    return out


def gm_id_table(rows):
    table = []
    for corner, info in CORNERS.items():
        vds = round(info["vdd"] / 2, 4)
        for device in DEVICES:
            for length in LENGTHS:
                sweep = [r for r in rows if r["corner"] == corner and r["device"] == device
                         and r["l_nm"] == length and r["vds"] == vds]
                if not sweep:
                    continue
                for target in GM_ID:
                    point = at_gm_id(sweep, target)
                    if point:
                        table.append({"corner": corner, "device": device, "l_nm": length, "vds": vds, **point})
    return table


# RING STAGE

def ring_deck(corner, r, c, pair_current):
    info = CORNERS[corner]
    vdd = info["vdd"]
    tail = VSW / r
    fins = max(2, math.ceil(tail / pair_current))
    tail_fins = max(2, math.ceil(tail / TAIL_FIN_CURRENT))
    period = 2 * STAGES * 0.9 * r * (c + 100e-18 * fins)
    stop = PERIODS * period
    step = period / STEPS_PER_PERIOD
    lines = [f"* ring stage {corner} r={r} c={c}", f".include {MODELS / info['model']}", f".temp {info['temp']}",
             f"vsup vdd 0 {vdd}", f"iref vdd vbn {tail}",
             f"nref vbn vbn 0 0 nmos_lvt l=40n nfin={tail_fins}",
             ".subckt stage inp inn outp outn vbn vdd",
             f"rp vdd outp {r}", f"rn vdd outn {r}", f"cp outp 0 {c}", f"cn outn 0 {c}",
             f"npairp outn inp tail 0 nmos_lvt l=20n nfin={fins}",
             f"npairn outp inn tail 0 nmos_lvt l=20n nfin={fins}",
             f"ntail tail vbn 0 0 nmos_lvt l=40n nfin={tail_fins}",
             ".ends"]
    for k in range(STAGES):
        following = (k + 1) % STAGES
        if following == 0:
            lines.append(f"xs{k} o{k}p o{k}n o{following}n o{following}p vbn vdd stage")
        else:
            lines.append(f"xs{k} o{k}p o{k}n o{following}p o{following}n vbn vdd stage")
    lines += [f"ikick o0n 0 pulse(0 {tail / 2:.4g} 0 10p 10p {period / 4:.4g} 1)",
              ".control", "option method=trap",
              f"tran {step:.4g} {stop:.4g}",
              "wrdata ring.txt v(o0p) v(o0n)",
              ".endc", ".end", ""]
    return "\n".join(lines), tail, fins


def ring_point(corner, r, c, folder, pair_current=PAIR_FIN_CURRENT):
    deck, tail, fins = ring_deck(corner, r, c, pair_current)
    spice.run(deck, "ring", folder)
    t, (vp, vn) = spice.read_wrdata(folder / "ring.txt", 2)
    skip = t[-1] * 0.4
    settled = t >= skip
    swing = 0.5 * ((vp[settled].max() - vp[settled].min()) + (vn[settled].max() - vn[settled].min()))
    point = {"corner": corner, "r_ohm": r, "c_ff": c * 1e15, "tail_ua": tail * 1e6, "pair_fins": fins,
             "freq_ghz": float("nan"), "delay_ps": float("nan"), "swing_mv": swing * 1e3}

    # a ring whose loop gain is short of 1/cos(36 deg) dies out after the kick
    if swing < 0.1 * VSW:
        return point
    frequency = wave.differential_frequency(t, vp, vn, skip=skip, least=4)
    point.update(freq_ghz=frequency * 1e-9, delay_ps=1e12 / (2 * STAGES * frequency))
    return point


# OUTPUT

def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({k: (f"{v:.5g}" if isinstance(v, float) else v) for k, v in row.items()})


def cell(value, fmt):
    return "–" if value is None else fmt.format(value)


def ring_cell(point):
    if math.isnan(point["delay_ps"]):
        return "no oscillation"
    return f"{point['delay_ps']:.1f} / {point['swing_mv']:.0f}"


def summary(devices, gm_table, ring, density):
    def pick(corner, device, length, target):
        for row in gm_table:
            if (row["corner"], row["device"], row["l_nm"], row["gm_id"]) == (corner, device, length, target):
                return row
        return None

    def sweep_at(corner, device, length, vds, vgs):
        for row in devices:
            if ((row["corner"], row["device"], row["l_nm"]) == (corner, device, length)
                    and abs(row["vds"] - vds) < 1e-6 and abs(row["vgs"] - vgs) < 1e-6):
                return row
        return None

    out = ["# Sizing tables", "",
           "Generated by `python sizing/build.py build/sizing`, which also writes the full CSV tables. "
           "Do not edit by hand.", "",
           "Single devices have nfin = 1. PMOS figures are magnitudes (VSG, VSD, current out of the drain). "
           "Cgg is the gate's total small-signal capacitance with drain and source held, and "
           "ft = gm/(2π·Cgg) leaves out wiring. The corners are tt (0.70 V, 25 °C), ss (0.665 V, 125 °C) "
           "and ff (0.735 V, -40 °C). devices.csv holds the whole sweeps at VDS = 0.1 V, VDD/2 and VDD.", ""]

    # CURRENT PER FIN
    out += ["## Current per fin against gm/ID", "",
            "Drain current per fin in µA at VDS = VDD/2, on the strong-inversion side of the gm/ID peak. "
            "A dash marks a gm/ID that the device does not reach at that corner.", ""]
    for corner in CORNERS:
        out += [f"### {corner}", "",
                "| Device | L (nm) | " + " | ".join(f"gm/ID {g}" for g in GM_ID) + " | ft at gm/ID 10 (GHz) | VGS at gm/ID 10 (V) |",
                "|---|---|" + "---|" * (len(GM_ID) + 2)]
        for device in DEVICES:
            for length in LENGTHS:
                cells = [cell(p["id_ua"] if (p := pick(corner, device, length, g)) else None, "{:.2f}") for g in GM_ID]
                ten = pick(corner, device, length, 10)
                out.append(f"| {device} | {length} | " + " | ".join(cells) + " | "
                           + cell(ten["ft_ghz"] if ten else None, "{:.0f}") + " | "
                           + cell(ten["vgs"] if ten else None, "{:.3f}") + " |")
        out.append("")

    # FULL DRIVE AND CGG
    out += ["## Drive and gate capacitance per fin", "",
            "Ion is the current per fin at VGS = VDS = VDD. Cgg is given per fin at VDS = VDD/2.", ""]
    out += ["| Corner | Device | L (nm) | Ion (µA) | Cgg at VGS 0 (aF) | Cgg at VDD/2 (aF) | Cgg at VDD (aF) | peak ft (GHz) |",
            "|---|---|---|---|---|---|---|---|"]
    for corner, info in CORNERS.items():
        vdd = info["vdd"]
        half = round(vdd / 2, 4)
        vgs_half = round(round(vdd / 2 / VGS_STEP) * VGS_STEP, 4)
        vgs_top = round(round(vdd / VGS_STEP) * VGS_STEP, 4)
        for device in DEVICES:
            for length in LENGTHS:
                on = sweep_at(corner, device, length, vdd, vgs_top)
                low = sweep_at(corner, device, length, half, 0.0)
                mid = sweep_at(corner, device, length, half, vgs_half)
                top = sweep_at(corner, device, length, half, vgs_top)
                peak = max(r["ft_ghz"] for r in devices if (r["corner"], r["device"], r["l_nm"]) == (corner, device, length)
                           and abs(r["vds"] - half) < 1e-6)
                out.append(f"| {corner} | {device} | {length} | {on['id_ua']:.1f} | {low['cgg_af']:.1f} | "
                           f"{mid['cgg_af']:.1f} | {top['cgg_af']:.1f} | {peak:.0f} |")
    out.append("")

    # TRIODE LOADS
    out += ["## PMOS as a triode load", "",
            "Chord resistance per fin, VSD/ID at VSD = 0.1 V, in kΩ. Divide by the fin count for a load.", "",
            "| Corner | Device | L (nm) | " + " | ".join(f"VSG {v:.2f} V" for v in TRIODE_VSG) + " |",
            "|---|---|---|" + "---|" * len(TRIODE_VSG)]
    for corner in CORNERS:
        for device in DEVICES:
            if not device.startswith("pmos"):
                continue
            for length in LENGTHS:
                cells = []
                for vsg in TRIODE_VSG:
                    row = sweep_at(corner, device, length, 0.1, vsg)
                    cells.append(f"{0.1 / (row['id_ua'] * 1e-6) * 1e-3:.1f}")
                out.append(f"| {corner} | {device} | {length} | " + " | ".join(cells) + " |")
    out.append("")

    # RING STAGE
    out += ["## Differential ring stage", "",
            f"A {STAGES}-stage ring of differential stages (nmos_lvt pair at L = 20 nm, nmos_lvt tail at L = 40 nm, "
            "ideal resistor loads R to VDD and load C on each output). The tail is mirrored from Vsw/R with "
            f"Vsw = {VSW * 1e3:.0f} mV. Each pair device gets one fin per {PAIR_FIN_CURRENT * 1e6:.0f} µA of tail "
            f"current and the tail one fin per {TAIL_FIN_CURRENT * 1e6:.0f} µA. Stage delay is "
            f"T/{2 * STAGES} of the oscillation, so it includes the pair's own drain and gate capacitance "
            "and real input slopes. Swing is the single-ended peak-to-peak output. Because the pair "
            "grows as R falls, its parasitic capacitance scales as 1/R and the delay depends on the product R·C alone.", ""]
    for corner in CORNERS:
        out += [f"### {corner}: delay (ps) / swing (mV)", "",
                "| R (Ω) | tail (mA) | " + " | ".join(f"C {c * 1e15:.0f} fF" for c in LOADS_C) + " |",
                "|---|---|" + "---|" * len(LOADS_C)]
        for r in LOADS_R:
            points = [p for p in ring if p["corner"] == corner and p["r_ohm"] == r]
            points.sort(key=lambda p: p["c_ff"])
            out.append(f"| {r} | {VSW / r * 1e3:.2f} | " + " | ".join(ring_cell(p) for p in points) + " |")
        out.append("")

    r, c = DENSITY_POINT
    out += ["### Pair current density", "",
            f"The same ring at R = {r} Ω and C = {c * 1e15:.0f} fF with other pair sizes. A dense pair "
            "does not switch fully on 175 mV, so the swing falls short of I·R, most at ss.", "",
            "| Tail current per pair fin (µA) | pair fins | " + " | ".join(f"{k} delay (ps) / swing (mV)" for k in CORNERS) + " |",
            "|---|---|" + "---|" * len(CORNERS)]
    for current in DENSITIES:
        points = {p["corner"]: p for p in density if abs(p["pair_current_ua"] - current * 1e6) < 1e-6}
        first = next(iter(points.values()))
        out.append(f"| {current * 1e6:.0f} | {first['pair_fins']} | " + " | ".join(
            ring_cell(points[k]) for k in CORNERS) + " |")
    out.append("")
    return "\n".join(out)


def main(argv):
    if len(argv) != 2:
        print("usage: build.py OUT_DIR", file=sys.stderr)
        return 2
    out_dir = Path(argv[1]).resolve()
    work = out_dir / "runs"
    work.mkdir(parents=True, exist_ok=True)
    start = time.time()

    devices = []
    for corner in CORNERS:
        devices += sweep_devices(corner, work)
    gm_table = gm_id_table(devices)

    ring = []
    for corner in CORNERS:
        for r in LOADS_R:
            for c in LOADS_C:
                ring.append(ring_point(corner, r, c, work))

    density = []
    for corner in CORNERS:
        for current in DENSITIES:
            point = ring_point(corner, *DENSITY_POINT, work, current)
            density.append({**point, "pair_current_ua": current * 1e6})

    write_csv(out_dir / "devices.csv", devices)
    write_csv(out_dir / "gm_id.csv", gm_table)
    write_csv(out_dir / "ring_stage.csv", ring)
    write_csv(out_dir / "pair_density.csv", density)
    (ROOT / "sizing" / "tables.md").write_text(summary(devices, gm_table, ring, density))
    print(f"sizing tables in {out_dir}, {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
