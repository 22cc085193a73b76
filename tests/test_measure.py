import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "measure"))

import heir_measure as hm  # noqa: E402
import post  # noqa: E402
from heir_measure import MeasureError  # noqa: E402
from waves import read_assignments, read_wrdata  # noqa: E402

HD2_DBC = -60.0
HD3_DBC = -46.0


def lowpass(freq, f0, q, gain=1.0):
    s = 1j * freq / f0
    return gain / (s * s + s / q + 1)


def butterworth_fc(f0, q):
    a = 2 - 1 / q**2
    return f0 * math.sqrt((a + math.sqrt(a * a + 4)) / 2)


def two_pole(freq, t0, p1, p2):
    return t0 / ((1 + 1j * freq / p1) * (1 + 1j * freq / p2))


def two_pole_margin(t0, p1, p2):
    # |T| = 1 solved as a quadratic in f squared
    b = 1 / p1**2 + 1 / p2**2
    a = 1 / (p1 * p2) ** 2
    fu = math.sqrt((-b + math.sqrt(b * b - 4 * a * (1 - t0**2))) / (2 * a))
    return fu, 180 - math.degrees(math.atan(fu / p1) + math.atan(fu / p2))


def write_wrdata(path, scale_name, scale, vectors):
    names, columns = [scale_name], [np.asarray(scale, float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<15}" for name in names) + "\n")
        for row in zip(*columns):
            handle.write("".join(f" {value: .8e}" for value in row) + "\n")


def run_post(kind, folder):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "post.py"), kind],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    figures = []
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures.append((name, float(value)))
    return result.returncode, figures, result.stderr


def post_ok(kind, folder):
    code, figures, stderr = run_post(kind, folder)
    assert code == 0, stderr
    return figures


def post_fails(kind, folder):
    code, figures, stderr = run_post(kind, folder)
    assert code != 0 and stderr.strip() and not figures


FREQ = np.logspace(3, 9, 601)


def test_butterworth_corner_and_q():
    h = lowpass(FREQ, 9.5e6, 1 / math.sqrt(2), gain=0.9)
    assert hm.corner_frequency(FREQ, h) == pytest.approx(9.5e6, rel=1e-3)
    assert hm.quality_factor(FREQ, h) == pytest.approx(0.7071, rel=1e-3)
    assert hm.dc_gain_db(FREQ, h) == pytest.approx(20 * math.log10(0.9), abs=1e-4)


def test_peaking_corner_and_q():
    h = lowpass(FREQ, 9.5e6, 2.0)
    assert hm.corner_frequency(FREQ, h) == pytest.approx(butterworth_fc(9.5e6, 2.0), rel=1e-3)
    assert hm.quality_factor(FREQ, h) == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("function", [hm.corner_frequency, hm.quality_factor, hm.dc_gain_db])
def test_response_garbled(function):
    h = lowpass(FREQ, 9.5e6, 0.707)
    broken = h.copy()
    broken[100] = np.nan
    for freq, values in ((FREQ, broken), (FREQ[::-1], h), (FREQ[:1], h[:1]), (FREQ, h[:-1]), (FREQ, None)):
        with pytest.raises(MeasureError):
            function(freq, values)


def test_response_without_crossing():
    flat = np.ones(FREQ.size, complex)
    with pytest.raises(MeasureError):
        hm.corner_frequency(FREQ, flat)
    first_order = 1 / (1 + 1j * FREQ / 1e6)
    with pytest.raises(MeasureError):
        hm.quality_factor(FREQ, first_order)
    with pytest.raises(MeasureError):
        hm.quality_factor(FREQ, -lowpass(FREQ, 9.5e6, 0.707))


def tone_record(step_per_period=200, span_cycles=14, jitter=False):
    freq = 1e6
    time = np.arange(span_cycles * step_per_period + 1) / (freq * step_per_period)
    if jitter:
        time[50] += 0.3 / (freq * step_per_period)
    phase = 2 * np.pi * freq * time
    a1 = 0.1 * 10 ** (-0.2 / 20)
    vin = 0.1 * np.sin(phase + 0.3)
    vout = (a1 * np.sin(phase - 0.2) + a1 * 10 ** (HD2_DBC / 20) * np.sin(2 * phase + 1.0)
            + a1 * 10 ** (HD3_DBC / 20) * np.sin(3 * phase - 0.7))
    return freq, time, vin, vout


@pytest.mark.parametrize("t_start", [2e-6, 2.3e-6 + 1.7e-9])
def test_tone_known_distortion(t_start):
    freq, time, vin, vout = tone_record()
    result = hm.tone(time, vin, vout, freq, t_start, 10)
    assert result["gain_db"] == pytest.approx(-0.2, abs=2e-3)
    assert result["hd2_dbc"] == pytest.approx(HD2_DBC, abs=0.02)
    assert result["hd3_dbc"] == pytest.approx(HD3_DBC, abs=0.02)


def test_tone_rejects_bad_records():
    freq, time, vin, vout = tone_record()
    with pytest.raises(MeasureError):
        hm.tone(time, vin, vout, freq, 2e-6, 13)
    with pytest.raises(MeasureError):
        hm.tone(time, vin, vout, freq, 2e-6, 2.5)
    with pytest.raises(MeasureError):
        hm.tone(time, vin, vout, freq * 200 / 200.5, 2e-6, 5)
    with pytest.raises(MeasureError):
        hm.tone(*tone_record(jitter=True)[1:], freq, 2e-6, 10)
    with pytest.raises(MeasureError):
        hm.tone(time, np.zeros_like(vin), vout, freq, 2e-6, 10)
    broken = vout.copy()
    broken[700] = np.nan
    with pytest.raises(MeasureError):
        hm.tone(time, vin, broken, freq, 2e-6, 10)
    with pytest.raises(MeasureError):
        hm.tone(*tone_record(step_per_period=6)[1:], freq, 2e-6, 10)


def test_average_power_non_uniform():
    rng = np.random.default_rng(7)
    time = np.concatenate(([0.0], np.sort(rng.uniform(0, 1e-6, 300)), [1e-6]))
    current = 0.4e-3 + 0.2e-3 * time / 1e-6
    supply = np.full(time.size, 1.8)
    assert hm.average_power(time, supply, current, 0.25e-6, 0.75e-6) == pytest.approx(0.9e-3, rel=1e-9)
    with pytest.raises(MeasureError):
        hm.average_power(time, supply, -current, 0.25e-6, 0.75e-6)
    with pytest.raises(MeasureError):
        hm.average_power(time, supply, current, 0.5e-6, 1.5e-6)
    with pytest.raises(MeasureError):
        hm.average_power(time, supply, current, 0.5e-6, 0.5e-6)


def test_integrated_noise():
    freq = np.logspace(2, 8, 1201)
    white = np.full(freq.size, 10e-9)
    assert hm.integrated_noise(freq, white, 1e3, 20e6) == pytest.approx(10e-9 * math.sqrt(20e6 - 1e3), rel=1e-9)
    pole = 1e6
    shaped = 10e-9 / np.sqrt(1 + (freq / pole) ** 2)
    exact = 10e-9 * math.sqrt(pole * (math.atan(20e6 / pole) - math.atan(1e3 / pole)))
    assert hm.integrated_noise(freq, shaped, 1e3, 20e6) == pytest.approx(exact, rel=2e-3)
    with pytest.raises(MeasureError):
        hm.integrated_noise(freq, white, 10.0, 20e6)
    with pytest.raises(MeasureError):
        hm.integrated_noise(freq, -white, 1e3, 20e6)
    with pytest.raises(MeasureError):
        hm.integrated_noise(freq, white, 20e6, 1e3)


def test_flicker_share_from_ngspice():
    totals = read_assignments(CASES / "noise_totals_nfet.txt")
    assert totals["onoise_total"] == 1.433358e-04
    assert hm.flicker_share(totals) == pytest.approx((1.267336 / 1.433358) ** 2, rel=1e-6)
    assert hm.flicker_share(read_assignments(CASES / "noise_totals_rc.txt")) == 0.0


def test_flicker_share_both_suffixes():
    totals = {"onoise_total": 5.0, "onoise_total.m.xa.msky130_fd_pr__nfet_01v8.1overf": 3.0,
              "onoise_total_r1_1overf": 0.0, "onoise_total_r1_thermal": 4.0,
              "inoise_total": 9.0, "inoise_total.m.xa.msky130_fd_pr__nfet_01v8.1overf": 8.0}
    assert hm.flicker_share(totals) == pytest.approx(0.36)
    totals["onoise_total_r2_1overf"] = 4.0
    assert hm.flicker_share(totals) == pytest.approx(1.0)


def test_flicker_share_missing_entries():
    with pytest.raises(MeasureError):
        hm.flicker_share({"onoise_total.m.xa.1overf": 1.0})
    with pytest.raises(MeasureError):
        hm.flicker_share({"onoise_total": 1.0, "onoise_total_r1_thermal": 1.0, "inoise_total_r1_1overf": 1.0})


def test_read_wrdata_ngspice_files():
    ac = read_wrdata(CASES / "wrdata_ac_rc.txt")
    assert set(ac) == {"frequency", "v(out)", "i(v1)"}
    assert ac["frequency"].dtype.kind == "f" and ac["frequency"].size == 16
    assert ac["v(out)"][0] == pytest.approx(9.09061249e-01 - 5.19254571e-03j)
    assert ac["i(v1)"][-1] == pytest.approx(-9.72965279e-04 - 1.54421963e-04j)
    tran = read_wrdata(CASES / "wrdata_tran_rc.txt")
    assert set(tran) == {"time", "v(out)", "v(in)"}
    assert tran["v(out)"].dtype.kind == "f" and tran["v(out)"][2] == 6.12070538e-01


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "wrdata_short_row.txt", "wrdata_nan.txt",
                                  "wrdata_bad_token.txt", "wrdata_no_names.txt"])
def test_read_wrdata_garbled(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name)


def test_read_wrdata_two_data_sets(tmp_path):
    path = tmp_path / "two.txt"
    write_wrdata(path, "time", [0, 1e-9, 0, 1e-9], {"v(out)": [0, 1, 0, 1]})
    with pytest.raises(MeasureError):
        read_wrdata(path)


def test_read_assignments():
    with pytest.raises(MeasureError):
        read_assignments(CASES / "noise_totals_bad_value.txt")
    with pytest.raises(MeasureError):
        read_assignments(CASES / "noise_totals_chatter.txt")
    with pytest.raises(MeasureError):
        read_assignments(CASES / "missing.txt")
    assert read_assignments(CASES / "noise_totals_rc.txt")["onoise_total_r2"] == 6.102661e-07


def tian_runs(y):
    """Probe readings (v1, i1, v2, i2) of a two-port network with admittance y at the break."""
    readings = []
    for vx, ix in ((1, 0), (0, 1)):
        # unknowns v(a), v(b), i(vx); rows: the source, KCL at a, KCL at b
        matrix = np.array([[-1, 1, 0], [y[0][0], y[0][1], -1], [y[1][0], y[1][1], 1]], complex)
        va, _, current = np.linalg.solve(matrix, np.array([vx, ix, 0], complex))
        readings += [np.array([va]), np.array([current])]
    return readings


@pytest.mark.parametrize("gm", [2e-3, -0.3e-3])
def test_tian_unilateral(gm):
    ya, yb = 1e-3 + 2e-4j, 0.2e-3 + 1e-4j
    t = hm.loop_gain_tian(*tian_runs([[ya, gm], [0, yb]]))
    assert t[0] == pytest.approx(gm / (ya + yb), rel=1e-9)


def test_tian_bilateral():
    y = [[1e-3 + 1e-4j, 2e-3], [-2e-4 + 3e-5j, 0.5e-3]]
    t = hm.loop_gain_tian(*tian_runs(y))
    assert t[0] == pytest.approx((y[0][1] + y[1][0]) / (y[0][0] + y[1][1]), rel=1e-9)


def test_tian_garbled():
    v1, i1, v2, i2 = tian_runs([[1e-3, 2e-3], [0, 1e-3]])
    with pytest.raises(MeasureError):
        hm.loop_gain_tian(v1, i1, v2, np.array([np.nan]))
    with pytest.raises(MeasureError):
        hm.loop_gain_tian(v1, i1, v2, np.array([]))


def test_tian_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = CASES / "tian_loops.cir"
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    def measured(prefix):
        run1, run2 = read_wrdata(tmp_path / f"{prefix}_v.txt"), read_wrdata(tmp_path / f"{prefix}_i.txt")
        t = hm.loop_gain_tian(run1["vx"], run1["ix"], run2["vx"], run2["ix"])
        return run1["frequency"], t

    freq, t = measured("loop_neg")
    s = 2j * np.pi * freq
    rab = 1 / (1 / 10e3 + 1 / 100e3)
    analytic = 1e-3 * 10e3 / (1 + s * 10e3 * 1.5915e-9) * 1e-3 / (1 / rab + s * 15e-12)
    assert np.max(np.abs(t / analytic - 1)) < 0.01
    assert t[0].real == pytest.approx(10 * rab * 1e-3, rel=1e-3)
    fu, pm = two_pole_margin(10 * rab * 1e-3, 1 / (2 * np.pi * 10e3 * 1.5915e-9), 1 / (2 * np.pi * rab * 15e-12))
    assert hm.unity_frequency(freq, t) == pytest.approx(fu, rel=2e-3)
    assert hm.phase_margin(freq, t) == pytest.approx(pm, abs=0.2)

    freq, t = measured("biasloop")
    analytic = -0.5e-3 / (1 / 1e3 + 1 / 10e3 + 2j * np.pi * freq * 10e-12)
    assert np.max(np.abs(t / analytic - 1)) < 0.01
    assert t[0].real == pytest.approx(-0.5 / 1.1, rel=1e-3)

    write_bias(tmp_path, ["supply_ua = 400"])
    figures = post_ok("loop", tmp_path)
    assert [name for name, _ in figures] == ["supply_ua", "pm_deg", "ugf_mhz_neg", "dc_gain_neg", "dc_gain"]
    assert figures[1][1] == pytest.approx(pm, abs=0.2)
    assert figures[2][1] == pytest.approx(fu / 1e6, rel=2e-3)
    figures = dict(post_ok("biasloop", tmp_path))
    assert figures["loop_gain"] == pytest.approx(0.5 / 1.1, rel=1e-3)
    assert figures["loop_gain_dc"] == pytest.approx(0.5 / 1.1, rel=1e-3)


def test_phase_margin_two_pole():
    freq = np.logspace(0, 9, 1801)
    t = two_pole(freq, 1000, 1e3, 2e6)
    fu, pm = two_pole_margin(1000, 1e3, 2e6)
    assert hm.unity_frequency(freq, t) == pytest.approx(fu, rel=1e-3)
    assert hm.phase_margin(freq, t) == pytest.approx(pm, abs=0.1)


def test_phase_margin_first_order():
    freq = np.logspace(0, 9, 1801)
    t = 100 / (1 + 1j * freq / 1e3)
    assert hm.phase_margin(freq, t) == pytest.approx(180 - math.degrees(math.atan(math.sqrt(100**2 - 1))), abs=0.05)
    assert hm.unity_frequency(freq, t) == pytest.approx(1e3 * math.sqrt(100**2 - 1), rel=1e-3)


def test_phase_margin_rejects():
    freq = np.logspace(0, 9, 1801)
    t = two_pole(freq, 1000, 1e3, 2e6)
    with pytest.raises(MeasureError):
        hm.phase_margin(freq, -t)
    with pytest.raises(MeasureError):
        hm.phase_margin(freq, t / 2000)
    with pytest.raises(MeasureError):
        hm.unity_frequency(freq, np.full(freq.size, 10 + 0j))
    broken = t.copy()
    broken[5] = np.nan
    with pytest.raises(MeasureError):
        hm.phase_margin(freq, broken)


def test_largest_magnitude_order():
    values = np.array([-0.3, -0.5 + 0.1j, -0.2, -0.1])
    assert hm.largest_magnitude(values) == pytest.approx(abs(-0.5 + 0.1j))
    assert hm.largest_magnitude(values[::-1]) == pytest.approx(abs(-0.5 + 0.1j))
    assert hm.largest_magnitude(np.array([0.9, 0.2, 0.1])) == 0.9
    assert hm.largest_magnitude(np.array([0.1, 0.2, 0.9])) == 0.9
    with pytest.raises(MeasureError):
        hm.largest_magnitude(np.array([]))
    with pytest.raises(MeasureError):
        hm.largest_magnitude(np.array([0.1, np.nan]))


def late_return():
    time = np.linspace(0, 20e-6, 2001)
    points = [(0, 0), (10.1, 0), (10.2, 10), (10.45, 10), (10.5, 12), (13.95, 11), (14.0, 10.5), (14.05, 10), (20, 10)]
    micro, level = zip(*points)
    return time, np.interp(time, np.array(micro) * 1e-6, level) * 1e-6


def test_settle_late_return():
    time, current = late_return()
    assert hm.settle_time(time, current, 10e-6) == pytest.approx(4e-6, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_slow_approach(sign):
    time = np.linspace(0, 20e-6, 20001)
    tau = 0.5e-6
    current = np.where(time > 10e-6, 1 - sign * np.exp(-(time - 10e-6) / tau), 1 - sign)
    assert hm.settle_time(time, current, 10e-6) == pytest.approx(tau * math.log(20), rel=1e-3)


def test_settle_inside_from_reference():
    time = np.linspace(0, 20e-6, 201)
    current = np.where(time < 9e-6, 0.0, 5.0)
    assert hm.settle_time(time, current, 10e-6) == 0.0


def test_settle_rejects():
    time, current = late_return()
    with pytest.raises(MeasureError):
        hm.settle_time(time, current, 25e-6)
    with pytest.raises(MeasureError):
        hm.settle_time(time, current - current[-1], 10e-6)
    with pytest.raises(MeasureError):
        hm.settle_time(time, current, 10e-6, final=12e-6)
    broken = current.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        hm.settle_time(time, broken, 10e-6)


def test_first_crossing():
    time = np.linspace(0, 20e-6, 201)
    supply = np.minimum(time / 10e-6, 1) * 1.8
    assert hm.first_crossing(time, supply, 1.62) == pytest.approx(9e-6, rel=1e-9)
    with pytest.raises(MeasureError):
        hm.first_crossing(time, supply, 1.9)
    with pytest.raises(MeasureError):
        hm.first_crossing(time, supply + 1.7, 1.62)


@pytest.mark.parametrize("values", [{0: 10.5, 27: 10.0, 60: 9.8, 105: 9.6}, {0: 9.6, 27: 10.0, 60: 10.2, 105: 10.5}])
def test_drift(values):
    assert hm.drift_percent(values) == pytest.approx(9.0)


def test_drift_rejects():
    with pytest.raises(MeasureError):
        hm.drift_percent({0: 10.5, 60: 9.8, 105: 9.6})
    with pytest.raises(MeasureError):
        hm.drift_percent({0: 10.5, 27: float("nan"), 105: 9.6})


TRIM_RISING = [8.0, 8.8, 9.2, 9.6, 10.0, 10.4, 10.8, 11.2]


@pytest.mark.parametrize("values, step", [(TRIM_RISING, 10.0), (TRIM_RISING[::-1], 10.0),
                                          ([8.0, 8.4, 8.8, 9.2, 9.6, 10.0, 10.4, 11.44], 10.0)])
def test_trim_steps(values, step):
    assert hm.trim_steps(dict(enumerate(values))) == pytest.approx(step)


def test_trim_reach_and_rejects():
    fc = dict(enumerate(TRIM_RISING))
    assert hm.trim_reach(fc, 7) == pytest.approx(1.12)
    assert hm.trim_reach(fc, 0) == pytest.approx(0.8)
    del fc[4]
    with pytest.raises(MeasureError):
        hm.trim_steps(fc)
    with pytest.raises(MeasureError):
        hm.trim_reach(fc, 7)


def test_post_ac(tmp_path):
    write_bias(tmp_path, ["supply_ua = 400"])
    (tmp_path / "lead.txt").write_text("lead_v = 2.5e-3\n")
    write_wrdata(tmp_path / "ac.txt", "frequency", FREQ, {"h": lowpass(FREQ, 9.5e6, 1 / math.sqrt(2))})
    figures = dict(post_ok("ac", tmp_path))
    assert figures["fc_mhz"] == pytest.approx(9.5, rel=1e-3)
    assert figures["q"] == pytest.approx(0.7071, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(0.0, abs=1e-4)
    assert figures["lead_v"] == pytest.approx(2.5e-3)
    (tmp_path / "lead.txt").write_text("lead = 2.5e-3\n")
    post_fails("ac", tmp_path)
    (tmp_path / "lead.txt").unlink()
    post_fails("ac", tmp_path)


def test_post_ac_fails(tmp_path):
    write_bias(tmp_path, ["supply_ua = 400"])
    (tmp_path / "lead.txt").write_text("lead_v = 0\n")
    post_fails("ac", tmp_path)
    post_fails("ac", None)
    post_fails("nokind", tmp_path)
    write_wrdata(tmp_path / "ac.txt", "frequency", FREQ, {"h": np.abs(lowpass(FREQ, 9.5e6, 0.707))})
    post_fails("ac", tmp_path)
    write_wrdata(tmp_path / "ac.txt", "frequency", FREQ, {"v(out)": lowpass(FREQ, 9.5e6, 0.707)})
    post_fails("ac", tmp_path)


@pytest.mark.parametrize("cold, hot", [(10.5, 9.6), (9.6, 10.5)])
def test_post_drift(tmp_path, cold, hot):
    write_bias(tmp_path, ["supply_ua = 400"])
    for temp, f0 in ((0, cold), (27, 10.0), (60, 9.9), (105, hot)):
        write_wrdata(tmp_path / f"drift_t{temp}.txt", "frequency", FREQ, {"h": lowpass(FREQ, f0 * 1e6, 1 / math.sqrt(2))})
    figures = dict(post_ok("drift", tmp_path))
    assert figures["fc_mhz_t0"] == pytest.approx(cold, rel=1e-3)
    assert figures["fc_mhz_t105"] == pytest.approx(hot, rel=1e-3)
    assert figures["fc_drift_pct"] == pytest.approx(9.0, abs=0.05)
    (tmp_path / "drift_t60.txt").unlink()
    post_fails("drift", tmp_path)


def test_post_trim(tmp_path):
    write_bias(tmp_path, ["supply_ua = 400"])
    for code, f0 in enumerate(TRIM_RISING):
        write_wrdata(tmp_path / f"trim_c{code}.txt", "frequency", FREQ, {"h": lowpass(FREQ, f0 * 1e6, 1 / math.sqrt(2))})
        write_wrdata(tmp_path / f"trim_h{code}.txt", "frequency", FREQ, {"h": lowpass(FREQ, 0.95 * f0 * 1e6, 1 / math.sqrt(2))})
    figures = post_ok("trim", tmp_path)
    assert [value for name, value in figures if name == "q"] == pytest.approx([1 / math.sqrt(2)] * 8, rel=1e-3)
    figures = dict(figures)
    assert figures["fc_mhz_c3"] == pytest.approx(9.6, rel=1e-3)
    assert figures["step_max_pct"] == pytest.approx(10.0, abs=0.1)
    assert figures["reach_up"] == pytest.approx(1.12, rel=1e-3)
    assert figures["reach_down"] == pytest.approx(0.8, rel=1e-3)
    assert figures["fc_mhz_h3"] == pytest.approx(0.95 * 9.6, rel=1e-3)
    assert figures["q_h3"] == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    (tmp_path / "trim_h7.txt").unlink()
    post_fails("trim", tmp_path)
    write_wrdata(tmp_path / "trim_h7.txt", "frequency", FREQ, {"h": lowpass(FREQ, 12e6, 0.7)})
    post_ok("trim", tmp_path)
    (tmp_path / "trim_c7.txt").write_text("garbled\n")
    post_fails("trim", tmp_path)


def test_post_noise(tmp_path):
    write_bias(tmp_path, ["supply_ua = 400"])
    shutil.copy(CASES / "noise_totals_nfet.txt", tmp_path / "noise_totals.txt")
    figures = dict(post_ok("noise", tmp_path))
    assert figures["noise_uvrms"] == pytest.approx(143.3358, rel=1e-6)
    assert figures["flicker_share_pct"] == pytest.approx(100 * (1.267336 / 1.433358) ** 2, rel=1e-5)
    shutil.copy(CASES / "noise_totals_bad_value.txt", tmp_path / "noise_totals.txt")
    post_fails("noise", tmp_path)


def write_noise_trim(folder, fc_mhz, noise_uv):
    write_bias(folder, ["supply_ua = 400"])
    for code, (f0, noise) in enumerate(zip(fc_mhz, noise_uv)):
        write_wrdata(folder / f"noise_trim_ac_c{code}.txt", "frequency", FREQ,
                     {"h": lowpass(FREQ, f0 * 1e6, 1 / math.sqrt(2))})
        (folder / f"noise_trim_c{code}.txt").write_text(f"onoise_total = {noise * 1e-6:.10e}\n")


NOISE_BY_CODE = [150.0, 160.0, 171.0, 182.0, 193.0, 204.0, 215.0, 226.0]


@pytest.mark.parametrize("fc_mhz", [TRIM_RISING, TRIM_RISING[::-1]])
def test_post_noise_trim_takes_the_codes_inside_the_window(tmp_path, fc_mhz):
    write_noise_trim(tmp_path, fc_mhz, NOISE_BY_CODE)
    figures = post_ok("noise_trim", tmp_path)
    inside = [noise for f0, noise in zip(fc_mhz, NOISE_BY_CODE) if 9.0 <= f0 <= 11.0]
    assert len(inside) == 5
    assert [value for name, value in figures if name == "noise_trim_uvrms"] == pytest.approx(inside, rel=1e-6)
    figures = dict(figures)
    assert figures["fc_mhz_c3"] == pytest.approx(fc_mhz[3], rel=1e-3)
    assert figures["noise_uvrms_c7"] == pytest.approx(226.0, rel=1e-6)


def test_post_noise_trim_rejects(tmp_path):
    write_noise_trim(tmp_path, [7.0, 7.5, 8.0, 8.5, 11.5, 12.0, 12.5, 13.0], NOISE_BY_CODE)
    post_fails("noise_trim", tmp_path)
    write_noise_trim(tmp_path, TRIM_RISING, NOISE_BY_CODE)
    (tmp_path / "noise_trim_c5.txt").write_text("onoise_total = nan\n")
    post_fails("noise_trim", tmp_path)
    (tmp_path / "noise_trim_c5.txt").write_text("inoise_total = 1e-3\n")
    post_fails("noise_trim", tmp_path)
    (tmp_path / "noise_trim_c5.txt").unlink()
    post_fails("noise_trim", tmp_path)
    write_noise_trim(tmp_path, TRIM_RISING, NOISE_BY_CODE)
    (tmp_path / "noise_trim_ac_c0.txt").write_text("garbled\n")
    post_fails("noise_trim", tmp_path)


def test_trimmed_window(tmp_path):
    assert post.trimmed_window() == (9.0e6, 11.0e6)
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "trim_search"\nmin = 9.0\n')
    with pytest.raises(MeasureError):
        post.trimmed_window(limits)
    limits.write_text('[[spec]]\nname = "trim_search"\nmin = 11.0\nmax = 9.0\n')
    with pytest.raises(MeasureError):
        post.trimmed_window(limits)
    limits.write_text("[[spec]\n")
    with pytest.raises(MeasureError):
        post.trimmed_window(limits)
    with pytest.raises(MeasureError):
        post.trimmed_window(tmp_path / "none.toml")


def write_tone(folder, current_sign=1):
    freq, time, vin, vout = tone_record()
    supply = np.full(time.size, 1.8)
    current = current_sign * (0.5e-3 + 0.1e-3 * np.sin(2 * np.pi * freq * time))
    write_wrdata(folder / "tone.txt", "time", time, {"vin": vin, "vout": vout, "vsupply": supply, "isupply": current})
    (folder / "tone_setup.txt").write_text("freq = 1e6\nt_start = 2e-6\ncycles = 10\n")


def test_post_tone(tmp_path):
    write_tone(tmp_path)
    figures = post_ok("tone", tmp_path)
    assert [name for name, _ in figures] == ["gain_db", "hd3_dbc", "hd2_dbc", "power_mw"]
    figures = dict(figures)
    assert figures["gain_db"] == pytest.approx(-0.2, abs=2e-3)
    assert figures["hd3_dbc"] == pytest.approx(HD3_DBC, abs=0.02)
    assert figures["hd2_dbc"] == pytest.approx(HD2_DBC, abs=0.02)
    assert figures["power_mw"] == pytest.approx(0.9, rel=1e-4)


def test_post_tone_fails(tmp_path):
    write_tone(tmp_path, current_sign=-1)
    post_fails("tone", tmp_path)
    write_tone(tmp_path)
    (tmp_path / "tone_setup.txt").write_text("freq = 1e6\nt_start = 2e-6\n")
    post_fails("tone", tmp_path)
    (tmp_path / "tone_setup.txt").write_text("freq = 1Meg\nt_start = 2e-6\ncycles = 10\n")
    post_fails("tone", tmp_path)


def write_loop(folder, name, t0, p1, p2):
    """Probe files for a loop made of a two-pole transconductor and a 1 mS load at node a."""
    freq = np.logspace(0, 9, 1801)
    ya = np.full(freq.size, 1e-3 + 0j)
    gm = two_pole(freq, t0, p1, p2) * 1e-3
    readings = [tian_runs([[ya[k], gm[k]], [0, 0]]) for k in range(freq.size)]
    v1, i1, v2, i2 = (np.array([reading[n][0] for reading in readings]) for n in range(4))
    write_wrdata(folder / f"loop_{name}_v.txt", "frequency", freq, {"vx": v1, "ix": i1})
    write_wrdata(folder / f"loop_{name}_i.txt", "frequency", freq, {"vx": v2, "ix": i2})


@pytest.mark.parametrize("first, second", [((1000, 1e3, 2e6), (300, 1e3, 20e6)), ((300, 1e3, 20e6), (1000, 1e3, 2e6))])
def test_post_loop_two_loops(tmp_path, first, second):
    write_bias(tmp_path, ["supply_ua = 400"])
    write_loop(tmp_path, "cm1", *first)
    write_loop(tmp_path, "cm2", *second)
    figures = post_ok("loop", tmp_path)
    assert [name for name, _ in figures] == ["supply_ua", "pm_deg", "ugf_mhz_cm1", "dc_gain_cm1", "dc_gain",
                                             "pm_deg", "ugf_mhz_cm2", "dc_gain_cm2", "dc_gain"]
    for (_, pm), (_, ugf), (_, dc), (_, dc_again), poles in ((*figures[1:5], first), (*figures[5:9], second)):
        fu, expected = two_pole_margin(*poles)
        assert pm == pytest.approx(expected, abs=0.1)
        assert ugf == pytest.approx(fu / 1e6, rel=1e-3)
        assert dc == dc_again == pytest.approx(poles[0], rel=1e-3)


def test_post_loop_fails(tmp_path):
    write_bias(tmp_path, ["supply_ua = 400"])
    post_fails("loop", tmp_path)
    write_loop(tmp_path, "cm1", 1000, 1e3, 2e6)
    (tmp_path / "loop_cm1_i.txt").unlink()
    post_fails("loop", tmp_path)
    post_fails("biasloop", tmp_path)


@pytest.mark.parametrize(
    "bench_name, node, cells, gatecaps",
    [("slicer.sp", "node1", 3, 0), ("cmfb_cell.sp", "node2", 12, 2)],
)
def test_bench_takes_node_capacitor_sizes_from_the_filter(bench_name, node, cells, gatecaps):
    top = (ROOT / "cells" / "heir_biquad.sp").read_text()
    bench = (ROOT / "benches" / bench_name).read_text()
    for name in (f"{node}_fixed_w", f"{node}_trim_w"):
        in_top = re.search(rf"\b{name}=([0-9.]+)", top)
        in_bench = re.search(rf"^\.param .*\b{name}=([0-9.]+)", bench, re.MULTILINE)
        assert in_top and in_bench and in_top.group(1) == in_bench.group(1), name
    lines = bench.splitlines()
    caps = [line for line in lines if line.startswith("x") and " heir_cap" in line]
    assert len(caps) == cells
    assert all(line.endswith(f"fixed_w={{{node}_fixed_w}} trim_w={{{node}_trim_w}}") for line in caps)
    assert len([line for line in lines if line.endswith("heir_gatecap")]) == gatecaps


def test_post_startup(tmp_path):
    time, current = late_return()
    supply = np.minimum(time / 10e-6, 1) * 1.62
    write_wrdata(tmp_path / "startup.txt", "time", time, {"vdd": supply, "iref": current})
    (tmp_path / "startup_op.txt").write_text("iref_on_ua = 10.4\n")
    figures = dict(post_ok("startup", tmp_path))
    assert figures["settle_us"] == pytest.approx(4.0, abs=1e-3)
    assert figures["iref_ua"] == pytest.approx(10.0)
    assert figures["iref_from_on_pct"] == pytest.approx(-100 * 0.4 / 10.4)
    write_wrdata(tmp_path / "startup.txt", "time", time, {"vdd": supply * 0.9, "iref": current})
    post_fails("startup", tmp_path)


@pytest.mark.parametrize("forced_on", ["iref_on_ua = 10.6", "iref_on_ua = 9.4", "iref_on_ua = 1e-3", "iref_on_ua = 0",
                                       "iref_on_ua = garbled", "iref_off = 10.0", None])
def test_post_startup_against_forced_on(tmp_path, forced_on):
    """A run that settles more than 5% away from the forced-on operating point, on either side, fails."""
    time, current = late_return()
    supply = np.minimum(time / 10e-6, 1) * 1.62
    write_wrdata(tmp_path / "startup.txt", "time", time, {"vdd": supply, "iref": current})
    if forced_on is not None:
        (tmp_path / "startup_op.txt").write_text(forced_on + "\n")
    post_fails("startup", tmp_path)


@pytest.mark.parametrize("low, high", [(9.5, 9.7), (9.7, 9.5)])
def test_post_supply(tmp_path, low, high):
    write_bias(tmp_path, ["supply_ua = 400", "supply_ua_v162 = 390", "supply_ua_v198 = 410"])
    for tag, f0 in (("corner", 9.6), ("v162", low), ("v198", high)):
        write_wrdata(tmp_path / f"supply_{tag}.txt", "frequency", FREQ, {"h": lowpass(FREQ, f0 * 1e6, 1 / math.sqrt(2))})
    figures = dict(post_ok("supply", tmp_path))
    assert figures["fc_mhz"] == pytest.approx(9.6, rel=1e-3)
    assert figures["fc_mhz_v162"] == pytest.approx(low, rel=1e-3)
    assert figures["supply_term_pct"] == pytest.approx(100 * 0.2 / low, abs=0.02)
    assert figures["supply_ua"] == pytest.approx(390)
    (tmp_path / "supply_v198.txt").unlink()
    post_fails("supply", tmp_path)


def write_bias(folder, lines):
    (folder / "bias.txt").write_text("".join(f"{line}\n" for line in lines))


def test_check_supply():
    assert hm.check_supply([412.0, 388.5], 100.0) == pytest.approx(388.5)
    assert hm.check_supply([388.5, 412.0], 100.0) == pytest.approx(388.5)
    for values in ([412.0, 3.2], [3.2, 412.0], [], [float("nan")]):
        with pytest.raises(MeasureError):
            hm.check_supply(values, 100.0)


def test_post_ac_refuses_a_dead_core(tmp_path):
    write_wrdata(tmp_path / "ac.txt", "frequency", FREQ, {"h": lowpass(FREQ, 9.5e6, 1 / math.sqrt(2))})
    (tmp_path / "lead.txt").write_text("lead_v = 0\n")
    write_bias(tmp_path, ["supply_ua = 2.5"])
    post_fails("ac", tmp_path)
    write_bias(tmp_path, ["supply_ua = garbled"])
    post_fails("ac", tmp_path)
    (tmp_path / "bias.txt").unlink()
    post_fails("ac", tmp_path)
    write_bias(tmp_path, ["supply_ua_t0 = 410", "supply_ua_t105 = 395"])
    assert dict(post_ok("ac", tmp_path))["supply_ua"] == pytest.approx(395)


def test_window_mean():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    ramp = 2 * time
    assert hm.window_mean(time, ramp, 1.0, 3.0) == pytest.approx(4.0)
    assert hm.window_mean(time, ramp, 0.5, 1.5) == pytest.approx(2.0)
    for start, stop in ((3.0, 1.0), (-1.0, 2.0), (1.0, 5.0)):
        with pytest.raises(MeasureError):
            hm.window_mean(time, ramp, start, stop)


@pytest.mark.parametrize("slow, fast", [(0.6, 0.9), (0.9, 0.6)])
def test_logic_leakage_takes_the_worse_hot_library(slow, fast):
    table = {"leak_tt_ua": 0.0003, "leak_ss_ua": slow, "leak_ff_ua": fast}
    assert hm.logic_leakage(table, "tt") == (pytest.approx(0.0003), "tt_025c")
    value, source = hm.logic_leakage(table, "sf")
    assert value == pytest.approx(0.9)
    assert source == ("ff_105c" if fast > slow else "ss_105c")


def test_logic_leakage_rejects():
    for table in ({"leak_ss_ua": 0.6, "leak_ff_ua": 0.9}, {"leak_tt_ua": 0.1, "leak_ss_ua": 0.6},
                  {"leak_tt_ua": 0.1, "leak_ss_ua": -0.6, "leak_ff_ua": 0.9},
                  {"leak_tt_ua": 0.1, "leak_ss_ua": float("nan"), "leak_ff_ua": 0.9}):
        with pytest.raises(MeasureError):
            hm.logic_leakage(table, "tt" if "leak_tt_ua" not in table else "ss")


def pd_record(iref_final=22e-6, wake_iref=1.0e-6, wake_vcm=1.5e-6, stay_ua=0.3, pd_low=0.0, cm_scale=1.0,
              release=10e-6):
    """pd high until release; iref ramps to its final value by release + wake_iref, the output
    common mode overshoots by 50 mV and lands at 1.0 V by release + wake_vcm."""
    time = np.linspace(0, release + 8e-6, int(round((release + 8e-6) / 1e-8)) + 1)
    supply = np.where(time < release + 0.05e-6, stay_ua * 1e-6, 560e-6)
    supply = supply + np.where((time > release - 2e-6) & (time < release - 1e-6), 0.2e-6, 0)
    iref = iref_final * np.clip((time - release) / wake_iref, 0, 1) / 0.95
    iref = np.minimum(iref, iref_final)
    vcm = np.interp(time, [0, release, release + wake_vcm / 2, release + wake_vcm, release + 8e-6],
                    [0, 0, 1.06, 1.01, 1.0])
    vpd = np.where(time < release, 1.8, pd_low)
    pin = np.where(time < release, 0.0, 0.98)
    return time, {"isupply": supply, "iref": iref, "vout_cm": vcm * cm_scale, "vpd": vpd, "vcm_pin": pin}


def write_leakage(path, lines=("leak_tt_ua = 0.0004", "leak_ss_ua = 0.6", "leak_ff_ua = 0.8")):
    path.write_text("# generated for a test\n" + "".join(f"{line}\n" for line in lines))
    return path


def test_post_pd_known_answer(tmp_path):
    import post
    time, vectors = pd_record()
    write_wrdata(tmp_path / "pd.txt", "time", time, vectors)
    leakage = write_leakage(tmp_path / "leakage.txt")
    figures = dict(post.post_pd(tmp_path, leakage, "tt"))
    assert figures["pd_analog_ua"] == pytest.approx(0.4, abs=2e-3)
    assert figures["pd_logic_tt_025c_ua"] == pytest.approx(0.0004)
    assert figures["pd_current_ua"] == pytest.approx(0.4004, abs=2e-3)
    # 95% of the final value at 0.95 * 0.95 of the ramp
    assert figures["wake_iref_us"] == pytest.approx(0.9025, abs=0.01)
    assert figures["wake_vcm_us"] == pytest.approx(1.494, abs=0.01)
    assert figures["wake_us"] == pytest.approx(1.494, abs=0.01)
    assert figures["iref_final_ua"] == pytest.approx(22.0, rel=1e-3)
    assert figures["cm_error_mv"] == pytest.approx(20.4, abs=0.5)
    hot = dict(post.post_pd(tmp_path, leakage, "ss"))
    assert hot["pd_logic_ff_105c_ua"] == pytest.approx(0.8)


def test_post_pd_follows_the_release(tmp_path):
    import post
    time, vectors = pd_record(release=12e-6, stay_ua=0.5)
    write_wrdata(tmp_path / "pd.txt", "time", time, vectors)
    figures = dict(post.post_pd(tmp_path, write_leakage(tmp_path / "leakage.txt"), "tt"))
    assert figures["pd_analog_ua"] == pytest.approx(0.6, abs=2e-3)
    assert figures["wake_iref_us"] == pytest.approx(0.9025, abs=0.01)
    assert figures["wake_vcm_us"] == pytest.approx(1.494, abs=0.01)
    # pd falling over 0.2 us with a switching spike on its edge: the spike stays out
    time, vectors = pd_record()
    edge = (time > 10e-6) & (time < 10.2e-6)
    vectors["vpd"] = np.where(edge, 1.8 * (10.2e-6 - time) / 0.2e-6, vectors["vpd"])
    vectors["vpd"] = np.where(time <= 10e-6, 1.8, vectors["vpd"])
    vectors["isupply"] = vectors["isupply"] + np.where(edge, 50e-6, 0)
    write_wrdata(tmp_path / "pd.txt", "time", time, vectors)
    figures = dict(post.post_pd(tmp_path, write_leakage(tmp_path / "leakage.txt"), "tt"))
    # the whole spike would add 5 uA; the record's 10 ns points let only its first ramp in
    assert figures["pd_analog_ua"] == pytest.approx(0.4, abs=0.01)
    # a stay shorter than the rows' 10 us is refused
    time, vectors = pd_record(release=9e-6)
    write_wrdata(tmp_path / "pd.txt", "time", time, vectors)
    with pytest.raises(MeasureError, match="before the 10 us stay"):
        post.post_pd(tmp_path, write_leakage(tmp_path / "leakage.txt"), "tt")


def test_post_pd_wake_order(tmp_path):
    import post
    time, vectors = pd_record(wake_iref=3.0e-6, wake_vcm=1.0e-6)
    write_wrdata(tmp_path / "pd.txt", "time", time, vectors)
    figures = dict(post.post_pd(tmp_path, write_leakage(tmp_path / "leakage.txt"), "tt"))
    assert figures["wake_us"] == pytest.approx(2.7075, abs=0.01)
    assert figures["wake_iref_us"] > figures["wake_vcm_us"]


def test_post_pd_rejects(tmp_path):
    import post
    leakage = write_leakage(tmp_path / "leakage.txt")
    with pytest.raises(MeasureError):
        post.post_pd(tmp_path, leakage, "tt")
    time, vectors = pd_record()
    write_wrdata(tmp_path / "pd.txt", "time", time, vectors)
    with pytest.raises(MeasureError):
        post.post_pd(tmp_path, leakage, "")
    # a dead core, pd never released, and outputs left far above or below vcm
    for record in (pd_record(iref_final=2e-6), pd_record(pd_low=1.8), pd_record(cm_scale=1.9),
                   pd_record(cm_scale=0.5)):
        write_wrdata(tmp_path / "pd.txt", "time", record[0], record[1])
        with pytest.raises(MeasureError):
            post.post_pd(tmp_path, leakage, "tt")
    time, vectors = pd_record()
    del vectors["vout_cm"]
    write_wrdata(tmp_path / "pd.txt", "time", time, vectors)
    with pytest.raises(MeasureError):
        post.post_pd(tmp_path, leakage, "tt")
    time, vectors = pd_record()
    write_wrdata(tmp_path / "pd.txt", "time", time, vectors)
    with pytest.raises(MeasureError):
        post.post_pd(tmp_path, tmp_path / "missing.txt", "tt")
    with pytest.raises(MeasureError):
        post.post_pd(tmp_path, write_leakage(tmp_path / "bad.txt", ["leak_tt_ua = garbled"]), "tt")


def test_rejection_known_answer():
    freq = np.logspace(4, 8, 41)
    ripple = np.ones_like(freq) * (1 + 0j)
    # a first-order rise of the output: 60 dB at 100 kHz, 40 dB at 10 MHz
    out = 1e-3 * (1 + 1j * freq / 1e6)
    assert hm.rejection_db(freq, ripple, out, 1e5) == pytest.approx(60 - 10 * math.log10(1.01), abs=0.01)
    assert hm.rejection_db(freq, ripple, out, 1e7) == pytest.approx(60 - 10 * math.log10(101), abs=0.05)
    assert hm.rejection_db(freq, 2 * ripple, out, 1e5) > hm.rejection_db(freq, ripple, out, 1e5)


def test_rejection_rejects():
    freq = np.logspace(4, 8, 41)
    ripple = np.ones_like(freq) * (1 + 0j)
    out = 1e-3 * ripple
    for at in (1e3, 1e9):
        with pytest.raises(MeasureError):
            hm.rejection_db(freq, ripple, out, at)
    with pytest.raises(MeasureError):
        hm.rejection_db(freq[::-1], ripple, out, 1e6)
    with pytest.raises(MeasureError):
        hm.rejection_db(freq, ripple, 0 * out, 1e6)
    with pytest.raises(MeasureError):
        hm.rejection_db(freq, ripple, out[:-1], 1e6)


@pytest.mark.parametrize("low, high", [(1e-4, 1e-3), (1e-3, 1e-4)])
def test_post_psrr_worst_of_three(tmp_path, low, high):
    write_bias(tmp_path, ["supply_ua = 560"])
    freq = np.logspace(4, 8, 41)
    ripple = np.ones_like(freq) * (1 + 0j)
    # the differential output's gain steps from low below 3 MHz to high above it
    diff = np.where(freq < 3e6, low, high) * (1 + 0j)
    cm = 0.1 * ripple
    write_wrdata(tmp_path / "psrr.txt", "frequency", freq, {"ripple": ripple, "diff": diff, "cm": cm})
    figures = dict(post_ok("psrr", tmp_path))
    assert figures["psrr_diff_db_100k"] == pytest.approx(-20 * math.log10(low), abs=0.01)
    assert figures["psrr_diff_db_10m"] == pytest.approx(-20 * math.log10(high), abs=0.01)
    assert figures["psrr_diff_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["psrr_cm_db_1m"] == pytest.approx(20.0, abs=0.01)
    write_wrdata(tmp_path / "psrr.txt", "frequency", freq, {"ripple": ripple, "diff": diff})
    post_fails("psrr", tmp_path)
    (tmp_path / "psrr.txt").unlink()
    post_fails("psrr", tmp_path)
