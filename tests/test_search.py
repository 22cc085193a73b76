import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))

import search  # noqa: E402
from heir_measure import MeasureError  # noqa: E402

FREQ = np.logspace(5, 8, 241)


def bandpass(freq, f0, q):
    s = 2j * math.pi * freq
    w0 = 2 * math.pi * f0
    return s * w0 / q / (s ** 2 + s * w0 / q + w0 ** 2)


@pytest.mark.parametrize("f0", [7.3e6, 10.4e6])
def test_inphase_frequency_of_a_bandpass(f0):
    assert search.inphase_frequency(FREQ, bandpass(FREQ, f0, 0.7)) == pytest.approx(f0, rel=2e-3)


def test_inphase_frequency_refuses_a_lowpass_and_a_sign_flip():
    s = 2j * math.pi * FREQ
    lowpass = 1 / (1 + s / (2 * math.pi * 1e7))
    with pytest.raises(MeasureError):
        search.inphase_frequency(FREQ, lowpass)
    with pytest.raises(MeasureError):
        search.inphase_frequency(FREQ, -bandpass(FREQ, 1e7, 0.7))


def test_inphase_frequency_refuses_no_crossing_and_garbage():
    with pytest.raises(MeasureError):
        search.inphase_frequency(FREQ[:60], bandpass(FREQ[:60], 5e7, 0.7))
    bad = bandpass(FREQ, 1e7, 0.7)
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        search.inphase_frequency(FREQ, bad)


def record(t_done, code, vdd=1.8, stop=12e-6):
    time = np.linspace(0, stop, 1201)
    done = np.clip((time - t_done) / 2e-8 + 0.5, 0, 1) * vdd
    bits = []
    for bit in (2, 1, 0):
        level = vdd if code & (1 << bit) else 0.0
        bits.append(np.where(time >= t_done - 1e-8, level, vdd if bit == 2 else 0.0))
    return time, done, bits


def test_outcome_reads_time_and_code():
    time, done, bits = record(9.0e-6, 0b011)
    elapsed, code = search.outcome(time, done, bits, 1.8, 2.0e-6)
    assert elapsed == pytest.approx(7.0e-6, abs=2e-8)
    assert code == 3
    time, done, bits = record(5.0e-6, 0b110, vdd=1.62)
    assert search.outcome(time, done, bits, 1.62, 2.0e-6) == (pytest.approx(3.0e-6, abs=2e-8), 6)


def test_outcome_fails_without_done_or_with_a_moving_pin():
    time, done, bits = record(9.0e-6, 5)
    with pytest.raises(MeasureError):
        search.outcome(time, np.zeros_like(done), bits, 1.8, 2.0e-6)
    bits[1] = np.where(time > 10e-6, 1.8, 0.0)
    with pytest.raises(MeasureError):
        search.outcome(time, done, bits, 1.8, 2.0e-6)
    time, done, bits = record(9.0e-6, 5)
    bits[0] = np.full_like(time, 0.9)
    with pytest.raises(MeasureError):
        search.outcome(time, done, bits, 1.8, 2.0e-6)
    time, done, bits = record(9.0e-6, 5)
    with pytest.raises(MeasureError):
        search.outcome(time, done, bits[:2], 1.8, 2.0e-6)
    with pytest.raises(MeasureError):
        search.outcome(time, np.where(time > 10e-6, 0.0, done), bits, 1.8, 2.0e-6)
    with pytest.raises(MeasureError):
        search.outcome(time, done, bits, 1.8, 2.0e-6, settle=5e-6)
    with pytest.raises(MeasureError):
        search.outcome(time, done, bits, 1.8, 20e-6)


def test_nearest_code_in_both_orders():
    rising = {code: 7.0 * 1.1 ** code for code in range(8)}
    assert search.nearest_code(rising, 10.0) == 4
    falling = {code: 14.0 / 1.1 ** code for code in range(8)}
    assert search.nearest_code(falling, 10.0) == 4
    assert search.nearest_code(rising, 5.0) == 0
    assert search.nearest_code(rising, 20.0) == 7
    with pytest.raises(MeasureError):
        search.nearest_code({0: 1.0, 1: 2.0}, 10.0)
    with pytest.raises(MeasureError):
        search.nearest_code({**rising, 3: -1.0}, 10.0)


def test_trials_of_each_code():
    assert search.trials(0b000) == [(4, 1), (2, 1), (1, 1)]
    assert search.trials(0b111) == [(4, 0), (6, 0), (7, 0)]
    assert search.trials(0b101) == [(4, 0), (6, 1), (5, 0)]
    assert search.trials(0b010) == [(4, 1), (2, 0), (3, 1)]
    with pytest.raises(MeasureError):
        search.trials(8)


def test_phase_at_and_phase_frequency_of_a_bandpass():
    h = bandpass(FREQ, 1e7, 0.7)
    assert search.phase_at(FREQ, h, 1e7) == pytest.approx(0.0, abs=0.2)
    # the band-pass phase is atan(q (f0/f - f/f0))
    f = 1.2e7
    expected = math.degrees(math.atan(0.7 * (1e7 / f - f / 1e7)))
    assert search.phase_at(FREQ, h, f) == pytest.approx(expected, abs=0.2)
    assert search.phase_frequency(FREQ, h, expected) == pytest.approx(f, rel=3e-3)
    with pytest.raises(MeasureError):
        search.phase_at(FREQ, h, 1e9)


def test_edge_skew_sign_and_size():
    time = np.linspace(0, 2e-6, 200001)
    period = 1e-7
    reference = np.sin(2 * math.pi * time / period)
    late = np.sin(2 * math.pi * (time - 3e-9) / period)
    early = np.sin(2 * math.pi * (time + 5e-9) / period)
    ref_edges = search.rising_edges(time, reference, 0.0)
    assert search.edge_skew(ref_edges, search.rising_edges(time, late, 0.0), 0, 2e-6, 9) == pytest.approx(3e-9, abs=1e-11)
    assert search.edge_skew(ref_edges, search.rising_edges(time, early, 0.0), 0, 2e-6, 9) == pytest.approx(-5e-9, abs=1e-11)
    with pytest.raises(MeasureError):
        search.edge_skew(ref_edges, search.rising_edges(time, late, 0.0), 0, 3e-7, 9)
    # the edge that ends a stretch has lost its partner and is not counted
    cut = search.rising_edges(time, late, 0.0)[:-1]
    assert search.edge_skew(ref_edges[:-1], cut, 0, ref_edges[-2] + 1e-10, 5) == pytest.approx(3e-9, abs=1e-11)


def test_trial_windows_follow_the_half_unit_and_the_pins():
    vdd = 1.8
    time = np.linspace(0, 10e-6, 1001)
    half = np.where((time > 2e-6) & (time < 8e-6), vdd, 0.0)
    codes = np.select([time < 4e-6, time < 6e-6], [4, 6], 5)
    bits = [np.where(codes >> bit & 1, vdd, 0.0) for bit in (2, 1, 0)]
    windows = search.trial_windows(time, half, bits, vdd)
    assert [code for *_, code in windows] == [4, 6, 5]
    # bit 2 falls 10 ns before bit 1 rises, so the pins pass through code 0 between trials
    time = np.linspace(0, 10e-6, 10001)
    half = np.where((time > 2e-6) & (time < 8e-6), vdd, 0.0)
    codes = np.select([time < 3.99e-6, time < 4e-6, time < 6e-6], [4, 0, 6], 5)
    bits = [np.where(codes >> bit & 1, vdd, 0.0) for bit in (2, 1, 0)]
    glitch = search.trial_windows(time, half, bits, vdd, shortest=0)
    assert [code for *_, code in glitch] == [4, 0, 6, 5]
    assert [code for *_, code in search.trial_windows(time, half, bits, vdd)] == [4, 6, 5]
    with pytest.raises(MeasureError):
        search.trial_windows(time, half, bits[:2], vdd)
