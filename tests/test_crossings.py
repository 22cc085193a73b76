import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("crossings", ROOT / "sweep" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


@pytest.fixture
def grid(monkeypatch):
    monkeypatch.setattr(crossings, "PROCESSES", ("tt",))
    monkeypatch.setattr(crossings, "PASSIVES", (("rctyp", None),))
    monkeypatch.setattr(crossings, "TEMPS", (("cold", 0),))
    monkeypatch.setattr(crossings, "SUPPLIES", (1.62, 1.98))
    monkeypatch.setattr(crossings, "BENCHES", ("ac",))
    monkeypatch.setattr(crossings, "ROWS", (str(ROOT / "tests" / "cases" / "crossings_rows.toml"),))


def write_run(root, values, post="q = 0.5\n"):
    for corner, fc in values.items():
        folder = root / "spec" / "ac" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"ngspice chatter\nfc_mhz = {fc}\n")
        (folder / "post.log").write_text(post)
    log = root / "sim.log"
    log.write_text("ac x_tt_rctyp_cold_1v62: fc_mhz=...\nrow fc, met\n")
    return log


def test_config_names_every_crossing():
    text = crossings.config()
    assert text.count("[[corner]]") == 60
    assert 'name = "x_ss_rclow_hot_1v62"' in text and 'res = "low"' in text


@pytest.mark.parametrize("low, high", [(6.9, 9.5), (9.5, 6.9)])
def test_report_lists_a_miss_in_either_order(tmp_path, grid, low, high):
    log = write_run(tmp_path, {"x_tt_rctyp_cold_1v62": low, "x_tt_rctyp_cold_1v98": high})
    text = crossings.report(tmp_path, log, "schematic")
    corner = "x_tt_rctyp_cold_1v62" if low < high else "x_tt_rctyp_cold_1v98"
    assert f"- ac at {corner}: fc_mhz = 6.9 misses row fc" in text
    assert text.count("misses row") == 1
    # q = 0.5 misses its limits, but the row is held at tt alone
    assert "row q" not in text
    assert "     - 6.9\n" in text and "     - 9.5\n" in text


def test_report_lists_a_failed_post(tmp_path, grid):
    log = write_run(tmp_path, {"x_tt_rctyp_cold_1v62": 9.0, "x_tt_rctyp_cold_1v98": 9.1},
                    post="post loop: T at the lowest frequency is not positive\n")
    assert "- ac at x_tt_rctyp_cold_1v62: post loop: T at the lowest frequency is not positive" in crossings.report(tmp_path, log, "schematic")


def test_report_refuses_missing_and_garbled_runs(tmp_path, grid):
    log = write_run(tmp_path, {"x_tt_rctyp_cold_1v62": 9.0})
    with pytest.raises(SystemExit):
        crossings.report(tmp_path, log, "schematic")
    (tmp_path / "spec" / "ac" / "x_tt_rctyp_cold_1v98").mkdir()
    (tmp_path / "spec" / "ac" / "x_tt_rctyp_cold_1v98" / "run.log").write_text("fc_mhz = 9.x\n")
    (tmp_path / "spec" / "ac" / "x_tt_rctyp_cold_1v98" / "post.log").write_text("")
    with pytest.raises(SystemExit):
        crossings.report(tmp_path, log, "schematic")


def test_report_reads_a_command_bench(tmp_path, grid, monkeypatch):
    monkeypatch.setattr(crossings, "BENCHES", ("model",))
    for corner, error in (("x_tt_rctyp_cold_1v62", 0.2), ("x_tt_rctyp_cold_1v98", 3.5)):
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log.cmd").write_text("python3 benches/model.py\n")
        (folder / "command.log").write_text(f"fc_error_pct = {error}\nmodel_q = 0.7\n")
    log = tmp_path / "sim.log"
    log.write_text("row model_fc, missed\n")
    text = crossings.report(tmp_path, log, "extracted")
    assert "- model at x_tt_rctyp_cold_1v98: fc_error_pct = 3.5 misses row model_fc" in text
    assert text.count("misses row") == 1


def test_report_names_its_benches_and_refuses_unknown_ones(tmp_path, capsys):
    assert crossings.main(["crossings.py", "report", str(tmp_path), "log", "extracted", "nobench"]) == 2
    with pytest.raises(SystemExit, match="no pd run"):
        crossings.report(tmp_path, tmp_path / "log", "extracted", ("pd",))
