#!/usr/bin/env python3
"""The whole filter trims itself against the reference tone at one corner.

One ngspice run holds the search transient, with the logic in Icarus through d_cosim, and
then the ac runs at every static code and trial state, so that every figure comes from
one mismatch draw.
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
T_RELEASE = 2e-6
T_STOP = 13e-6
MIN_SUPPLY_UA = 100.0
LOGIC = [ROOT / "benches" / "heir_trim_search_cosim.sv", ROOT / "rtl" / "heir_trim_search.sv"]


def compile_logic(work):
    log = work / "logic.compile.log"
    text = run(["iverilog", "-g2012", "-Wall", "-o", "heir_trim_search"] + [str(path) for path in LOGIC], log, work)
    if text.strip():
        raise BenchError(f"iverilog printed warnings, see {log}")


def simulate(work, header, netlist, tone_vpp):
    deck = compose(ROOT / "benches" / "trimsearch.sp", header, netlist).splitlines()
    deck.insert(3, f".param tone_hz={TONE_HZ:.6g} tone_vpp={tone_vpp:.6g} t_release={T_RELEASE:.6g} t_stop={T_STOP:.6g}")
    (work / "trimsearch.sp").write_text("\n".join(deck) + "\n")
    log = work / "trimsearch.log"
    text = run(["ngspice", "-b", "trimsearch.sp"], log, work)
    if re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice reported an error, see {log}")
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
