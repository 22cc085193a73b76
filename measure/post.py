#!/usr/bin/env python3
"""Post-processing of one signoff run: python3 measure/post.py KIND.

Reads the files that the testbench wrote into $SIGNOFF_DIR and prints 'name = value'
lines. Any file or measurement problem is reported on stderr with a non-zero exit.
"""

import os
import sys
import tomllib
from pathlib import Path

import numpy as np

import heir_measure as hm
from waves import read_assignments, read_wrdata

DRIFT_TEMPS = (0, 27, 60, 105)
TRIM_CODES = range(8)
SUPPLY_ENDS = (("v162", 1.62), ("v198", 1.98))
STARTUP_SUPPLY = 1.62
STARTUP_BAND = 0.05
# power-down: the stay lasts until pd falls through half its level, at least PD_STAY; the
# current is the mean over its last PD_MEAN before pd starts to fall, and the wake ends when the reference current is
# within 5% and the output common mode within 10 mV of their means over the record's last
# PD_FINAL
PD_STAY = 10e-6
PD_MEAN = 2e-6
PD_FINAL = 0.5e-6
WAKE_IREF_BAND = 0.05
WAKE_VCM_MV = 10.0
# a running core carries 14 to 41 uA; below this it has not restarted
WAKE_MIN_IREF_UA = 10.0
# the common-mode loops hold the outputs within tens of mV of the vcm pin
WAKE_MAX_CM_ERROR_V = 0.1
PSRR_DIFF_HZ = (("100k", 1e5), ("1m", 1e6), ("10m", 1e7))
PSRR_CM_HZ = 1e6
ROOT = Path(__file__).resolve().parents[1]
LEAKAGE = ROOT / "flow" / "leakage.txt"
LIMITS = ROOT / "signoff" / "heir_biquad.limits.toml"
# the row whose window holds every code that the search or a static trim settles on
TRIMMED_ROW = "trim_search"
# the filter draws 300 to 700 uA; with the bias core off it draws a few uA
MIN_SUPPLY_UA = 100.0


def _vector(data, path, name, complex_=False):
    if name not in data:
        raise hm.MeasureError(f"{path}: no vector {name}")
    if complex_ != (data[name].dtype.kind == "c"):
        raise hm.MeasureError(f"{path}: vector {name} should be {'complex' if complex_ else 'real'}")
    return data[name]


def _transfer(path):
    data = read_wrdata(path)
    return _vector(data, path, "frequency"), _vector(data, path, "h", complex_=True)


def _loop_gain(v_path, i_path):
    runs = []
    for path in (v_path, i_path):
        data = read_wrdata(path)
        runs.append([_vector(data, path, "frequency")]
                    + [_vector(data, path, name, complex_=True) for name in ("vx", "ix")])
    (freq, v1, i1), (freq2, v2, i2) = runs
    if freq.size != freq2.size or not np.all(np.abs(freq / freq2 - 1) < 1e-6):
        raise hm.MeasureError(f"{v_path} and {i_path} have different frequencies")
    return freq, hm.loop_gain_tian(v1, i1, v2, i2)


def _supply(folder):
    """The operating-point supply currents that a small-signal bench wrote to bias.txt."""
    path = folder / "bias.txt"
    values = read_assignments(path)
    supply = [value for name, value in values.items() if name.startswith("supply_ua")]
    return [("supply_ua", hm.check_supply(supply, MIN_SUPPLY_UA))]


def post_ac(folder):
    supply = _supply(folder)
    lead_path = folder / "lead.txt"
    lead = read_assignments(lead_path)
    if "lead_v" not in lead:
        raise hm.MeasureError(f"{lead_path}: no lead_v")
    freq, h = _transfer(folder / "ac.txt")
    return supply + [("lead_v", lead["lead_v"]),
                     ("fc_mhz", hm.corner_frequency(freq, h) / 1e6),
            ("q", hm.quality_factor(freq, h)),
            ("gain_db", hm.dc_gain_db(freq, h))]


def post_drift(folder):
    supply = _supply(folder)
    fc = {temp: hm.corner_frequency(*_transfer(folder / f"drift_t{temp}.txt")) for temp in DRIFT_TEMPS}
    return (supply + [(f"fc_mhz_t{temp}", fc[temp] / 1e6) for temp in DRIFT_TEMPS]
            + [("fc_drift_pct", hm.drift_percent(fc, 27))])


def post_trim(folder):
    supply = _supply(folder)
    responses = {code: _transfer(folder / f"trim_c{code}.txt") for code in TRIM_CODES}
    fc = {code: hm.corner_frequency(*responses[code]) for code in TRIM_CODES}
    q = {code: hm.quality_factor(*responses[code]) for code in TRIM_CODES}
    halves = {code: _transfer(folder / f"trim_h{code}.txt") for code in TRIM_CODES}
    return (supply + [(f"fc_mhz_c{code}", fc[code] / 1e6) for code in TRIM_CODES]
            + [(f"q_c{code}", q[code]) for code in TRIM_CODES]
            + [(f"fc_mhz_h{code}", hm.corner_frequency(*halves[code]) / 1e6) for code in TRIM_CODES]
            + [(f"q_h{code}", hm.quality_factor(*halves[code])) for code in TRIM_CODES]
            + [("q", q[code]) for code in TRIM_CODES]
            + [("step_max_pct", hm.trim_steps(fc)),
               ("reach_up", hm.trim_reach(fc, 7)),
               ("reach_down", hm.trim_reach(fc, 0))])


def post_supply(folder):
    supply = _supply(folder)
    fc = {vdd: hm.corner_frequency(*_transfer(folder / f"supply_{tag}.txt")) for tag, vdd in SUPPLY_ENDS}
    low = SUPPLY_ENDS[0][1]
    own = hm.corner_frequency(*_transfer(folder / "supply_corner.txt"))
    return (supply + [("fc_mhz", own / 1e6)] + [(f"fc_mhz_{tag}", fc[vdd] / 1e6) for tag, vdd in SUPPLY_ENDS]
            + [("supply_term_pct", hm.drift_percent(fc, low))])


def post_noise(folder):
    supply = _supply(folder)
    totals = read_assignments(folder / "noise_totals.txt")
    share = hm.flicker_share(totals)
    return supply + [("noise_uvrms", totals["onoise_total"] * 1e6),
            ("flicker_share_pct", share * 100)]


def trimmed_window(limits=LIMITS, row=TRIMMED_ROW):
    """The trimmed corner-frequency window in Hz, from the row's min and max."""
    try:
        with open(limits, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise hm.MeasureError(f"{limits}: {error}") from None
    found = [item for item in rows if item.get("name") == row]
    if len(found) != 1 or not {"min", "max"} <= found[0].keys():
        raise hm.MeasureError(f"{limits}: no single row {row} with min and max")
    low, high = found[0]["min"], found[0]["max"]
    if not 0 < low < high:
        raise hm.MeasureError(f"{limits}: row {row} has an empty window")
    return low * 1e6, high * 1e6


def post_noise_trim(folder, limits=LIMITS):
    supply = _supply(folder)
    low, high = trimmed_window(limits)
    fc, noise = {}, {}
    for code in TRIM_CODES:
        fc[code] = hm.corner_frequency(*_transfer(folder / f"noise_trim_ac_c{code}.txt"))
        path = folder / f"noise_trim_c{code}.txt"
        total = read_assignments(path).get("onoise_total")
        if total is None or not total > 0:
            raise hm.MeasureError(f"{path}: no positive onoise_total")
        noise[code] = total * 1e6
    inside = [code for code in TRIM_CODES if low <= fc[code] <= high]
    if not inside:
        raise hm.MeasureError(f"no trim code has its corner within {low / 1e6:g} to {high / 1e6:g} MHz")
    return (supply + [(f"fc_mhz_c{code}", fc[code] / 1e6) for code in TRIM_CODES]
            + [(f"noise_uvrms_c{code}", noise[code]) for code in TRIM_CODES]
            + [("noise_trim_uvrms", noise[code]) for code in inside])


def post_tone(folder):
    path = folder / "tone.txt"
    data = read_wrdata(path)
    time, vin, vout, vsupply, isupply = (_vector(data, path, name)
                                         for name in ("time", "vin", "vout", "vsupply", "isupply"))
    setup_path = folder / "tone_setup.txt"
    setup = read_assignments(setup_path)
    for name in ("freq", "t_start", "cycles"):
        if name not in setup:
            raise hm.MeasureError(f"{setup_path}: no {name}")
    freq, t_start, cycles = setup["freq"], setup["t_start"], setup["cycles"]

    figures = hm.tone(time, vin, vout, freq, t_start, cycles)
    # tone() has checked the window against the record, so only rounding is clipped here
    t_stop = min(t_start + cycles / freq, time[-1])
    power = hm.average_power(time, vsupply, isupply, t_start, t_stop)
    return [(name, figures[name]) for name in ("gain_db", "hd3_dbc", "hd2_dbc")] + [("power_mw", power * 1e3)]


def post_loop(folder):
    supply = _supply(folder)
    v_paths = sorted(folder.glob("loop_*_v.txt"))
    if not v_paths:
        raise hm.MeasureError(f"{folder}: no loop_NAME_v.txt file")
    figures = supply
    for v_path in v_paths:
        name = v_path.name[len("loop_"):-len("_v.txt")]
        freq, loop_gain = _loop_gain(v_path, folder / f"loop_{name}_i.txt")
        figures += [("pm_deg", hm.phase_margin(freq, loop_gain)),
                    (f"ugf_mhz_{name}", hm.unity_frequency(freq, loop_gain) / 1e6),
                    (f"dc_gain_{name}", abs(loop_gain[0])),
                    ("dc_gain", abs(loop_gain[0]))]
    return figures


def post_biasloop(folder):
    _, loop_gain = _loop_gain(folder / "biasloop_v.txt", folder / "biasloop_i.txt")
    return [("loop_gain", hm.largest_magnitude(loop_gain)),
            ("loop_gain_dc", abs(loop_gain[0]))]


def post_startup(folder):
    path = folder / "startup.txt"
    data = read_wrdata(path)
    time, vdd, iref = (_vector(data, path, name) for name in ("time", "vdd", "iref"))
    # the ss corners end the ramp at exactly 1.62 V, so allow for the rounding of the record
    t_ref = hm.first_crossing(time, vdd, STARTUP_SUPPLY - 1e-6)
    settle = hm.settle_time(time, iref, t_ref, STARTUP_BAND)

    # a core that stays at leakage is settled too, so the end of the record is held
    # against the same sample's operating point with the core forced on
    op_path = folder / "startup_op.txt"
    op = read_assignments(op_path)
    if "iref_on_ua" not in op:
        raise hm.MeasureError(f"{op_path}: no iref_on_ua")
    error = hm.relative_error(iref[-1] * 1e6, op["iref_on_ua"])
    if abs(error) > STARTUP_BAND:
        raise hm.MeasureError(f"final current {iref[-1] * 1e6:.4g} uA is {100 * error:+.1f}% from "
                              f"the forced-on operating point {op['iref_on_ua']:.4g} uA")
    return [("settle_us", settle * 1e6),
            ("iref_ua", iref[-1] * 1e6),
            ("iref_on_ua", op["iref_on_ua"]),
            ("iref_from_on_pct", 100 * error)]


def post_pd(folder, leakage_path=LEAKAGE, process=None):
    process = process or os.environ.get("SIGNOFF_PROCESS")
    if not process:
        raise hm.MeasureError("SIGNOFF_PROCESS is not set")
    path = folder / "pd.txt"
    data = read_wrdata(path)
    time, isupply, iref, vout_cm, vpd, vcm_pin = (
        _vector(data, path, name) for name in ("time", "isupply", "iref", "vout_cm", "vpd", "vcm_pin"))
    # the bench's own drive: pd high from the operating point, released once, low at the end
    if not (vpd[0] > 1.5 and vpd[-1] < 0.05):
        raise hm.MeasureError(f"pd starts at {vpd[0]:.3g} V and ends at {vpd[-1]:.3g} V")
    release = hm.first_crossing(time, -vpd, -vpd[0] / 2)
    # the stay's current is read before pd starts to fall, clear of its edge's switching charge
    edge = hm.first_crossing(time, -vpd, -0.99 * vpd[0])
    if release < PD_STAY * (1 - 1e-3):
        raise hm.MeasureError(f"pd falls at {release * 1e6:.4g} us, before the {PD_STAY * 1e6:.3g} us stay ends")
    if time[-1] < release + 2 * PD_FINAL:
        raise hm.MeasureError(f"{path}: record ends at {time[-1]:.4g} s, too soon after the wake")

    analog = hm.window_mean(time, isupply, edge - PD_MEAN, edge) * 1e6
    logic, source = hm.logic_leakage(read_assignments(leakage_path), process)

    end = (time[-1] - PD_FINAL, time[-1])
    iref_final = hm.window_mean(time, iref, *end)
    vcm_final = hm.window_mean(time, vout_cm, *end)
    if iref_final * 1e6 < WAKE_MIN_IREF_UA:
        raise hm.MeasureError(f"reference current {iref_final * 1e6:.4g} uA at the end: the core did not wake")
    # a common-mode loop left at a rail settles too, so the final level is held to vcm
    cm_error = vcm_final - hm.window_mean(time, vcm_pin, *end)
    if abs(cm_error) > WAKE_MAX_CM_ERROR_V:
        raise hm.MeasureError(f"output common mode {vcm_final:.4g} V ends {cm_error * 1e3:+.0f} mV from vcm: "
                              "the common-mode loops did not wake")
    wake_iref = hm.settle_time(time, iref, release, WAKE_IREF_BAND, final=iref_final)
    wake_vcm = hm.settle_time(time, vout_cm, release, WAKE_VCM_MV / 1e3 / abs(vcm_final), final=vcm_final)
    return [("pd_analog_ua", analog),
            (f"pd_logic_{source}_ua", logic),
            ("pd_current_ua", analog + logic),
            ("wake_iref_us", wake_iref * 1e6),
            ("wake_vcm_us", wake_vcm * 1e6),
            ("wake_us", max(wake_iref, wake_vcm) * 1e6),
            ("iref_final_ua", iref_final * 1e6),
            ("vcm_final_v", vcm_final),
            ("cm_error_mv", cm_error * 1e3)]


def post_psrr(folder):
    supply = _supply(folder)
    path = folder / "psrr.txt"
    data = read_wrdata(path)
    freq = _vector(data, path, "frequency")
    ripple, diff, cm = (_vector(data, path, name, complex_=True) for name in ("ripple", "diff", "cm"))
    rejection = {tag: hm.rejection_db(freq, ripple, diff, at) for tag, at in PSRR_DIFF_HZ}
    return (supply + [(f"psrr_diff_db_{tag}", rejection[tag]) for tag, _ in PSRR_DIFF_HZ]
            + [("psrr_diff_db", min(rejection.values())),
               ("psrr_cm_db_1m", hm.rejection_db(freq, ripple, cm, PSRR_CM_HZ))])


KINDS = {
    "ac": post_ac,
    "drift": post_drift,
    "trim": post_trim,
    "supply": post_supply,
    "noise": post_noise,
    "noise_trim": post_noise_trim,
    "tone": post_tone,
    "loop": post_loop,
    "biasloop": post_biasloop,
    "startup": post_startup,
    "pd": post_pd,
    "psrr": post_psrr,
}


def main(argv):
    return hm.post_main("post", KINDS, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
