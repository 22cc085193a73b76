import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import biasloop  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = Path(__file__).resolve().parents[1] / "cells" / "heir_bias.sp"


def instance_gates(text):
    gates = {}
    for line in biasloop.logical_lines(text):
        words = line.split()
        if words[0][0].lower() in "xm" and len(words) > 5:
            gates[words[0].lower()] = words[2].lower()
    return gates


def test_schematic_breaks_wide_gates_only():
    text, net_a, wide = biasloop.break_loop(SCHEMATIC.read_text())
    assert net_a == "vgn"
    assert sorted(wide) == sorted(f"xm2_{unit}" for unit in range(16))
    gates = instance_gates(text)
    assert [name for name, gate in gates.items() if gate == biasloop.BROKEN_NET] == wide
    assert all(gates[f"xm1_{unit}"] == "vgn" for unit in range(4)) and gates["xsu_sense"] == "vgn"
    assert f"vx {biasloop.BROKEN_NET} vgn dc 0 ac {{vx_ac}}" in text
    assert "ix 0 vgn dc 0 ac {ix_ac}" in text


def test_extracted_names_found_by_connectivity():
    text, net_a, wide = biasloop.break_loop((CASES / "heir_bias_extracted.spice").read_text())
    assert net_a == "n7"
    assert sorted(wide) == ["X1", "X2", "X3", "X4"]
    gates = instance_gates(text)
    assert gates["x0"] == "n7" and gates["x9"] == "n7"
    assert gates["x1"] == biasloop.BROKEN_NET


def test_probe_inside_the_subcircuit():
    text, _, _ = biasloop.break_loop(SCHEMATIC.read_text())
    lines = text.splitlines()
    probe = next(i for i, line in enumerate(lines) if line.startswith("vx "))
    assert lines[probe + 2].lower().startswith(".ends")


def test_missing_wide_device_fails():
    text = (CASES / "heir_bias_extracted.spice").read_text()
    broken = "\n".join(line for line in text.splitlines() if not line.startswith(("X1", "X2", "X3", "X4")))
    with pytest.raises(biasloop.NetlistError):
        biasloop.break_loop(broken)


def test_missing_cell_fails():
    with pytest.raises(biasloop.NetlistError):
        biasloop.break_loop("* nothing here\n.subckt other a b\n.ends\n")
