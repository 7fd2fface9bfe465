"""Curves of the real-number model from transistor runs, and the model's read-out."""

import re
from pathlib import Path

import numpy as np

import measure
from measure import MeasureError

CODES = 64
HALF_POWER_DB = 10 * np.log10(2)


def peak_and_q(frequency, magnitude):
    """Centre (the peak of the magnitude) and Q (centre over the -3 dB bandwidth) of an AC sweep.

    The peak is refined by a parabola through the highest sample and its neighbours, in dB over
    ln f, where a second-order bandpass is symmetric. The -3 dB points are interpolated linearly
    in the same axes.
    """
    f = np.asarray(frequency, dtype=float)
    m = np.asarray(magnitude, dtype=float)
    if f.ndim != 1 or f.shape != m.shape:
        raise MeasureError(f"frequency and magnitude differ in shape: {f.shape} and {m.shape}")
    if len(f) < 5:
        raise MeasureError(f"{len(f)} points in the sweep, at least 5 needed")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(m))):
        raise MeasureError("the sweep holds nan or inf")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("frequency must be positive and increasing")
    if np.any(m <= 0):
        raise MeasureError("magnitude must be positive")

    x = np.log(f)
    db = 20 * np.log10(m)
    top = int(np.argmax(db))
    if top == 0 or top == len(f) - 1:
        raise MeasureError(f"the peak lies at the end of the sweep ({f[top]:.4g} Hz)")

    # vertex of the parabola through three points
    x0, x1, x2 = x[top - 1:top + 2]
    y0, y1, y2 = db[top - 1:top + 2]
    slope01 = (y1 - y0) / (x1 - x0)
    slope12 = (y2 - y1) / (x2 - x1)
    curvature = (slope12 - slope01) / (x2 - x0)
    vertex = (x0 + x1) / 2 - slope01 / (2 * curvature) if curvature < 0 else x1
    peak_db = y0 + slope01 * (vertex - x0) + curvature * (vertex - x0) * (vertex - x1)
    centre = float(np.exp(vertex))

    level = peak_db - HALF_POWER_DB
    below = np.nonzero(db[:top] < level)[0]
    above = np.nonzero(db[top + 1:] < level)[0] + top + 1
    if len(below) == 0:
        raise MeasureError(f"the sweep starts above the lower -3 dB point of the peak at {centre:.4g} Hz")
    if len(above) == 0:
        raise MeasureError(f"the sweep ends above the upper -3 dB point of the peak at {centre:.4g} Hz")
    low, high = below[-1], above[0]
    lower = x[low] + (level - db[low]) / (db[low + 1] - db[low]) * (x[low + 1] - x[low])
    upper = x[high - 1] + (level - db[high - 1]) / (db[high] - db[high - 1]) * (x[high] - x[high - 1])
    return centre, float(centre / (np.exp(upper) - np.exp(lower)))


def read_sweep(path):
    """Frequency and magnitude from a wrdata file of one AC run (the vector mag)."""
    data = measure.read_wrdata(path, columns=("frequency", "mag"), min_rows=5)
    return data["frequency"], data["mag"]


def staircase(codes, first, slot):
    """(code, start, end) of each code in the order stepped: the first from 0 to first, the rest
    slot each."""
    starts = [0.0] + [first + index * slot for index in range(len(codes) - 1)]
    ends = starts[1:] + [starts[-1] + slot]
    return list(zip(codes, starts, ends))


def staircase_frequencies(t, v, schedule, settle, guard):
    """Mean frequency of v at each code of a staircase, as {code: Hz}.

    A code is read from settle after its edge to guard before the next. The first code, held from
    the start of the run, is read over a window of the same length at the end of its slot. Three
    rising crossings (two whole cycles) are enough: the model bench's 48 ns window must also read a
    resonator far below its range, such as the 70 MHz at code 0 of a regulator whose first tail is
    an eighth of its width (the amp_reg_tail_width fault at slow_cold, model bench, schematic),
    which holds 3.4 cycles.
    """
    if len(schedule) < 2:
        raise MeasureError("a staircase needs at least 2 codes")
    length = (schedule[1][2] - schedule[1][1]) - settle - guard
    if length <= 0:
        raise MeasureError("settle and guard leave no read window in a slot")
    frequencies = {}
    for code, start, end in schedule:
        if code in frequencies:
            raise MeasureError(f"code {code} is stepped twice")
        frequencies[code] = measure.frequency(t, v, 0.0, end - guard - length, end - guard, least=3)
    return frequencies


def ratio_curve(codes, ratios, count=CODES):
    """The ratio at every code, linear over code between the codes measured.

    The codes must rise and include both ends of the range.
    """
    codes = np.asarray(codes)
    ratios = np.asarray(ratios, dtype=float)
    if codes.ndim != 1 or codes.shape != ratios.shape or len(codes) < 2:
        raise MeasureError("codes and ratios must be equal lists of at least 2")
    if np.any(np.diff(codes) <= 0):
        raise MeasureError(f"codes must rise: {list(codes)}")
    if codes[0] != 0 or codes[-1] != count - 1:
        raise MeasureError(f"codes must run from 0 to {count - 1}: {list(codes)}")
    if not np.all(np.isfinite(ratios)) or np.any(ratios <= 0):
        raise MeasureError("every ratio must be positive")
    return np.interp(np.arange(count), codes, ratios)


def write_curves(path, centres, qs, ratios):
    """The model's curve file: a line `CODE CENTRE_HZ Q RATIO` for each code, in order."""
    columns = [np.asarray(values, dtype=float) for values in (centres, qs, ratios)]
    for column in columns:
        if column.shape != (CODES,):
            raise MeasureError(f"{CODES} values needed a curve, not {column.shape}")
        if not np.all(np.isfinite(column)) or np.any(column <= 0):
            raise MeasureError("every curve value must be positive")
    lines = [f"{code} {centre:e} {q:e} {ratio:e}\n" for code, (centre, q, ratio) in enumerate(zip(*columns))]
    Path(path).write_text("".join(lines))


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    """The `name = number` lines of the model's output, as {name: value}.

    A `model error:` line, a name given twice, a value that is not a number or a name in names that
    is missing raises.
    """
    figures = {}
    for line in text.splitlines():
        if line.lstrip().startswith("model error:"):
            raise MeasureError(line.strip())
        found = FIGURE.match(line)
        if not found:
            continue
        name, word = found.groups()
        if name in figures:
            raise MeasureError(f"{name} printed twice")
        try:
            figures[name] = float(word)
        except ValueError:
            raise MeasureError(f"{name} is not a number: {word!r}") from None
        if not np.isfinite(figures[name]):
            raise MeasureError(f"{name} is {word}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"the model printed no {', '.join(missing)}")
    return figures


def centre_error(centre_hz, wanted_hz=200e6):
    """Distance of a centre frequency from the wanted one, in percent."""
    if not centre_hz > 0:
        raise MeasureError(f"centre must be positive, not {centre_hz}")
    return abs(centre_hz / wanted_hz - 1) * 100


def frequency_errors(model, transistor):
    """Percent error of the model's frequency against the transistors' at each code, and the largest.

    Both are {code: Hz} over the same codes.
    """
    if not model or set(model) != set(transistor):
        raise MeasureError(f"the model has codes {sorted(model)} and the transistors {sorted(transistor)}")
    errors = {}
    for code in sorted(model):
        if not (model[code] > 0 and transistor[code] > 0):
            raise MeasureError(f"frequencies at code {code} must be positive")
        errors[code] = abs(model[code] / transistor[code] - 1) * 100
    return errors, max(errors.values())
