#!/usr/bin/env python3
"""Datasheet curves of a sign-off run: python3 doc/plot_datasheet.py RUN OUTDIR"""

import argparse
import itertools
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))

import heir_measure as hm  # noqa: E402
from heir_measure import MeasureError  # noqa: E402
from search import rising_edges  # noqa: E402
from waves import read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_rchigh_hot", "sf_rclow_cold", "ff_rchigh_cold", "fs_rclow_hot")
SUPPLIES = ((1.62, "-"), (1.98, "--"))
TRIM_CORNER = "tt"
TRIM_CODES = range(8)
SEARCH_CORNER = "tt"
SEARCH_PINS = ("v(trim2)", "v(trim1)", "v(trim0)")
SEARCH_CLOCKS = {"v(ref_clk)": "ref_clk, reference tone", "v(xdut.xcore.node1_clk)": "node1_clk, node 1"}
SEARCH_PERIODS = 3
SEARCH_RAISE = 2.2
NOISE_BAND = (1e3, 20e6)
RESPONSE_SPAN = (1e5, 1e8)
DRAWN = ("heir_bias", "heir_gm", "heir_cmfb")
BENCHES = ("ac", "trim", "noise", "startup", "trimsearch")
MAX_BYTES = 150_000
SIZE = (7.0, 4.6)
DPI = 100
SAMPLE = re.compile(r"_sample_\d+$")
CELL_LINE = re.compile(r"^\* (heir_\w+)(, extracted by Magic)?\s*$")
SUPPLY_SUFFIX = re.compile(r"^(.+)_vdd_(\d+(?:\.\d+)?)$")


class PlotError(Exception):
    pass


# reading

def folder(path):
    if not path.is_dir():
        raise PlotError(f"{path}: no such folder")
    return path


def waves(path, names):
    """Vectors of a wrdata file, each checked to be there and to be complex or real as named."""
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    data = read_wrdata(path)
    for name, complex_ in names.items():
        if name not in data:
            raise PlotError(f"{path}: no vector {name} among {', '.join(data)}")
        if complex_ != (data[name].dtype.kind == "c"):
            raise PlotError(f"{path}: vector {name} should be {'complex' if complex_ else 'real'}")
    return [data[name] for name in names]


def cells(run_folder):
    """Cell name -> True where the bench ran the cell's extracted netlist."""
    path = run_folder / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path}: no such file, so the netlist of the run is unknown")
    found = {}
    for line in path.read_text().splitlines():
        match = CELL_LINE.match(line)
        if match:
            found[match.group(1)] = bool(match.group(2))
    if not found:
        raise PlotError(f"{path}: no '* heir_...' cell line")
    return found


def netlist(folders):
    found = cells(folders[0])
    for path in folders[1:]:
        if cells(path) != found:
            raise PlotError(f"{path}: ran on other netlists than {folders[0]}")
    extracted = [name for name in found if found[name]]
    schematic = [name for name in found if not found[name]]
    if not extracted:
        return "schematic netlists"
    parts = [f"{', '.join(extracted)} from layout"]
    if schematic:
        parts.append(f"{', '.join(schematic)} from schematic")
    text = "; ".join(parts)
    if set(extracted) == set(DRAWN) & set(found):
        return f"extracted core ({text})"
    return text


def corners(bench_folder):
    """The run folders of one bench, mismatch samples left out."""
    found = sorted(path for path in folder(bench_folder).iterdir()
                   if path.is_dir() and not SAMPLE.search(path.name))
    if not found:
        raise PlotError(f"{bench_folder}: no corner folder")
    return sorted(found, key=lambda path: not path.name.startswith("tt"))


def measured(path, function, *args):
    try:
        return function(*args)
    except MeasureError as error:
        raise PlotError(f"{path}: {error}") from None


def supply_name(name):
    match = SUPPLY_SUFFIX.match(name)
    return f"{match.group(1)}, {match.group(2)} V" if match else name


def decibels(h):
    return 20 * np.log10(np.maximum(np.abs(h), 1e-12))


def load_response(spec):
    curves = []
    for corner in CORNERS:
        for vdd, style in SUPPLIES:
            path = folder(spec / "ac" / f"{corner}_vdd_{vdd}") / "ac.txt"
            freq, h = waves(path, {"frequency": False, "h": True})
            fc = measured(path, hm.corner_frequency, freq, h)
            curves.append((corner, vdd, style, freq, h, fc, path.parent))
    return curves


def load_trim(spec):
    base = folder(spec / "trim" / TRIM_CORNER)
    curves = []
    for code in TRIM_CODES:
        path = base / f"trim_c{code}.txt"
        freq, h = waves(path, {"frequency": False, "h": True})
        curves.append((code, freq, h, measured(path, hm.corner_frequency, freq, h)))
    return curves, base


def noise_band(path, freq):
    """The rms band, cut to the data where the sweep's last point falls short of 20 MHz.

    A decade sweep ends on its own grid (19.95 MHz at 20 points a decade), so up to one
    step is allowed missing at either end; more than that is refused.
    """
    low, high = NOISE_BAND
    if freq[0] * freq[0] / freq[1] > low or freq[-1] * freq[-1] / freq[-2] < high:
        raise PlotError(f"{path}: data from {freq[0]:.4g} to {freq[-1]:.4g} Hz does not cover "
                        f"{low:.4g} to {high:.4g} Hz")
    return max(low, freq[0]), min(high, freq[-1])


def load_noise(spec):
    runs = []
    for path in corners(spec / "noise"):
        file = path / "noise_density.txt"
        freq, density = waves(file, {"frequency": False, "onoise_spectrum": False})
        total = measured(file, hm.integrated_noise, freq, density, *noise_band(file, freq))
        runs.append((path, freq, density, total))
    typical = [run for run in runs if run[0].name == "tt" or run[0].name.startswith("tt_vdd_")]
    if not typical:
        raise PlotError(f"{spec / 'noise'}: no tt folder")
    worst = max(runs, key=lambda run: run[3])
    return typical + ([] if any(run is worst for run in typical) else [worst]), worst


def load_startup(spec):
    runs = []
    for path in corners(spec / "startup"):
        time, vdd, iref = waves(path / "startup.txt", {"time": False, "vdd": False, "iref": False})
        runs.append((path, time, vdd, iref))
    return runs


def logic(x, vdd):
    """1 where x is above half of the supply at the same instant."""
    return (x > vdd / 2).astype(int)


def load_search(spec, bench="trimsearch"):
    base = folder(spec / bench / SEARCH_CORNER)
    path = base / "search.txt"
    names = ("time", "v(vdd)", "v(done)", "v(th)") + SEARCH_PINS + tuple(SEARCH_CLOCKS)
    wave = dict(zip(names, waves(path, dict.fromkeys(names, False))))
    time, vdd = wave["time"], wave["v(vdd)"]
    code = np.zeros(time.size, dtype=int)
    for pin in SEARCH_PINS:
        code = 2 * code + logic(wave[pin], vdd)
    half, done = logic(wave["v(th)"], vdd), logic(wave["v(done)"], vdd)

    risen = np.flatnonzero(done)
    if risen.size == 0:
        raise PlotError(f"{path}: done never rises")
    t_done = time[risen[0]]

    # the last trial is the last stretch with the half unit in and one code on the pins
    state = np.where(half == 1, code, -1)
    trial = np.flatnonzero(state >= 0)
    if trial.size == 0:
        raise PlotError(f"{path}: the half unit is never in, so there is no trial")
    changes = np.flatnonzero(state[:trial[-1] + 1] != state[trial[-1]])
    start = time[changes[-1] + 1] if changes.size else time[0]
    stop = time[trial[-1]]

    # the window closes half a period before the trial ends, clear of the slicers' release at done
    edges = measured(path, rising_edges, time, wave["v(ref_clk)"] - vdd / 2, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size >= 2:
        edges = edges[edges <= stop - np.median(np.diff(edges)) / 2]
    if edges.size < SEARCH_PERIODS + 1:
        raise PlotError(f"{path}: {edges.size} ref_clk edges in the last trial, from {start * 1e6:.4g} to "
                        f"{stop * 1e6:.4g} us, fewer than {SEARCH_PERIODS + 1}")
    edges = edges[-SEARCH_PERIODS - 1:]
    period = float(np.median(np.diff(edges)))
    window = (edges[0] - period / 4, edges[-1] + period / 4)
    clocks = [(label, wave[name]) for name, label in SEARCH_CLOCKS.items()]
    return {"time": time, "code": code, "half": wave["v(th)"], "done": wave["v(done)"], "t_done": t_done,
            "found": int(code[-1]), "trial": int(state[trial[-1]]), "window": window, "edges": edges, "clocks": clocks,
            "folder": base}


# drawing

def figure(title, caption, rows=1, shared=True):
    fig, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=shared, squeeze=False)
    fig.suptitle(title, fontsize=11)
    text = "\n".join(textwrap.fill(line, 120) for line in caption)
    fig.text(0.01, 0.01, text, fontsize=7.5, color="0.3", va="bottom")
    return fig, axes[:, 0]


def finish(fig, path):
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    size = path.stat().st_size
    if size > MAX_BYTES:
        path.unlink()
        raise PlotError(f"{path}: {size} bytes, over the {MAX_BYTES} allowed")
    print(f"wrote {path} ({size / 1000:.0f} kB)")


def response_axis(axis):
    axis.set_xscale("log")
    axis.set_xlim(*RESPONSE_SPAN)
    axis.set_ylim(-45, 5)
    axis.axhline(-3, color="0.4", linewidth=0.8, linestyle=":")
    axis.annotate("-3 dB", (RESPONSE_SPAN[0], -3), xytext=(4, 3), textcoords="offset points",
                  fontsize=8, color="0.3")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Differential gain (dB)")
    axis.grid(True, which="major", alpha=0.5)
    axis.grid(True, which="minor", alpha=0.2)


def in_span(freq, values):
    keep = (freq >= RESPONSE_SPAN[0] * 0.999) & (freq <= RESPONSE_SPAN[1] * 1.001)
    return freq[keep], values[keep]


def draw_response(curves, caption, path):
    fig, (axis,) = figure("Differential response at the five corners, trim 100", caption)
    colours = dict(zip(CORNERS, plt.get_cmap("tab10").colors))
    for corner, vdd, style, freq, h, fc, _ in curves:
        axis.plot(*in_span(freq, decibels(h)), style, color=colours[corner], linewidth=1.2,
                  label=f"{corner}, {vdd} V, fc {fc / 1e6:.2f} MHz")
    response_axis(axis)
    axis.legend(fontsize=7, loc="lower left", ncol=2)
    finish(fig, path)


def draw_trim(curves, caption, path):
    fig, (axis,) = figure(f"Differential response at every trim code, {TRIM_CORNER}", caption)
    colours = plt.get_cmap("viridis")(np.linspace(0, 0.9, len(curves)))
    for (code, freq, h, fc), colour in zip(curves, colours):
        axis.plot(*in_span(freq, decibels(h)), color=colour, linewidth=1.2,
                  label=f"{code:03b}, fc {fc / 1e6:.2f} MHz")
    response_axis(axis)
    axis.legend(fontsize=7.5, loc="lower left", ncol=2, title="trim2 trim1 trim0", title_fontsize=7.5)
    finish(fig, path)


def draw_noise(runs, worst, caption, path):
    fig, (axis,) = figure("Differential output noise density", caption)
    for path_, freq, density, total in runs:
        note = ", highest" if path_ is worst[0] else ""
        axis.plot(freq, density * 1e9, linewidth=1.2,
                  label=f"{supply_name(path_.name)}, {total * 1e6:.0f} uV rms{note}")
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.yaxis.set_major_locator(matplotlib.ticker.LogLocator(subs=(1, 2, 5)))
    axis.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_xlim(*NOISE_BAND)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Output noise (nV/sqrt(Hz))")
    axis.grid(True, which="major", alpha=0.5)
    axis.grid(True, which="minor", alpha=0.2)
    axis.legend(fontsize=8, loc="lower left", title="rms over 1 kHz to 20 MHz", title_fontsize=8)
    finish(fig, path)


def draw_startup(runs, caption, path):
    fig, (top, bottom) = figure("Bias core start-up on a 10 us supply ramp", caption, rows=2)
    colours = itertools.cycle(plt.get_cmap("tab10").colors)
    for (path_, time, vdd, iref), colour in zip(runs, colours):
        top.plot(time * 1e6, vdd, color=colour, linewidth=1.1)
        bottom.plot(time * 1e6, iref * 1e6, color=colour, linewidth=1.1, label=path_.name)
    top.set_ylabel("Supply (V)")
    bottom.set_ylabel("Reference current (uA)")
    bottom.set_xlabel("Time (us)")
    bottom.set_xlim(0, max(run[1][-1] for run in runs) * 1e6)
    for axis in (top, bottom):
        axis.grid(True, alpha=0.5)
    bottom.legend(fontsize=7.5, loc="upper left", ncol=2)
    finish(fig, path)


def draw_search(search, caption, path):
    fig, (top, bottom) = figure(f"Power-on trim search at {SEARCH_CORNER}, code {search['found']:03b} found",
                                caption, rows=2, shared=False)
    time = search["time"] * 1e6
    top.plot(time, search["code"], color="tab:blue", linewidth=1.3, label="trim code (trim2 trim1 trim0)")
    top.set_ylim(-0.5, 9.0)
    top.set_yticks(range(8))
    top.set_yticklabels([f"{code:03b}" for code in range(8)], fontsize=7.5)
    top.set_ylabel("Trim code")
    levels = top.twinx()
    levels.plot(time, search["half"], color="tab:orange", linewidth=1.0, label="th, half unit in")
    levels.plot(time, search["done"], color="tab:green", linewidth=1.0,
                label=f"done, at {search['t_done'] * 1e6:.2f} us")
    levels.set_ylim(-0.1, 2.9)
    levels.set_ylabel("th, done (V)")
    start, stop = search["window"]
    top.axvspan(start * 1e6, stop * 1e6, color="0.85")
    top.set_xlim(0, time[-1])
    top.set_xlabel("Time (us)")
    top.grid(True, alpha=0.5)
    lines = top.get_lines() + levels.get_lines()
    top.legend(lines, [line.get_label() for line in lines], fontsize=7.5, loc="upper left", ncol=3)

    # node 1's output is drawn raised, so that its edges stand clear of the reference's
    keep = (search["time"] >= start) & (search["time"] <= stop)
    (reference, reference_wave), (node1, node1_wave) = search["clocks"]
    for edge in search["edges"]:
        bottom.axvline(edge * 1e6, color="0.6", linewidth=0.7, linestyle=":")
    bottom.plot(time[keep], reference_wave[keep], color="tab:purple", linewidth=1.2, label=reference)
    bottom.plot(time[keep], node1_wave[keep] + SEARCH_RAISE, color="tab:red", linewidth=1.2,
                label=f"{node1}, raised {SEARCH_RAISE} V")
    bottom.set_xlim(start * 1e6, stop * 1e6)
    bottom.set_ylim(-0.2, 2 * SEARCH_RAISE + 0.9)
    bottom.set_xlabel(f"Time (us), last {SEARCH_PERIODS} reference periods of trial {search['trial']:03b} "
                      "(shaded above)")
    bottom.set_ylabel("Slicer outputs (V)")
    bottom.grid(True, alpha=0.5)
    bottom.legend(fontsize=7.5, loc="upper left", ncol=2)
    finish(fig, path)


def default_label(run):
    match = re.fullmatch(r"(.+)\.sim\.(.+)", run.name)
    if match:
        return f"signoff sim {match.group(1)} {match.group(2).replace('+', ' ')}"
    return f"signoff run {run.name}"


def labels(run, given, overrides):
    label = given or default_label(run)
    result = dict.fromkeys(BENCHES, label)
    for item in overrides:
        bench, _, text = item.partition("=")
        if bench not in BENCHES or not text:
            raise PlotError(f"--bench-label {item!r}: expected BENCH=TEXT with BENCH one of {', '.join(BENCHES)}")
        result[bench] = text
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="sign-off run folder, the one holding spec/")
    parser.add_argument("outdir", type=Path)
    parser.add_argument("--run-label", help="command that made the run, printed on every figure "
                        "(default: from the folder name, 'signoff run NAME' or 'signoff sim NAME BENCH')")
    parser.add_argument("--bench-label", action="append", default=[], metavar="BENCH=TEXT",
                        help="another label for one bench's figure, where its folder came from another run")
    parser.add_argument("--search", nargs=2, type=str, metavar=("RUN", "BENCH"),
                        help="take the search figure from BENCH of another run folder")
    args = parser.parse_args(argv)

    try:
        run = args.run.resolve()
        spec = folder(run / "spec")
        label = labels(run, args.run_label, args.bench_label)

        # every input is read before the first figure is drawn
        response = load_response(spec)
        trim, trim_folder = load_trim(spec)
        noise, worst = load_noise(spec)
        startup = load_startup(spec)
        if args.search:
            search = load_search(folder(Path(args.search[0]).resolve() / "spec"), args.search[1])
        else:
            search = load_search(spec)
        folders = {
            "ac": [curve[6] for curve in response],
            "trim": [trim_folder],
            "noise": [item[0] for item in noise],
            "startup": [item[0] for item in startup],
            "trimsearch": [search["folder"]],
        }
        captions = {bench: (f"{label[bench]}, {bench} bench", netlist(folders[bench])) for bench in BENCHES}

        args.outdir.mkdir(parents=True, exist_ok=True)
        draw_response(response, captions["ac"], args.outdir / "datasheet_response.png")
        draw_trim(trim, captions["trim"], args.outdir / "datasheet_trim.png")
        draw_noise(noise, worst, captions["noise"], args.outdir / "datasheet_noise.png")
        draw_startup(startup, captions["startup"], args.outdir / "datasheet_startup.png")
        draw_search(search, captions["trimsearch"], args.outdir / "datasheet_search.png")
    except (PlotError, MeasureError) as error:
        sys.exit(f"plot_datasheet: {error}")


if __name__ == "__main__":
    main()
