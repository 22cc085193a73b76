#!/usr/bin/env python3
"""Real-number model against the transistors at one corner.

Runs the trim and noise testbenches on the corner's netlist, writes the model's parameter
file, simulates the model in Icarus around its self-checking testbenches and measures
the model as the transistors are measured.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import heir_measure as hm  # noqa: E402
import model_params as mp  # noqa: E402
from waves import read_assignments, read_noise_record, read_tone_table, read_wrdata  # noqa: E402

TRANSISTOR_DECKS = ("trim", "noise")
CODES = range(8)
ERROR_CODES = (0, 4, 7)
NOISE_CODE = 4
NOISE_BAND = (1e3, 20e6)
MIN_SUPPLY_UA = 100.0
# the model's shape is compared with the transistors' up to this multiple of fc
SHAPE_SPAN = 2.0

MODEL_SOURCES = [ROOT / "model" / f"{name}.sv" for name in
                 ("heir_biquad", "heir_biquad_noise_record", "heir_biquad_tone_tb", "heir_biquad_noise_tb")]
MODEL_BENCHES = ("heir_biquad_tone_tb", "heir_biquad_noise_tb")


class BenchError(Exception):
    pass


def setting(name):
    """A value that signoff must set for every run; a bench never falls back to a default."""
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def compose(deck, header, netlist):
    """A testbench deck with the corner's header and cells, its includes made absolute."""
    lines = deck.read_text().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            line = f".include {(deck.parent / words[1]).resolve()}"
        out.append(line)
        if words and words[0].lower() == ".control":
            out.append("set num_threads=1")
    return "\n".join(out) + "\n"


def run(command, log, cwd):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=cwd)
    text = Path(log).read_text()
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return text


def simulate_transistors(work, header, netlist):
    for name in TRANSISTOR_DECKS:
        deck = work / f"model_{name}.sp"
        deck.write_text(compose(ROOT / "benches" / f"{name}.sp", header, netlist))
        log = work / f"model_{name}.log"
        text = run(["ngspice", "-b", deck.name], log, work)
        if re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
            raise BenchError(f"ngspice reported an error, see {log}")
        supply = read_assignments(work / "bias.txt")
        hm.check_supply([value for key, value in supply.items() if key == "supply_ua"], MIN_SUPPLY_UA)
        (work / "bias.txt").rename(work / f"model_{name}_bias.txt")


def trim_responses(work, state):
    """The trim bench's responses at every code, state c (half unit out) or h (in)."""
    responses = {}
    for code in CODES:
        path = work / f"trim_{state}{code}.txt"
        data = read_wrdata(path)
        if "h" not in data or data["h"].dtype.kind != "c":
            raise hm.MeasureError(f"{path}: no complex vector h")
        responses[code] = (data["frequency"], data["h"])
    return responses


def transistor_figures(work):
    responses = trim_responses(work, "c")
    fc = {code: hm.corner_frequency(*responses[code]) for code in CODES}
    q = {code: hm.quality_factor(*responses[code]) for code in CODES}
    half = trim_responses(work, "h")
    fc.update({("h", code): hm.corner_frequency(*half[code]) for code in CODES})
    q.update({("h", code): hm.quality_factor(*half[code]) for code in CODES})
    gain_db = hm.dc_gain_db(*responses[NOISE_CODE])
    noise = read_assignments(work / "noise_totals.txt")
    if "onoise_total" not in noise:
        raise hm.MeasureError("noise_totals.txt: no onoise_total")
    common_mode = read_assignments(work / "common_mode.txt")
    if "out_cm_v" not in common_mode:
        raise hm.MeasureError("common_mode.txt: no out_cm_v")
    return responses, fc, q, gain_db, noise["onoise_total"] * 1e6, common_mode["out_cm_v"]


def parameters(fc, q, gain_db, noise_uvrms, out_cm):
    """The model's parameters: w0 is placed so that the biquad's -3 dB point is fc at q."""
    values = {"GAIN": 10 ** (gain_db / 20), "NOISE_UVRMS": noise_uvrms, "OUT_CM": out_cm}
    for code in CODES:
        values[f"W0_C{code}"] = 2 * math.pi * hm.natural_frequency(fc[code], q[code])
        values[f"Q_C{code}"] = q[code]
        half = ("h", code)
        values[f"W0_H{code}"] = 2 * math.pi * hm.natural_frequency(fc[half], q[half])
        values[f"Q_H{code}"] = q[half]
    return values


def about(corner):
    env = os.environ
    return [
        f"Heir-Biquad model parameters at corner {corner}: process {env.get('SIGNOFF_PROCESS')}, "
        f"{env.get('SIGNOFF_VDD')} V, {env.get('SIGNOFF_TEMP')} C, "
        f"resistors {env.get('SIGNOFF_RES')}, capacitors {env.get('SIGNOFF_CAP')}.",
        "Generated by benches/model.py, the model bench of `signoff run signoff/heir_biquad.toml`,",
        "from the netlist that the run simulates, and copied here by `make model-params`.",
        "Do not edit. w0 in rad/s for trim codes 000 to 111 with the half unit out (C) and in (H),",
        "noise in uV rms from 1 kHz to 20 MHz at code 100, common mode in V.",
    ]


def simulate_model(work, params_file):
    outputs = {}
    for top in MODEL_BENCHES:
        binary = work / top
        compile_log = work / f"{top}.compile.log"
        text = run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(binary), str(params_file)]
                   + [str(source) for source in MODEL_SOURCES], compile_log, work)
        if text.strip():
            raise BenchError(f"iverilog printed warnings, see {compile_log}")
        log = work / f"{top}.log"
        text = run(["vvp", "-n", binary.name], log, work)
        if re.search(r"^\s*(error|warning|fatal)\s*:", text, re.IGNORECASE | re.MULTILINE):
            raise BenchError(f"the model's testbench reported a problem, see {log}")
        figures = read_assignments(log)
        if figures.get("errors") != 0:
            raise BenchError(f"the model's testbench did not report zero errors, see {log}")
        outputs.update(figures)
    for name in ("tones_checked", "model_step_ns", "noise_records"):
        if name not in outputs:
            raise BenchError(f"the model's testbenches did not print {name}")
    return outputs


def shape_error_db(transistor, model, fc):
    """Largest difference in dB between the two responses up to SHAPE_SPAN times fc."""
    t_freq, t_h = transistor
    m_freq, m_h = model
    keep = (m_freq >= t_freq[0]) & (m_freq <= SHAPE_SPAN * fc)
    t_db = np.interp(np.log10(m_freq[keep]), np.log10(t_freq), 20 * np.log10(abs(t_h)))
    return float(np.max(abs(20 * np.log10(abs(m_h[keep])) - t_db)))


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        work = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        print(f"model: {error.args[0]} is not set", file=sys.stderr)
        return 2

    try:
        simulate_transistors(work, header, netlist)
        responses, fc, q, gain_db, noise_uvrms, out_cm = transistor_figures(work)
        values = parameters(fc, q, gain_db, noise_uvrms, out_cm)
        params_file = work / f"{corner}.svh"
        params_file.write_text(mp.format_params(values, about(corner)))

        bench = simulate_model(work, params_file)
        tones = read_tone_table(work / "tones.txt")
        missing = [code for code in CODES if code not in tones]
        if missing:
            raise hm.MeasureError(f"tones.txt: no tones at codes {missing}")
        model_fc = {code: hm.corner_frequency(*tones[code]) for code in CODES}
        model_q = {code: hm.quality_factor(*tones[code]) for code in CODES}
        fc_error = {code: hm.signed_percent(model_fc[code], fc[code]) for code in CODES}
        noise = {}
        for name in ("main", "fine"):
            step, samples = read_noise_record(work / f"noise_{name}.txt")
            noise[name] = hm.band_rms(samples, step, *NOISE_BAND) * 1e6

        figures = []
        for code in CODES:
            figures += [(f"fc_mhz_c{code}", fc[code] / 1e6), (f"q_c{code}", q[code]),
                        (f"model_fc_mhz_c{code}", model_fc[code] / 1e6),
                        (f"model_q_c{code}", model_q[code]),
                        (f"fc_error_pct_c{code}", fc_error[code])]
        figures += [
            ("fc_error_pct", hm.worst_percent(fc_error[code] for code in ERROR_CODES)),
            ("shape_error_db", max(shape_error_db(responses[code], tones[code], fc[code]) for code in CODES)),
            ("model_q", model_q[NOISE_CODE]),
            ("gain_db", gain_db),
            ("model_gain_db", hm.dc_gain_db(*tones[NOISE_CODE])),
            ("noise_uvrms", noise_uvrms),
            ("model_noise_uvrms", noise["main"]),
            ("model_noise_uvrms_fine_step", noise["fine"]),
            ("noise_error_pct", hm.signed_percent(noise["main"], noise_uvrms)),
            ("noise_step_pct", hm.signed_percent(noise["fine"], noise["main"])),
            ("model_step_ns", bench["model_step_ns"]),
            ("tones_checked", bench["tones_checked"]),
            ("noise_records", bench["noise_records"]),
        ]
        # a corner with no committed file (a crossing corner) prints no drift, which the
        # params_drift row takes as a miss at its own corners
        committed = ROOT / "model" / "params" / f"{corner}.svh"
        if committed.exists():
            figures.append(("params_drift_pct", mp.drift_percent(values, mp.read_params(committed))))
        else:
            print(f"model: no {committed.relative_to(ROOT)}, so no params_drift_pct", file=sys.stderr)
    except (BenchError, hm.MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {float(value):.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
