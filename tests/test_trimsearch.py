import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "measure"))

import trimsearch  # noqa: E402
from heir_measure import MeasureError  # noqa: E402

VDD = 1.8
FREQ = np.logspace(6, np.log10(4e7), 65)


def write_search(path, t_done, code):
    """A search record: the pins settle at code just before done rises at t_done."""
    time = np.linspace(0, t_done + 2e-8, 2001)
    done = np.clip((time - t_done) / 2e-10 + 0.5, 0, 1) * VDD
    columns = {"time": time, "v(done)": done, "v(th)": np.zeros_like(time),
               "v(ref_clk)": np.zeros_like(time), "v(xdut.xcore.node1_clk)": np.zeros_like(time)}
    for bit in (2, 1, 0):
        start = VDD if bit == 2 else 0.0
        columns[f"v(trim{bit})"] = np.where(time >= t_done - 1e-8, VDD * (code >> bit & 1), start)
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")


def write_ac(path, f0, q=1 / math.sqrt(2)):
    """ac at one code: h a low-pass and band node 1's band-pass, both at f0."""
    s = 2j * math.pi * FREQ
    w0 = 2 * math.pi * f0
    h = w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)
    band = s * w0 / q / (s ** 2 + s * w0 / q + w0 ** 2)
    rows = np.column_stack([FREQ, h.real, h.imag, band.real, band.imag])
    path.write_text("frequency h h band band\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")


@pytest.mark.parametrize("code, f0", [(5, 10.4e6), (2, 9.3e6)])
def test_a_sample_reads_only_the_code_found(tmp_path, code, f0):
    write_search(tmp_path / "search.txt", 6.3e-6, code)
    write_ac(tmp_path / f"ac_c{code}.txt", f0)
    out = dict(trimsearch.figures(tmp_path, VDD, outcome_only=True))
    assert list(out) == ["tone_mhz", "code", "search_time_us", "fc_trimmed_mhz", "fc_over_inphase"]
    assert out["code"] == code
    assert out["search_time_us"] == pytest.approx(6.3 - trimsearch.T_RELEASE * 1e6, abs=0.01)
    assert out["fc_trimmed_mhz"] == pytest.approx(f0 / 1e6, rel=0.01)
    assert out["fc_over_inphase"] == pytest.approx(1.0, abs=0.01)


def test_a_sample_fails_without_the_ac_at_its_code(tmp_path):
    write_search(tmp_path / "search.txt", 6.3e-6, 5)
    write_ac(tmp_path / "ac_c4.txt", 10e6)
    with pytest.raises(MeasureError):
        trimsearch.figures(tmp_path, VDD, outcome_only=True)


def test_a_corner_needs_every_code(tmp_path):
    write_search(tmp_path / "search.txt", 6.3e-6, 5)
    write_ac(tmp_path / "ac_c5.txt", 10.4e6)
    with pytest.raises(MeasureError):
        trimsearch.figures(tmp_path, VDD)


def test_a_garbled_ac_file_fails(tmp_path):
    write_search(tmp_path / "search.txt", 6.3e-6, 5)
    (tmp_path / "ac_c5.txt").write_text("frequency h h band band\n1e6 nonsense\n")
    with pytest.raises(MeasureError):
        trimsearch.figures(tmp_path, VDD, outcome_only=True)


def write_pulse_search(path, pd_start, pd_stop, t_done, code):
    """A search that pd interrupts inside its last trial (half unit in, trial bit 0 set), then
    restarts and finishes at code, done rising at t_done."""
    time = np.linspace(0, t_done + 2e-8, 4001)
    last_trial = (time >= pd_start - 5e-7) & (time < pd_stop)
    done = np.clip((time - t_done) / 2e-10 + 0.5, 0, 1) * VDD
    columns = {"time": time, "v(done)": done, "v(th)": np.where(last_trial, VDD, 0.0),
               "v(ref_clk)": np.zeros_like(time), "v(xdut.xcore.node1_clk)": np.zeros_like(time)}
    for bit in (2, 1, 0):
        during = VDD if bit in (2, 0) else 0.0
        columns[f"v(trim{bit})"] = np.where(time >= t_done - 1e-8, VDD * (code >> bit & 1),
                                            np.where(last_trial, during, VDD if bit == 2 else 0.0))
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")


def test_a_pulsed_search_reads_its_restart(tmp_path):
    write_pulse_search(tmp_path / "search.txt", 5.6e-6, 6.1e-6, 14.6e-6, 6)
    write_ac(tmp_path / "ac_c6.txt", 9.6e6)
    out = dict(trimsearch.figures(tmp_path, VDD, pulse=(5.6e-6, 6.1e-6)))
    assert list(out) == ["tone_mhz", "code", "search_time_us", "fc_trimmed_mhz", "fc_over_inphase"]
    assert out["code"] == 6
    assert out["search_time_us"] == pytest.approx(14.6 - 6.1, abs=0.01)
    assert out["fc_trimmed_mhz"] == pytest.approx(9.6, rel=0.01)


def test_a_pulse_outside_the_last_trial_fails(tmp_path):
    write_pulse_search(tmp_path / "search.txt", 5.6e-6, 6.1e-6, 14.6e-6, 6)
    write_ac(tmp_path / "ac_c6.txt", 9.6e6)
    with pytest.raises(MeasureError, match="outside the last trial"):
        trimsearch.figures(tmp_path, VDD, pulse=(4.0e-6, 4.5e-6))
