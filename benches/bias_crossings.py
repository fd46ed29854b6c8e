"""Bias cell at the process, temperature and passive crossings outside the signoff corners."""

import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bias_check  # noqa: E402
import spice  # noqa: E402

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice"
CELLS = ["bias", "ctl_buf", "lf"]

# name: (process, vdd, temp, rscale, cscale, cwire)
CROSSINGS = {
    "ss_cold_r0.8": ("SS", 0.665, -40, 0.8, 0.9, 0.15e-15),
    "ss_hot_r0.8": ("SS", 0.665, 125, 0.8, 0.9, 0.15e-15),
    "ff_hot_r1.2": ("FF", 0.665, 125, 1.2, 1.1, 0.15e-15),
    "ff_cold_r1.2": ("FF", 0.735, -40, 1.2, 1.1, 0.15e-15),
}


def header(process, temp, rscale, cscale, cwire):
    return (f"* crossing header\n.include {MODELS / f'7nm_{process}.pm'}\n.temp {temp}\n"
            f".param rscale={rscale} cscale={cscale} cwire={cwire}\n.options rshunt=1e9\n")


def prepare(name, folder):
    """Writes the header and netlist of one crossing and points the bench helpers at them."""
    process, vdd, temp, rscale, cscale, cwire = CROSSINGS[name]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(header(process, temp, rscale, cscale, cwire))
    (folder / "netlist.sp").write_text(
        "".join((spice.ROOT / "cells" / f"{cell}.sp").read_text() + "\n" for cell in CELLS))
    os.environ.update({
        "SIGNOFF_CORNER": name, "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temp),
        "SIGNOFF_RSCALE": str(rscale), "SIGNOFF_CSCALE": str(cscale), "SIGNOFF_CWIRE": str(cwire),
        "SIGNOFF_HEADER": str(folder / "header.sp"), "SIGNOFF_NETLIST": str(folder / "netlist.sp"),
        "SIGNOFF_DIR": str(folder),
    })


def tap_errors(points):
    """Each tap's drop from VDD less its design value (V), from operating points keyed (tap, supply scale)."""
    missing = [k for k in range(bias_check.TAPS) if (k, 1.0) not in points]
    if missing:
        raise bias_check.MeasureError(f"no operating point at taps {missing}")
    return [points[(k, 1.0)]["drop_vpre"] - bias_check.tap_drop(k) for k in range(bias_check.TAPS)]


def run(name, root):
    """Operating points, start-up and precharge of one crossing; True if every step ran."""
    print(f"== {name}: {' '.join(str(v) for v in CROSSINGS[name])}")
    prepare(name, root / name)
    c = spice.corner()
    folder = spice.workdir()
    start = time.time()
    try:
        points = bias_check.operating_points(c, folder)
        nominal = points[(bias_check.NOMINAL_TAP, 1.0)]
        spice.figure("vsw_drop_mv", nominal["drop_vsw"] * 1e3)
        spice.figure("vfix_drop_mv", nominal["drop_vfix"] * 1e3)
        spice.figure("iu_ua", nominal["iu"] * 1e6)
        spice.figure("iu_rscale_ua", nominal["iu"] * c["rscale"] * 1e6)
        for k, error in enumerate(tap_errors(points)):
            spice.figure(f"tap{k}_err_mv", error * 1e3)
        bias_check.startup(c, folder, nominal)
        bias_check.precharge(c, folder)
    except (spice.SimError, bias_check.MeasureError) as error:
        print(f"{name}: FAILED: {error}")
        return False
    finally:
        print(f"# {name}: {time.time() - start:.0f} s")
    return True


def main():
    root = Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else spice.ROOT / "build/crossings/bias"
    names = sys.argv[2:] or list(CROSSINGS)
    failed = [name for name in names if not run(name, root)]
    if failed:
        print(f"crossings failed: {' '.join(failed)}")
        sys.exit(1)


if __name__ == "__main__":
    main()
