"""Figures of merit for Heir-Biquad, computed from simulated waveforms."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """The data given cannot yield the figure asked for."""


def _array(name, values, minimum=2, complex_ok=False):
    array = np.asarray(values)
    if array.ndim != 1 or array.size < minimum:
        raise MeasureError(f"{name}: need at least {minimum} points in one dimension")
    if np.iscomplexobj(array) and not complex_ok:
        raise MeasureError(f"{name}: complex data where real data is expected")
    if not np.issubdtype(array.dtype, np.number):
        raise MeasureError(f"{name}: not numeric")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: contains NaN or infinity")
    return array.astype(complex if np.iscomplexobj(array) else float)


def _scale(name, values, minimum=2):
    scale = _array(name, values, minimum)
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{name}: does not increase strictly")
    return scale


def _pair(scale_name, scale, name, values, complex_ok=True, minimum=2):
    scale = _scale(scale_name, scale, minimum)
    values = _array(name, values, minimum, complex_ok)
    if values.size != scale.size:
        raise MeasureError(f"{name}: {values.size} points against {scale.size} in {scale_name}")
    return scale, values


def _response(freq, h):
    freq, h = _pair("freq", freq, "h", h)
    if freq[0] <= 0:
        raise MeasureError("freq: must be positive for a logarithmic axis")
    magnitude = np.abs(h)
    if np.any(magnitude == 0):
        raise MeasureError("h: zero magnitude")
    return np.log10(freq), 20 * np.log10(magnitude), h


def _between(x, y, k, level):
    """Abscissa where the segment from point k-1 to point k reaches level."""
    return x[k - 1] + (level - y[k - 1]) * (x[k] - x[k - 1]) / (y[k] - y[k - 1])


def dc_gain_db(freq, h):
    """Gain in dB at the lowest frequency."""
    return float(_response(freq, h)[1][0])


def corner_frequency(freq, h):
    """First frequency where |h| falls 3.01 dB below its value at the lowest frequency (Hz)."""
    log_freq, db, _ = _response(freq, h)
    level = db[0] - 10 * math.log10(2)
    below = np.flatnonzero(db < level)
    if below.size == 0:
        raise MeasureError("response never falls 3 dB below its DC gain")
    return float(10 ** _between(log_freq, db, below[0], level))


def quality_factor(freq, h):
    """Q of a second-order low-pass: |h| where the phase reaches -90 degrees, over the DC gain."""
    log_freq, db, h = _response(freq, h)
    phase = np.degrees(np.unwrap(np.angle(h)))
    if abs(phase[0]) > 5:
        raise MeasureError(f"phase at the lowest frequency is {phase[0]:.1f} deg, not near 0")
    past = np.flatnonzero(phase <= -90)
    if past.size == 0:
        raise MeasureError("phase never reaches -90 degrees")
    log_f90 = _between(log_freq, phase, past[0], -90.0)
    db_f90 = np.interp(log_f90, log_freq, db)
    return float(10 ** ((db_f90 - db[0]) / 20))


def natural_frequency(fc, q):
    """f0 of a second-order low-pass whose -3 dB frequency is fc at quality factor q."""
    for name, value in (("fc", fc), ("q", q)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} {value} is not a positive number")
    a = 1 - 1 / (2 * q * q)
    return fc / math.sqrt(a + math.sqrt(a * a + 1))


def band_rms(samples, step, f_low, f_high):
    """Rms of a uniformly sampled record between f_low and f_high, from its periodogram.

    The mean is removed, and every bin whose frequency lies in the band is summed. The
    bin spacing must be under 1% of the band, so that the part of the band below the
    first bin is negligible.
    """
    samples = _array("samples", samples, minimum=16)
    if not (math.isfinite(step) and step > 0):
        raise MeasureError(f"time step {step} is not positive")
    if not 0 <= f_low < f_high:
        raise MeasureError("noise band is empty")
    if f_high > 0.5 / step:
        raise MeasureError(f"band edge {f_high:.4g} Hz lies above the Nyquist frequency {0.5 / step:.4g} Hz")
    spacing = 1 / (samples.size * step)
    if spacing > 0.01 * (f_high - f_low):
        raise MeasureError(f"record of {samples.size * step:.4g} s is too short for a band of "
                           f"{f_high - f_low:.4g} Hz")
    spectrum = np.fft.rfft(samples - samples.mean())
    freq = np.fft.rfftfreq(samples.size, step)
    inside = (freq >= f_low) & (freq <= f_high) & (freq > 0) & (freq < 0.5 / step)
    power = 2 * np.sum(np.abs(spectrum[inside]) ** 2) / samples.size**2
    return float(math.sqrt(power))


def signed_percent(value, reference):
    """100 (value - reference) / reference."""
    return 100 * relative_error(value, reference)


def worst_percent(errors):
    """The error of largest magnitude among signed percentages, as a magnitude."""
    values = _array("errors", list(errors), minimum=1)
    return float(np.max(np.abs(values)))


def tone(time, vin, vout, freq, t_start, cycles):
    """Gain and distortion of a sine test from whole periods of a uniformly sampled record.

    Returns gain_db (fundamental out over in), hd2_dbc and hd3_dbc (harmonics of vout over
    its fundamental).
    """
    time, vin = _pair("time", time, "vin", vin, complex_ok=False)
    vout = _pair("time", time, "vout", vout, complex_ok=False)[1]
    if not (math.isfinite(freq) and freq > 0 and math.isfinite(t_start)):
        raise MeasureError(f"tone frequency {freq} or start {t_start} is not usable")
    if not (float(cycles).is_integer() and cycles >= 1):
        raise MeasureError(f"{cycles} is not a whole number of cycles")
    cycles = int(cycles)

    step = (time[-1] - time[0]) / (time.size - 1)
    if np.max(np.abs(np.diff(time) - step)) > 0.01 * step:
        raise MeasureError("time step is not uniform; linearize the record before writing it")
    period = 1 / freq
    per_period = period / step
    if abs(per_period - round(per_period)) > 0.01:
        raise MeasureError(f"time step {step:.4g} s does not divide the period {period:.4g} s")
    per_period = round(per_period)
    if per_period < 8:
        raise MeasureError(f"{per_period} points a period are too few for the third harmonic")
    t_stop = t_start + cycles * period
    if t_start < time[0] - 0.01 * step or t_stop > time[-1] + 0.01 * step:
        raise MeasureError(f"record {time[0]:.4g} to {time[-1]:.4g} s does not cover "
                           f"{cycles} cycles from {t_start:.4g} s")

    count = cycles * per_period
    grid = t_start + np.arange(count) * (period / per_period)
    kernel = np.exp(-2j * np.pi * np.outer([1, 2, 3], np.arange(count)) * cycles / count)
    input_bins = np.abs(kernel @ np.interp(grid, time, vin))
    output_bins = np.abs(kernel @ np.interp(grid, time, vout))
    if input_bins[0] == 0 or np.any(output_bins == 0):
        raise MeasureError("a tone or harmonic has zero amplitude")
    return {
        "gain_db": float(20 * np.log10(output_bins[0] / input_bins[0])),
        "hd2_dbc": float(20 * np.log10(output_bins[1] / output_bins[0])),
        "hd3_dbc": float(20 * np.log10(output_bins[2] / output_bins[0])),
    }


def average_power(time, v_supply, i_supply, t_start, t_stop):
    """Mean of v_supply * i_supply over [t_start, t_stop] in watts.

    i_supply is the current drawn from the supply, positive when the supply delivers power.
    ngspice reports i(vdd) with the opposite sign, so the caller negates it. A result that
    is not positive raises, because it means the sign convention was not followed.
    """
    time, v_supply = _pair("time", time, "v_supply", v_supply, complex_ok=False)
    i_supply = _pair("time", time, "i_supply", i_supply, complex_ok=False)[1]
    if not t_start < t_stop:
        raise MeasureError("power window is empty")
    if t_start < time[0] or t_stop > time[-1]:
        raise MeasureError("power window lies outside the record")
    inside = (time > t_start) & (time < t_stop)
    points = np.concatenate(([t_start], time[inside], [t_stop]))
    power = np.interp(points, time, v_supply * i_supply)
    mean = float(np.trapezoid(power, points) / (t_stop - t_start))
    if mean <= 0:
        raise MeasureError(f"average power {mean:.4g} W is not positive; check the current sign")
    return mean


def integrated_noise(freq, density, f_low, f_high):
    """Rms over [f_low, f_high] of a one-sided noise density in V/sqrt(Hz)."""
    freq, density = _pair("freq", freq, "density", density, complex_ok=False)
    if np.any(density < 0):
        raise MeasureError("density: negative values")
    if not f_low < f_high:
        raise MeasureError("noise band is empty")
    if f_low < freq[0] or f_high > freq[-1]:
        raise MeasureError(f"band {f_low:.4g} to {f_high:.4g} Hz is outside the data "
                           f"{freq[0]:.4g} to {freq[-1]:.4g} Hz")
    inside = (freq > f_low) & (freq < f_high)
    points = np.concatenate(([f_low], freq[inside], [f_high]))
    power = np.interp(points, freq, density**2)
    return float(np.sqrt(np.trapezoid(power, points)))


def flicker_share(totals):
    """Flicker part of the output noise power, as a fraction of onoise_total squared.

    totals holds the integrated rms values of the noise2 plot. The flicker entries are the
    onoise_total entries named with a .1overf or _1overf suffix. The inoise entries carry
    the same suffixes and are left out.
    """
    if "onoise_total" not in totals:
        raise MeasureError("onoise_total is missing")
    total = totals["onoise_total"]
    if not (math.isfinite(total) and total > 0):
        raise MeasureError(f"onoise_total {total} is not positive")
    flicker = [value for name, value in totals.items()
               if name.startswith("onoise_total") and name.endswith((".1overf", "_1overf"))]
    if not flicker:
        raise MeasureError("no flicker noise entries found")
    share = sum(value**2 for value in flicker) / total**2
    if not 0 <= share <= 1.0001:
        raise MeasureError(f"flicker share {share:.4g} is outside 0 to 1")
    return share


def check_supply(supply_ua, minimum_ua):
    """Least supply current of the operating points, in uA, after checking each one.

    A self-biased core can settle in its zero-current state when an operating point fails
    over to a transient one. A filter in that state still gives a response and a noise
    figure, so every small-signal bench records its supply current and is refused below
    minimum_ua.
    """
    values = [float(value) for value in supply_ua]
    if not values:
        raise MeasureError("no supply current was recorded")
    for value in values:
        if not math.isfinite(value):
            raise MeasureError(f"supply current {value} is not a number")
        if value < minimum_ua:
            raise MeasureError(f"supply current {value:.4g} uA is under {minimum_ua} uA: the bias core is off")
    return min(values)


def loop_gain_tian(v1, i1, v2, i2):
    """Return ratio T of a loop broken with Tian's double injection.

    The loop is broken between node a (driving side) and node b (driven side):

        vx b a dc 0 ac 1    (run 1: ac 1; run 2: ac 0)
        ix 0 a dc 0 ac 0    (run 1: ac 0; run 2: ac 1)

    In each run v = v(a) and i = i(vx), the current from b through vx into a.
    With x = 2 (i1 v2 - v1 i2) - v1 - i2, T = x / (1 - x). For a network with admittance
    matrix Y at the two sides of the break this is T = (Yab + Yba) / (Yaa + Ybb), the
    return ratio of the controlled source when the loop is unilateral. A negative-feedback
    loop has T(0) real and positive; a positive-feedback loop has T(0) real and negative.
    """
    v1, i1, v2, i2 = (_array(name, values, 1, complex_ok=True)
                      for name, values in (("v1", v1), ("i1", i1), ("v2", v2), ("i2", i2)))
    if not v1.size == i1.size == v2.size == i2.size:
        raise MeasureError("the two runs differ in length")
    x = 2 * (i1 * v2 - v1 * i2) - v1 - i2
    if np.any(x == 1):
        raise MeasureError("loop gain is unbounded at some frequency")
    return x / (1 - x)


def _unity(freq, loop_gain):
    log_freq, db, loop_gain = _response(freq, loop_gain)
    if db[0] <= 0:
        raise MeasureError("|T| is not above 1 at the lowest frequency")
    below = np.flatnonzero(db <= 0)
    if below.size == 0:
        raise MeasureError("|T| never falls to 1")
    k = below[0]
    log_unity = _between(log_freq, db, k, 0.0)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    return 10**log_unity, np.interp(log_unity, log_freq[k - 1:k + 1], phase[k - 1:k + 1]), loop_gain


def unity_frequency(freq, loop_gain):
    """Frequency of the first crossing of |T| through 1 (Hz)."""
    return float(_unity(freq, loop_gain)[0])


def phase_margin(freq, loop_gain):
    """Phase margin in degrees at the first unity crossing, for T(0) positive."""
    _, phase, loop_gain = _unity(freq, loop_gain)
    if loop_gain[0].real <= 0:
        raise MeasureError("T at the lowest frequency is not positive; not a negative-feedback loop")
    return float(180 + phase)


def largest_magnitude(loop_gain):
    """Largest |T| over the record."""
    return float(np.max(np.abs(_array("T", loop_gain, 1, complex_ok=True))))


def first_crossing(time, x, level):
    """First instant x rises to level, interpolated; x must start below it."""
    time, x = _pair("time", time, "x", x, complex_ok=False)
    if x[0] >= level:
        raise MeasureError(f"signal starts at or above {level:.4g}")
    reached = np.flatnonzero(x >= level)
    if reached.size == 0:
        raise MeasureError(f"signal never reaches {level:.4g}")
    return float(_between(time, x, reached[0], level))


def settle_time(time, x, t_ref, band=0.05, final=None):
    """Time from t_ref to the last entry of x into |x - final| <= band * |final|.

    x must stay inside the band from that entry to the end of the record. The result is 0
    only if x is never outside the band at or after t_ref.
    """
    time, x = _pair("time", time, "x", x, complex_ok=False)
    if not time[0] <= t_ref <= time[-1]:
        raise MeasureError(f"record {time[0]:.4g} to {time[-1]:.4g} s does not contain t_ref {t_ref:.4g} s")
    if not 0 < band < 1:
        raise MeasureError(f"band {band} is not a fraction")
    final = x[-1] if final is None else final
    if not math.isfinite(final) or final == 0:
        raise MeasureError("final value is zero, so the band is empty")
    limit = band * abs(final)
    if abs(x[-1] - final) > limit:
        raise MeasureError("signal is outside the band at the end of the record")

    after = time > t_ref
    times = np.concatenate(([t_ref], time[after]))
    values = np.concatenate(([np.interp(t_ref, time, x)], x[after]))
    outside = np.flatnonzero(np.abs(values - final) > limit)
    if outside.size == 0:
        return 0.0
    k = outside[-1] + 1
    edge = final + limit if values[k - 1] > final else final - limit
    return float(_between(times, values, k, edge) - t_ref)


def drift_percent(fc_by_temp, reference_temp=27):
    """Peak-to-peak spread over the value at reference_temp, in percent."""
    if reference_temp not in fc_by_temp:
        raise MeasureError(f"no value at the reference temperature {reference_temp}")
    values = _array("drift values", list(fc_by_temp.values()))
    reference = fc_by_temp[reference_temp]
    if reference <= 0:
        raise MeasureError("reference value is not positive")
    return float((values.max() - values.min()) / reference * 100)


def relative_error(value, reference):
    """(value - reference) / reference, for a finite value and a finite non-zero reference."""
    for name, number in (("value", value), ("reference", reference)):
        if not isinstance(number, (int, float)) or not math.isfinite(number):
            raise MeasureError(f"{name} {number} is not a finite number")
    if reference == 0:
        raise MeasureError("reference is zero")
    return (value - reference) / reference


def trim_steps(fc_by_code):
    """Largest change between adjacent trim codes, in percent of the smaller of the two."""
    codes = sorted(fc_by_code)
    if len(codes) < 2 or codes != list(range(codes[0], codes[0] + len(codes))):
        raise MeasureError(f"trim codes {codes} are not consecutive")
    values = _array("trim values", [fc_by_code[code] for code in codes])
    if np.any(values <= 0):
        raise MeasureError("trim values must be positive")
    steps = np.abs(np.diff(values)) / np.minimum(values[:-1], values[1:])
    return float(steps.max() * 100)


def trim_reach(fc_by_code, code, reference=4):
    """Ratio of the value at code to the value at the reference code."""
    for key in (code, reference):
        if key not in fc_by_code or not fc_by_code[key] > 0:
            raise MeasureError(f"no positive value at trim code {key}")
    return fc_by_code[code] / fc_by_code[reference]


def window_mean(time, x, t_start, t_stop):
    """Time average of x over [t_start, t_stop], trapezoidal on the record's own points."""
    time, x = _pair("time", time, "x", x, complex_ok=False)
    if not t_start < t_stop:
        raise MeasureError("averaging window is empty")
    if t_start < time[0] or t_stop > time[-1]:
        raise MeasureError("averaging window lies outside the record")
    inside = (time > t_start) & (time < t_stop)
    points = np.concatenate(([t_start], time[inside], [t_stop]))
    return float(np.trapezoid(np.interp(points, time, x), points) / (t_stop - t_start))


def logic_leakage(table, process):
    """The search logic's leakage in uA for a corner's process, and the name of its source.

    The typical corner takes the typical library at 25 C. Every other corner takes the
    worse of the slow and fast libraries at 100 C, carried to 105 C, which also covers the
    cold corners.
    """
    def value(name):
        if name not in table:
            raise MeasureError(f"leakage table has no {name}")
        number = table[name]
        if not math.isfinite(number) or number <= 0:
            raise MeasureError(f"leakage {name} = {number} is not a positive number")
        return number

    if process == "tt":
        return value("leak_tt_ua"), "tt_025c"
    slow, fast = value("leak_ss_ua"), value("leak_ff_ua")
    return (slow, "ss_105c") if slow >= fast else (fast, "ff_105c")


def rejection_db(freq, ripple, out, at):
    """20 log10 |ripple / out| at the frequency at, interpolated in log frequency."""
    freq, ripple = _pair("frequency", freq, "ripple", ripple)
    out = _pair("frequency", freq, "out", out)[1]
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:.4g} Hz lies outside the sweep")
    if np.any(np.abs(ripple) == 0) or np.any(np.abs(out) == 0):
        raise MeasureError("a zero ripple or output leaves the rejection undefined")
    rejection = 20 * np.log10(np.abs(ripple) / np.abs(out))
    return float(np.interp(np.log10(at), np.log10(freq), rejection))


def post_main(program, kinds, argv):
    """A post script's entry: the figures of one kind of run, from the folder in SIGNOFF_DIR."""
    if len(argv) != 2 or argv[1] not in kinds:
        print(f"usage: {program}.py {{{','.join(kinds)}}}", file=sys.stderr)
        return 2
    kind = argv[1]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{program} {kind}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = kinds[kind](Path(folder))
    except MeasureError as error:
        print(f"{program} {kind}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {float(value):.8g}")
    return 0
