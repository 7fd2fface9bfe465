"""Waveform measurements for the post scripts of the system benches."""

from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """The input cannot give the figure asked for."""


def read_wrdata(path, columns=(), min_rows=2):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns {vector name: array}. The scale (time or frequency) is the first column.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")

    names = lines[0].split()
    if all(_is_number(name) for name in names):
        raise MeasureError(f"{path}: the first line holds no vector names (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names in {names}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {min_rows} needed")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds nan or inf")
    data = {name: table[:, index] for index, name in enumerate(names)}
    missing = [name for name in columns if name not in data]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {', '.join(names)})")
    return data


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and value differ in shape: {t.shape} and {v.shape}")
    if len(t) < 2:
        raise MeasureError("fewer than 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("samples hold nan or inf")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def _window(t, v, t_from, t_to):
    if not t_from < t_to:
        raise MeasureError(f"empty window {t_from} to {t_to}")
    if t_from < t[0] or t_to > t[-1]:
        raise MeasureError(f"window {t_from} to {t_to} lies outside the record {t[0]} to {t[-1]}")
    inside = (t >= t_from) & (t <= t_to)
    return t[inside], v[inside]


def crossings(t, v, level, edge):
    """Times where v crosses level on the given edge ("rise" or "fall"), linearly interpolated."""
    t, v = _waveform(t, v)
    before, after = v[:-1], v[1:]
    if edge == "rise":
        found = (before < level) & (after >= level)
    elif edge == "fall":
        found = (before > level) & (after <= level)
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    index = np.nonzero(found)[0]
    share = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + share * (t[index + 1] - t[index])


def frequency(t, v, level, t_from, t_to, least=4):
    """Mean frequency from the rising crossings of level within the window, at least least of them."""
    if least < 2:
        raise MeasureError("a mean frequency needs at least 2 rising crossings")
    t, v = _waveform(t, v)
    t, v = _window(t, v, t_from, t_to)
    rising = crossings(t, v, level, "rise")
    if len(rising) < least:
        raise MeasureError(f"{len(rising)} rising crossings of {level} between {t_from} and {t_to}, "
                           f"at least {least} needed")
    return (len(rising) - 1) / (rising[-1] - rising[0])


def held_intervals(t, word):
    """(start, end, value) of every stretch over which an integer record keeps one value.

    A stretch runs from its first sample to the first sample of the next, or to the record's end.
    """
    t = np.asarray(t, dtype=float)
    word = np.asarray(word)
    if t.ndim != 1 or t.shape != word.shape or len(t) < 2:
        raise MeasureError("time and word must be equal 1-D records of at least 2 samples")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    changes = np.nonzero(word[1:] != word[:-1])[0] + 1
    starts = np.concatenate(([0], changes))
    ends = np.concatenate((changes, [len(t) - 1]))
    return [(float(t[a]), float(t[b]), int(word[a])) for a, b in zip(starts, ends)]


def largest_step(values):
    """Largest relative step between neighbours in percent, and the index of its lower entry.

    A step is taken relative to the smaller of the two values, so a list and its reverse give
    the same figure.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise MeasureError("at least 2 values needed")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("every value must be positive")
    steps = np.abs(np.diff(values)) / np.minimum(values[:-1], values[1:]) * 100
    index = int(np.argmax(steps))
    return float(steps[index]), index


def hysteresis_crossings(t, v, centre, band):
    """Times and senses (+1 rising, -1 falling) where v passes centre on its way from one side of
    centre +- band to the other, linearly interpolated at centre. Wiggles inside the band count
    for nothing."""
    t, v = _waveform(t, v)
    if not band > 0:
        raise MeasureError(f"the band must be positive, not {band}")
    side = np.where(v > centre + band, 1, np.where(v < centre - band, -1, 0))
    outside = np.nonzero(side)[0]
    if len(outside) < 2:
        return np.array([]), np.array([], dtype=int)
    changes = np.nonzero(side[outside[1:]] != side[outside[:-1]])[0]
    times, senses = [], []
    for change in changes:
        first, last = outside[change], outside[change + 1]
        above = v[first:last + 1] > centre
        # the last pass of centre before the far side is reached
        passes = np.nonzero(above[1:] != above[:-1])[0]
        k = first + passes[-1]
        share = (centre - v[k]) / (v[k + 1] - v[k])
        times.append(t[k] + share * (t[k + 1] - t[k]))
        senses.append(int(side[last]))
    return np.array(times), np.array(senses, dtype=int)


def lobe_envelope(t, v, times, senses):
    """Amplitude of v at each pair of neighbouring half cycles between zero crossings (times, with
    senses as hysteresis_crossings gives them): half the difference of the two lobes' peaks, each
    refined by a parabola, at the mean of their times. The pair cancels an offset of v."""
    peaks, when = [], []
    for start, stop, sense in zip(times[:-1], times[1:], senses[:-1]):
        inside = np.nonzero((t >= start) & (t <= stop))[0]
        if len(inside) == 0:
            raise MeasureError(f"no sample between the crossings at {start} and {stop}")
        index = inside[np.argmax(v[inside] * sense)]
        peaks.append(_refined_peak(t, v, index, sense > 0))
        when.append(t[index])
    peaks, when = np.array(peaks), np.array(when)
    return np.abs(peaks[1:] - peaks[:-1]) / 2, (when[1:] + when[:-1]) / 2


def _edge_windows(rising, edges, tail):
    """Whether each tank cycle holds exactly one of the clock edges, in a window of one period
    centred on where the last `tail` cycles put them. Returns (matched per cycle, spread), where
    spread is the circular spread of the tail's phases (0 for edges locked to the tank)."""
    periods = np.diff(rising)
    cycle = np.searchsorted(rising, edges, side="right") - 1
    inside = (cycle >= 0) & (cycle < len(periods))
    phase = (edges[inside] - rising[cycle[inside]]) / periods[cycle[inside]]
    late = cycle[inside] >= len(periods) - tail
    if not late.any():
        raise MeasureError("no clock edge in the last cycles of the record")
    pointer = np.mean(np.exp(2j * np.pi * phase[late]))
    centre = (np.angle(pointer) / (2 * np.pi)) % 1.0

    # window of cycle k: from half a period before its expected edge to half a period after
    expected = rising[:-1] + centre * periods
    bounds = np.concatenate(([expected[0] - periods[0] / 2], (expected[1:] + expected[:-1]) / 2,
                             [expected[-1] + periods[-1] / 2]))
    counts = np.diff(np.searchsorted(edges, bounds))
    return counts == 1, 1 - abs(pointer)


def start_time(t, tank, clock, t_enable, settled, supply, share=0.9, band=0.1, tail=16):
    """Time from t_enable to the first time the envelope of tank reaches share of settled, counted
    only after the last cycle where clock's edges fail to match the tank's zero crossings one for one.

    settled is the tank's settled amplitude (half its peak-to-peak). The tank's zero crossings pass
    a band of band * settled either side of zero, clock's edges pass 10 % and 90 % of supply. Each
    tank cycle must hold exactly one rising and one falling clock edge, in windows centred on the
    phases that the last `tail` cycles show; the oscillation must run to the end of the record.
    """
    t, tank = _waveform(t, tank)
    _, clock = _waveform(t, clock)
    if not settled > 0:
        raise MeasureError(f"the settled amplitude must be positive, not {settled}")
    if not t[0] <= t_enable < t[-1]:
        raise MeasureError(f"enable time {t_enable} lies outside the record {t[0]} to {t[-1]}")
    after = t >= t_enable
    t, tank, clock = t[after], tank[after], clock[after]

    crossings_at, senses = hysteresis_crossings(t, tank, 0.0, band * settled)
    rising = crossings_at[senses > 0]
    if len(rising) < tail + 2:
        raise MeasureError(f"{len(rising)} tank cycles after the enable, at least {tail + 2} needed")
    period = np.median(np.diff(rising[-tail:]))
    if t[-1] - crossings_at[-1] > period:
        raise MeasureError("the tank stops oscillating before the end of the record")
    edges_at, edge_senses = hysteresis_crossings(t, clock, supply / 2, 0.4 * supply)

    matched = np.ones(len(rising) - 1, dtype=bool)
    for sense in (1, -1):
        ok, spread = _edge_windows(rising, edges_at[edge_senses == sense], tail)
        if spread > 0.1:
            raise MeasureError("the clock's edges hold no fixed phase to the tank at the end of the record")
        matched &= ok
    bad = np.nonzero(~matched)[0]
    if len(bad) and bad[-1] >= len(matched) - tail:
        raise MeasureError("the clock's edges do not match the tank's cycles at the end of the record")
    clean_from = rising[bad[-1] + 1] if len(bad) else t[0]

    level = share * settled
    amplitude, when = lobe_envelope(t, tank, crossings_at, senses)
    reached = np.nonzero((when >= clean_from) & (amplitude >= level))[0]
    if len(reached) == 0:
        raise MeasureError(f"the envelope never reaches {share:.0%} of {settled} once the clock matches the tank")
    first = reached[0]
    found = when[first]
    if first > 0 and when[first - 1] >= clean_from:
        fraction = (level - amplitude[first - 1]) / (amplitude[first] - amplitude[first - 1])
        found = when[first - 1] + fraction * (when[first] - when[first - 1])
    return float(found - t_enable)


def _refined_peak(t, v, index, maximum):
    """Vertex of the parabola through a sampled extremum and its two neighbours."""
    if index == 0 or index == len(v) - 1:
        return v[index]
    t0, t1, t2 = t[index - 1:index + 2]
    v0, v1, v2 = v[index - 1:index + 2]
    slope01 = (v1 - v0) / (t1 - t0)
    slope12 = (v2 - v1) / (t2 - t1)
    curvature = (slope12 - slope01) / (t2 - t0)
    if (curvature >= 0) if maximum else (curvature <= 0):
        return v1
    vertex = (t0 + t1) / 2 - slope01 / (2 * curvature)
    if not t0 <= vertex <= t2:
        return v1
    return v0 + slope01 * (vertex - t0) + curvature * (vertex - t0) * (vertex - t1)


def envelope_ripple(t, v, t_from, t_to):
    """Peak-to-peak amplitude of each cycle in the window, and their (max - min)/mean in percent.

    Cycles run between rising crossings of the window's time-weighted mean.
    """
    amplitudes, _ = cycle_amplitudes(t, v, t_from, t_to)
    return amplitudes, float((amplitudes.max() - amplitudes.min()) / amplitudes.mean() * 100)


def cycle_amplitudes(t, v, t_from, t_to):
    """Peak-to-peak amplitude of each cycle in the window, and the middle time of each cycle."""
    t, v = _waveform(t, v)
    t, v = _window(t, v, t_from, t_to)
    mean = np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)) / (t[-1] - t[0])
    rising = crossings(t, v, mean, "rise")
    if len(rising) < 5:
        raise MeasureError(f"{max(len(rising) - 1, 0)} whole cycles in the window, at least 4 needed")

    amplitudes = []
    for start, stop in zip(rising[:-1], rising[1:]):
        inside = np.nonzero((t >= start) & (t <= stop))[0]
        top = inside[np.argmax(v[inside])]
        bottom = inside[np.argmin(v[inside])]
        amplitudes.append(_refined_peak(t, v, top, True) - _refined_peak(t, v, bottom, False))
    return np.array(amplitudes), (rising[:-1] + rising[1:]) / 2


def _resample(t, v, times):
    """Four-point Lagrange interpolation on a non-uniform grid (linear at the two ends)."""
    right = np.clip(np.searchsorted(t, times, side="right"), 1, len(t) - 1)
    left = right - 1
    if len(t) < 4:
        share = (times - t[left]) / (t[right] - t[left])
        return v[left] + share * (v[right] - v[left])
    first = np.clip(left - 1, 0, len(t) - 4)
    points = first[:, None] + np.arange(4)
    nodes, values = t[points], v[points]
    result = np.zeros_like(times)
    for j in range(4):
        weight = np.ones_like(times)
        for m in range(4):
            if m != j:
                weight *= (times - nodes[:, m]) / (nodes[:, j] - nodes[:, m])
        result += weight * values[:, j]
    return result


def thd(t, v, f0, harmonics=5):
    """THD and HD2 in percent over the last whole periods of f0 in the record.

    ngspice steps are not uniform, so the record is resampled on a uniform grid before the DFT.
    """
    t, v = _waveform(t, v)
    if not f0 > 0:
        raise MeasureError(f"f0 must be positive, not {f0}")
    if harmonics < 2:
        raise MeasureError("at least the second harmonic is needed")
    periods = int(np.floor((t[-1] - t[0]) * f0 * (1 + 1e-9)))
    if periods < 1:
        raise MeasureError(f"the record is shorter than one period of {f0} Hz")

    per_period = max(64, 8 * harmonics)
    count = periods * per_period
    start = t[-1] - periods / f0
    uniform = start + np.arange(count) / (per_period * f0)
    spectrum = np.fft.rfft(_resample(t, v, uniform)) * 2 / count
    levels = np.abs(spectrum[periods * np.arange(1, harmonics + 1)])
    if levels[0] <= 0:
        raise MeasureError(f"no component at {f0} Hz")
    thd_pct = np.sqrt(np.sum(levels[1:] ** 2)) / levels[0] * 100
    return float(thd_pct), float(levels[1] / levels[0] * 100)
