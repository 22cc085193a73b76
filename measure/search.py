"""Figures of the power-on trim search, from its transient and the ac runs that follow it."""

import math

import numpy as np

from heir_measure import MeasureError, _between, _pair, _response, first_crossing

CODES = range(8)


def inphase_frequency(freq, h):
    """Frequency where node 1 comes into phase with the input (Hz).

    h is node 1 over the input. Its phase starts near +90 degrees, as a band-pass does, and
    the first fall through 0 is taken.
    """
    return phase_frequency(freq, h, 0.0)


def phase_frequency(freq, h, degrees):
    """First frequency where the phase of h falls to degrees, from a lead at the lowest."""
    log_freq, _, h = _response(freq, h)
    phase = np.degrees(np.unwrap(np.angle(h)))
    if not 0 < phase[0] < 180:
        raise MeasureError(f"phase at the lowest frequency is {phase[0]:.1f} deg, not a lead")
    past = np.flatnonzero(phase <= degrees)
    if past.size == 0:
        raise MeasureError(f"the phase never falls to {degrees:.3g} deg")
    return float(10 ** _between(log_freq, phase, past[0], degrees))


def phase_at(freq, h, f):
    """Phase of h at f, in degrees, interpolated on a logarithmic axis."""
    log_freq, _, h = _response(freq, h)
    if not log_freq[0] <= math.log10(f) <= log_freq[-1]:
        raise MeasureError(f"{f:.4g} Hz is outside the response")
    return float(np.interp(math.log10(f), log_freq, np.degrees(np.unwrap(np.angle(h)))))


def rising_edges(time, x, level):
    """Every instant x rises through level, interpolated."""
    time, x = _pair("time", time, "x", x, complex_ok=False)
    k = np.flatnonzero((x[:-1] < level) & (x[1:] >= level)) + 1
    return np.array([_between(time, x, i, level) for i in k])


def edge_skew(reference, other, start, stop, count):
    """Mean time from each of the last count reference edges that lie half a period or
    more inside [start, stop) to the nearest edge of other (s); positive when other comes
    later. The edge that ends a stretch is left out, since it acts on the next one."""
    if reference.size < 2 or other.size == 0:
        raise MeasureError("too few edges")
    period = np.median(np.diff(reference))
    picked = reference[(reference >= start) & (reference < stop - period / 2)][-count:]
    if picked.size < count:
        raise MeasureError(f"fewer than {count} edges between {start:.4g} and {stop:.4g} s")
    nearest = other[np.abs(other[None, :] - picked[:, None]).argmin(axis=1)]
    skew = nearest - picked
    if np.any(np.abs(skew) > period / 2):
        raise MeasureError("an edge has no partner within half a period")
    return float(skew.mean())


def outcome(time, done, bits, vdd, t_release, settle=5e-9):
    """Search time (s) from t_release to done rising, and the code the pins hold after it.

    bits holds the trim pins' waveforms, most significant first. done must stay above half
    the supply once it has risen, and each pin must sit within 10% of a rail from settle
    after that rise to the end of the record, or the code is not read.
    """
    time, done = _pair("time", time, "done", done, complex_ok=False)
    if not time[0] <= t_release < time[-1]:
        raise MeasureError(f"release at {t_release:.4g} s is outside the record")
    if not vdd > 0:
        raise MeasureError(f"supply {vdd} is not positive")
    t_done = first_crossing(time, done, vdd / 2)
    if t_done < t_release:
        raise MeasureError("done rose before the reset was released")
    if np.any(done[time > t_done] < vdd / 2):
        raise MeasureError("done falls again after it rises")
    after = time >= t_done + settle
    if np.count_nonzero(after) < 2:
        raise MeasureError("the record ends before the pins settle after done")
    code = 0
    for bit in bits:
        _, bit = _pair("time", time, "trim pin", bit, complex_ok=False)
        held = bit[after]
        if np.all(held > 0.9 * vdd):
            code = 2 * code + 1
        elif np.all(held < 0.1 * vdd):
            code = 2 * code
        else:
            raise MeasureError("a trim pin moves or sits between the rails after done")
    if len(bits) != 3:
        raise MeasureError(f"{len(bits)} trim pins, expected 3")
    return t_done - t_release, code


def nearest_code(fc_by_code, target):
    """The code whose corner frequency lies nearest target, as a ratio; the lower on a tie."""
    if sorted(fc_by_code) != list(CODES):
        raise MeasureError(f"codes {sorted(fc_by_code)} are not 0 to 7")
    if not target > 0 or not all(fc_by_code[code] > 0 for code in CODES):
        raise MeasureError("frequencies must be positive")
    distance = [abs(math.log(fc_by_code[code] / target)) for code in CODES]
    return int(np.argmin(distance))


def trials(code):
    """The three trial codes that end at code, each with the arbiter decision that settled it.

    Each trial sets its bit; lead = 1 (node 1 first) clears it.
    """
    if code not in CODES:
        raise MeasureError(f"code {code} is not 0 to 7")
    found = []
    for bit in (2, 1, 0):
        trial = (code & ~((1 << (bit + 1)) - 1)) | (1 << bit)
        found.append((trial, 0 if code & (1 << bit) else 1))
    return found


def trial_windows(time, half, bits, vdd, shortest=20e-9):
    """(start, stop, code) of each stretch with the half unit in and the pins still.

    Stretches shorter than shortest are the pins passing through other codes while they
    switch, and are left out."""
    time, half = _pair("time", time, "half", half, complex_ok=False)
    if len(bits) != 3:
        raise MeasureError(f"{len(bits)} trim pins, expected 3")
    code = np.zeros(time.size, dtype=int)
    for bit in bits:
        _, bit = _pair("time", time, "trim pin", bit, complex_ok=False)
        code = 2 * code + (bit > vdd / 2)
    state = np.where(half > vdd / 2, code, -1)
    changes = np.flatnonzero(np.diff(state)) + 1
    starts = np.concatenate(([0], changes))
    stops = np.concatenate((changes, [time.size - 1]))
    return [(float(time[a]), float(time[b]), int(state[a])) for a, b in zip(starts, stops)
            if state[a] >= 0 and time[b] - time[a] >= shortest]
