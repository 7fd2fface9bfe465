import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import receiver_post  # noqa: E402

# A memoryless stage y = a1 x + a3 x^3 with a3 < 0: its 1 dB compression and its intercept are known
A1 = 0.2
A3 = -0.05
P1DB = np.sqrt(0.145 * A1 / -A3)
IIP3 = np.sqrt(4 / 3 * A1 / -A3)


def stage(x):
    return A1 * x + A3 * x ** 3


def uneven_time(stop, step=20e-12, seed=3):
    steps = step * (0.5 + np.random.default_rng(seed).random(int(stop / step * 1.1)))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


class ToneTest(unittest.TestCase):
    def test_known_amplitudes(self):
        t = uneven_time(300e-9)
        v = 0.3 * np.sin(2 * np.pi * 195e6 * t) + 0.01 * np.cos(2 * np.pi * 215e6 * t + 0.4)
        found = receiver_post.tone_amplitudes(t, v, 5e6, [195e6, 205e6, 215e6])
        self.assertAlmostEqual(found[0], 0.3, delta=1e-4)
        self.assertAlmostEqual(found[1], 0.0, delta=1e-5)
        self.assertAlmostEqual(found[2], 0.01, delta=1e-5)

    def test_off_grid_frequency_fails(self):
        t = uneven_time(300e-9)
        with self.assertRaises(measure.MeasureError):
            receiver_post.tone_amplitudes(t, np.sin(t), 5e6, [197e6])

    def test_short_or_garbled_record_fails(self):
        t = uneven_time(100e-9)
        with self.assertRaises(measure.MeasureError):
            receiver_post.tone_amplitudes(t, np.sin(t), 5e6, [195e6])
        t = uneven_time(300e-9)
        v = np.sin(t)
        v[10] = np.nan
        with self.assertRaises(measure.MeasureError):
            receiver_post.tone_amplitudes(t, v, 5e6, [195e6])


class CompressionTest(unittest.TestCase):
    def test_known_point(self):
        t = uneven_time(60e-9)
        inputs = P1DB * np.array([0.05, 0.2, 0.5, 0.8, 1.2, 2.0])
        outputs = [receiver_post.tone_amplitudes(t, stage(a * np.sin(2 * np.pi * 200e6 * t)), 200e6, [200e6])[0]
                   for a in inputs]
        self.assertAlmostEqual(receiver_post.compression_point(inputs, outputs) / P1DB, 1.0, delta=0.005)

    def test_never_compressed_fails(self):
        with self.assertRaises(measure.MeasureError):
            receiver_post.compression_point([0.1, 0.2, 0.4], [0.02, 0.04, 0.079])

    def test_falling_inputs_fail(self):
        with self.assertRaises(measure.MeasureError):
            receiver_post.compression_point([0.4, 0.2, 0.1], [0.06, 0.04, 0.02])


class InterceptTest(unittest.TestCase):
    def test_known_intercept(self):
        t = uneven_time(300e-9)
        amplitude = IIP3 / 20
        x = amplitude * (np.sin(2 * np.pi * 195e6 * t) + np.sin(2 * np.pi * 205e6 * t))
        low, high, im_low, im_high = receiver_post.tone_amplitudes(t, stage(x), 5e6,
                                                                   [195e6, 205e6, 185e6, 215e6])
        self.assertAlmostEqual(im_low / im_high, 1.0, delta=1e-3)
        found = receiver_post.intercept(amplitude, min(low, high), max(im_low, im_high))
        # the fundamental's own compression at this level moves the answer by under 1 %
        self.assertAlmostEqual(found / IIP3, 1.0, delta=0.01)

    def test_weaker_tone_and_stronger_product_either_way(self):
        t = uneven_time(300e-9)
        for first, second in ((0.3, 0.2), (0.2, 0.3)):
            v = (first * np.sin(2 * np.pi * 195e6 * t) + second * np.sin(2 * np.pi * 205e6 * t)
                 + first / 30 * np.sin(2 * np.pi * 185e6 * t) + second / 30 * np.sin(2 * np.pi * 215e6 * t))
            fundamental, product = receiver_post.two_tone(t, v)
            self.assertAlmostEqual(fundamental, 0.2, delta=1e-4)
            self.assertAlmostEqual(product, 0.01, delta=1e-5)

    def test_zero_product_fails(self):
        with self.assertRaises(measure.MeasureError):
            receiver_post.intercept(0.01, 0.002, 0.0)


if __name__ == "__main__":
    unittest.main()
