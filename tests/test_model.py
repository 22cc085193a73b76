import importlib.util
import math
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
import model_params as mp  # noqa: E402
from heir_measure import MeasureError  # noqa: E402
from waves import read_noise_record, read_tone_table  # noqa: E402

# the model bench's own source list and testbench names
bench_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(bench_spec)
bench_spec.loader.exec_module(model_bench)
SOURCES = model_bench.MODEL_SOURCES
BENCHES = model_bench.MODEL_BENCHES
IDEAL = CASES / "model_ideal.svh"
BAND = (1e3, 20e6)


def lowpass(freq, f0, q, gain=1.0):
    s = 1j * freq / f0
    return gain / (s * s + s / q + 1)


def tone_grid(step=1e-9):
    """The tone testbench's frequencies: whole steps a period."""
    targets = [100e3] + [1e6 * 10 ** (k / 40) for k in range(60)]
    return np.array([1 / (round(1 / (target * step)) * step) for target in targets])


def minus_3db(f0, q):
    """-3 dB frequency of the low-pass by bisection, independent of natural_frequency."""
    low, high = 0.01 * f0, 100 * f0
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(lowpass(middle, f0, q)) ** 2 > 0.5:
            low = middle
        else:
            high = middle
    return low


# biquad of known w0 and q

@pytest.mark.parametrize("f0, q", [(10e6, 1 / math.sqrt(2)), (7.3e6, 0.69), (12.5e6, 1.6)])
def test_known_biquad_is_recovered(f0, q):
    freq = tone_grid()
    h = lowpass(freq, f0, q, gain=0.98)
    fc = hm.corner_frequency(freq, h)
    measured_q = hm.quality_factor(freq, h)
    assert fc == pytest.approx(minus_3db(f0, q), rel=0.005)
    assert measured_q == pytest.approx(q, rel=0.005)
    assert hm.natural_frequency(fc, measured_q) == pytest.approx(f0, rel=0.005)


@pytest.mark.parametrize("q", [0.5, 1 / math.sqrt(2), 1.2, 1.6])
def test_natural_frequency_inverts_the_corner(q):
    assert hm.natural_frequency(minus_3db(9e6, q), q) == pytest.approx(9e6, rel=1e-6)


def test_natural_frequency_refuses_nonsense():
    for fc, q in ((0.0, 0.7), (1e7, -0.7), (float("nan"), 0.7)):
        with pytest.raises(MeasureError):
            hm.natural_frequency(fc, q)


def test_swapped_sign_is_refused():
    freq = tone_grid()
    with pytest.raises(MeasureError, match="not near 0"):
        hm.quality_factor(freq, -lowpass(freq, 10e6, 0.707))


# noise records

@pytest.mark.parametrize("step", [1e-9, 0.25e-9])
def test_white_sequence_rms_at_two_steps(step):
    sigma = 1e-3
    samples = np.random.default_rng(11).normal(0, sigma, 400_000)
    # one-sided density 2 sigma^2 step
    expected = sigma * math.sqrt(2 * (BAND[1] - BAND[0]) * step)
    assert hm.band_rms(samples, step, *BAND) == pytest.approx(expected, rel=0.02)


def test_tones_in_and_out_of_band():
    step = 1e-9
    time = np.arange(200_000) * step
    inside = 0.3 * np.sin(2 * math.pi * 5e6 * time)
    outside = 0.3 * np.sin(2 * math.pi * 40e6 * time)
    assert hm.band_rms(inside + 0.1, step, *BAND) == pytest.approx(0.3 / math.sqrt(2), rel=1e-6)
    assert hm.band_rms(outside, step, *BAND) < 1e-6


def test_band_rms_refuses_bad_records():
    samples = np.random.default_rng(3).normal(0, 1, 200_000)
    with pytest.raises(MeasureError, match="too short"):
        hm.band_rms(samples[:1000], 1e-9, *BAND)
    with pytest.raises(MeasureError, match="Nyquist"):
        hm.band_rms(samples, 50e-9, *BAND)
    with pytest.raises(MeasureError, match="empty"):
        hm.band_rms(samples, 1e-9, 20e6, 1e3)
    with pytest.raises(MeasureError):
        hm.band_rms(np.append(samples, np.nan), 1e-9, *BAND)


# errors and worst cases

def test_signed_percent_keeps_its_sign():
    assert hm.signed_percent(110.0, 100.0) == pytest.approx(10.0)
    assert hm.signed_percent(100.0, 110.0) == pytest.approx(-9.0909, rel=1e-4)


def test_worst_percent_in_both_orders():
    assert hm.worst_percent([-2.0, 1.0]) == 2.0
    assert hm.worst_percent([1.0, -2.0]) == 2.0
    assert hm.worst_percent([0.5, 3.0, -0.1]) == 3.0
    with pytest.raises(MeasureError):
        hm.worst_percent([])


# files of the model testbenches

def write_tones(path, table):
    lines = ["code frequency re im"]
    for code, (freq, h) in table.items():
        lines += [f"{code} {f:.9e} {value.real:.9e} {value.imag:.9e}" for f, value in zip(freq, h)]
    path.write_text("\n".join(lines) + "\n")


def test_tone_table_round_trip(tmp_path):
    freq = tone_grid()
    table = {0: (freq, lowpass(freq, 8e6, 0.7)), 4: (freq, lowpass(freq, 10e6, 0.7))}
    path = tmp_path / "tones.txt"
    write_tones(path, table)
    read = read_tone_table(path)
    assert sorted(read) == [0, 4]
    assert np.allclose(read[4][1], table[4][1], rtol=1e-8)


@pytest.mark.parametrize("text, message", [
    ("frequency re im code\n0 1e5 1 0\n0 1e6 1 0\n", "header"),
    ("code frequency re im\n0 1e5 1 0\n0 1e6 one 0\n", "not a number"),
    ("code frequency re im\n0 1e5 1 0\n0 1e6 1\n", "columns"),
    ("code frequency re im\n9 1e5 1 0\n9 1e6 1 0\n", "trim code"),
    ("code frequency re im\n0 1e6 1 0\n0 1e5 1 0\n", "do not increase"),
    ("code frequency re im\n", "no tones"),
])
def test_garbled_tone_table_fails(tmp_path, text, message):
    path = tmp_path / "tones.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_tone_table(path)


def test_missing_files_fail(tmp_path):
    for reader in (read_tone_table, read_noise_record, mp.read_params):
        with pytest.raises(MeasureError):
            reader(tmp_path / "absent.txt")


def test_noise_record(tmp_path):
    path = tmp_path / "noise.txt"
    values = np.linspace(-1e-4, 1e-4, 32)
    path.write_text("step_s = 2.5e-10\n" + "".join(f"{value:.9e}\n" for value in values))
    step, samples = read_noise_record(path)
    assert step == 2.5e-10
    assert np.allclose(samples, values)

    for text, message in (("1e-9\n" * 40, "step_s"), ("step_s = 1e-9\n" + "1 2\n" * 40, "values"),
                          ("step_s = 1e-9\n" + "x\n" * 40, "not a number"),
                          ("step_s = -1e-9\n" + "1\n" * 40, "not positive")):
        path.write_text(text)
        with pytest.raises(MeasureError, match=message):
            read_noise_record(path)


# parameter files

def ideal_values():
    values = {"GAIN": 0.99, "NOISE_UVRMS": 160.0, "OUT_CM": 1.04}
    for code in range(8):
        values[f"W0_C{code}"] = 2 * math.pi * 9e6 * 1.09 ** (code - 4)
        values[f"Q_C{code}"] = 0.706
        values[f"W0_H{code}"] = 2 * math.pi * 9e6 * 1.09 ** (code - 4.5)
        values[f"Q_H{code}"] = 0.708
    return values


def test_params_round_trip():
    values = ideal_values()
    text = mp.format_params(values, ["made by a test", "Generated by tests/test_model.py"])
    assert text.startswith("// made by a test\n")
    assert mp.parse_params(text) == pytest.approx(values, rel=1e-9)
    assert mp.parse_params(IDEAL.read_text())["Q_C4"] == 1.2


def test_garbled_params_fail():
    text = mp.format_params(ideal_values(), ["Generated by tests/test_model.py"])
    cases = {
        "missing": text.replace("  .OUT_CM", "  .OTHER"),
        "twice": text.replace(".W0_C3(", ".W0_C2("),
        "not a number": text.replace(".GAIN(9.9", ".GAIN(x9.9"),
        "no `define": text.replace("`define", "define"),
    }
    for message, garbled in cases.items():
        with pytest.raises(MeasureError, match=message if message != "missing" else "unknown|missing"):
            mp.parse_params(garbled)
    with pytest.raises(MeasureError, match="missing"):
        mp.format_params({"GAIN": 1.0}, [])


def test_params_without_half_states_fail():
    text = mp.format_params(ideal_values(), ["Generated by tests/test_model.py"])
    whole_codes = "\n".join(line for line in text.splitlines() if "_H" not in line)
    assert ".W0_C7(" in whole_codes and ".W0_H" not in whole_codes
    with pytest.raises(MeasureError, match="W0_H0, .*Q_H7 are missing"):
        mp.parse_params(whole_codes)
    values = ideal_values()
    del values["Q_H5"]
    with pytest.raises(MeasureError, match="Q_H5"):
        mp.format_params(values, [])


def test_drift_percent_in_both_orders():
    committed = ideal_values()
    made = dict(committed, Q_C3=committed["Q_C3"] * 1.01, GAIN=committed["GAIN"] * 0.995)
    assert mp.drift_percent(made, committed) == pytest.approx(1.0, rel=1e-9)
    assert mp.drift_percent(committed, made) == pytest.approx(100 * (1 - 1 / 1.01), rel=1e-9)
    made = dict(committed, Q_C3=committed["Q_C3"] * 0.995, GAIN=committed["GAIN"] * 1.01)
    assert mp.drift_percent(made, committed) == pytest.approx(1.0, rel=1e-9)
    assert mp.drift_percent(committed, committed) == 0.0


# the model bench's fit from the trim bench's files

def write_trim_files(folder, half_files=True):
    """Trim bench files of known biquads: the half unit lowers w0 by 4% and sets q to 0.69."""
    freq = np.logspace(5, 8, 121)
    states = {"c": (1.0, 0.706), "h": (0.96, 0.69)} if half_files else {"c": (1.0, 0.706)}
    for state, (ratio, q) in states.items():
        for code in range(8):
            h = lowpass(freq, ratio * 9e6 * 1.09 ** (code - 4), q, gain=0.98)
            rows = [f"{f:.9e} {value.real:.9e} {value.imag:.9e}" for f, value in zip(freq, h)]
            (folder / f"trim_{state}{code}.txt").write_text(" frequency h h\n" + "\n".join(rows) + "\n")
    (folder / "noise_totals.txt").write_text("onoise_total = 1.6e-4\n")
    (folder / "common_mode.txt").write_text("out_cm_v = 1.04\n")


def test_half_states_are_fitted_from_their_own_files(tmp_path):
    write_trim_files(tmp_path)
    _, fc, q, gain_db, noise_uvrms, out_cm = model_bench.transistor_figures(tmp_path)
    values = model_bench.parameters(fc, q, gain_db, noise_uvrms, out_cm)
    for code in range(8):
        assert values[f"W0_C{code}"] == pytest.approx(2 * math.pi * 9e6 * 1.09 ** (code - 4), rel=0.005)
        assert values[f"W0_H{code}"] == pytest.approx(2 * math.pi * 0.96 * 9e6 * 1.09 ** (code - 4), rel=0.005)
        assert values[f"Q_C{code}"] == pytest.approx(0.706, rel=0.005)
        assert values[f"Q_H{code}"] == pytest.approx(0.69, rel=0.005)
    assert values["NOISE_UVRMS"] == pytest.approx(160.0)
    assert mp.parse_params(mp.format_params(values, [])) == pytest.approx(values, rel=1e-8)


def test_missing_half_state_file_fails(tmp_path):
    write_trim_files(tmp_path, half_files=False)
    with pytest.raises(MeasureError, match="trim_h0"):
        model_bench.transistor_figures(tmp_path)
    write_trim_files(tmp_path)
    (tmp_path / "trim_h6.txt").write_text(" frequency h h\n1e5 1 0\n1e6 1 x\n")
    with pytest.raises(MeasureError, match="trim_h6"):
        model_bench.transistor_figures(tmp_path)


def test_install_refuses_a_missing_corner(tmp_path):
    run = tmp_path / "run"
    (run / "tt").mkdir(parents=True)
    (run / "tt" / "tt.svh").write_text(mp.format_params(ideal_values(), ["Generated by a test"]))
    destination = tmp_path / "params"
    destination.mkdir()
    mp.install(run, destination, ["tt"])
    assert mp.read_params(destination / "tt.svh") == pytest.approx(ideal_values(), rel=1e-9)
    with pytest.raises(MeasureError, match="not written"):
        mp.install(run, destination, ["tt", "ss_rclow_hot"])


# the model itself

def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


@pytest.mark.parametrize("top", BENCHES)
def test_model_compiles_without_warnings(tmp_path, top):
    sources = [str(IDEAL)] + [str(source) for source in SOURCES]
    icarus = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(tmp_path / top)] + sources,
                            capture_output=True, text=True)
    assert icarus.returncode == 0 and not (icarus.stdout + icarus.stderr).strip(), icarus.stdout + icarus.stderr
    verilator = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--timing", "--top-module", top]
                               + sources, capture_output=True, text=True, cwd=tmp_path)
    output = verilator.stdout + verilator.stderr
    assert verilator.returncode == 0 and "%Warning" not in output and "%Error" not in output, output


@pytest.fixture(scope="module")
def ideal_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    logs = {}
    for top in BENCHES:
        subprocess.run([tool("iverilog"), "-g2012", "-s", top, "-o", str(folder / top), str(IDEAL)]
                       + [str(source) for source in SOURCES], check=True)
        logs[top] = subprocess.run([tool("vvp"), "-n", top], capture_output=True, text=True, cwd=folder,
                                   check=True).stdout
    return folder, logs


def test_model_meets_its_own_parameters(ideal_run):
    folder, logs = ideal_run
    for log in logs.values():
        assert "errors = 0" in log
    assert "tones_checked = 488" in logs["heir_biquad_tone_tb"]
    params = mp.read_params(IDEAL)
    tones = read_tone_table(folder / "tones.txt")
    for code in range(8):
        f0 = params[f"W0_C{code}"] / (2 * math.pi)
        q = params[f"Q_C{code}"]
        assert hm.corner_frequency(*tones[code]) == pytest.approx(minus_3db(f0, q), rel=0.005)
        assert hm.quality_factor(*tones[code]) == pytest.approx(q, rel=0.005)
        assert hm.dc_gain_db(*tones[code]) == pytest.approx(20 * math.log10(0.9), abs=0.01)


def test_model_noise_does_not_follow_the_step(ideal_run):
    folder, _ = ideal_run
    for name in ("main", "fine"):
        step, samples = read_noise_record(folder / f"noise_{name}.txt")
        assert step == pytest.approx({"main": 1e-9, "fine": 0.25e-9}[name])
        assert hm.band_rms(samples, step, *BAND) * 1e6 == pytest.approx(150.0, rel=0.05)


def test_unknown_trim_code_is_reported_once(tmp_path):
    top = tmp_path / "unknown_trim.sv"
    top.write_text("""`timescale 1ns / 1ps
module unknown_trim;
  real level = 0.9;
  real outp, outn, bandp, bandn, vcm;
  logic [2:0] trim = 3'b1x0;
  heir_biquad #(.NOISE(1'b0)) dut (.inp(level), .inn(level), .trim(trim), .half(1'b0), .outp(outp),
                                   .outn(outn), .bandp(bandp), .bandn(bandn), .vcm(vcm));
  initial begin
    #10.5;
    $display("w0 = %g", dut.w0);
    $finish;
  end
endmodule
""")
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(tmp_path / "sim"), str(SOURCES[0]), str(top)], check=True)
    log = subprocess.run([tool("vvp"), "-n", "sim"], capture_output=True, text=True, cwd=tmp_path).stdout
    assert log.count("trim code 1x0 is unknown") == 1
    assert "w0 = 6.28319e+07" in log


def test_half_unit_selects_its_own_w0_and_q(tmp_path):
    top = tmp_path / "half_states.sv"
    top.write_text("""`timescale 1ns / 1ps
module half_states;
  real level = 0.9;
  real outp, outn, bandp, bandn, vcm;
  logic [2:0] trim = 3'b101;
  logic half = 1'b1;
  heir_biquad #(`HEIR_BIQUAD_PARAMS, .NOISE(1'b0)) dut (.inp(level), .inn(level), .trim(trim),
    .half(half), .outp(outp), .outn(outn), .bandp(bandp), .bandn(bandn), .vcm(vcm));
  initial begin
    #10.5;
    $display("half 1: w0 = %.6e, q = %g", dut.w0, dut.q);
    half = 1'b0;
    #10;
    $display("half 0: w0 = %.6e, q = %g", dut.w0, dut.q);
    trim = 3'b010;
    half = 1'bx;
    #10;
    $display("half x: w0 = %.6e, q = %g", dut.w0, dut.q);
    $finish;
  end
endmodule
""")
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(tmp_path / "sim"), str(IDEAL), str(SOURCES[0]), str(top)],
                   check=True)
    log = subprocess.run([tool("vvp"), "-n", "sim"], capture_output=True, text=True, cwd=tmp_path).stdout
    assert "half 1: w0 = 7.709815e+07, q = 1.1" in log
    assert "half 0: w0 = 8.095306e+07, q = 1.2" in log
    assert "half x: w0 = 8.095306e+07, q = 1.2" in log
    assert log.count("half is x") == 1
