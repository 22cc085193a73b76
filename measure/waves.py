"""Readers for the text files that the ngspice testbenches write."""

import math
import re

import numpy as np

from heir_measure import MeasureError

ASSIGNMENT = re.compile(r"^\s*(\S+) = (.*)$")


def _lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None


def _number(path, line_number, token):
    try:
        value = float(token)
    except ValueError:
        raise MeasureError(f"{path}:{line_number}: '{token}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}:{line_number}: '{token}' is not finite")
    return value


def read_wrdata(path):
    """Vectors of a wrdata file written with wr_singlescale and wr_vecnames set.

    Returns name -> array, the scale (time or frequency) included. A name given to two
    adjacent columns is a complex vector (real part first).
    """
    lines = [line for line in _lines(path) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    names = lines[0].split()
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path}: no vector names in the first line; set wr_vecnames")

    groups = []
    for name in names:
        if groups and groups[-1][0] == name and groups[-1][1] == 1:
            groups[-1][1] = 2
        elif any(group[0] == name for group in groups):
            raise MeasureError(f"{path}: vector {name} appears twice")
        else:
            groups.append([name, 1])
    if len(groups) < 2 or groups[0][1] != 1:
        raise MeasureError(f"{path}: header '{lines[0].strip()}' is not a scale and vectors")

    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != len(names):
            raise MeasureError(f"{path}:{line_number}: {len(tokens)} columns, header has {len(names)}")
        rows.append([_number(path, line_number, token) for token in tokens])
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: {names[0]} does not increase; more than one data set?")

    vectors = {}
    column = 0
    for name, width in groups:
        if width == 2:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            vectors[name] = table[:, column]
        column += width
    return vectors


def read_assignments(path):
    """Lines 'name = value' as printed by ngspice, as a dict name -> float.

    Lines without ' = ' or with spaces in the name are simulator chatter and are skipped.
    An assignment whose value is not a finite number, or a name given twice, raises.
    """
    values = {}
    for line_number, line in enumerate(_lines(path), start=1):
        match = ASSIGNMENT.match(line)
        if not match:
            continue
        name, token = match.group(1), match.group(2).strip()
        if name in values:
            raise MeasureError(f"{path}:{line_number}: {name} given twice")
        values[name] = _number(path, line_number, token)
    if not values:
        raise MeasureError(f"{path}: no 'name = value' line")
    return values


def read_tone_table(path):
    """Responses of the model's tone testbench, as code -> (frequency, complex response).

    The file has the header 'code frequency re im' and a row for each tone. Frequencies
    must increase within each code.
    """
    lines = [line for line in _lines(path) if line.strip()]
    if not lines or lines[0].split() != ["code", "frequency", "re", "im"]:
        raise MeasureError(f"{path}: header is not 'code frequency re im'")
    rows = {}
    for line_number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != 4:
            raise MeasureError(f"{path}:{line_number}: {len(tokens)} columns, expected 4")
        code = _number(path, line_number, tokens[0])
        if not code.is_integer() or not 0 <= code <= 7:
            raise MeasureError(f"{path}:{line_number}: '{tokens[0]}' is not a trim code")
        freq, real, imaginary = (_number(path, line_number, token) for token in tokens[1:])
        rows.setdefault(int(code), []).append((freq, complex(real, imaginary)))
    if not rows:
        raise MeasureError(f"{path}: no tones")
    table = {}
    for code, tones in rows.items():
        freq = np.array([tone[0] for tone in tones])
        if freq.size < 2 or np.any(np.diff(freq) <= 0):
            raise MeasureError(f"{path}: frequencies of code {code} do not increase")
        table[code] = (freq, np.array([tone[1] for tone in tones]))
    return table


def read_noise_record(path):
    """A noise record of the model's testbench, as (time step in s, samples).

    The first line is 'step_s = VALUE' and each following line holds one sample.
    """
    lines = [line for line in _lines(path) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    match = ASSIGNMENT.match(lines[0])
    if not match or match.group(1) != "step_s":
        raise MeasureError(f"{path}: first line is not 'step_s = VALUE'")
    step = _number(path, 1, match.group(2).strip())
    if step <= 0:
        raise MeasureError(f"{path}: time step {step} is not positive")
    samples = []
    for line_number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != 1:
            raise MeasureError(f"{path}:{line_number}: {len(tokens)} values, expected 1")
        samples.append(_number(path, line_number, tokens[0]))
    if len(samples) < 16:
        raise MeasureError(f"{path}: only {len(samples)} samples")
    return step, np.array(samples)
