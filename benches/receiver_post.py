#!/usr/bin/env python3
"""1 dB compression and third-order intercept from the receiver_tones bench."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

COMPRESSION_SCALES = ("1", "2", "4", "6", "8", "11", "16", "22")
TWO_TONE_SCALES = ("0.5", "1")
TONE = 200e6
LOWER, UPPER = 195e6, 205e6
BEAT = 5e6
SOURCE_OHM = 200.0


def tone_amplitudes(t, v, spacing, frequencies):
    """Peak amplitude of each frequency, all multiples of spacing, over the last whole periods of
    spacing in the record."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 4:
        raise measure.MeasureError("time and value must be equal records of at least 4 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise measure.MeasureError("the record holds nan or inf, or its time does not increase")
    periods = int(np.floor((t[-1] - t[0]) * spacing * (1 + 1e-9)))
    if periods < 1:
        raise measure.MeasureError(f"the record is shorter than one period of {spacing} Hz")
    harmonics = [frequency / spacing for frequency in frequencies]
    if any(abs(h - round(h)) > 1e-6 or round(h) < 1 for h in harmonics):
        raise measure.MeasureError("every frequency must be a whole multiple of the spacing")
    count = periods * max(64, 8 * int(round(max(harmonics))))
    start = t[-1] - periods / spacing
    uniform = start + np.arange(count) * periods / (spacing * count)
    spectrum = np.fft.rfft(measure._resample(t, v, uniform)) * 2 / count
    return [float(abs(spectrum[periods * int(round(h))])) for h in harmonics]


def compression_point(inputs, outputs):
    """Input amplitude at which the gain has fallen 1 dB below that of the smallest input.

    The gain ratio is interpolated linearly over the input amplitude squared, which is exact for a
    stage whose gain falls through its third-order term alone.
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape or len(inputs) < 2:
        raise measure.MeasureError("at least two input levels with their outputs are needed")
    if np.any(inputs <= 0) or np.any(outputs <= 0) or np.any(np.diff(inputs) <= 0):
        raise measure.MeasureError("levels must be positive, inputs rising")
    ratio = (outputs / inputs) / (outputs[0] / inputs[0])
    target = 10 ** (-1 / 20)
    below = np.nonzero(ratio <= target)[0]
    if not len(below):
        raise measure.MeasureError(f"the gain fell by {-20 * np.log10(ratio.min()):.3g} dB at most, never by 1 dB")
    upper = below[0]
    lower = upper - 1
    share = (target - ratio[lower]) / (ratio[upper] - ratio[lower])
    squared = inputs[lower] ** 2 + share * (inputs[upper] ** 2 - inputs[lower] ** 2)
    return float(np.sqrt(squared))


def intercept(input_amplitude, fundamental, intermodulation):
    """Input amplitude of the third-order intercept from one two-tone level: the fundamental rises
    as the input and the product as its cube, so they meet sqrt(fundamental/product) higher."""
    if not (input_amplitude > 0 and fundamental > 0 and intermodulation > 0):
        raise measure.MeasureError("the input, the fundamental and the product must be positive")
    return float(input_amplitude * np.sqrt(fundamental / intermodulation))


def two_tone(t, v):
    """The weaker of the two fundamentals and the stronger of the two third-order products."""
    low, high, im_low, im_high = tone_amplitudes(t, v, BEAT, [LOWER, UPPER, 2 * LOWER - UPPER, 2 * UPPER - LOWER])
    return min(low, high), max(im_low, im_high)


def dbm(amplitude):
    """Available power of a source of this peak EMF into SOURCE_OHM, in dBm."""
    return float(10 * np.log10(amplitude ** 2 / (8 * SOURCE_OHM) / 1e-3))


def read(folder, name):
    data = measure.read_wrdata(folder / name, columns=("time", "v(outp)", "v(outn)", "v(sp)", "v(sn)"),
                               min_rows=1000)
    return data["time"], data["v(outp)"] - data["v(outn)"], data["v(sp)"] - data["v(sn)"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    inputs, outputs = [], []
    for scale in COMPRESSION_SCALES:
        t, out, source = read(folder, f"compression_{scale}.txt")
        inputs.append(tone_amplitudes(t, source, TONE, [TONE])[0])
        outputs.append(tone_amplitudes(t, out, TONE, [TONE])[0])
        print(f"tone_in_mv_{scale} = {inputs[-1] * 1e3:.4g}")
        print(f"tone_out_mvpp_{scale} = {2 * outputs[-1] * 1e3:.4g}")
    p1db = compression_point(inputs, outputs)
    gain = outputs[0] / inputs[0]
    print(f"p1db_in_mv = {p1db * 1e3:.4g}")
    print(f"p1db_in_dbm = {dbm(p1db):.4g}")
    print(f"p1db_out_mvpp = {2 * p1db * gain * 10 ** (-1 / 20) * 1e3:.4g}")

    products = {}
    for scale in TWO_TONE_SCALES:
        t, out, source = read(folder, f"twotone_{scale}.txt")
        tone_in = max(tone_amplitudes(t, source, BEAT, [LOWER, UPPER]))
        fundamental, product = two_tone(t, out)
        products[scale] = (tone_in, fundamental, product)
        print(f"im3_dbc_{scale} = {20 * np.log10(product / fundamental):.4g}")
    small, large = (products[scale] for scale in TWO_TONE_SCALES)
    slope = np.log(large[2] / small[2]) / np.log(large[0] / small[0])
    iip3 = intercept(*small)
    print(f"im3_slope = {slope:.3g}")
    print(f"iip3_in_mv = {iip3 * 1e3:.4g}")
    print(f"iip3_in_dbm = {dbm(iip3):.4g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"receiver_tones: {error}", file=sys.stderr)
        sys.exit(1)
