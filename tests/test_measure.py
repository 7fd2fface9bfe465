import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def uneven_time(stop, step, seed=1):
    """A time grid from 0 to stop with steps between 0.3 and 1.7 times step, as ngspice gives."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(2 * stop / step) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


def cycles(t, starts, shapes, idle):
    """A waveform made of whole cycles: shapes[k](phase) from starts[k] to starts[k + 1], idle elsewhere."""
    v = np.full_like(t, idle)
    for start, stop, shape in zip(starts[:-1], starts[1:], shapes):
        inside = (t >= start) & (t < stop)
        v[inside] = shape((t[inside] - start) / (stop - start))
    return v


class ReadWrdataTest(unittest.TestCase):
    def test_ngspice_file(self):
        data = measure.read_wrdata(CASES / "rc_sine.txt", columns=("v(in)", "v(out)"))
        self.assertEqual(list(data), ["time", "v(in)", "v(out)", "i(vin)"])
        self.assertEqual(len(data["time"]), 208)
        t = data["time"]

        # The deck's source is sin(0.6 0.5 20meg) into 1k and 5p
        expected = 0.6 + 0.5 * np.sin(2 * np.pi * 20e6 * t)
        np.testing.assert_allclose(data["v(in)"], expected, atol=1e-6)
        np.testing.assert_allclose(data["i(vin)"], -(data["v(in)"] - data["v(out)"]) / 1e3, atol=1e-9)

    def test_missing_file(self):
        with self.assertRaises(MeasureError):
            measure.read_wrdata(CASES / "no_such_run.txt")

    def test_missing_column(self):
        with self.assertRaises(MeasureError):
            measure.read_wrdata(CASES / "rc_sine.txt", columns=("v(in)", "v(tp)"))

    def test_text_in_a_row(self):
        with self.assertRaises(MeasureError):
            measure.read_wrdata(CASES / "wrdata_text_row.txt")

    def test_ragged_row(self):
        with self.assertRaises(MeasureError):
            measure.read_wrdata(CASES / "wrdata_ragged.txt")

    def test_too_few_rows(self):
        with self.assertRaises(MeasureError):
            measure.read_wrdata(CASES / "wrdata_one_row.txt")
        with self.assertRaises(MeasureError):
            measure.read_wrdata(CASES / "rc_sine.txt", min_rows=1000)

    def test_no_names(self):
        with self.assertRaises(MeasureError):
            measure.read_wrdata(CASES / "wrdata_no_names.txt")


class CrossingsTest(unittest.TestCase):
    def setUp(self):
        self.f = 200e6
        self.t = uneven_time(20e-9, 0.05e-9)
        self.v = np.sin(2 * np.pi * self.f * self.t)

    def test_rise_and_fall(self):
        rising = measure.crossings(self.t, self.v, 0.5, "rise")
        falling = measure.crossings(self.t, self.v, 0.5, "fall")
        periods = np.arange(4)
        np.testing.assert_allclose(rising, (periods + 1 / 12) / self.f, atol=2e-12)
        np.testing.assert_allclose(falling, (periods + 5 / 12) / self.f, atol=2e-12)

    def test_level_below_zero(self):
        rising = measure.crossings(self.t, self.v, -0.5, "rise")
        np.testing.assert_allclose(rising, (np.arange(4) + 11 / 12) / self.f, atol=2e-12)

    def test_bad_input(self):
        with self.assertRaises(MeasureError):
            measure.crossings(self.t, self.v, 0, "both")
        with self.assertRaises(MeasureError):
            measure.crossings(self.t, self.v[:-1], 0, "rise")
        with self.assertRaises(MeasureError):
            measure.crossings(self.t[::-1], self.v, 0, "rise")


class FrequencyTest(unittest.TestCase):
    def setUp(self):
        self.f = 213.7e6
        self.t = uneven_time(50e-9, 0.05e-9, seed=2)
        self.v = 0.6 + 0.3 * np.sin(2 * np.pi * self.f * self.t + 0.4)

    def test_known_frequency(self):
        found = measure.frequency(self.t, self.v, 0.6, 5e-9, 45e-9)
        self.assertAlmostEqual(found / self.f, 1, delta=1e-4)

    def test_too_few_crossings(self):
        with self.assertRaises(MeasureError):
            measure.frequency(self.t, self.v, 0.6, 5e-9, 15e-9)
        with self.assertRaises(MeasureError):
            measure.frequency(self.t, self.v, 1.0, 5e-9, 45e-9)

    def test_window_outside_record(self):
        with self.assertRaises(MeasureError):
            measure.frequency(self.t, self.v, 0.6, 5e-9, 60e-9)

    def test_fewer_crossings_allowed(self):
        # 5 to 19 ns at 213.7 MHz holds 3.0 cycles: 3 rising crossings, too few by default
        with self.assertRaises(MeasureError):
            measure.frequency(self.t, self.v, 0.6, 5e-9, 19e-9)
        found = measure.frequency(self.t, self.v, 0.6, 5e-9, 19e-9, least=3)
        self.assertAlmostEqual(found / self.f, 1, delta=1e-4)
        with self.assertRaises(MeasureError):
            measure.frequency(self.t, self.v, 0.6, 5e-9, 19e-9, least=1)


class LargestStepTest(unittest.TestCase):
    def test_rising_step(self):
        values = [100, 101, 103.5, 104, 102]
        self.assertAlmostEqual(measure.largest_step(values)[0], 2.5 / 101 * 100, places=9)
        self.assertEqual(measure.largest_step(values)[1], 1)
        self.assertAlmostEqual(measure.largest_step(values[::-1])[0], 2.5 / 101 * 100, places=9)
        self.assertEqual(measure.largest_step(values[::-1])[1], 2)

    def test_falling_step(self):
        values = [100, 95, 96, 97]
        self.assertAlmostEqual(measure.largest_step(values)[0], 5 / 95 * 100, places=9)
        self.assertEqual(measure.largest_step(values)[1], 0)
        self.assertAlmostEqual(measure.largest_step(values[::-1])[0], 5 / 95 * 100, places=9)
        self.assertEqual(measure.largest_step(values[::-1])[1], 2)

    def test_bad_values(self):
        for values in ([], [5.0], [1.0, 0.0, 2.0], [1.0, -2.0], [1.0, float("nan")]):
            with self.assertRaises(MeasureError):
                measure.largest_step(values)


class HeldIntervalsTest(unittest.TestCase):
    def test_code_record(self):
        t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
        word = np.array([32, 32, 48, 48, 48, 40, 40])
        self.assertEqual(measure.held_intervals(t, word), [(0.0, 2.0, 32), (2.0, 5.0, 48), (5.0, 6.0, 40)])
        self.assertEqual(measure.held_intervals(t, word[::-1]), [(0.0, 2.0, 40), (2.0, 5.0, 48), (5.0, 6.0, 32)])

    def test_one_value(self):
        self.assertEqual(measure.held_intervals([0.0, 0.5, 2.0], [7, 7, 7]), [(0.0, 2.0, 7)])

    def test_bad_records(self):
        for t, word in (([0.0], [1]), ([0.0, 1.0], [1]), ([0.0, 0.0, 1.0], [1, 1, 2]), ([1.0, 0.5], [1, 2])):
            with self.assertRaises(MeasureError):
                measure.held_intervals(t, word)


class HysteresisCrossingsTest(unittest.TestCase):
    def test_noise_inside_the_band_is_ignored(self):
        f = 200e6
        t = uneven_time(20e-9, 0.01e-9, seed=6)
        wiggle = 0.02 * np.sin(2 * np.pi * 3.1e9 * t)
        times, senses = measure.hysteresis_crossings(t, np.sin(2 * np.pi * f * t) + wiggle, 0.0, 0.1)
        self.assertEqual(len(times), 7)
        np.testing.assert_array_equal(senses, [-1, 1] * 3 + [-1])
        np.testing.assert_allclose(times, np.arange(1, 8) / (2 * f), atol=30e-12)

    def test_centre_and_sense(self):
        t = np.linspace(0, 10e-9, 1001)
        times, senses = measure.hysteresis_crossings(t, np.where(t > 4e-9, 1.2, 0.0) + 0 * t, 0.6, 0.48)
        np.testing.assert_allclose(times, [4.005e-9], atol=1e-14)
        np.testing.assert_array_equal(senses, [1])
        with self.assertRaises(MeasureError):
            measure.hysteresis_crossings(t, t, 0.6, 0.0)


class StartTimeTest(unittest.TestCase):
    """A tank that grows as a logistic envelope and a clock that follows it a fixed phase late."""

    period = 5e-9
    enable = 50e-9
    settled = 0.015
    supply = 1.2

    def envelope(self, t, middle=250e-9, rate=20e-9):
        return self.settled / (1 + np.exp(-(t - middle) / rate))

    def record(self, clock_from=150e-9, stop=900e-9, lead=None, burst=None):
        t = uneven_time(stop, 0.05e-9, seed=7)
        phase = (t - self.enable) / self.period
        tank = np.where(t > self.enable, self.envelope(t) * np.sin(2 * np.pi * phase), 0.0)

        # the limiter's output: high over the first 40 % of each cycle after 0.7 of a cycle's lag
        locked = np.mod(phase - 0.7, 1.0) < 0.4
        clock = np.where(t > clock_from, locked, False)
        if lead is not None:
            clock = np.where((t > self.enable) & (t <= clock_from), lead(t), clock)
        if burst is not None:
            inside = (t > burst[0]) & (t < burst[1])
            clock = np.where(inside, np.mod(phase * 2.6, 1.0) < 0.5, clock)
        return t, tank, self.supply * clock.astype(float)

    def measure(self, t, tank, clock, settled=None):
        return measure.start_time(t, tank, clock, self.enable, settled or self.settled, self.supply)

    def expected(self):
        # the logistic reaches 90 % at its middle plus rate times ln 9
        return 250e-9 + 20e-9 * np.log(9) - self.enable

    def test_growth_after_idle_lead_in(self):
        # the tank's first cycles, from about 206 ns, pass with the clock still low
        self.assertAlmostEqual(self.measure(*self.record(clock_from=225e-9)), self.expected(), delta=1e-9)

    def test_growth_after_noise_edges(self):
        # random toggles until 250 ns, into the tank's growing cycles
        rng = np.random.default_rng(8)
        toggles = np.sort(rng.uniform(self.enable, 250e-9, 120))
        lead = lambda t: np.searchsorted(toggles, t) % 2 == 1
        self.assertAlmostEqual(self.measure(*self.record(clock_from=250e-9, lead=lead)), self.expected(), delta=1e-9)

    def test_noise_edges_past_the_growth(self):
        # the clock only locks at 400 ns, well after the envelope has reached 90 %
        rng = np.random.default_rng(9)
        toggles = np.sort(rng.uniform(self.enable, 400e-9, 150))
        lead = lambda t: np.searchsorted(toggles, t) % 2 == 1
        found = self.measure(*self.record(clock_from=400e-9, lead=lead)) + self.enable
        self.assertGreater(found, 400e-9)
        self.assertLess(found, 400e-9 + 2 * self.period)

    def test_later_stretch_moves_the_start(self):
        found = self.measure(*self.record(burst=(500e-9, 540e-9))) + self.enable
        self.assertGreater(found, 540e-9)
        self.assertLess(found, 540e-9 + 2 * self.period)

    def test_slower_growth_reads_longer(self):
        fast = self.measure(*self.record())
        self.envelope = lambda t: self.settled / (1 + np.exp(-(t - 450e-9) / 40e-9))
        slow = self.measure(*self.record(clock_from=350e-9))
        self.assertAlmostEqual(slow - fast, 200e-9 + 20e-9 * np.log(9), delta=2e-9)

    def test_clock_at_another_frequency_fails(self):
        t, tank, _ = self.record()
        clock = self.supply * (np.mod((t - self.enable) / (1.3 * self.period), 1.0) < 0.5)
        with self.assertRaises(MeasureError):
            self.measure(t, tank, clock)

    def test_clock_missing_cycles_at_the_end_fails(self):
        t, tank, clock = self.record()
        phase = (t - self.enable) / self.period
        clock = np.where((t > 850e-9) & (np.mod(phase, 2.0) >= 1.0), 0.0, clock)
        with self.assertRaises(MeasureError):
            self.measure(t, tank, clock)

    def test_oscillation_dies_fails(self):
        t, tank, clock = self.record()
        tank = np.where(t > 800e-9, 0.0, tank)
        with self.assertRaises(MeasureError):
            self.measure(t, tank, clock)

    def test_envelope_short_of_the_level_fails(self):
        with self.assertRaises(MeasureError):
            self.measure(*self.record(), settled=2 * self.settled)

    def test_enable_outside_the_record_fails(self):
        t, tank, clock = self.record()
        with self.assertRaises(MeasureError):
            measure.start_time(t, tank, clock, 2e-6, self.settled, self.supply)


class EnvelopeRippleTest(unittest.TestCase):
    period = 5e-9

    def record(self, amplitudes):
        t = uneven_time(len(amplitudes) * self.period, self.period / 40, seed=4)
        starts = np.arange(len(amplitudes) + 1) * self.period
        shapes = [lambda phase, a=a: 0.6 + a * np.sin(2 * np.pi * phase) for a in amplitudes]
        return t, cycles(t, starts, shapes, 0.6)

    def check(self, amplitudes):
        t, v = self.record(amplitudes)
        found, ripple = measure.envelope_ripple(t, v, 0.5 * self.period, (len(amplitudes) - 0.5) * self.period)
        inner = 2 * np.array(amplitudes[1:-1])
        np.testing.assert_allclose(found, inner, rtol=5e-4)
        self.assertAlmostEqual(ripple, (inner.max() - inner.min()) / inner.mean() * 100, delta=0.05)

    def test_known_amplitudes(self):
        self.check([0.2, 0.2, 0.21, 0.19, 0.2, 0.22, 0.2, 0.18, 0.2, 0.2])

    def test_reversed_amplitudes(self):
        self.check([0.2, 0.2, 0.21, 0.19, 0.2, 0.22, 0.2, 0.18, 0.2, 0.2][::-1])

    def test_steady_amplitude(self):
        t, v = self.record([0.15] * 10)
        self.assertLess(measure.envelope_ripple(t, v, 0.5 * self.period, 9.5 * self.period)[1], 0.05)

    def test_too_few_cycles(self):
        t, v = self.record([0.2] * 10)
        with self.assertRaises(MeasureError):
            measure.envelope_ripple(t, v, 0.5 * self.period, 3.5 * self.period)


class ThdTest(unittest.TestCase):
    f0 = 200e6

    def tone(self, second, third, stop=52.3e-9):
        t = uneven_time(stop, 1 / self.f0 / 60, seed=5)
        phase = 2 * np.pi * self.f0 * t
        return t, 0.6 + 0.1 * (np.sin(phase) + second * np.sin(2 * phase + 0.3) + third * np.sin(3 * phase + 1.0))

    def test_known_harmonics(self):
        total, second = measure.thd(*self.tone(0.03, 0.01), self.f0)
        self.assertAlmostEqual(total, np.hypot(3, 1), delta=0.01)
        self.assertAlmostEqual(second, 3, delta=0.01)

    def test_third_alone(self):
        total, second = measure.thd(*self.tone(0, 0.02), self.f0)
        self.assertAlmostEqual(total, 2, delta=0.01)
        self.assertLess(second, 0.01)

    def test_pure_tone(self):
        self.assertLess(measure.thd(*self.tone(0, 0), self.f0)[0], 0.01)

    def test_bad_input(self):
        t, v = self.tone(0.03, 0.01, stop=3e-9)
        with self.assertRaises(MeasureError):
            measure.thd(t, v, self.f0)
        t, v = self.tone(0.03, 0.01)
        with self.assertRaises(MeasureError):
            measure.thd(t, v, 0)
        with self.assertRaises(MeasureError):
            measure.thd(t, v, self.f0, harmonics=1)


if __name__ == "__main__":
    unittest.main()
