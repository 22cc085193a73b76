#!/usr/bin/env python3
"""Loop gain of the heir_bias core, with a Tian probe at the wide device's gates."""

import os
import re
import subprocess
import sys
from pathlib import Path

CELL = "heir_bias"
BROKEN_NET = "loop_broken"

# the same loads as the start-up bench
LOADS = Path(__file__).resolve().parent / "bias_loads.sp"

# a dead core carries leakage only; the least corner gives about 20 uA
MIN_IREF = 2e-6


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Join continuation lines and drop comments."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def find_subckt(lines, name):
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if start is None and words[0].lower() == ".subckt" and words[1].lower() == name:
            start = index
        elif start is not None and words[0].lower() == ".ends":
            return start, index
    raise NetlistError(f"no subcircuit {name}")


def nfets(lines):
    """Instances of an NMOS model: (line index, name, drain, gate, source)."""
    devices = []
    for index, line in enumerate(lines):
        words = line.split()
        if words[0][0].lower() not in "xm" or len(words) < 6:
            continue
        model = words[5].lower()
        if "nfet" in model:
            drain, gate, source = (word.lower() for word in words[1:4])
            devices.append((index, words[0], drain, gate, source))
    return devices


def break_loop(netlist_text):
    """The netlist with the wide device's gates moved to a new net behind the probe."""
    lines = logical_lines(netlist_text)
    start, end = find_subckt(lines, CELL)
    ports = [word.lower() for word in lines[start].split()[2:]]
    ports = [word for word in ports if "=" not in word]
    if len(ports) != 5:
        raise NetlistError(f"{CELL} has ports {ports}, expected vdd vss vbp vbn pd")
    vss = ports[1]
    body = lines[start + 1:end]
    devices = nfets(body)

    # the narrow device is diode connected with its source on vss
    gate_nets = set()
    for _, _, drain, gate, source in devices:
        if (gate == drain and source == vss) or (gate == source and drain == vss):
            gate_nets.add(gate)

    # the wide device shares that gate and has no terminal on vss
    candidates = {}
    for net in gate_nets:
        wide = [d for d in devices if d[3] == net and vss not in (d[2], d[4])]
        if wide:
            candidates[net] = wide
    if len(candidates) != 1:
        raise NetlistError(f"expected one narrow gate net driving the wide device, found {sorted(candidates)}")
    (net_a, wide), = candidates.items()

    all_nets = {word.lower() for line in body for word in line.split()[1:5]}
    if BROKEN_NET in all_nets:
        raise NetlistError(f"net {BROKEN_NET} already exists in {CELL}")

    for index, name, _, _, _ in wide:
        words = body[index].split()
        words[2] = BROKEN_NET
        body[index] = " ".join(words)

    probe = [
        f"vx {BROKEN_NET} {net_a} dc 0 ac {{vx_ac}}",
        f"ix 0 {net_a} dc 0 ac {{ix_ac}}",
    ]
    text = "\n".join(lines[:start + 1] + body + probe + lines[end:]) + "\n"
    # extracted devices are found by their nets, because instance names change
    return text, net_a, [d[1] for d in wide]


def bench_deck(header, subckt, net_a, vdd, vx_ac, ix_ac, record):
    return f"""heir_bias loop gain, Tian probe
.include {header}
{subckt.replace('{vx_ac}', str(vx_ac)).replace('{ix_ac}', str(ix_ac))}
vsup sup 0 {vdd}
rsup sup vdd 1
xb vdd 0 vbp vbn pd {CELL}
rpd pd 0 1k

.include {LOADS}
xloads vdd vbp vbn lp ln meas bias_loads
vlp lp 0 1.0
vln ln 0 0.3
vmeas meas 0 1.0

.control
op
let iref = i(vmeas)
echo operating_iref = $&iref
ac dec 20 1 5g
let vx = v(xb.{net_a})
let ix = i(v.xb.vx)
set wr_singlescale
set wr_vecnames
wrdata {record} vx ix
.endc
.end
"""


def run(deck_path, log_path):
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=log,
                                stderr=subprocess.STDOUT, cwd=deck_path.parent)
    text = Path(log_path).read_text()
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}, see {log_path}")
    if re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"ngspice reported an error, see {log_path}")
    match = re.search(r"operating_iref = (\S+)", text)
    if not match:
        raise RuntimeError(f"no operating point in {log_path}")
    iref = float(match.group(1))
    if iref < MIN_IREF:
        raise RuntimeError(f"core is off at the operating point ({iref:.3g} A), see {log_path}")
    return iref


def main():
    try:
        header, netlist, work, vdd = (os.environ[name] for name in
                                      ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"))
    except KeyError as error:
        print(f"biasloop: {error.args[0]} is not set", file=sys.stderr)
        return 2
    netlist, work = Path(netlist).read_text(), Path(work)

    try:
        subckt, net_a, wide = break_loop(netlist)
    except NetlistError as error:
        print(f"biasloop: {error}", file=sys.stderr)
        return 1
    print(f"biasloop: loop broken at net {net_a}, wide device {' '.join(wide)}", file=sys.stderr)

    runs = (("v", 1, 0), ("i", 0, 1))
    for tag, vx_ac, ix_ac in runs:
        record = work / f"biasloop_{tag}.txt"
        record.unlink(missing_ok=True)
        deck = work / f"biasloop_{tag}.sp"
        deck.write_text(bench_deck(header, subckt, net_a, vdd, vx_ac, ix_ac, record.name))
        try:
            iref = run(deck, work / f"biasloop_{tag}.log")
        except RuntimeError as error:
            print(f"biasloop: {error}", file=sys.stderr)
            return 1
        if not record.is_file() or record.stat().st_size == 0:
            print(f"biasloop: {record.name} was not written", file=sys.stderr)
            return 1
        print(f"biasloop: run {tag}, bias current {iref * 1e6:.2f} uA", file=sys.stderr)

    post = subprocess.run([sys.executable, "measure/post.py", "biasloop"], capture_output=True, text=True)
    sys.stdout.write(post.stdout)
    sys.stderr.write(post.stderr)
    return post.returncode


if __name__ == "__main__":
    sys.exit(main())
