from tb.cases import Case, register
from tb.harness import MODE

CORNERS = ("tt", "ss", "ff", "ss_wire2x")
RATIOS = range(14, 19)
REF100_RATIOS = range(35, 46)

# BIAS FILTER
BIAS_DRIFT_HZ = 0.005 * 16 * 250e6  # 0.5% at 4 GHz
BIAS_STEP_HZ = 300e3  # charge injection of the bypass switches, taken with the drift's sign
BIAS_TAU_S = 265e3 * 20e-12  # the low-pass's R and C at tt
BIAS_HOLD = 5000  # cycles of lock, 3.8 tau


def bias(sign):
    return {"bias": {"bias_step_hz": sign * BIAS_STEP_HZ, "bias_drift_hz": sign * BIAS_DRIFT_HZ,
                     "bias_tau_s": BIAS_TAU_S}, "hold": BIAS_HOLD}


def ref100(**options):
    return dict(options, ref100=True)


def cases():
    found = [Case(f"lock_{corner}_n{n}", "lock", corner, n) for corner in CORNERS for n in RATIOS]
    found += [
        Case("below_lowest_band_tt", "out_of_range", "tt", 14, options={"side": "below"}),
        Case("below_lowest_band_ss", "out_of_range", "ss", 14, options={"side": "below"}),
        Case("above_highest_band_tt", "out_of_range", "tt", 18, options={"side": "above"}),
        Case("above_highest_band_ff", "out_of_range", "ff", 18, options={"side": "above"}),
        Case("bad_write_13", "bad_write", options={"value": 13}),
        Case("bad_write_19", "bad_write", options={"value": 19}),
        Case("ndiv_while_locked", "ndiv_while_locked", options={"new": 15}),
        Case("reset_in_search", "reset_in_search", "ss", 17, options={"into": 60}),
        Case("phase_step_acquire", "reference_step", options={"shift_ps": 1000}),
        Case("phase_step_auto_relock", "reference_step", "ss", options={"shift_ps": 1000, "auto_relock": True}),
        Case("frequency_step_auto_relock", "reference_step", options={"period_ps": 3922, "auto_relock": True}),
        Case("frequency_step_out_of_band", "reference_step", options={"period_ps": 3077, "out_of_band": True}),
        Case("pump_into_held_filter_ss", "lock", "ss", 16, options={"pump_in_hold": True}),
        Case("pump_into_held_filter_ff", "lock", "ff", 14, options={"pump_in_hold": True}),
        Case("bias_drift_fast_tt", "lock", "tt", 16, options=bias(1)),
        Case("bias_drift_slow_tt", "lock", "tt", 16, options=bias(-1)),
        Case("reference_lost_after_lock", "reference_stops", "tt", 15, options={"after_lock": True, "stop_ns": 2000}),
        Case("reference_lost_in_search", "reference_stops", "ss", 17,
             options={"after_lock": False, "into": 60, "stop_ns": 1000}),
    ]

    # 100 MHZ REFERENCE
    found += [Case(f"lock100_{corner}_n{n}", "lock", corner, n, options=ref100()) for corner in CORNERS
              for n in REF100_RATIOS]
    found += [
        Case("below_lowest_band_ref100_tt", "out_of_range", "tt", 35, options=ref100(side="below")),
        Case("bad_write_ref100_34", "bad_write", "tt", 40, options=ref100(value=34)),
        Case("bad_write_ref100_46", "bad_write", "tt", 40, options=ref100(value=46)),
        Case("bad_write_ref100_16", "bad_write", "tt", 40, options=ref100(value=16)),
        Case("bad_write_40", "bad_write", options={"value": 40}),
        Case("fractional_mode_refused", "bad_write", "tt", 40, options=ref100(register=MODE, value=2)),
        Case("mode_to_ref100_while_locked", "mode_change", "tt", 16),
        Case("mode_to_integer_while_locked", "mode_change", "tt", 40, options=ref100()),
        Case("reference_lost_after_lock_ref100", "reference_stops", "ss", 38,
             options=ref100(after_lock=True, stop_ns=2000)),
    ]
    return [Case(case.name, case.kind, case.corner, case.n, index, case.options) for index, case in enumerate(found)]


CASES = cases()


for _case in CASES:
    globals()[_case.name] = register(_case)
