import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "datasheet_tables.py"
spec = importlib.util.spec_from_file_location("datasheet_tables", SCRIPT)
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)


def write_values(run, rows):
    (run / "spec").mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"]
    for name, entries in rows.items():
        lines += [f"{name},{where},{value},MHz,schematic" for where, value in entries]
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def write_model(run, fc_error=0.1):
    for corner in tables.CORNERS:
        folder = run / "spec" / "model" / corner
        folder.mkdir(parents=True)
        names = {f"fc_mhz_c{code}": 8 + code for code in tables.CODES}
        names.update({f"q_c{code}": 0.70 + 0.001 * code for code in tables.CODES})
        names.update({f"fc_error_pct_c{code}": fc_error for code in tables.CODES})
        names.update(noise_uvrms=160.0, model_noise_uvrms=157.0, noise_error_pct=-1.9, model_q=0.705,
                     shape_error_db=0.9)
        (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in names.items()))


def test_numbers_keep_three_or_four_figures():
    assert tables.number(9.5390829) == "9.539"
    assert tables.number(192.96968) == "193"
    assert tables.number(-42.090137) == "-42.09"
    assert tables.number(0.70584394) == "0.7058"
    assert tables.number(0) == "0"
    assert tables.number(8190.67445) == "8191"


def test_spread_and_limit():
    assert tables.spread([("tt vdd=1.62", 9.539), ("tt vdd=1.98", 9.593)]) == "9.539 to 9.593"
    assert tables.spread([("tt", 2.0), ("tt", 2.0)]) == "2"
    assert tables.limit({"min": 7, "max": 13}) == "at least 7, at most 13"
    assert tables.limit({"max": 5, "stretch": True}) == "at most 5 (stretch)"


def test_trim_and_model_tables(tmp_path):
    write_model(tmp_path)
    figures = tables.model_figures(tmp_path)
    trim = tables.trim(figures)
    assert "   * - ss_rclow_hot\n     - 8\n     - 9\n" in trim
    assert "     - 0.7 to 0.707\n" in trim
    assert "     - +0.10\n" in tables.model(figures)


def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(tables.TableError, match="no such file"):
        tables.values(tmp_path)
    write_values(tmp_path, {"fc": [("tt", "nine")]})
    with pytest.raises(tables.TableError, match="not a number"):
        tables.values(tmp_path)
    with pytest.raises(tables.TableError):
        tables.model_figures(tmp_path)
    write_model(tmp_path)
    (tmp_path / "spec" / "model" / "tt" / "command.log").write_text("model_q = 0.7\n")
    with pytest.raises(tables.TableError, match="no fc_mhz_c0"):
        tables.trim(tables.model_figures(tmp_path))
    write_values(tmp_path, {"supply_term": [("tt", 0.5)]})
    with pytest.raises(tables.TableError, match="no supply term at ff_rchigh_hot"):
        tables.supply(tmp_path)
    (tmp_path / "report.json").write_text(json.dumps({"figures": {"heir_bias.area_um2": 1.0}}))
    with pytest.raises(tables.TableError, match="wiring_fF"):
        tables.core(tmp_path)


def test_every_row_needs_a_value(tmp_path):
    write_values(tmp_path, {"fc": [("tt vdd=1.62", 9.5)]})
    with pytest.raises(tables.TableError, match="has no value"):
        tables.characteristics({"heir_biquad": tmp_path})
