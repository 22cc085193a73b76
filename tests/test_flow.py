import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# sta

def test_slow_library_slacks():
    text = case("flow_sta_slow.log")
    assert flow.worst_slack(text, "max") == pytest.approx(19.1806, abs=1e-4)
    assert flow.worst_slack(text, "min") == pytest.approx(0.8851, abs=1e-4)
    assert flow.sta_problems(text) == []


def test_fast_library_slacks():
    text = case("flow_sta_fast.log")
    assert flow.worst_slack(text, "max") == pytest.approx(19.6462, abs=1e-4)
    assert flow.worst_slack(text, "min") == pytest.approx(0.2032, abs=1e-4)


def test_negative_slack_keeps_its_sign():
    text = case("flow_sta_negative.log")
    assert flow.worst_slack(text, "max") == pytest.approx(-15.3561, abs=1e-4)
    assert flow.worst_slack(text, "min") == pytest.approx(0.8851, abs=1e-4)


def test_unclocked_design_fails():
    with pytest.raises(flow.ReportError):
        flow.worst_slack(case("flow_sta_unclocked.log"), "max")


def test_misnamed_port_is_a_problem():
    problems = flow.sta_problems(case("flow_sta_misnamed_port.log"))
    assert len(problems) == 4
    assert "port 'leed' not found" in problems[0]


@pytest.mark.parametrize("text", ["", "worst slack max\n", "worst slack max 1.2 ns\n", "worst slack max nan\n",
                                  "worst slack max 1.0\nworst slack max 2.0\n"])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(flow.ReportError):
        flow.worst_slack(text, "max")


# routing

def test_three_violations():
    assert flow.route_violations(case("flow_route_drc_three.rpt")) == 3


def test_empty_report_is_clean():
    assert flow.route_violations(case("flow_route_drc_clean.rpt")) == 0


@pytest.mark.parametrize("name", ["flow_route_drc_cut.rpt", "flow_route_drc_garbled.rpt"])
def test_broken_drc_report_fails(name):
    with pytest.raises(flow.ReportError):
        flow.route_violations(case(name))


def test_clean_route_log():
    text = case("flow_route_clean.log")
    assert flow.router_violations(text) == 0
    assert flow.antenna_violations(text) == 0


def test_last_counts_after_repair():
    text = case("flow_route_repaired.log")
    assert flow.router_violations(text) == 0
    assert flow.antenna_violations(text) == 0


def test_last_counts_after_regression():
    text = case("flow_route_regressed.log")
    assert flow.router_violations(text) == 3
    assert flow.antenna_violations(text) == 4


def test_route_log_without_antenna_check_fails():
    text = case("flow_route_cut.log")
    assert flow.router_violations(text) == 0
    with pytest.raises(flow.ReportError):
        flow.antenna_violations(text)


def test_empty_route_log_fails():
    with pytest.raises(flow.ReportError):
        flow.router_violations("")


# size

def test_design_size():
    figures = flow.design_size(case("flow_report.json"))
    assert figures == {"cell_count": 164, "cell_area_um2": pytest.approx(1458.9),
                       "core_area_um2": pytest.approx(2409.81), "die_area_um2": pytest.approx(2883.15)}
    assert isinstance(figures["cell_count"], int)


@pytest.mark.parametrize("name", ["flow_report_no_cell_area.json", "flow_report_cut.json"])
def test_broken_metrics_fail(name):
    with pytest.raises(flow.ReportError):
        flow.design_size(case(name))


# flow variables and files

def test_flow_variables():
    values = flow.flow_variables(case("flow_variables.txt"))
    assert values["SLOW_LIB_FILES"].endswith("sky130_fd_sc_hd__ss_100C_1v60.lib")
    assert values["FAST_LIB_FILES"].endswith("sky130_fd_sc_hd__ff_n40C_1v95.lib")
    assert values["LOG_DIR"].endswith("logs/sky130hd/heir_trim_search/base")


def test_missing_flow_variable_fails():
    with pytest.raises(flow.ReportError):
        flow.flow_variables(case("flow_variables_no_sdc.txt"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.read(tmp_path / "5_route_drc.rpt")


def test_missing_netlist_fails_before_sta(tmp_path):
    variables = {"RESULTS_DIR": str(tmp_path), "SDC_FILE": str(tmp_path / "heir_trim_search.sdc")}
    with pytest.raises(flow.ReportError):
        flow.run_sta("slow", str(tmp_path / "slow.lib"), variables, tmp_path)


def test_failed_flow_fails_the_bench(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "FLOW_SCRIPT", Path("/bin/false"))
    assert flow.main() == 1


def test_bench_needs_the_flow(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main() == 1


# leakage against the committed figures

ONE_FLOP = CASES / "leakage_one_flop.v"


def test_leakage_drift_from_committed_figures(tmp_path):
    values = flow.leakage.measure(ONE_FLOP, tmp_path)
    committed = tmp_path / "leakage.txt"
    committed.write_text(flow.leakage.format_figures(dict(values, leak_ff_ua=values["leak_ff_ua"] * 1.25), "one.v"))
    figures = flow.leakage_figures(ONE_FLOP, tmp_path, committed)
    assert figures["leak_ss_ua"] == pytest.approx(values["leak_ss_ua"])
    assert figures["leak_drift_pct"] == pytest.approx(20.0, abs=1e-3)


def test_missing_or_garbled_committed_leakage_fails(tmp_path):
    committed = tmp_path / "leakage.txt"
    with pytest.raises(flow.ReportError):
        flow.leakage_figures(ONE_FLOP, tmp_path, committed)
    committed.write_text(flow.leakage.GENERATED + "\nleak_tt_ua = 0.0003\nleak_ss_ua = lots\n")
    with pytest.raises(flow.leakage.LeakageError):
        flow.leakage_figures(ONE_FLOP, tmp_path, committed)


def test_committed_leakage_is_readable():
    values = flow.leakage.read_figures(flow.leakage.OUTPUT.read_text(), "leakage.txt")
    assert 0 < values["leak_tt_ua"] < values["leak_ss_ua"] < values["leak_ff_ua"]
    assert values["leak_factor_105c"] > 1
