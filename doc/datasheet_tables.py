#!/usr/bin/env python3
"""Datasheet tables of a sign-off run: python3 doc/datasheet_tables.py RUN CORE_RUN OUTDIR

RUN is the folder that `signoff run signoff/heir_biquad.toml` leaves and CORE_RUN the one of
`signoff run signoff/heir_core.toml`. Writes characteristics.rst, trim.rst, model.rst, supply.rst, search.rst,
powerdown.rst, psrr.rst, slicer.rst and core.rst.
"""

import csv
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

from heir_measure import MeasureError  # noqa: E402
from waves import read_assignments  # noqa: E402

CONFIGS = {"heir_biquad": ROOT / "signoff" / "heir_biquad.toml", "heir_core": ROOT / "signoff" / "heir_core.toml"}
CORNERS = ("tt", "ss_rchigh_hot", "sf_rclow_cold", "ff_rchigh_cold", "fs_rclow_hot")
CODES = range(8)
SUPPLIES = (1.62, 1.98)
SAMPLES = 16
PSRR_FIGURES = ("psrr_diff_db_100k", "psrr_diff_db_1m", "psrr_diff_db_10m", "psrr_cm_db_1m")
DRAWN = ("heir_bias", "heir_gm", "heir_cmfb")
# benches that tie the trim pins to one code, named beside their rows
FIXED_CODE = {"noise": "100"}
NETLISTS = {
    "heir_biquad": "extracted core",
    "heir_core": "extracted cell",
}


class TableError(Exception):
    pass


def config(path):
    """Rows of a configuration and of the files it includes, by name."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    rows = {}
    if "include" in data:
        rows.update(config(ROOT / data["include"]))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    found = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: '{entry.get('value')}' of row {entry.get('row')} is not a number") from None
            found.setdefault(entry["row"], []).append((entry["where"], value))
    if not found:
        raise TableError(f"{path}: no values")
    return found


def number(value):
    """Four significant figures, and whole numbers from 1000 up."""
    return f"{value:.0f}" if abs(value) >= 1000 else f"{value:.4g}"


def spread(entries):
    numbers = [value for _, value in entries]
    low, high = min(numbers), max(numbers)
    return number(low) if number(low) == number(high) else f"{number(low)} to {number(high)}"


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {number(row['min'])}")
    if "max" in row:
        parts.append(f"at most {number(row['max'])}")
    text = ", ".join(parts)
    return text + " (stretch)" if row.get("stretch") else text


def netlist(name, row):
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model against the extracted core"
    return NETLISTS[name]


def table(header, lines):
    """An RST list-table."""
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(out) + "\n"


def characteristics(runs):
    lines = []
    for name, run in runs.items():
        rows = config(CONFIGS[name])
        found = values(run)
        for row_name, row in rows.items():
            if row_name not in found:
                raise TableError(f"{run}: row {row_name} has no value")
            entries = found[row_name]
            # a mismatch row's typical is the spread of its samples at tt
            typical = [entry for entry in entries
                       if entry[0].split()[0] == "tt" and ("samples" in row or "sample" not in entry[0])]
            numbers = [value for _, value in entries]
            samples = f", {row['samples']} samples" if "samples" in row else ""
            bench = row["figure"].split(".")[0]
            code = f", trim code {FIXED_CODE[bench]}" if bench in FIXED_CODE else ""
            lines.append([row["about"] + code + samples, row.get("unit", ""), number(min(numbers)),
                          spread(typical) if typical else "", number(max(numbers)), limit(row),
                          netlist(name, row)])
    header = ["Parameter", "Unit", "Min", "Typ (tt)", "Max", "Limit", "Netlist"]
    return table(header, lines)


def assignments(path):
    try:
        return read_assignments(path)
    except MeasureError as error:
        raise TableError(str(error)) from None


def command_figures(run, bench):
    return {corner: assignments(run / "spec" / bench / corner / "command.log") for corner in CORNERS}


def need(figures, corner, name, bench="model"):
    if name not in figures[corner]:
        raise TableError(f"{bench} bench at {corner}: no {name}")
    return figures[corner][name]


def trim(figures):
    lines = [[corner] + [number(need(figures, corner, f"fc_mhz_c{code}")) for code in CODES]
             + [f"{number(min(need(figures, corner, f'q_c{code}') for code in CODES))} to "
                f"{number(max(need(figures, corner, f'q_c{code}') for code in CODES))}"]
             for corner in CORNERS]
    return table(["Corner"] + [f"{code:03b}" for code in CODES] + ["Q"], lines)


def model(figures):
    lines = [[corner] + [f"{need(figures, corner, f'fc_error_pct_c{code}'):+.2f}" for code in CODES]
             + [number(need(figures, corner, "noise_uvrms")), number(need(figures, corner, "model_noise_uvrms")),
                f"{need(figures, corner, 'noise_error_pct'):+.1f}", number(need(figures, corner, "model_q")),
                number(need(figures, corner, "shape_error_db"))]
             for corner in CORNERS]
    header = (["Corner"] + [f"fc {code:03b} (%)" for code in CODES]
              + ["Noise, transistors (uV)", "Noise, model (uV)", "Noise error (%)", "Model Q",
                 "Shape error (dB)"])
    return table(header, lines)


def supply(run):
    found = values(run)
    if "supply_term" not in found:
        raise TableError(f"{run}: no supply_term values")
    by_corner = dict(found["supply_term"])
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise TableError(f"{run}: no supply term at {', '.join(missing)}")
    return table(["Corner", "Supply term (%)"], [[corner, number(by_corner[corner])] for corner in CORNERS])


def ac_q(run):
    """Q at trim code 100 from the ac bench's runs at both supplies of every corner."""
    found = {}
    for corner in CORNERS:
        for vdd in SUPPLIES:
            path = run / "spec" / "ac" / f"{corner}_vdd_{vdd}" / "post.log"
            figures = assignments(path)
            if "q" not in figures:
                raise TableError(f"{path}: no q")
            found.setdefault(corner, []).append((f"{corner} vdd={vdd}", figures["q"]))
    return found


def trim_code(figures, corner, name):
    value = need(figures, corner, name, "trimsearch")
    if not value.is_integer() or not 0 <= value <= 7:
        raise TableError(f"trimsearch bench at {corner}: {name} = {value:g} is not a trim code")
    return f"{int(value):03b}"


def search(run, figures):
    found = values(run)
    if "trim_search" not in found:
        raise TableError(f"{run}: no trim_search values")
    trimmed = {where: value for where, value in found["trim_search"]}
    missing = [corner for corner in CORNERS if corner not in trimmed]
    if missing:
        raise TableError(f"{run}: no trim_search value at {', '.join(missing)}")
    q = ac_q(run)
    lines = [[corner, trim_code(figures, corner, "code"), trim_code(figures, corner, "nearest_code"),
              number(trimmed[corner]), number(need(figures, corner, "search_time_us", "trimsearch")),
              number(need(figures, corner, "fc_over_inphase", "trimsearch")), spread(q[corner])]
             for corner in CORNERS]
    header = ["Corner", "Code found", "Code nearest 10 MHz", "fc at the code found (MHz)", "Search time (us)",
              "fc over the in-phase frequency", "Q at code 100, 1.62 and 1.98 V"]
    return table(header, lines)


def post_figures(path, names):
    figures = assignments(path)
    missing = [name for name in names if name not in figures]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)}")
    return figures


def powerdown(run):
    """Power-down current with its two parts, and the wake, at both supplies of every corner."""
    lines = []
    for corner in CORNERS:
        for vdd in SUPPLIES:
            path = run / "spec" / "pd" / f"{corner}_vdd_{vdd}" / "post.log"
            figures = post_figures(path, ("pd_analog_ua", "pd_current_ua", "wake_us"))
            logic = [name for name in figures if name.startswith("pd_logic_")]
            if len(logic) != 1:
                raise TableError(f"{path}: expected one pd_logic_ figure, found {len(logic)}")
            library = logic[0][len("pd_logic_"):-len("_ua")]
            lines.append([corner, f"{vdd:.2f}", number(figures["pd_analog_ua"]),
                          f"{number(figures[logic[0]])} ({library})", number(figures["pd_current_ua"]),
                          number(figures["wake_us"])])
    header = ["Corner", "Supply (V)", "Transistors (uA)", "Logic (uA, library)", "Total (uA)", "Wake (us)"]
    return table(header, lines)


def psrr(run):
    """Supply rejection at every corner, and its spread over the samples at tt."""
    lines = []
    for corner in CORNERS:
        figures = post_figures(run / "spec" / "psrr" / corner / "post.log", PSRR_FIGURES)
        lines.append([corner] + [number(figures[name]) for name in PSRR_FIGURES])
    samples = [post_figures(run / "spec" / "psrr" / f"tt_sample_{k}" / "post.log", PSRR_FIGURES)
               for k in range(1, SAMPLES + 1)]
    lines.append([f"tt, {SAMPLES} samples"] + [spread([("", sample[name]) for sample in samples])
                                               for name in PSRR_FIGURES])
    header = ["Corner", "Differential, 100 kHz (dB)", "Differential, 1 MHz (dB)", "Differential, 10 MHz (dB)",
              "Common mode, 1 MHz (dB)"]
    return table(header, lines)


SLICER_FIGURES = ("delay_ns", "hysteresis_mv", "cin_on_ff", "cin_off_ff", "cin_diff_pct", "current_on_ua",
                  "current_off_ua", "preamp_ua")


def slicer(run):
    """The slicer at every corner, and its offset over the samples at tt."""
    lines = []
    for corner in CORNERS:
        figures = post_figures(run / "spec" / "slicer" / corner / "post.log", SLICER_FIGURES)
        lines.append([corner, number(figures["delay_ns"]), number(figures["hysteresis_mv"]),
                      f"{number(figures['cin_on_ff'])} / {number(figures['cin_off_ff'])}",
                      number(figures["cin_diff_pct"]),
                      f"{number(figures['current_on_ua'])} / {number(figures['current_off_ua'])}",
                      number(figures["preamp_ua"])])
    offsets = [post_figures(run / "spec" / "slicer" / f"tt_sample_{k}" / "post.log", ("offset_mv",))["offset_mv"]
               for k in range(1, SAMPLES + 1)]
    mean = sum(offsets) / len(offsets)
    sigma = (sum((value - mean) ** 2 for value in offsets) / (len(offsets) - 1)) ** 0.5
    header = ["Corner", "Delay (ns)", "Hysteresis (mV)", "Input capacitance on / off (fF)",
              "On/off difference (% of C1)", "Current running / off (uA)", "Preamplifier (uA)"]
    text = table(header, lines)
    return text + (f"\nInput offset over {SAMPLES} samples at tt: {number(min(offsets))} to "
                   f"{number(max(offsets))} mV, standard deviation {number(sigma)} mV.\n")


def core(run):
    path = run / "report.json"
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    figures = json.loads(path.read_text()).get("figures", {})
    lines = []
    for cell in DRAWN:
        for name in ("area_um2", "wiring_fF"):
            if f"{cell}.{name}" not in figures:
                raise TableError(f"{path}: no figure {cell}.{name}")
        lines.append([cell, number(figures[f"{cell}.area_um2"]), number(figures[f"{cell}.wiring_fF"])])
    return table(["Cell", "Area (um2)", "Wiring capacitance (fF)"], lines)


def main(argv):
    if len(argv) != 4:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    run, core_run, outdir = Path(argv[1]), Path(argv[2]), Path(argv[3])
    note = (f".. generated by doc/datasheet_tables.py from the signoff runs in {argv[1]} and {argv[2]};"
            " do not edit\n\n")
    try:
        figures = command_figures(run, "model")
        texts = {
            "characteristics.rst": characteristics({"heir_biquad": run, "heir_core": core_run}),
            "trim.rst": trim(figures),
            "model.rst": model(figures),
            "supply.rst": supply(run),
            "search.rst": search(run, command_figures(run, "trimsearch")),
            "powerdown.rst": powerdown(run),
            "psrr.rst": psrr(run),
            "slicer.rst": slicer(run),
            "core.rst": core(core_run),
        }
    except TableError as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    outdir.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (outdir / name).write_text(note + text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
