import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "plot_datasheet.py"
spec = importlib.util.spec_from_file_location("plot_datasheet", SCRIPT)
plot_datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_datasheet)

PNGS = ("datasheet_response.png", "datasheet_trim.png", "datasheet_noise.png", "datasheet_startup.png")
FC = 10e6
CELLS = ("* The cells of bench x\n* heir_bias, extracted by Magic\n* heir_gm, extracted by Magic\n"
         "* heir_cmfb, extracted by Magic\n* heir_vcm\n* heir_cap\n")


def sweep(start, stop, per_decade):
    count = int(round(per_decade * math.log10(stop / start)))
    return start * 10 ** (np.arange(count + 1) / per_decade)


def write_table(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" " + " ".join(f"{name:<17}" for name in names)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    (path.parent / "cells.spice").write_text(CELLS)


def write_response(path, fc):
    # a Butterworth low-pass, so fc is also its -3 dB frequency
    freq = sweep(1e4, 1e9, 40)
    s = 1j * freq / fc
    h = 1 / (s * s + math.sqrt(2) * s + 1)
    write_table(path, ("frequency", "h", "h"), (freq, h.real, h.imag))


def write_run(root):
    for corner in plot_datasheet.CORNERS:
        for vdd in (1.62, 1.98):
            write_response(root / "spec" / "ac" / f"{corner}_vdd_{vdd}" / "ac.txt", FC)
    (root / "spec" / "ac" / "tt_vdd_1.62_sample_1").mkdir()

    for code in range(8):
        write_response(root / "spec" / "trim" / "tt" / f"trim_c{code}.txt", FC * (0.7 + 0.09 * code))

    freq = sweep(1e3, 2e7, 20)
    for name, level in (("tt_vdd_1.62", 30e-9), ("tt_vdd_1.98", 31e-9), ("ss_rclow_hot_vdd_1.98", 40e-9),
                        ("ff_rchigh_hot_vdd_1.62", 20e-9)):
        write_table(root / "spec" / "noise" / name / "noise_density.txt", ("frequency", "onoise_spectrum"),
                    (freq, np.full(freq.size, level)))

    time = np.linspace(0, 20e-6, 201)
    for corner, vdd in (("tt", 1.8), ("ss_rclow_hot", 1.62)):
        supply = vdd * np.minimum(time / 10e-6, 1)
        iref = 22e-6 * np.clip((time - 6e-6) / 2e-6, 0, 1)
        write_table(root / "spec" / "startup" / corner / "startup.txt", ("time", "vdd", "iref"),
                    (time, supply, iref))
    return root


def plot(run, out):
    return subprocess.run([sys.executable, str(SCRIPT), str(run), str(out)],
                          capture_output=True, text=True)


@pytest.fixture
def run(tmp_path):
    return write_run(tmp_path / "heir_biquad")


def test_writes_every_png(run, tmp_path):
    result = plot(run, tmp_path / "out")
    assert result.returncode == 0, result.stderr
    for name in PNGS:
        png = tmp_path / "out" / name
        assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert png.stat().st_size < 150_000


def test_reads_corner_and_noise(run):
    curves = plot_datasheet.load_response(run / "spec")
    assert len(curves) == 10
    assert all(curve[5] == pytest.approx(FC, rel=0.01) for curve in curves)

    runs, worst = plot_datasheet.load_noise(run / "spec")
    assert [item[0].name for item in runs] == ["tt_vdd_1.62", "tt_vdd_1.98", "ss_rclow_hot_vdd_1.98"]
    assert worst[0].name == "ss_rclow_hot_vdd_1.98"
    assert worst[3] == pytest.approx(40e-9 * math.sqrt(worst[1][-1] - 1e3), rel=1e-6)


def garble_header(run):
    path = run / "spec" / "ac" / "ss_rclow_cold_vdd_1.98" / "ac.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([" freq h h"] + lines[1:]) + "\n")


def garble_line(run):
    path = run / "spec" / "noise" / "tt_vdd_1.98" / "noise_density.txt"
    lines = path.read_text().splitlines()
    lines[5] = " 1.2e+03 n/a"
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("damage, message", [
    (lambda run: (run / "spec" / "trim" / "tt" / "trim_c5.txt").unlink(), "trim_c5.txt: no such file"),
    (lambda run: (run / "spec" / "startup" / "tt" / "cells.spice").unlink(), "cells.spice: no such file"),
    (garble_header, "no vector frequency"),
    (garble_line, "is not a number"),
])
def test_bad_input_fails_without_output(run, tmp_path, damage, message):
    damage(run)
    result = plot(run, tmp_path / "out")
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "out").exists()
