import shutil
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

PNGS = ("datasheet_response.png", "datasheet_trim.png", "datasheet_noise.png", "datasheet_startup.png",
        "datasheet_search.png")
FC = 10e6
SEARCH = ("time", "v(vdd)", "v(done)", "v(trim2)", "v(trim1)", "v(trim0)", "v(th)", "v(slicer_en)", "v(ref_clk)",
          "v(lead)", "v(xdut.xcore.node1_clk)")
TONE = 10e6
NODE1_DELAY = 3e-9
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


def clock(time, vdd, start, delay=0.0):
    # steep sine edges, so each rising edge crosses half the supply exactly at start + delay + k / TONE
    wave = np.clip(0.5 + 20 * np.sin(2 * np.pi * TONE * (time - start - delay)), 0, 1)
    return np.where(time >= start, vdd * wave, 0.0)


def write_search(path, names=SEARCH, done_rises=True):
    """A search that tries 100, 110 and 111 and settles on 110, done at 9.2 us."""
    time = np.arange(5001) * 2e-9
    vdd = 1.8 * np.minimum(time / 1e-6, 1)
    code = np.select([time < 0.5e-6, time < 5e-6, time < 7e-6, time < 9.2e-6], [0, 4, 6, 7], 6)
    high = time < 9.2e-6 if done_rises else time < 11e-6
    half = (time >= 3e-6) & high
    columns = {
        "time": time,
        "v(vdd)": vdd,
        "v(done)": np.where(high, 0.0, vdd),
        "v(trim2)": vdd * (code >> 2 & 1),
        "v(trim1)": vdd * (code >> 1 & 1),
        "v(trim0)": vdd * (code & 1),
        "v(th)": vdd * half,
        "v(slicer_en)": vdd * (time >= 1.5e-6),
        "v(ref_clk)": clock(time, vdd, 1.501e-6),
        "v(lead)": np.zeros(time.size),
        "v(xdut.xcore.node1_clk)": clock(time, vdd, 1.501e-6, NODE1_DELAY),
    }
    write_table(path, names, [columns[name] for name in names])


def write_run(root):
    for corner in plot_datasheet.CORNERS:
        for vdd in (1.62, 1.98):
            write_response(root / "spec" / "ac" / f"{corner}_vdd_{vdd}" / "ac.txt", FC)
    (root / "spec" / "ac" / "tt_vdd_1.62_sample_1").mkdir()

    for code in range(8):
        write_response(root / "spec" / "trim" / "tt" / f"trim_c{code}.txt", FC * (0.7 + 0.09 * code))

    freq = sweep(1e3, 2e7, 20)
    for name, level in (("tt_vdd_1.62", 30e-9), ("tt_vdd_1.98", 31e-9), ("fs_rclow_hot_vdd_1.98", 40e-9),
                        ("ss_rchigh_hot_vdd_1.62", 20e-9)):
        write_table(root / "spec" / "noise" / name / "noise_density.txt", ("frequency", "onoise_spectrum"),
                    (freq, np.full(freq.size, level)))

    time = np.linspace(0, 20e-6, 201)
    for corner, vdd in (("tt", 1.8), ("fs_rclow_hot", 1.62)):
        supply = vdd * np.minimum(time / 10e-6, 1)
        iref = 22e-6 * np.clip((time - 6e-6) / 2e-6, 0, 1)
        write_table(root / "spec" / "startup" / corner / "startup.txt", ("time", "vdd", "iref"),
                    (time, supply, iref))

    write_search(root / "spec" / "trimsearch" / "tt" / "search.txt")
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
    assert [item[0].name for item in runs] == ["tt_vdd_1.62", "tt_vdd_1.98", "fs_rclow_hot_vdd_1.98"]
    assert worst[0].name == "fs_rclow_hot_vdd_1.98"
    assert worst[3] == pytest.approx(40e-9 * math.sqrt(worst[1][-1] - 1e3), rel=1e-6)


def test_pins_read_against_half_the_supply_at_each_instant():
    pins = np.array([0.6, 0.4, 0.95, 0.85])
    supply = np.array([1.0, 1.0, 1.8, 1.8])
    assert list(plot_datasheet.logic(pins, supply)) == [1, 0, 1, 0]


def test_reads_the_search_and_its_last_trial(run):
    search = plot_datasheet.load_search(run / "spec")
    assert search["found"] == 0b110
    assert search["trial"] == 0b111
    assert search["t_done"] == pytest.approx(9.2e-6, abs=2.5e-9)
    # the last trial runs from 7 to 9.2 us; its last edges half a period clear of the end are
    # 8.801 to 9.101 us, and the window adds a quarter period either side
    assert search["edges"] == pytest.approx([8.801e-6, 8.901e-6, 9.001e-6, 9.101e-6], abs=0.1e-9)
    assert search["window"] == pytest.approx((8.776e-6, 9.126e-6), abs=0.1e-9)
    codes = search["code"][(search["time"] > 0.6e-6) & (search["time"] < 9.1e-6)]
    assert list(dict.fromkeys(codes)) == [4, 6, 7]
    (reference, _), (node1, clock1) = search["clocks"]
    assert reference.startswith("ref_clk") and node1.startswith("node1_clk")
    edges = plot_datasheet.rising_edges(search["time"], clock1 - 0.9, 0.0)
    assert edges[edges > 8.8e-6][0] == pytest.approx(8.801e-6 + NODE1_DELAY, abs=0.1e-9)


def garble_header(run):
    path = run / "spec" / "ac" / "sf_rclow_cold_vdd_1.98" / "ac.txt"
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
    (lambda run: (run / "spec" / "trimsearch" / "tt" / "search.txt").unlink(), "search.txt: no such file"),
    (lambda run: write_search(run / "spec" / "trimsearch" / "tt" / "search.txt",
                              names=tuple(name for name in SEARCH if name != "v(th)")), "no vector v(th)"),
    (lambda run: write_search(run / "spec" / "trimsearch" / "tt" / "search.txt", done_rises=False),
     "done never rises"),
])
def test_bad_input_fails_without_output(run, tmp_path, damage, message):
    damage(run)
    result = plot(run, tmp_path / "out")
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "out").exists()


def test_search_figure_from_another_run(run, tmp_path):
    other = tmp_path / "gear"
    (other / "spec" / "trimsearch_gear").mkdir(parents=True)
    shutil.copytree(run / "spec" / "trimsearch" / plot_datasheet.SEARCH_CORNER,
                    other / "spec" / "trimsearch_gear" / plot_datasheet.SEARCH_CORNER)
    search = plot_datasheet.load_search(other / "spec", "trimsearch_gear")
    assert search["found"] == 0b110
    result = subprocess.run([sys.executable, str(SCRIPT), str(run), str(tmp_path / "out"),
                             "--search", str(other), "trimsearch_gear"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    result = subprocess.run([sys.executable, str(SCRIPT), str(run), str(tmp_path / "out2"),
                             "--search", str(other), "trimsearch"], capture_output=True, text=True)
    assert result.returncode != 0 and not (tmp_path / "out2" / "datasheet_search.png").exists()
