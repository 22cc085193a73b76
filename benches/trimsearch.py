#!/usr/bin/env python3
"""The whole filter trims itself against the reference tone at one corner.

The search transient runs with the logic in Icarus through d_cosim. The ac runs at every
static code and trial state follow in a second deck, the same netlist with the logic and
its bridges left out, because a d_cosim instance cannot be run twice. Mixed-signal
instances draw no mismatch, so both decks draw the same sample.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "benches"))

import heir_measure as hm  # noqa: E402
import search  # noqa: E402
from model import BenchError, compose, run  # noqa: E402
from waves import read_assignments, read_wrdata  # noqa: E402

# the tone sits where the trimmed corners centre on 10 MHz over the corners
TONE_HZ = 10.3e6
TONE_VPP = 0.2
TARGET_HZ = 10e6
T_RELEASE = 1.5e-6
MIN_SUPPLY_UA = 100.0
LOGIC_INSTANCES = ("asense", "asearch", "adrive")
LOGIC_MODELS = ("sense", "search", "drive")
LOGIC = [ROOT / "benches" / "heir_trim_search_cosim.sv", ROOT / "rtl" / "heir_trim_search.sv"]


def compile_logic(work):
    log = work / "logic.compile.log"
    text = run(["iverilog", "-g2012", "-Wall", "-o", "heir_trim_search"] + [str(path) for path in LOGIC], log, work)
    if text.strip():
        raise BenchError(f"iverilog printed warnings, see {log}")


def static_deck(lines):
    """The search deck's netlist without the logic, and ac at every code and trial state."""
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
    for half in (0, 1):
        out += [f"alter rhighh {'1k' if half else '1g'}", f"alter rlowh {'1g' if half else '1k'}"]
        for code in search.CODES:
            for bit in (2, 1, 0):
                high = code >> bit & 1
                out += [f"alter rhigh{bit} {'1k' if high else '1g'}", f"alter rlow{bit} {'1g' if high else '1k'}"]
            out += ["ac dec 40 100k 100meg",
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


def simulate(work, header, netlist, tone_vpp):
    deck = compose(ROOT / "benches" / "trimsearch.sp", header, netlist).splitlines()
    deck.insert(3, f".param tone_hz={TONE_HZ:.6g} tone_vpp={tone_vpp:.6g} t_release={T_RELEASE:.6g}")
    ngspice(work, "search", deck)
    ngspice(work, "static", static_deck(deck))
    supply = read_assignments(work / "bias.txt")
    hm.check_supply([value for key, value in supply.items() if key == "supply_ua"], MIN_SUPPLY_UA)


def response(path):
    data = read_wrdata(path)
    for name in ("h", "band"):
        if name not in data or data[name].dtype.kind != "c":
            raise hm.MeasureError(f"{path}: no complex vector {name}")
    return data["frequency"], data["h"], data["band"]


def figures(work, vdd):
    wave = read_wrdata(work / "search.txt")
    names = ["v(done)", "v(trim2)", "v(trim1)", "v(trim0)"]
    for name in names:
        if name not in wave:
            raise hm.MeasureError(f"search.txt: no vector {name}")
    elapsed, code = search.outcome(wave["time"], wave["v(done)"], [wave[name] for name in names[1:]], vdd, T_RELEASE)

    fc, inphase = {}, {}
    for code_ac in search.CODES:
        freq, h, band = response(work / f"ac_c{code_ac}.txt")
        fc[code_ac] = hm.corner_frequency(freq, h)
        if code_ac == code:
            inphase_found = search.inphase_frequency(freq, band)
        freq, h, band = response(work / f"ac_h{code_ac}.txt")
        inphase[code_ac] = search.inphase_frequency(freq, band)
    nearest = search.nearest_code(fc, TARGET_HZ)

    out = [("tone_mhz", TONE_HZ / 1e6), ("code", code), ("nearest_code", nearest), ("code_error", code - nearest),
           ("search_time_us", elapsed * 1e6), ("fc_trimmed_mhz", fc[code] / 1e6),
           ("fc_over_inphase", fc[code] / inphase_found)]
    disagreements = 0
    for number, (trial, lead) in enumerate(search.trials(code), start=1):
        expected = 1 if inphase[trial] > TONE_HZ else 0
        disagreements += lead != expected
        out += [(f"trial{number}_code", trial), (f"trial{number}_lead", lead),
                (f"trial{number}_inphase_mhz", inphase[trial] / 1e6)]
    out.append(("trial_disagreements", disagreements))
    return out


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    tone_vpp = float(os.environ.get("SIGNOFF_TONE_VPP", TONE_VPP))
    compile_logic(work)
    simulate(work, header, netlist, tone_vpp)
    for name, value in figures(work, vdd):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, hm.MeasureError, KeyError, ValueError) as error:
        print(f"trimsearch: {error}", file=sys.stderr)
        sys.exit(1)
