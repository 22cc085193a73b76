#!/usr/bin/env python3
"""Post-processing of the slicer and arbiter benches: python3 measure/slicer.py KIND.

Reads the files that the testbench wrote into $SIGNOFF_DIR and prints 'name = value'
lines. Any file or measurement problem is reported on stderr with a non-zero exit.
"""

import math
import sys

import numpy as np

from heir_measure import MeasureError, post_main, window_mean
from waves import read_assignments, read_wrdata

# the arbiter's lead is read this long after the later of the two rising edges
ARBITER_SETTLE = 5e-9


def _record(time, **vectors):
    time = np.asarray(time, float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)):
        raise MeasureError("time: need at least two finite points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time: does not increase strictly")
    arrays = []
    for name, values in vectors.items():
        values = np.asarray(values, float)
        if values.shape != time.shape:
            raise MeasureError(f"{name}: {values.size} points against {time.size} in time")
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{name}: contains NaN or infinity")
        arrays.append(values)
    return time, arrays


def _window(time, t_start, t_stop):
    if not (math.isfinite(t_start) and math.isfinite(t_stop) and t_start < t_stop):
        raise MeasureError(f"window {t_start:.4g} to {t_stop:.4g} s is empty")
    if t_start < time[0] or t_stop > time[-1]:
        raise MeasureError(f"window {t_start:.4g} to {t_stop:.4g} s lies outside the record "
                           f"{time[0]:.4g} to {time[-1]:.4g} s")


def crossings(time, values, level, rising):
    """Instants where values cross level upwards (rising) or downwards, interpolated."""
    time, (values,) = _record(time, values=values)
    above = values >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edge_delays(time, vin, vout, level, t_start, t_stop, rising=True):
    """Delay from each zero crossing of vin in the window to the next edge of vout.

    Rising zero crossings are paired with rising edges of vout through level, falling with
    falling. Every crossing must be followed by exactly one output edge before the next
    crossing of the same direction, or the output missed or doubled an edge.
    """
    time, (vin, vout) = _record(time, vin=vin, vout=vout)
    _window(time, t_start, t_stop)
    zeros = crossings(time, vin, 0.0, rising)
    zeros = zeros[(zeros >= t_start) & (zeros <= t_stop)]
    if zeros.size < 2:
        raise MeasureError(f"only {zeros.size} input crossings in the window")
    edges = crossings(time, vout, level, rising)
    following = np.concatenate((crossings(time, vin, 0.0, rising), [time[-1]]))
    delays = []
    for zero in zeros:
        limit = following[following > zero][0]
        found = edges[(edges > zero) & (edges <= limit)]
        if found.size != 1:
            raise MeasureError(f"{found.size} output edges after the input crossing at {zero:.6g} s")
        delays.append(found[0] - zero)
    return np.array(delays)


def trip_points(time, vin, vout, level):
    """Input levels at the output's rising and falling edge of a slow ramp up and down.

    The record must hold exactly one rising edge, before the ramp's peak, and one falling
    edge after it.
    """
    time, (vin, vout) = _record(time, vin=vin, vout=vout)
    up = crossings(time, vout, level, True)
    down = crossings(time, vout, level, False)
    if up.size != 1 or down.size != 1:
        raise MeasureError(f"{up.size} rising and {down.size} falling output edges; "
                           "the ramp must give one of each")
    peak = time[np.argmax(vin)]
    if not up[0] < peak < down[0]:
        raise MeasureError("the output edges do not straddle the ramp's peak")
    return float(np.interp(up[0], time, vin)), float(np.interp(down[0], time, vin))


def differential_capacitance(source_p, pin_p, source_n, pin_n, resistance, freq):
    """Capacitance a side at a pair of pins driven differentially through resistance.

    Takes the complex amplitudes of an ac run. The differential current over the
    differential pin voltage is the admittance a side, so a common-mode movement of the
    source's reference drops out.
    """
    if not (math.isfinite(resistance) and resistance > 0):
        raise MeasureError(f"source resistance {resistance} is not positive")
    if not (math.isfinite(freq) and freq > 0):
        raise MeasureError(f"frequency {freq} is not positive")
    voltage = complex(pin_p) - complex(pin_n)
    if abs(voltage) == 0:
        raise MeasureError("the pins carry no differential signal")
    current = ((complex(source_p) - complex(pin_p)) - (complex(source_n) - complex(pin_n))) / resistance
    return float((current / voltage).imag / (2 * np.pi * freq))


def source_capacitance(voltage, current, freq):
    """Capacitance that a voltage source drives, from its ac voltage and ngspice's current.

    ngspice counts a source's current positive from its + node through the source, so
    the load's current is the negative of it.
    """
    if not (math.isfinite(freq) and freq > 0):
        raise MeasureError(f"frequency {freq} is not positive")
    if abs(complex(voltage)) == 0:
        raise MeasureError("the source carries no signal")
    return float((-complex(current) / complex(voltage)).imag / (2 * np.pi * freq))


def switch_threshold(delays, decisions):
    """Delay at which a decision turns from 0 to 1, and the decisions that disagree.

    The threshold is the split of the sorted delays with the fewest 1s below it and 0s
    above it, taken midway between its neighbours; ties are averaged. Near a balanced
    mutex a decision can turn on the simulator's time step, so the count of decisions on
    the wrong side of the split is returned beside it.
    """
    delays = np.asarray(delays, float)
    decisions = np.asarray(decisions)
    if delays.ndim != 1 or delays.size != decisions.size or not np.all(np.isfinite(delays)):
        raise MeasureError("delays and decisions do not pair up")
    if not np.all(np.isin(decisions, (0, 1))):
        raise MeasureError("a decision is neither 0 nor 1")
    order = np.argsort(delays, kind="stable")
    delays, decisions = delays[order], decisions[order]
    if np.any(np.diff(delays) == 0):
        raise MeasureError("a delay is given twice")
    if decisions[0] != 0 or decisions[-1] != 1:
        raise MeasureError("the sweep does not run from a decision of 0 to one of 1")
    # split k puts delays[:k] on the 0 side
    wrong = [np.sum(decisions[:k] == 1) + np.sum(decisions[k:] == 0) for k in range(1, delays.size)]
    best = np.flatnonzero(np.array(wrong) == min(wrong)) + 1
    midpoints = (delays[best - 1] + delays[best]) / 2
    return float(np.mean(midpoints)), int(min(wrong))


def _vector(data, path, name):
    if name not in data:
        raise MeasureError(f"{path}: no vector {name}")
    if data[name].dtype.kind == "c":
        raise MeasureError(f"{path}: vector {name} should be real")
    return data[name]


def _load(path, names):
    data = read_wrdata(path)
    return [_vector(data, path, name) for name in ("time",) + names]


def _setup(path, names):
    values = read_assignments(path)
    for name in names:
        if name not in values:
            raise MeasureError(f"{path}: no {name}")
    return [values[name] for name in names]


def _phasor_values(values, path, name):
    for part in ("re", "im"):
        if f"{name}_{part}" not in values:
            raise MeasureError(f"{path}: no {name}_{part}")
    return complex(values[f"{name}_re"], values[f"{name}_im"])


def _input_capacitance_run(values, path, state, resistance, freq):
    phasors = [_phasor_values(values, path, f"{state}_{name}")
               for name in ("sourcep", "inp", "sourcen", "inn")]
    return differential_capacitance(*phasors, resistance, freq)


def post_slicer(folder):
    freq, resistance, t_start, t_stop = _setup(
        folder / "slicer_setup.txt", ("freq", "resistance", "t_start", "t_stop"))

    time, vin, vout, supply, islicer, ipreamp = _load(
        folder / "slicer_tone.txt", ("vin", "vout", "supply", "islicer", "ipreamp"))
    level = float(np.median(supply)) / 2
    rise = edge_delays(time, vin, vout, level, t_start, t_stop, rising=True)
    fall = edge_delays(time, vin, vout, level, t_start, t_stop, rising=False)
    running = window_mean(time, islicer - ipreamp, t_start, t_stop)
    preamp = window_mean(time, ipreamp, t_start, t_stop)

    time, vin, vout, supply = _load(folder / "slicer_ramp.txt", ("vin", "vout", "supply"))
    up, down = trip_points(time, vin, vout, float(np.median(supply)) / 2)

    # both operating points must hold the output low, the enabled one by its nodeset
    path = folder / "slicer_ac.txt"
    values = read_assignments(path)
    for name in ("out_on", "out_off", "current_off"):
        if name not in values:
            raise MeasureError(f"{path}: no {name}")
    for name in ("out_on", "out_off"):
        if not abs(values[name]) < 0.1 * level:
            raise MeasureError(f"{path}: {name} = {values[name]:.4g} V; the output is not low "
                               "in the operating point")
    cin_on = _input_capacitance_run(values, path, "on", resistance, freq)
    cin_off = _input_capacitance_run(values, path, "off", resistance, freq)
    c1 = source_capacitance(_phasor_values(values, path, "c1_node1"),
                            _phasor_values(values, path, "c1_current"), freq)
    if not c1 > 0:
        raise MeasureError(f"{path}: c1 of {c1:.4g} F is not positive")
    return [("delay_ns", rise.mean() * 1e9),
            ("delay_fall_ns", fall.mean() * 1e9),
            ("hysteresis_mv", (up - down) * 1e3),
            ("offset_mv", (up + down) / 2 * 1e3),
            ("trip_up_mv", up * 1e3),
            ("trip_down_mv", down * 1e3),
            ("cin_on_ff", cin_on * 1e15),
            ("cin_off_ff", cin_off * 1e15),
            ("c1_ff", c1 * 1e15),
            ("cin_diff_pct", abs(cin_on - cin_off) / c1 * 100),
            ("current_on_ua", running * 1e6),
            ("current_off_ua", values["current_off"] * 1e6),
            ("preamp_ua", preamp * 1e6)]


def _first_after(time, values, level, rising, start, path, name):
    edges = crossings(time, values, level, rising)
    edges = edges[edges > start]
    if edges.size == 0:
        raise MeasureError(f"{path}: no {'rising' if rising else 'falling'} edge of {name} after {start:.4g} s")
    return float(edges[0])


def post_arbiter(folder):
    (test_start,) = _setup(folder / "arbiter_setup.txt", ("test_start",))
    runs = read_assignments(folder / "arbiter_runs.txt")
    count = len([name for name in runs if name.startswith("dt_")])
    if count == 0:
        raise MeasureError(f"{folder / 'arbiter_runs.txt'}: no runs")
    sweeps = {}
    moves = 0
    for k in range(count):
        if f"before_{k}" not in runs or f"dt_{k}" not in runs:
            raise MeasureError(f"{folder / 'arbiter_runs.txt'}: run {k} is incomplete")
        before = runs[f"before_{k}"]
        path = folder / f"arbiter_{k}.txt"
        time, a, b, lead = _load(path, ("av", "bv", "leadv"))
        level = float(np.max(a)) / 2

        # the test is the first pair of rising edges after test_start, a - b apart
        rise_a = _first_after(time, a, level, True, test_start, path, "a")
        rise_b = _first_after(time, b, level, True, test_start, path, "b")
        release = max(_first_after(time, a, level, False, rise_a, path, "a"),
                      _first_after(time, b, level, False, rise_b, path, "b"))
        if time[-1] < release + ARBITER_SETTLE:
            raise MeasureError(f"{path}: the record ends at the release")

        # the first cycle must have set the side that its own edges gave
        expected = 1 if before > 0 else 0
        if int(np.interp(min(rise_a, rise_b) - 1e-9, time, lead) > level) != expected:
            raise MeasureError(f"{path}: the first cycle did not set lead to {expected}")

        # read after the later rising edge, and held past both falling edges
        after = lead[time >= max(rise_a, rise_b) + ARBITER_SETTLE]
        decision = int(after[0] > level)
        if np.any((after > level) != bool(decision)):
            moves += 1
        sweeps.setdefault(expected, []).append((rise_a - rise_b, decision))
    if set(sweeps) != {0, 1}:
        raise MeasureError("the runs do not start from both decisions")
    thresholds, disorder = {}, 0
    for side, pairs in sweeps.items():
        thresholds[side], wrong = switch_threshold(*zip(*pairs))
        disorder += wrong
    return [("skew_ps", (thresholds[0] + thresholds[1]) / 2 * 1e12),
            ("skew_spread_ps", abs(thresholds[1] - thresholds[0]) * 1e12),
            ("skew_disorder", disorder),
            ("release_moves", moves),
            ("arbiter_runs", count)]


KINDS = {"slicer": post_slicer, "arbiter": post_arbiter}


def main(argv):
    return post_main("slicer", KINDS, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
