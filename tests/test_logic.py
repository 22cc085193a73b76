import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
IDEAL = CASES / "model_ideal.svh"

bench_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(bench_spec)
bench_spec.loader.exec_module(logic)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


# figures that the testbenches print

BENCH_LOG = """VCD info: chatter
fail: tt: equal slicers, centre of code 001: code 010, expected 001 to 001
fail: tt: no tone: trim 101, half 0, done 1, 3 clock edges
tones = 72
checks = 3166
cycles_to_done = 79
worst_edge_error_ps = 0.679
pd_runs = 15
pd_restarts = 10
pd_kept = 5
cycles_after_wake = 49
failures = 2
heir_trim_search_tb.sv:405: $finish called at 842640983 (1ps)
"""


def test_figures_are_read():
    figures = logic.parse_figures(BENCH_LOG, logic.BENCH_FIGURES, "log")
    assert figures == {"tones": 72, "checks": 3166, "cycles_to_done": 79, "worst_edge_error_ps": 0.679,
                       "pd_runs": 15, "pd_restarts": 10, "pd_kept": 5, "cycles_after_wake": 49, "failures": 2}
    assert isinstance(figures["failures"], int)
    lines = logic.report_lines(BENCH_LOG, "fail:", figures["failures"], "failures", "log")
    assert lines[1].endswith("3 clock edges")


@pytest.mark.parametrize("change, message", [
    (("failures = 2\n", ""), "no failures"),
    (("failures = 2\n", "failures = two\n"), "not a count"),
    (("failures = 2\n", "failures = -2\n"), "not a count"),
    (("failures = 2\n", "failures = 2.0\n"), "not a count"),
    (("failures = 2\n", "failures = \n"), "not a count"),
    (("tones = 72\n", "tones = 72\ntones = 72\n"), "twice"),
    (("pd_kept = 5\n", ""), "no pd_kept"),
    (("cycles_after_wake = 49\n", "cycles_after_wake = 49.5\n"), "not a count"),
    (("worst_edge_error_ps = 0.679\n", "worst_edge_error_ps = nan\n"), "not a value"),
])
def test_garbled_figures_fail(change, message):
    with pytest.raises(logic.BenchError, match=message):
        logic.parse_figures(BENCH_LOG.replace(*change), logic.BENCH_FIGURES, "log")


def test_empty_run_has_no_counts():
    with pytest.raises(logic.BenchError, match="no tones, checks, cycles_to_done, worst_edge_error_ps, pd_runs, "
                                               "pd_restarts, pd_kept, cycles_after_wake, failures"):
        logic.parse_figures("", logic.BENCH_FIGURES, "log")


def test_failure_lines_must_match_the_count():
    for count in (0, 1, 3):
        with pytest.raises(logic.BenchError, match="'fail:' lines"):
            logic.report_lines(BENCH_LOG, "fail:", count, "failures", "log")
    unknown = "unknown: a: trim 1x0, half x, slicer_en 0, done 0\n"
    assert len(logic.report_lines(unknown, "unknown:", 4, "unknown_outputs", "log", each=False)) == 1
    for text, count in ((unknown, 0), ("", 1), (unknown * 3, 2)):
        with pytest.raises(logic.BenchError, match="'unknown:' lines"):
            logic.report_lines(text, "unknown:", count, "unknown_outputs", "log", each=False)


def test_every_pd_run_ends_one_way():
    figures = logic.parse_figures(BENCH_LOG, logic.BENCH_FIGURES, "log")
    logic.check_counts(figures, "log")
    for name, value in (("pd_kept", 4), ("pd_restarts", 11), ("pd_runs", 0)):
        with pytest.raises(logic.BenchError, match="pd runs|nothing was checked"):
            logic.check_counts(dict(figures, **{name: value}), "log")
    with pytest.raises(logic.BenchError, match="nothing was checked"):
        logic.check_counts(dict(figures, pd_runs=0, pd_restarts=0, pd_kept=0), "log")


def test_corners_come_from_the_limits(tmp_path):
    assert logic.corners() == ["tt", "ss_rchigh_hot", "sf_rclow_cold", "ff_rchigh_cold", "fs_rclow_hot"]
    for text in ('kind = "models"\n', "[[corner]\nname = 'tt'\n", "[[corner]]\nprocess = 'tt'\n"):
        path = tmp_path / "limits.toml"
        path.write_text(text)
        with pytest.raises(logic.BenchError):
            logic.corners(path)
    with pytest.raises(logic.BenchError):
        logic.corners(tmp_path / "absent.toml")


# the logic and its testbenches

LINT_TOPS = [
    ("heir_trim_search", logic.LOGIC),
    ("heir_trim_search_tb", [IDEAL] + logic.BENCH_SOURCES),
    ("heir_trim_search_reset_tb", logic.RESET_SOURCES),
]


@pytest.mark.parametrize("top, sources", LINT_TOPS, ids=[top for top, _ in LINT_TOPS])
def test_logic_compiles_without_warnings(tmp_path, top, sources):
    sources = [str(source) for source in sources]
    icarus = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(tmp_path / top)] + sources,
                            capture_output=True, text=True)
    assert icarus.returncode == 0 and not (icarus.stdout + icarus.stderr).strip(), icarus.stdout + icarus.stderr
    verilator = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--timing", "--top-module", top]
                               + sources, capture_output=True, text=True, cwd=tmp_path)
    output = verilator.stdout + verilator.stderr
    assert verilator.returncode == 0 and "%Warning" not in output and "%Error" not in output, output


def run_bench(tmp_path, monkeypatch, capsys, params):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    status = logic.main(["--params", str(params), "--corners", "ideal"])
    return status, capsys.readouterr()


def test_bench_on_known_parameters(tmp_path, monkeypatch, capsys):
    params = tmp_path / "params"
    params.mkdir()
    shutil.copy(IDEAL, params / "ideal.svh")
    status, output = run_bench(tmp_path, monkeypatch, capsys, params)
    assert status == 0, output.err
    # done rises an edge after the last code bit, 8 + 3 x (6 + 7) + 1 edges after release
    for line in ("corners = 1", "tones = 72", "failures = 0", "cycles_to_done = 48", "pd_runs = 15", "pd_restarts = 10",
                 "pd_kept = 5", "cycles_after_wake = 48", "unknown_outputs = 0"):
        assert line in output.out.splitlines()


def test_bench_without_half_states_fails(tmp_path, monkeypatch, capsys):
    params = tmp_path / "params"
    params.mkdir()
    whole_codes = [line for line in IDEAL.read_text().splitlines() if "_H" not in line]
    (params / "ideal.svh").write_text("\n".join(whole_codes) + "\n")
    status, output = run_bench(tmp_path, monkeypatch, capsys, params)
    assert status == 1 and "W0_H0" in output.err
    assert "failures" not in output.out

    (params / "ideal.svh").unlink()
    status, output = run_bench(tmp_path, monkeypatch, capsys, params)
    assert status == 1 and "ideal.svh" in output.err
    assert "failures" not in output.out
