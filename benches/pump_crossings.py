import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import crossings  # noqa: E402
import pumpq  # noqa: E402
import spe  # noqa: E402
import spice  # noqa: E402

CELLS = ["pfd", "cp", "lf", "bias", "ctl_buf"]


def step(c, folder):
    """The spe bench's nominal search, without the seeds, then one UP and one DN pulse for each case."""
    netlist = folder / "nominal.spice"
    netlist.write_text(Path(spice.env("SIGNOFF_NETLIST")).read_text())
    start = spe.operating_point(netlist, c, folder)
    nominal, slopes, (t, columns) = spe.nominal_search(netlist, c, folder, start)
    for (code, case), value in nominal.items():
        spice.figure(f"spe_{spe.code_tag(code)}_{case}_ps", value * 1e12)
        spice.figure(f"icp_{spe.code_tag(code)}_{case}_ua", -slopes[(code, case)] * 1e6)
    reset = spe.pulse_width(t, columns[len(spe.CASES) + 1], c["vdd"] / 2, 0.0)
    spice.figure("reset_ps", reset * 1e12)
    (code, case), worst = spe.worst(nominal)
    spice.figure("nominal_ps", abs(worst) * 1e12)
    print(f"# nominal_ps at {spe.code_name(code)}, {case} vc; seeds not run")

    spread = {}
    for (icode, irange), case in spe.CASES:
        found = pumpq.pump_charges(c, folder, c["vdd"] - pumpq.WINDOW[case], icode, irange)
        spread[((icode, irange), case)] = found["q_dn"] / found["q_up"] - 1
        tag = spe.code_tag((icode, irange))
        spice.figure(f"q_up_{tag}_{case}_fc", found["q_up"] * 1e15)
        spice.figure(f"q_dn_{tag}_{case}_fc", found["q_dn"] * 1e15)
        spice.figure(f"iu_{tag}_{case}_ua", found["iu"] * 1e6)
    key = pumpq.largest(spread)
    spice.figure("dn_up_pct", 100 * spread[key])
    print(f"# dn_up_pct at {spe.code_name(key[0])}, {key[1]} vc")
    return [] if crossings.judge("static_phase_error", abs(worst) * 1e12) else ["static_phase_error"]


if __name__ == "__main__":
    crossings.main(step, CELLS, "pump", minutes=15)
