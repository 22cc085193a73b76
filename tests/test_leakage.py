import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import leakage  # noqa: E402

CASES = ROOT / "tests" / "cases"
REPORT = (CASES / "leakage_power_ss.txt").read_text()


# power report

def test_total_leakage_of_a_report():
    assert leakage.total_leakage_w(REPORT) == pytest.approx(1.88461e-08, rel=1e-6)


@pytest.mark.parametrize("change", [
    ("Total                2.38308e-06 0.00000e+00 1.88461e-08", "Total                2.38308e-06 0.00000e+00 nan"),
    ("Total                2.38308e-06 0.00000e+00 1.88461e-08", "Total                2.38308e-06 0.00000e+00 0.0"),
    ("Total                2.38308e-06 0.00000e+00 1.88461e-08 2.40193e-06", "Total                1.88461e-08"),
    ("Power (Watts)", "Power (mW)"),
    ("Group                   Internal", "Group                   Inner"),
    ("--------------------------------------------------------------------\nTotal",
     "Total                0 0 1e-9 1e-9 1.0%\n----\nTotal"),
])
def test_garbled_report_fails(change):
    assert change[0] in REPORT
    with pytest.raises(leakage.LeakageError):
        leakage.total_leakage_w(REPORT.replace(*change))


@pytest.mark.parametrize("text", ["", "Error: cannot read netlist\n", REPORT.split("Total ")[0]])
def test_missing_report_fails(text):
    with pytest.raises(leakage.LeakageError):
        leakage.total_leakage_w(text)


def test_library_conditions():
    header = "library (x) {\n    nom_temperature : 100.00000000;\n    nom_voltage : 1.6000000000;\n"
    assert leakage.library_conditions(header, "x") == (1.6, 100.0)
    for text in (header.replace("nom_voltage", "voltage"), header + "    nom_voltage : 1.8;\n",
                 header.replace("1.6000000000", "0.0")):
        with pytest.raises(leakage.LeakageError):
            leakage.library_conditions(text, "x")


# figures

CURRENTS = {"tt": 0.3e-9, "tt_hot": 88e-9, "ss": 0.46e-6, "ff": 0.71e-6}
TEMPERATURES = {"tt": 25.0, "tt_hot": 100.0, "ss": 100.0, "ff": 100.0}


def test_figures_from_known_currents():
    factor = (88 / 0.3) ** (5 / 75)
    values = leakage.figures(CURRENTS, TEMPERATURES)
    assert values["leak_factor_105c"] == pytest.approx(factor, rel=1e-9)
    assert factor == pytest.approx(1.4604, abs=1e-4)
    assert values["leak_tt_ua"] == pytest.approx(0.3e-3, rel=1e-9)
    assert values["leak_ss_ua"] == pytest.approx(0.46 * factor, rel=1e-9)
    assert values["leak_ff_ua"] == pytest.approx(0.71 * factor, rel=1e-9)


def test_factor_needs_leakage_rising_with_temperature():
    with pytest.raises(leakage.LeakageError):
        leakage.figures(dict(CURRENTS, tt=88e-9, tt_hot=0.3e-9), TEMPERATURES)
    with pytest.raises(leakage.LeakageError):
        leakage.figures(CURRENTS, dict(TEMPERATURES, tt=100.0, tt_hot=25.0))
    with pytest.raises(leakage.LeakageError):
        leakage.figures(CURRENTS, dict(TEMPERATURES, ss=125.0))


# committed file

def test_committed_figures_round_trip():
    values = leakage.figures(CURRENTS, TEMPERATURES)
    text = leakage.format_figures(values, "build/flow/results/sky130hd/heir_trim_search/base/6_final.v")
    assert text.splitlines()[0] == leakage.GENERATED
    read = leakage.read_figures(text, "leakage.txt")
    for name in leakage.FIGURES:
        assert read[name] == pytest.approx(values[name], rel=1e-4)


@pytest.mark.parametrize("change", [
    ("leak_ss_ua = ", "leak_ss_ua = x"),
    ("leak_ss_ua = ", "leak_ss = "),
    ("leak_factor_105c = ", "leak_factor_105c = -"),
    ("# generated", "# written"),
])
def test_garbled_committed_file_fails(change):
    text = leakage.format_figures(leakage.figures(CURRENTS, TEMPERATURES), "6_final.v")
    assert change[0] in text
    with pytest.raises(leakage.LeakageError):
        leakage.read_figures(text.replace(*change, 1), "leakage.txt")


def test_incomplete_committed_file_fails():
    text = leakage.format_figures(leakage.figures(CURRENTS, TEMPERATURES), "6_final.v")
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("leak_ff_ua")) + "\n"
    for broken in ("", cut, text + "leak_tt_ua = 1\n"):
        with pytest.raises(leakage.LeakageError):
            leakage.read_figures(broken, "leakage.txt")


def test_drift_is_the_largest_difference_in_either_order():
    old = {"leak_tt_ua": 1.0, "leak_ss_ua": 1.0, "leak_ff_ua": 2.0, "leak_factor_105c": 1.5}
    new = dict(old, leak_ss_ua=1.1, leak_ff_ua=1.0)
    assert leakage.drift_pct(new, old) == pytest.approx(50.0)
    assert leakage.drift_pct(old, new) == pytest.approx(100.0)
    assert leakage.drift_pct(old, old) == 0.0


# a netlist of one flop through OpenSTA at the kit's libraries

def test_one_flop_at_the_kits_libraries(tmp_path):
    assert shutil.which("sta"), "sta is not installed"
    values = leakage.measure(CASES / "leakage_one_flop.v", tmp_path)
    # dfrtp_1: 6.5 pA at tt and 25 C, 2.05 nA at tt and 100 C, 11.8 nA at ss, 18.1 nA at ff
    factor = (2.0517 / 0.0064735) ** (5 / 75)
    assert values["leak_factor_105c"] == pytest.approx(factor, rel=1e-3)
    assert values["leak_tt_ua"] == pytest.approx(6.4735e-6, rel=1e-3)
    assert values["leak_ss_ua"] == pytest.approx(11.779e-3 * factor, rel=1e-3)
    assert values["leak_ff_ua"] == pytest.approx(18.139e-3 * factor, rel=1e-3)


def test_missing_netlist_or_library_fails(tmp_path):
    with pytest.raises(leakage.LeakageError):
        leakage.measure(tmp_path / "6_final.v", tmp_path)
    with pytest.raises(leakage.LeakageError):
        leakage.measure(CASES / "leakage_one_flop.v", tmp_path, libraries=tmp_path)


def test_unlinked_netlist_fails(tmp_path):
    netlist = tmp_path / "6_final.v"
    netlist.write_text((CASES / "leakage_one_flop.v").read_text().replace("dfrtp_1", "nokit_flop"))
    with pytest.raises(leakage.LeakageError):
        leakage.measure(netlist, tmp_path)
