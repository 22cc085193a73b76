#!/usr/bin/env python3
"""Search logic bench: heir_trim_search around the real-number model at the parameters of
every corner of the run, then its reset test, both in Icarus."""

import argparse
from concurrent.futures import ThreadPoolExecutor
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

sys.path.insert(0, str(ROOT / "benches"))

import model_params as mp  # noqa: E402
from heir_measure import MeasureError  # noqa: E402
from model import BenchError, run  # noqa: E402

LIMITS = ROOT / "signoff" / "heir_biquad.limits.toml"
PARAMS = ROOT / "model" / "params"
LOGIC = [ROOT / "rtl" / "heir_trim_search.sv"]
BENCH_SOURCES = [ROOT / "model" / "heir_biquad.sv"] + LOGIC + [
    ROOT / "tb" / f"{name}.sv" for name in ("heir_trim_search_tb", "heir_slicer_model", "heir_arbiter_model")]
RESET_SOURCES = LOGIC + [ROOT / "tb" / "heir_trim_search_reset_tb.sv"]
BENCH_TOP = "heir_trim_search_tb"
RESET_TOP = "heir_trim_search_reset_tb"
BENCH_FIGURES = ("tones", "checks", "cycles_to_done", "worst_edge_error_ps", "pd_runs", "pd_restarts", "pd_kept",
                 "cycles_after_wake", "failures")
SUMMED = ("tones", "checks", "pd_runs", "pd_restarts", "pd_kept", "failures")
WORST = ("cycles_to_done", "cycles_after_wake", "worst_edge_error_ps")
RESET_FIGURES = ("reset_checks", "unknown_outputs")
MEASURED = ("worst_edge_error_ps",)
PROBLEM = re.compile(r"^\s*(error|warning|fatal)\s*:", re.IGNORECASE | re.MULTILINE)
COUNT = re.compile(r"^(\w+) = (\S*)\s*$")


def parse_figures(text, names, source):
    """Figures 'name = value' that a testbench printed, each exactly once; every name but
    those in MEASURED is a count."""
    figures = {}
    for line in text.splitlines():
        match = COUNT.match(line)
        if not match or match.group(1) not in names:
            continue
        name, token = match.groups()
        if name in figures:
            raise BenchError(f"{source}: {name} printed twice")
        if name in MEASURED and re.fullmatch(r"\d+(\.\d*)?", token):
            figures[name] = float(token)
        elif name not in MEASURED and re.fullmatch(r"\d+", token):
            figures[name] = int(token)
        else:
            raise BenchError(f"{source}: {name} = '{token}' is not a {'value' if name in MEASURED else 'count'}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{source}: no {', '.join(missing)}")
    return figures


def report_lines(text, prefix, count, name, source, each=True):
    """The testbench's own lines behind a count: one a count, or with each false at least
    one, and none for zero."""
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if (len(lines) != count) if each else ((count == 0) != (not lines) or len(lines) > count):
        raise BenchError(f"{source}: {name} = {count} with {len(lines)} '{prefix}' lines")
    return lines


def check_counts(counts, source):
    """Every part of the bench ran, and every pd run ended one way or the other."""
    if counts["tones"] == 0 or counts["checks"] == 0 or counts["pd_runs"] == 0:
        raise BenchError(f"{source}: nothing was checked")
    if counts["pd_restarts"] + counts["pd_kept"] != counts["pd_runs"]:
        raise BenchError(f"{source}: {counts['pd_runs']} pd runs, {counts['pd_restarts']} restarted and "
                         f"{counts['pd_kept']} kept")


def corners(limits=LIMITS):
    try:
        with open(limits, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{limits}: {error}") from None
    names = [corner.get("name") for corner in config.get("corner", [])]
    if not names or not all(names):
        raise BenchError(f"{limits}: no named corners")
    return names


def simulate(work, name, top, sources, arguments=()):
    binary = work / name
    compile_log = work / f"{name}.compile.log"
    text = run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(binary)] + [str(source) for source in sources],
               compile_log, work)
    if text.strip():
        raise BenchError(f"iverilog printed warnings, see {compile_log}")
    log = work / f"{name}.log"
    text = run(["vvp", "-n", binary.name] + list(arguments), log, work)
    if PROBLEM.search(text):
        raise BenchError(f"the testbench reported a problem, see {log}")
    return text, log


def bench_at(work, corner, params_dir):
    params = params_dir / f"{corner}.svh"
    try:
        mp.read_params(params)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    text, log = simulate(work, f"logic_{corner}", BENCH_TOP, [params] + BENCH_SOURCES, [f"+corner={corner}"])
    counts = parse_figures(text, BENCH_FIGURES, log)
    failed = report_lines(text, "fail:", counts["failures"], "failures", log)
    check_counts(counts, log)
    return counts, failed


def reset_test(work):
    text, log = simulate(work, "logic_reset", RESET_TOP, RESET_SOURCES)
    counts = parse_figures(text, RESET_FIGURES, log)
    unknown = report_lines(text, "unknown:", counts["unknown_outputs"], "unknown_outputs", log, each=False)
    if counts["reset_checks"] == 0:
        raise BenchError(f"{log}: nothing was checked")
    return counts, unknown


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path, default=PARAMS, help="folder of the corners' parameter files")
    parser.add_argument("--corners", help="comma-separated corners, default every corner of the run")
    args = parser.parse_args(argv)
    if not os.environ.get("SIGNOFF_DIR"):
        print("logic: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    work = Path(os.environ["SIGNOFF_DIR"])

    try:
        work.mkdir(parents=True, exist_ok=True)
        names = args.corners.split(",") if args.corners else corners()
        totals = {name: 0 for name in BENCH_FIGURES}
        lines = []
        # the corners and the reset test are separate Icarus runs, so they run side by side
        with ThreadPoolExecutor(max_workers=len(names) + 1) as pool:
            runs = [pool.submit(bench_at, work, corner, args.params.resolve()) for corner in names]
            reset_run = pool.submit(reset_test, work)
            results = [run.result() for run in runs]
            reset, unknown = reset_run.result()
        for counts, failed in results:
            for name in SUMMED:
                totals[name] += counts[name]
            for name in WORST:
                totals[name] = max(totals[name], counts[name])
            lines += failed
        lines += unknown
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    print(f"corners = {len(names)}")
    for name, value in totals.items():
        print(f"{name} = {value:g}")
    print(f"reset_checks = {reset['reset_checks']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
