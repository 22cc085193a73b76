#!/usr/bin/env python3
"""Stock OpenROAD flow on the search logic, then OpenSTA at the slow and fast libraries, and
the routed logic's leakage against the committed flow/leakage.txt."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import leakage  # noqa: E402

FLOW_SCRIPT = ROOT / "flow" / "run.sh"
CONFIG = ROOT / "flow" / "config.mk"
WORK_HOME = ROOT / "build" / "flow"
DESIGN = "heir_trim_search"
LIBRARIES = ("slow", "fast")
FLOW_VARIABLES = ("SLOW_LIB_FILES", "FAST_LIB_FILES", "SDC_FILE", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def flow_variables(text):
    """NAME: value lines from the flow's print- targets."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"([A-Z_][A-Z0-9_]*): ?(.*)", line)
        if not match:
            raise ReportError(f"unexpected line from the flow's make: {line!r}")
        values[match.group(1)] = match.group(2).strip()
    missing = [name for name in FLOW_VARIABLES if not values.get(name)]
    if missing:
        raise ReportError(f"the flow does not set {', '.join(missing)}")
    return values


def worst_slack(text, check):
    """The one 'worst slack max|min X' line of report_worst_slack, in ns."""
    lines = [line for line in text.splitlines() if line.startswith(f"worst slack {check}")]
    if len(lines) != 1:
        raise ReportError(f"expected one 'worst slack {check}' line, found {len(lines)}")
    match = re.fullmatch(rf"worst slack {check} ({NUMBER})", lines[0].strip())
    if not match:
        raise ReportError(f"unreadable slack: {lines[0]!r}")
    value = float(match.group(1))
    if not math.isfinite(value):
        raise ReportError(f"slack is not finite: {lines[0]!r}")
    return value


sta_problems = leakage.sta_problems


def route_violations(report):
    """Markers in the detailed router's DRC report; an empty report has none."""
    count = 0
    boxes = 0
    for number, line in enumerate(report.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if not line.partition(":")[2].strip():
                raise ReportError(f"line {number}: violation without a type")
            if count != boxes:
                raise ReportError(f"line {number}: violation before the last one's bbox")
            count += 1
        elif count and re.match(r"\s+bbox\s*=\s*\(", line):
            boxes += 1
        elif count and re.match(r"\s+(srcs|comment):", line):
            pass
        else:
            raise ReportError(f"line {number}: unexpected line {line!r}")
    if count != boxes:
        raise ReportError("last violation has no bbox")
    return count


def last_count(log, pattern, what):
    """The last count that a repeated log line gives; the flow checks again after each repair."""
    counts = re.findall(pattern, log, re.MULTILINE)
    if not counts:
        raise ReportError(f"no {what} line in the log")
    return int(counts[-1])


def router_violations(log):
    return last_count(log, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", "router violation")


def antenna_violations(log):
    return last_count(log, r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", "antenna")


def design_size(report):
    """Standard cells (fill excluded, taps and buffers in) and areas from 6_report.json."""
    try:
        metrics = json.loads(report)
    except json.JSONDecodeError as error:
        raise ReportError(f"unreadable metrics: {error}") from None
    keys = {
        "cell_count": "finish__design__instance__count__stdcell",
        "cell_area_um2": "finish__design__instance__area__stdcell",
        "core_area_um2": "finish__design__core__area",
        "die_area_um2": "finish__design__die__area",
    }
    figures = {}
    for figure, key in keys.items():
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReportError(f"metrics have no number for {key}")
        if value <= 0:
            raise ReportError(f"{key} is {value}")
        figures[figure] = value
    if figures["cell_count"] != int(figures["cell_count"]):
        raise ReportError("cell count is not a whole number")
    figures["cell_count"] = int(figures["cell_count"])
    return figures


def sta_script(library, netlist, spef, sdc):
    return f"""read_liberty {library}
read_verilog {netlist}
link_design {DESIGN}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
set_cmd_units -time ns
check_setup -verbose
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


def run_sta(name, library, variables, work):
    results = Path(variables["RESULTS_DIR"])
    netlist = results / "6_final.v"
    spef = results / "6_final.spef"
    for path in (Path(library), netlist, spef, Path(variables["SDC_FILE"])):
        if not path.is_file():
            raise ReportError(f"{path} is missing")
    script = work / f"sta_{name}.tcl"
    script.write_text(sta_script(library, netlist, spef, variables["SDC_FILE"]))
    text = leakage.run_sta(script, work / f"sta_{name}.log", f"sta at the {name} library", ReportError)
    return worst_slack(text, "max"), worst_slack(text, "min")


def leakage_figures(netlist, work, committed=leakage.OUTPUT):
    """The routed netlist's leakage, and its largest drift from the committed figures."""
    old = leakage.read_figures(read(committed), committed.name)
    values = leakage.measure(netlist, work)
    return {**values, "leak_drift_pct": leakage.drift_pct(values, old)}


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def main():
    if not os.environ.get("FLOW_HOME"):
        print("flow: FLOW_HOME is not set", file=sys.stderr)
        return 1
    if not os.environ.get("SIGNOFF_DIR"):
        print("flow: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    work = Path(os.environ["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)

    flow_log = work / "flow.log"
    with open(flow_log, "w") as log:
        result = subprocess.run([str(FLOW_SCRIPT)], stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
    if result.returncode != 0:
        print(f"flow: the flow exited with {result.returncode}, see {flow_log}", file=sys.stderr)
        return 1

    query = subprocess.run(
        ["make", "--no-print-directory", "-s", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
         f"WORK_HOME={WORK_HOME}", *(f"print-{name}" for name in FLOW_VARIABLES)],
        capture_output=True, text=True)
    try:
        if query.returncode != 0:
            raise ReportError(f"make print- exited with {query.returncode}: {query.stderr.strip()}")
        variables = flow_variables(query.stdout)

        figures = {}
        for name in LIBRARIES:
            libraries = variables[f"{name.upper()}_LIB_FILES"].split()
            if len(libraries) != 1:
                raise ReportError(f"expected one {name} library, the flow has {libraries}")
            setup, hold = run_sta(name, libraries[0], variables, work)
            figures[f"setup_slack_{name}_ns"] = setup
            figures[f"hold_slack_{name}_ns"] = hold

        reports = Path(variables["REPORTS_DIR"])
        logs = Path(variables["LOG_DIR"])
        route_log = read(logs / "5_2_route.log")
        drc = route_violations(read(reports / "5_route_drc.rpt"))
        routed = router_violations(route_log)
        if drc != routed:
            raise ReportError(f"the DRC report lists {drc} violations, the router's log {routed}")
        figures["route_drc_violations"] = drc
        figures["antenna_violations"] = antenna_violations(route_log)
        figures.update(design_size(read(logs / "6_report.json")))

        figures.update(leakage_figures(Path(variables["RESULTS_DIR"]) / "6_final.v", work / "leakage"))
    except (ReportError, leakage.LeakageError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.5g}" if name.startswith("leak_") else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
