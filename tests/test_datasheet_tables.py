import importlib.util
import json
import re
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


SEARCHES = {
    # code, nearest code, search time (us), fc at the code (MHz), fc over in-phase, Q at 1.62 and 1.98 V
    "tt": (5, 4, 7.73459, 10.5737, 0.99542, 0.7055, 0.7067),
    "ss_rchigh_hot": (7, 6, 7.92992, 10.9836, 0.989364, 0.7121, 0.7084),
    "sf_rclow_cold": (2, 2, 7.63645, 10.1452, 0.998934, 0.7202, 0.7215),
    "ff_rchigh_cold": (6, 6, 7.93002, 10.3047, 0.993937, 0.6951, 0.6962),
    "fs_rclow_hot": (3, 3, 7.8, 9.8, 0.9917, 0.7031, 0.7172),
}


def write_search(run, searches=SEARCHES):
    write_values(run, {"trim_search": [(corner, search[3]) for corner, search in searches.items()],
                       "trim_search_mismatch": [("tt sample 1", 9.6)],
                       "trim_search_small_tone": [("tt tone_vpp=0.1", 9.4)]})
    for corner, (code, nearest, elapsed, fc, ratio, q_low, q_high) in searches.items():
        folder = run / "spec" / "trimsearch" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(
            f"tone_mhz = 10.3\ncode = {code}\nnearest_code = {nearest}\ncode_error = {code - nearest}\n"
            f"search_time_us = {elapsed}\nfc_trimmed_mhz = {fc}\nfc_over_inphase = {ratio}\n")
        for vdd, q in zip(tables.SUPPLIES, (q_low, q_high)):
            folder = run / "spec" / "ac" / f"{corner}_vdd_{vdd}"
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(f"supply_ua = 500\nfc_mhz = 9.6\nq = {q}\ngain_db = -0.08\n")


def search_table(run):
    return tables.search(run, tables.command_figures(run, "trimsearch"))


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
    figures = tables.command_figures(tmp_path, "model")
    trim = tables.trim(figures)
    assert "   * - fs_rclow_hot\n     - 8\n     - 9\n" in trim
    assert "     - 0.7 to 0.707\n" in trim
    assert "     - +0.10\n" in tables.model(figures)


def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(tables.TableError, match="no such file"):
        tables.values(tmp_path)
    write_values(tmp_path, {"fc": [("tt", "nine")]})
    with pytest.raises(tables.TableError, match="not a number"):
        tables.values(tmp_path)
    with pytest.raises(tables.TableError):
        tables.command_figures(tmp_path, "model")
    write_model(tmp_path)
    (tmp_path / "spec" / "model" / "tt" / "command.log").write_text("model_q = 0.7\n")
    with pytest.raises(tables.TableError, match="no fc_mhz_c0"):
        tables.trim(tables.command_figures(tmp_path, "model"))
    write_values(tmp_path, {"supply_term": [("tt", 0.5)]})
    missing = "ss_rchigh_hot, sf_rclow_cold, ff_rchigh_cold, fs_rclow_hot"
    with pytest.raises(tables.TableError, match=f"no supply term at {missing}"):
        tables.supply(tmp_path)
    (tmp_path / "report.json").write_text(json.dumps({"figures": {"heir_bias.area_um2": 1.0}}))
    with pytest.raises(tables.TableError, match="wiring_fF"):
        tables.core(tmp_path)


def test_every_row_needs_a_value(tmp_path):
    write_values(tmp_path, {"fc": [("tt vdd=1.62", 9.5)]})
    with pytest.raises(tables.TableError, match="has no value"):
        tables.characteristics({"heir_biquad": tmp_path})


def test_search_table(tmp_path):
    write_search(tmp_path)
    text = search_table(tmp_path)
    assert text.count("   * - ") == 6
    assert ("   * - tt\n     - 101\n     - 100\n     - 10.57\n     - 7.735\n     - 0.9954\n"
            "     - 0.7055 to 0.7067\n") in text
    # Q falls with the supply here, and the spread still reads from low to high
    assert ("   * - ss_rchigh_hot\n     - 111\n     - 110\n     - 10.98\n     - 7.93\n     - 0.9894\n"
            "     - 0.7084 to 0.7121\n") in text
    assert "   * - fs_rclow_hot\n     - 011\n     - 011\n     - 9.8\n" in text


def drop_corner(run):
    for path in sorted((run / "spec" / "trimsearch" / "fs_rclow_hot").iterdir()):
        path.unlink()
    (run / "spec" / "trimsearch" / "fs_rclow_hot").rmdir()


def failed_search(run):
    (run / "spec" / "trimsearch" / "sf_rclow_cold" / "command.log").write_text(
        "trimsearch: phase at the lowest frequency is 35.8 deg, not a band-pass lead\n")


def drop_log_line(run, corner, name):
    path = run / "spec" / "trimsearch" / corner / "command.log"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith(name)))


@pytest.mark.parametrize("damage, message", [
    (drop_corner, "fs_rclow_hot/command.log"),
    (failed_search, "sf_rclow_cold/command.log: no 'name = value' line"),
    (lambda run: drop_log_line(run, "tt", "search_time_us"), "trimsearch bench at tt: no search_time_us"),
    (lambda run: write_values(run, {"trim_search": [(corner, 10.0) for corner in SEARCHES
                                                    if corner != "ff_rchigh_cold"]}),
     "no trim_search value at ff_rchigh_cold"),
    (lambda run: write_values(run, {"fc": [("tt", 9.6)]}), "no trim_search values"),
    (lambda run: (run / "spec" / "ac" / "ff_rchigh_cold_vdd_1.98" / "post.log").unlink(),
     "ff_rchigh_cold_vdd_1.98/post.log"),
    (lambda run: (run / "spec" / "ac" / "tt_vdd_1.62" / "post.log").write_text("fc_mhz = 9.6\n"), "post.log: no q"),
    (lambda run: (run / "spec" / "ac" / "tt_vdd_1.62" / "post.log").write_text("q = n/a\n"), "is not a number"),
])
def test_search_table_refuses_a_missing_or_garbled_input(tmp_path, damage, message):
    write_search(tmp_path)
    damage(tmp_path)
    with pytest.raises(tables.TableError, match=re.escape(message)):
        search_table(tmp_path)


@pytest.mark.parametrize("name, value", [("code", 5.5), ("nearest_code", 8), ("code", -1)])
def test_search_table_refuses_a_code_out_of_range(tmp_path, name, value):
    searches = dict(SEARCHES)
    code, nearest, *rest = searches["ss_rchigh_hot"]
    searches["ss_rchigh_hot"] = (value, nearest, *rest) if name == "code" else (code, value, *rest)
    write_search(tmp_path, searches)
    with pytest.raises(tables.TableError, match=f"ss_rchigh_hot: {name} = {value:g} is not a trim code"):
        search_table(tmp_path)


def test_script_writes_every_table(tmp_path):
    run, core_run, out = tmp_path / "heir_biquad", tmp_path / "heir_core", tmp_path / "out"
    write_search(run)
    write_model(run)
    rows = {name: [("tt", 1.0)] for name in tables.config(tables.CONFIGS["heir_biquad"])}
    rows["supply_term"] = [(corner, 0.4) for corner in tables.CORNERS]
    rows["trim_search"] = [(corner, search[3]) for corner, search in SEARCHES.items()]
    write_values(run, rows)
    write_values(core_run, {name: [("tt", 1.0)] for name in tables.config(tables.CONFIGS["heir_core"])})
    figures = {f"{cell}.{name}": 1.0 for cell in tables.DRAWN for name in ("area_um2", "wiring_fF")}
    (core_run / "report.json").write_text(json.dumps({"figures": figures}))

    assert tables.main(["datasheet_tables.py", str(run), str(core_run), str(out)]) == 0
    assert sorted(path.name for path in out.iterdir()) == [
        "characteristics.rst", "core.rst", "model.rst", "search.rst", "supply.rst", "trim.rst"]
    text = (out / "search.rst").read_text()
    assert text.startswith(".. generated by doc/datasheet_tables.py")
    assert "   * - sf_rclow_cold\n     - 010\n     - 010\n     - 10.15\n" in text
