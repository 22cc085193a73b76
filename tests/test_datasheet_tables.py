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


def write_powerdown(run, logic_name="pd_logic_ff_105c_ua"):
    for corner in tables.CORNERS:
        for vdd in tables.SUPPLIES:
            folder = run / "spec" / "pd" / f"{corner}_vdd_{vdd}"
            folder.mkdir(parents=True)
            logic = 0.0004 if corner == "tt" else 0.9
            name = "pd_logic_tt_025c_ua" if corner == "tt" else logic_name
            analog = 0.01 * vdd
            (folder / "post.log").write_text(
                f"pd_analog_ua = {analog}\n{name} = {logic}\npd_current_ua = {analog + logic}\n"
                f"wake_iref_us = 0.9\nwake_vcm_us = 1.5\nwake_us = 1.5\n")


def write_psrr(run):
    for where in list(tables.CORNERS) + [f"tt_sample_{k}" for k in range(1, tables.SAMPLES + 1)]:
        folder = run / "spec" / "psrr" / where
        folder.mkdir(parents=True)
        base = 150.0 if "sample" not in where else 60.0 + int(where.split("_")[-1])
        (folder / "post.log").write_text(
            f"psrr_diff_db_100k = {base + 20}\npsrr_diff_db_1m = {base + 10}\npsrr_diff_db_10m = {base}\n"
            f"psrr_diff_db = {base}\npsrr_cm_db_1m = 19.7\n")


def write_slicer(run):
    for where in list(tables.CORNERS) + [f"tt_sample_{k}" for k in range(1, tables.SAMPLES + 1)]:
        folder = run / "spec" / "slicer" / where
        folder.mkdir(parents=True)
        offset = 0.0 if "sample" not in where else (1.0 if int(where.split("_")[-1]) % 2 else -1.0)
        (folder / "post.log").write_text(
            "delay_ns = 9.5\nhysteresis_mv = 25.1\ncin_on_ff = 196.7\ncin_off_ff = 196.6\n"
            f"cin_diff_pct = 0.01\ncurrent_on_ua = 27.3\ncurrent_off_ua = 0.0001\npreamp_ua = 21.9\n"
            f"offset_mv = {offset}\n")


def test_slicer_table(tmp_path):
    write_slicer(tmp_path)
    text = tables.slicer(tmp_path)
    assert "   * - sf_rclow_cold\n     - 9.5\n     - 25.1\n     - 196.7 / 196.6\n     - 0.01\n" in text
    # eight samples at +1 mV and eight at -1 mV
    assert "-1 to 1 mV, standard deviation 1.033 mV" in text
    (tmp_path / "spec" / "slicer" / "tt_sample_3" / "post.log").write_text("delay_ns = 9.5\n")
    with pytest.raises(tables.TableError, match="tt_sample_3/post.log: no offset_mv"):
        tables.slicer(tmp_path)


def test_powerdown_table(tmp_path):
    write_powerdown(tmp_path)
    text = tables.powerdown(tmp_path)
    assert text.count("   * - ") == 11
    assert "   * - tt\n     - 1.62\n     - 0.0162\n     - 0.0004 (tt_025c)\n     - 0.0166\n     - 1.5\n" in text
    assert "   * - fs_rclow_hot\n     - 1.98\n     - 0.0198\n     - 0.9 (ff_105c)\n     - 0.9198\n" in text


def test_powerdown_table_refuses(tmp_path):
    write_powerdown(tmp_path)
    (tmp_path / "spec" / "pd" / "sf_rclow_cold_vdd_1.98" / "post.log").write_text("pd_analog_ua = 0.1\n")
    with pytest.raises(tables.TableError, match="sf_rclow_cold_vdd_1.98/post.log: no pd_current_ua, wake_us"):
        tables.powerdown(tmp_path)
    (tmp_path / "spec" / "pd" / "sf_rclow_cold_vdd_1.98" / "post.log").unlink()
    with pytest.raises(tables.TableError):
        tables.powerdown(tmp_path)


def test_powerdown_table_needs_one_logic_part(tmp_path):
    write_powerdown(tmp_path, logic_name="pd_leakage_ua")
    with pytest.raises(tables.TableError, match="expected one pd_logic_ figure, found 0"):
        tables.powerdown(tmp_path)


def test_psrr_table(tmp_path):
    write_psrr(tmp_path)
    text = tables.psrr(tmp_path)
    assert "   * - ff_rchigh_cold\n     - 170\n     - 160\n     - 150\n     - 19.7\n" in text
    assert "   * - tt, 16 samples\n     - 81 to 96\n     - 71 to 86\n     - 61 to 76\n     - 19.7\n" in text
    (tmp_path / "spec" / "psrr" / "tt_sample_16" / "post.log").unlink()
    with pytest.raises(tables.TableError, match="tt_sample_16/post.log"):
        tables.psrr(tmp_path)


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


def test_characteristics_name_the_noise_bench_code(tmp_path):
    write_values(tmp_path, {name: [("tt", 1.0)] for name in tables.config(tables.CONFIGS["heir_biquad"])})
    text = tables.characteristics({"heir_biquad": tmp_path})
    assert "   * - Differential output noise, 1 kHz to 20 MHz, from .noise, trim code 100\n" in text
    assert text.count("trim code 100, trim code") == 0
    assert "within 9 to 11 MHz, the codes that the search or a static trim can settle on\n" in text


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
    write_powerdown(run)
    write_psrr(run)
    write_slicer(run)
    rows = {name: [("tt", 1.0)] for name in tables.config(tables.CONFIGS["heir_biquad"])}
    rows["supply_term"] = [(corner, 0.4) for corner in tables.CORNERS]
    rows["trim_search"] = [(corner, search[3]) for corner, search in SEARCHES.items()]
    write_values(run, rows)
    write_values(core_run, {name: [("tt", 1.0)] for name in tables.config(tables.CONFIGS["heir_core"])})
    figures = {f"{cell}.{name}": 1.0 for cell in tables.DRAWN for name in ("area_um2", "wiring_fF")}
    (core_run / "report.json").write_text(json.dumps({"figures": figures}))

    assert tables.main(["datasheet_tables.py", str(run), str(core_run), str(out)]) == 0
    assert sorted(path.name for path in out.iterdir()) == [
        "characteristics.rst", "core.rst", "model.rst", "powerdown.rst", "psrr.rst", "search.rst", "slicer.rst",
        "supply.rst", "trim.rst"]
    text = (out / "search.rst").read_text()
    assert text.startswith(".. generated by doc/datasheet_tables.py")
    assert "   * - sf_rclow_cold\n     - 010\n     - 010\n     - 10.15\n" in text
