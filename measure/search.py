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
    log_freq, _, h = _response(freq, h)
    phase = np.degrees(np.unwrap(np.angle(h)))
    if not 45 < phase[0] < 135:
        raise MeasureError(f"phase at the lowest frequency is {phase[0]:.1f} deg, not a band-pass lead")
    past = np.flatnonzero(phase <= 0)
    if past.size == 0:
        raise MeasureError("node 1 never comes into phase with the input")
    return float(10 ** _between(log_freq, phase, past[0], 0.0))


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
    """The three trial codes that end at code, each with the lead that decided it.

    Each trial sets its bit; lead = 1 (node 1 first) clears it.
    """
    if code not in CODES:
        raise MeasureError(f"code {code} is not 0 to 7")
    found = []
    for bit in (2, 1, 0):
        trial = (code & ~((1 << (bit + 1)) - 1)) | (1 << bit)
        found.append((trial, 0 if code & (1 << bit) else 1))
    return found
