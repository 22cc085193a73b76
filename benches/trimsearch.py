#!/usr/bin/env python3
"""The whole filter trims itself against the reference tone at one corner.

The search transient runs with the logic in Icarus through d_cosim. The ac runs at every
static code and trial state follow in a second deck, the same netlist with the logic and
its bridges left out, because a d_cosim instance cannot be run twice. Mixed-signal
instances draw no mismatch, so both decks draw the same sample.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import heir_measure as hm  # noqa: E402
import search  # noqa: E402
from model import BenchError, compose, run, setting  # noqa: E402
from waves import read_assignments, read_wrdata  # noqa: E402

# the tone sits where the trimmed corners centre on 10 MHz over the corners
TONE_HZ = 9.94e6
TARGET_HZ = 10e6
T_RELEASE = 1.2e-6
# done rises by 6.66 us at the slowest corner and sample
T_STOP = 6.9e-6
# after a pd pulse: the slicers' restart, the wake wait and a whole search
T_AFTER_PD = 9.5e-6
# the record runs on this long after done rises: the pins are read 5 ns after done's edge
T_AFTER_DONE = 20e-9
TRAN = "tran 0.1n 6.9u 0 1n"
XTRTOL = "set xtrtol=7"
MIN_SUPPLY_UA = 100.0
PINS = ("v(trim2)", "v(trim1)", "v(trim0)")
# the logic's vote count; the last votes of each trial give its edge skew
VOTES = 7
LOGIC_INSTANCES = ("asense", "asearch", "adrive")
LOGIC_MODELS = ("sense", "search", "drive")
LOGIC = [ROOT / "benches" / "heir_trim_search_cosim.sv", ROOT / "rtl" / "heir_trim_search.sv"]


def compile_logic(work):
    log = work / "logic.compile.log"
    text = run(["iverilog", "-g2012", "-Wall", "-o", "heir_trim_search"] + [str(path) for path in LOGIC], log, work)
    if text.strip():
        raise BenchError(f"iverilog printed warnings, see {log}")


def static_deck(lines, codes, trial_codes):
    """The search deck's netlist without the logic, and ac at the codes and at the trial codes
    with the half unit in."""
    out = []
    for line in lines:
        words = line.lower().split()
        if words and words[0] == ".control":
            break
        if words and words[0] in ("vsupply", "vload"):
            line = f"{words[0]} {words[1]} 0 {{vdd}}"
        if words and (words[0] in LOGIC_INSTANCES or words[0] == "cdone"
                      or (words[0] == ".model" and words[1] in LOGIC_MODELS)):
            continue
        out.append(line)
    out += [".control", "set num_threads=1"]
    out += [f"alter {name} 1g" for name in ("rdrive2", "rdrive1", "rdrive0", "rdriveh", "rdrive_en")]
    out += ["alter rlow_en 1k", "op", "let supply_ua = -1e6 * i(vsupply)", 'echo "supply_ua = $&supply_ua" > bias.txt',
            "save v(inp) v(inn) v(outp) v(outn) v(xdut.xcore.n1p) v(xdut.xcore.n1n)",
            "set wr_singlescale", "set wr_vecnames"]
    for half, states in ((0, codes), (1, trial_codes)):
        if not states:
            continue
        out += [f"alter rhighh {'1k' if half else '1g'}", f"alter rlowh {'1g' if half else '1k'}"]
        for code in states:
            for bit in (2, 1, 0):
                high = code >> bit & 1
                out += [f"alter rhigh{bit} {'1k' if high else '1g'}", f"alter rlow{bit} {'1g' if high else '1k'}"]
            out += ["ac dec 40 1meg 40meg",
                    "let h = (v(outp) - v(outn)) / (v(inp) - v(inn))",
                    "let band = (v(xdut.xcore.n1p) - v(xdut.xcore.n1n)) / (v(inp) - v(inn))",
                    f"wrdata ac_{'h' if half else 'c'}{code}.txt h band"]
    return out + [".endc", ".end"]


def ngspice(work, name, lines):
    (work / f"{name}.sp").write_text("\n".join(lines) + "\n")
    log = work / f"{name}.log"
    text = run(["ngspice", "-b", f"{name}.sp"], log, work)
    if re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice reported an error, see {log}")


def only_line(deck, text):
    lines = [k for k, line in enumerate(deck) if line.strip().lower() == text]
    if len(lines) != 1:
        raise BenchError(f"trimsearch.sp has {len(lines)} lines '{text}'")
    return lines[0]


def search_deck(header, netlist, tone_vpp, vdd, pulse, method="trap"):
    """The search deck, with pd held low or pulsed high over pulse = (start, stop) in s.

    The transient stops once done has risen and T_AFTER_DONE has passed, or at its end if done
    never rises. A stop leaves the points before it as they were, so the search's edges and
    decisions are those of the whole run.

    Under gear the truncation tolerance goes back to ngspice's 1: with the relaxed one, gear's
    damping holds back the arbiter's regeneration and its decisions come out wrong. The gear
    run is the reference for the trapezoidal one.
    """
    deck = compose(ROOT / "benches" / "trimsearch.sp", header, netlist).splitlines()
    pd_start, pd_stop = pulse if pulse else (1.0, 2.0)
    t_stop = pd_stop + T_AFTER_PD if pulse else T_STOP
    deck.insert(3, f".param tone_hz={TONE_HZ:.6g} tone_vpp={tone_vpp:.6g} t_release={T_RELEASE:.6g}"
                   f" pd_start={pd_start:.6g} pd_stop={pd_stop:.6g}")
    tran = only_line(deck, TRAN)
    deck[tran:tran + 1] = [
        f"stop when v(done) > {vdd / 2:.6g}",
        f"tran 0.1n {t_stop:.6g} 0 1n",
        "let t_done = time[length(time) - 1]",
        f"if t_done < {t_stop * (1 - 1e-6):.9g}",
        "  delete all",
        f"  let t_end = t_done + {T_AFTER_DONE:.6g}",
        "  stop when time > $&t_end",
        "  resume",
        "end"]
    if method == "gear":
        deck[only_line(deck, XTRTOL)] = "* trtol left at 1 under gear"
        deck.insert(only_line(deck, ".control"), ".options method=gear")
    return deck


def mismatch_sample():
    """Whether this run is a mismatch sample: signoff sets SIGNOFF_SEED to the sample's seed,
    and to nothing at a corner."""
    if "SIGNOFF_SEED" not in os.environ:
        raise BenchError("SIGNOFF_SEED is not set")
    seed = os.environ["SIGNOFF_SEED"]
    if seed and not seed.isdigit():
        raise BenchError(f"SIGNOFF_SEED = {seed!r} is not a seed")
    return bool(seed)


def simulate(work, header, netlist, tone_vpp, vdd, pulse=None, method="trap", outcome_only=False):
    """The search transient, then ac at every code and trial state, or at the code found
    alone when only the outcome is read."""
    deck = search_deck(header, netlist, tone_vpp, vdd, pulse, method)
    ngspice(work, "search", deck)
    wave = read_wrdata(work / "search.txt")
    for name in ("v(done)", "v(th)", "v(ref_clk)", "v(xdut.xcore.node1_clk)") + PINS:
        if name not in wave:
            raise hm.MeasureError(f"search.txt: no vector {name}")
    _, code = search.outcome(wave["time"], wave["v(done)"], [wave[name] for name in PINS], vdd, T_RELEASE)
    if outcome_only:
        ngspice(work, "static", static_deck(deck, [code], []))
    else:
        ngspice(work, "static", static_deck(deck, search.CODES, [trial for trial, _ in search.trials(code)]))
    supply = read_assignments(work / "bias.txt")
    hm.check_supply([value for key, value in supply.items() if key == "supply_ua"], MIN_SUPPLY_UA)


def response(path):
    data = read_wrdata(path)
    for name in ("h", "band"):
        if name not in data or data[name].dtype.kind != "c":
            raise hm.MeasureError(f"{path}: no complex vector {name}")
    return data["frequency"], data["h"], data["band"]


def pulse_in_last_trial(time, wave, vdd, pd_start):
    """pd must rise while the third trial runs: half unit in, its trial bit 0 set, done low."""
    at = {name: float(np.interp(pd_start, time, wave[name])) for name in ("v(th)", "v(trim0)", "v(done)")}
    if not (at["v(th)"] > vdd / 2 and at["v(trim0)"] > vdd / 2 and at["v(done)"] < vdd / 2):
        raise hm.MeasureError(f"pd rose at {pd_start * 1e6:.3g} us outside the last trial: "
                              + ", ".join(f"{name} {value:.3g} V" for name, value in at.items()))


def figures(work, vdd, pulse=None, outcome_only=False):
    """The search's figures. With outcome_only (a mismatch sample) or a pd pulse they stop at
    the code found, its search time and its corner: the code nearest 10 MHz and the trials'
    figures need the ac runs at every code and trial state, and are read at the corners. A
    search that pd restarted has trials that overlap the wake, so only its outcome is read."""
    outcome_only = outcome_only or pulse is not None
    wave = read_wrdata(work / "search.txt")
    for name in ("v(done)", "v(th)", "v(ref_clk)", "v(xdut.xcore.node1_clk)") + PINS:
        if name not in wave:
            raise hm.MeasureError(f"search.txt: no vector {name}")
    time = wave["time"]
    bits = [wave[name] for name in PINS]
    if pulse:
        pulse_in_last_trial(time, wave, vdd, pulse[0])
        keep = time >= pulse[1]
        time, bits, done = time[keep], [bit[keep] for bit in bits], wave["v(done)"][keep]
        # the record restarts at its first point after pd has fallen
        elapsed, code = search.outcome(time, done, bits, vdd, time[0])
        elapsed += time[0] - pulse[1]
    else:
        elapsed, code = search.outcome(time, wave["v(done)"], bits, vdd, T_RELEASE)

    freq, h, band = response(work / f"ac_c{code}.txt")
    fc_code = hm.corner_frequency(freq, h)
    out = [("tone_mhz", TONE_HZ / 1e6), ("code", code), ("search_time_us", elapsed * 1e6),
           ("fc_trimmed_mhz", fc_code / 1e6), ("fc_over_inphase", fc_code / search.inphase_frequency(freq, band))]
    if outcome_only:
        return out

    responses = {(0, code_ac): response(work / f"ac_c{code_ac}.txt") for code_ac in search.CODES}
    for trial, _ in search.trials(code):
        responses[1, trial] = response(work / f"ac_h{trial}.txt")
    fc = {code_ac: hm.corner_frequency(*responses[0, code_ac][:2]) for code_ac in search.CODES}
    nearest = search.nearest_code(fc, TARGET_HZ)
    out[2:2] = [("nearest_code", nearest), ("code_error", code - nearest)]

    # each trial's decision against its small-signal in-phase frequency, and the balance
    # that the edges measured during its votes give at the tone's amplitude
    windows = search.trial_windows(time, wave["v(th)"], bits, vdd)
    trials = search.trials(code)
    if [trial for *_, trial in windows] != [trial for trial, _ in trials]:
        raise hm.MeasureError(f"trial states {[w[2] for w in windows]} do not lead to code {code}")
    reference = search.rising_edges(time, wave["v(ref_clk)"], vdd / 2)
    node1 = search.rising_edges(time, wave["v(xdut.xcore.node1_clk)"], vdd / 2)
    disagreements = 0
    for number, ((start, stop, _), (trial, lead)) in enumerate(zip(windows, trials), start=1):
        freq, h, band = responses[1, trial]
        inphase = search.inphase_frequency(freq, band)
        disagreements += lead != (1 if inphase > TONE_HZ else 0)
        skew = search.edge_skew(reference, node1, start, stop, VOTES)
        large_signal = -360 * TONE_HZ * skew - search.phase_at(freq, band, TONE_HZ)
        balance = search.phase_frequency(freq, band, -large_signal)
        out += [(f"trial{number}_code", trial), (f"trial{number}_lead", lead),
                (f"trial{number}_inphase_mhz", inphase / 1e6), (f"trial{number}_skew_ns", skew * 1e9),
                (f"trial{number}_balance_mhz", balance / 1e6),
                (f"trial{number}_fc_over_balance", hm.corner_frequency(freq, h) / balance)]
    out.append(("trial_disagreements", disagreements))
    return out


def arguments(argv):
    parser = argparse.ArgumentParser(prog="trimsearch.py")
    parser.add_argument("--tone-vpp", type=float, required=True, help="reference tone, V peak to peak differential")
    parser.add_argument("--pd-pulse", type=float, nargs=2, metavar=("START_US", "WIDTH_US"),
                        help="pulse pd high over this stretch of the search")
    parser.add_argument("--method", choices=("trap", "gear"), default="trap",
                        help="integration of the search transient")
    args = parser.parse_args(argv)
    if not 0 < args.tone_vpp < 1:
        parser.error(f"--tone-vpp {args.tone_vpp} is not a tone amplitude in V")
    pulse = None
    if args.pd_pulse:
        start, width = args.pd_pulse
        if not (start > T_RELEASE * 1e6 and width > 0):
            parser.error("--pd-pulse must start after the reset's release and last a while")
        pulse = (start * 1e-6, (start + width) * 1e-6)
    return args.tone_vpp, pulse, args.method


def main(argv=None):
    tone_vpp, pulse, method = arguments(argv)
    work = Path(setting("SIGNOFF_DIR"))
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
    vdd = float(setting("SIGNOFF_VDD"))
    # a mismatch sample, and a search that pd restarted, are judged on the code found and its
    # corner; the trials and the code nearest 10 MHz are read at the corners' plain runs
    outcome_only = mismatch_sample() or pulse is not None
    compile_logic(work)
    simulate(work, header, netlist, tone_vpp, vdd, pulse, method, outcome_only)
    for name, value in figures(work, vdd, pulse, outcome_only):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, hm.MeasureError, KeyError, ValueError) as error:
        print(f"trimsearch: {error}", file=sys.stderr)
        sys.exit(1)
