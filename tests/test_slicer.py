import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import slicer as sm  # noqa: E402
from heir_measure import MeasureError  # noqa: E402

FREQ = 10e6
VDD = 1.8


def write_wrdata(path, time, vectors):
    names = ["time"] + list(vectors)
    columns = [np.asarray(time, float)] + [np.asarray(values, float) for values in vectors.values()]
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<15}" for name in names) + "\n")
        for row in zip(*columns):
            handle.write("".join(f" {value: .12e}" for value in row) + "\n")


def uneven_time(stop, step, seed=1):
    steps = step * np.random.default_rng(seed).uniform(0.5, 1.5, int(stop / step * 1.1))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop - 0.1 * step], stop)


def square(time, rise_delay, fall_delay):
    """Slicer output for vin = amplitude sin(2 pi f t): high from each rising zero crossing
    plus rise_delay to the next falling one plus fall_delay."""
    period = 1 / FREQ
    phase = np.mod(time, period)
    high = (phase >= rise_delay) & (phase < period / 2 + fall_delay)
    return np.where(high, VDD, 0.0)


def run_post(kind, folder):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "slicer.py"), kind],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


# crossings and delays

def test_crossings_of_a_sine_by_direction():
    time = uneven_time(300e-9, 0.05e-9)
    values = np.sin(2 * np.pi * FREQ * time - 0.3)
    rising = sm.crossings(time, values, 0.0, True)
    falling = sm.crossings(time, values, 0.0, False)
    offset = 0.3 / (2 * np.pi * FREQ)
    assert rising == pytest.approx(offset + np.arange(3) / FREQ, abs=1e-12)
    assert falling == pytest.approx(offset + (np.arange(3) + 0.5) / FREQ, abs=1e-12)


def test_edge_delays_keep_rising_and_falling_apart():
    time = uneven_time(1e-6, 0.02e-9)
    vin = 0.1 * np.sin(2 * np.pi * FREQ * time)
    vout = square(time, 3e-9, 5e-9)
    rise = sm.edge_delays(time, vin, vout, VDD / 2, 0.2e-6, 0.9e-6, rising=True)
    fall = sm.edge_delays(time, vin, vout, VDD / 2, 0.2e-6, 0.9e-6, rising=False)
    assert rise == pytest.approx(3e-9, abs=30e-12)
    assert fall == pytest.approx(5e-9, abs=30e-12)


def test_edge_delays_refuse_a_missing_edge():
    time = uneven_time(1e-6, 0.02e-9)
    vin = 0.1 * np.sin(2 * np.pi * FREQ * time)
    vout = square(time, 3e-9, 5e-9)
    vout[(time > 0.5e-6) & (time < 0.56e-6)] = 0.0
    with pytest.raises(MeasureError, match="0 output edges"):
        sm.edge_delays(time, vin, vout, VDD / 2, 0.2e-6, 0.9e-6)


def test_edge_delays_refuse_a_doubled_edge():
    time = uneven_time(1e-6, 0.02e-9)
    vin = 0.1 * np.sin(2 * np.pi * FREQ * time)
    vout = square(time, 3e-9, 5e-9)
    vout[(time > 0.5095e-6) & (time < 0.510e-6)] = 0.0
    with pytest.raises(MeasureError, match="2 output edges"):
        sm.edge_delays(time, vin, vout, VDD / 2, 0.2e-6, 0.9e-6)


# trip points

def ramp(up_trip, down_trip):
    time = uneven_time(20e-6, 5e-9)
    vin = np.interp(time, [0, 10e-6, 20e-6], [-0.04, 0.04, -0.04])
    going_up = time < 10e-6
    high = np.where(going_up, vin >= up_trip, vin > down_trip)
    return time, vin, np.where(high, VDD, 0.0)


def test_trip_points_give_hysteresis_and_offset_with_sign():
    up, down = sm.trip_points(*ramp(0.014, -0.010), VDD / 2)
    assert up == pytest.approx(0.014, abs=20e-6)
    assert down == pytest.approx(-0.010, abs=20e-6)


def test_trip_points_refuse_an_output_that_never_switches():
    time, vin, _ = ramp(0.014, -0.010)
    with pytest.raises(MeasureError, match="0 rising"):
        sm.trip_points(time, vin, np.zeros_like(time), VDD / 2)


def test_trip_points_refuse_edges_on_the_wrong_side_of_the_peak():
    time, vin, vout = ramp(0.014, -0.010)
    with pytest.raises(MeasureError, match="straddle"):
        sm.trip_points(time, vin, VDD - vout, VDD / 2)


# capacitance and means

def pin_phasors(ground, cross, common=0.0, resistance=2e3, freq=FREQ):
    """Pins with ground capacitance each and cross capacitance between them, driven from
    +-0.5 about a reference that moves by common, each through resistance."""
    omega = 2 * np.pi * freq
    source_p, source_n = common + 0.5, common - 0.5
    g, yg, yx = 1 / resistance, 1j * omega * ground, 1j * omega * cross
    matrix = np.array([[g + yg + yx, -yx], [-yx, g + yg + yx]])
    pin_p, pin_n = np.linalg.solve(matrix, [g * source_p, g * source_n])
    return source_p, pin_p, source_n, pin_n


@pytest.mark.parametrize("ground, cross", [(200e-15, 0.0), (100e-15, 50e-15)])
def test_differential_capacitance_counts_the_cross_capacitance_twice(ground, cross):
    measured = sm.differential_capacitance(*pin_phasors(ground, cross), 2e3, FREQ)
    assert measured == pytest.approx(ground + 2 * cross, rel=1e-6)


def test_differential_capacitance_ignores_a_moving_reference():
    phasors = pin_phasors(150e-15, 25e-15, common=0.02 - 0.015j)
    assert sm.differential_capacitance(*phasors, 2e3, FREQ) == pytest.approx(200e-15, rel=1e-6)


def test_differential_capacitance_sign_follows_the_current():
    source_p, pin_p, source_n, pin_n = pin_phasors(200e-15, 0.0)
    assert sm.differential_capacitance(pin_p, source_p, pin_n, source_n, 2e3, FREQ) < 0


def test_differential_capacitance_refuses_a_dead_pair():
    with pytest.raises(MeasureError, match="no differential signal"):
        sm.differential_capacitance(0.5, 0.3, -0.5, 0.3, 2e3, FREQ)


def test_source_capacitance_with_ngspice_sign():
    voltage = 0.4 - 0.3j
    current = -1j * 2 * np.pi * FREQ * 1e-12 * voltage
    assert sm.source_capacitance(voltage, current, FREQ) == pytest.approx(1e-12, rel=1e-9)
    assert sm.source_capacitance(voltage, -current, FREQ) == pytest.approx(-1e-12, rel=1e-9)


def test_source_capacitance_refuses_a_dead_source():
    with pytest.raises(MeasureError, match="no signal"):
        sm.source_capacitance(0.0, 1e-6, FREQ)


def test_window_mean_of_a_ramp():
    time = uneven_time(1e-6, 1e-9)
    assert sm.window_mean(time, 2 * time / 1e-6, 0.2e-6, 0.6e-6) == pytest.approx(0.8, rel=1e-9)


def test_record_refuses_nan():
    time = uneven_time(1e-6, 1e-9)
    values = np.ones_like(time)
    values[10] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        sm.window_mean(time, values, 0.2e-6, 0.6e-6)


# arbiter threshold

def test_switch_threshold_in_any_order():
    delays = [-4e-12, -2e-12, -1e-12, 1e-12, 3e-12, 5e-12]
    decisions = [0, 0, 0, 1, 1, 1]
    assert sm.switch_threshold(delays, decisions) == (pytest.approx(0.0, abs=1e-15), 0)
    assert sm.switch_threshold(delays[::-1], decisions[::-1]) == (pytest.approx(0.0, abs=1e-15), 0)
    assert sm.switch_threshold([1e-12, -4e-12, 3e-12, -2e-12], [1, 0, 1, 0]) == (pytest.approx(-0.5e-12), 0)


def test_switch_threshold_counts_a_decision_out_of_order():
    delays = [-6e-12, -4e-12, -3e-12, -2e-12, -1e-12, 2e-12]
    threshold, wrong = sm.switch_threshold(delays, [0, 0, 1, 0, 1, 1])
    # two splits leave one decision out of place; their midpoints are averaged
    assert threshold == pytest.approx((-3.5e-12 - 1.5e-12) / 2)
    assert wrong == 1


def test_switch_threshold_refuses_a_sweep_without_change():
    with pytest.raises(MeasureError, match="does not run"):
        sm.switch_threshold([-2e-12, 2e-12], [1, 1])


def test_switch_threshold_refuses_a_reversed_sweep():
    with pytest.raises(MeasureError, match="does not run"):
        sm.switch_threshold([-2e-12, -1e-12, 1e-12, 2e-12], [1, 1, 0, 0])


# whole posts on written records

def write_slicer_case(folder, cin_on=200e-15, cin_off=195e-15, c1=1e-12, up=0.013, down=-0.011,
                      out_on=0.0):
    (folder / "slicer_setup.txt").write_text(
        "freq = 1e7\nresistance = 2000\nt_start = 0.04e-6\nt_stop = 0.26e-6\n")
    time = uneven_time(0.3e-6, 0.05e-9)
    vin = 0.1 * np.sin(2 * np.pi * FREQ * time)
    write_wrdata(folder / "slicer_tone.txt", time, {
        "vin": vin, "vout": square(time, 7e-9, 7.5e-9), "supply": np.full_like(time, VDD),
        "islicer": np.full_like(time, 40e-6), "ipreamp": np.full_like(time, 22e-6)})
    time, vin, vout = ramp(up, down)
    write_wrdata(folder / "slicer_ramp.txt", time, {"vin": vin, "vout": vout, "supply": np.full_like(time, VDD)})
    lines = [f"out_on = {out_on}", "out_off = 3e-9", "current_off = 1e-9"]
    for state, capacitance in (("on", cin_on), ("off", cin_off)):
        # the cross capacitance counts twice a side
        phasors = pin_phasors(capacitance / 2, capacitance / 4, common=0.01 + 0.01j)
        for name, value in zip(("sourcep", "inp", "sourcen", "inn"), phasors):
            lines += [f"{state}_{name}_re = {complex(value).real:.9e}", f"{state}_{name}_im = {complex(value).imag:.9e}"]
    voltage = 0.37 - 0.28j
    current = -1j * 2 * np.pi * FREQ * c1 * voltage
    lines += [f"c1_node1_re = {voltage.real}", f"c1_node1_im = {voltage.imag}",
              f"c1_current_re = {current.real:.9e}", f"c1_current_im = {current.imag:.9e}"]
    (folder / "slicer_ac.txt").write_text("\n".join(lines) + "\n")


def test_post_slicer_figures(tmp_path):
    write_slicer_case(tmp_path)
    code, figures, stderr = run_post("slicer", tmp_path)
    assert code == 0, stderr
    assert figures["delay_ns"] == pytest.approx(7.0, abs=0.03)
    assert figures["delay_fall_ns"] == pytest.approx(7.5, abs=0.03)
    assert figures["hysteresis_mv"] == pytest.approx(24.0, abs=0.05)
    assert figures["offset_mv"] == pytest.approx(1.0, abs=0.05)
    assert figures["cin_on_ff"] == pytest.approx(200.0, rel=1e-6)
    assert figures["cin_off_ff"] == pytest.approx(195.0, rel=1e-6)
    assert figures["c1_ff"] == pytest.approx(1000.0, rel=1e-6)
    assert figures["cin_diff_pct"] == pytest.approx(0.5, rel=1e-5)
    assert figures["current_on_ua"] == pytest.approx(18.0, rel=1e-6)
    assert figures["current_off_ua"] == pytest.approx(0.001, rel=1e-6)
    assert figures["preamp_ua"] == pytest.approx(22.0, rel=1e-6)


def test_post_slicer_capacitance_difference_in_both_orders(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    write_slicer_case(first, cin_on=210e-15, cin_off=200e-15, c1=2e-12)
    write_slicer_case(second, cin_on=200e-15, cin_off=210e-15, c1=2e-12)
    assert run_post("slicer", first)[1]["cin_diff_pct"] == pytest.approx(0.5, rel=1e-5)
    assert run_post("slicer", second)[1]["cin_diff_pct"] == pytest.approx(0.5, rel=1e-5)


@pytest.mark.parametrize("name", ["slicer_tone.txt", "slicer_ramp.txt", "slicer_ac.txt", "slicer_setup.txt"])
def test_post_slicer_refuses_a_missing_file(tmp_path, name):
    write_slicer_case(tmp_path)
    (tmp_path / name).unlink()
    code, figures, stderr = run_post("slicer", tmp_path)
    assert code != 0 and not figures and name in stderr


def test_post_slicer_refuses_a_garbled_file(tmp_path):
    write_slicer_case(tmp_path)
    path = tmp_path / "slicer_tone.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, stderr = run_post("slicer", tmp_path)
    assert code != 0 and not figures and "not a number" in stderr


def test_post_slicer_refuses_a_garbled_ac_value(tmp_path):
    write_slicer_case(tmp_path)
    path = tmp_path / "slicer_ac.txt"
    path.write_text(path.read_text().replace("off_inp_im = ", "off_inp_im = 0.1 "))
    code, figures, stderr = run_post("slicer", tmp_path)
    assert code != 0 and not figures and "not a number" in stderr


def test_post_slicer_refuses_a_missing_imaginary_part(tmp_path):
    write_slicer_case(tmp_path)
    path = tmp_path / "slicer_ac.txt"
    lines = [line for line in path.read_text().splitlines() if not line.startswith("c1_current_im")]
    path.write_text("\n".join(lines) + "\n")
    code, figures, stderr = run_post("slicer", tmp_path)
    assert code != 0 and not figures and "c1_current_im" in stderr


def test_post_slicer_refuses_an_output_high_in_the_operating_point(tmp_path):
    write_slicer_case(tmp_path, out_on=VDD)
    code, figures, stderr = run_post("slicer", tmp_path)
    assert code != 0 and not figures and "out_on" in stderr


def pulses(time, rises, width=50e-9, ramp=20e-12):
    """Pulses of VDD with linear edges of ramp, rising at each of rises."""
    points, levels = [0.0], [0.0]
    for rise in rises:
        points += [rise - ramp / 2, rise + ramp / 2, rise + width - ramp / 2, rise + width + ramp / 2]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(time, points, levels)


def write_arbiter_case(folder, skew=2e-12, move_run=None):
    (folder / "arbiter_setup.txt").write_text("test_start = 100e-9\n")
    sweep = [-500e-12, -10e-12, -4e-12, 0.0, 1e-12, 3e-12, 4e-12, 10e-12, 500e-12]
    runs = [(dt, before) for before in (-200e-12, 200e-12) for dt in sweep]
    time = np.linspace(0, 190e-9, 19001)
    lines = []
    for k, (dt, before) in enumerate(runs):
        # the runs file holds the intended dt; the post must take it from the edges
        lines += [f"dt_{k} = {-dt}", f"before_{k} = {before}"]
        a = pulses(time, [25e-9, 125e-9])
        b = pulses(time, [25e-9 - before, 125e-9 - dt])
        previous = VDD if before > 0 else 0.0
        decided = VDD if dt > skew else 0.0
        lead = np.where(time < 125e-9 + max(0.0, -dt) + 2e-9, previous, decided)
        if k == move_run:
            lead = np.where(time > 176e-9, VDD - decided, lead)
        write_wrdata(folder / f"arbiter_{k}.txt", time, {"av": a, "bv": b, "leadv": lead})
    (folder / "arbiter_runs.txt").write_text("\n".join(lines) + "\n")


def test_post_arbiter_skew_and_hold(tmp_path):
    write_arbiter_case(tmp_path, skew=2e-12)
    code, figures, stderr = run_post("arbiter", tmp_path)
    assert code == 0, stderr
    assert figures["skew_ps"] == pytest.approx(2.0)
    assert figures["skew_disorder"] == 0
    assert figures["release_moves"] == 0
    assert figures["arbiter_runs"] == 18


def test_post_arbiter_sign_of_skew(tmp_path):
    write_arbiter_case(tmp_path, skew=-5e-12)
    assert run_post("arbiter", tmp_path)[1]["skew_ps"] == pytest.approx(-7.0)


def test_post_arbiter_counts_a_move_at_the_release(tmp_path):
    write_arbiter_case(tmp_path, move_run=3)
    code, figures, stderr = run_post("arbiter", tmp_path)
    assert code == 0, stderr
    assert figures["release_moves"] == 1


def test_post_arbiter_refuses_a_missing_run(tmp_path):
    write_arbiter_case(tmp_path)
    (tmp_path / "arbiter_5.txt").unlink()
    code, figures, stderr = run_post("arbiter", tmp_path)
    assert code != 0 and not figures and "arbiter_5.txt" in stderr


def test_post_without_folder_fails():
    code, figures, _ = run_post("slicer", None)
    assert code != 0 and not figures
