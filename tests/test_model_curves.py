import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import model_curves  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def bandpass(f, centre, q, gain=0.5):
    """|H| of a second-order bandpass with its peak gain at centre."""
    u = f / centre
    return gain / np.sqrt(1 + q ** 2 * (u - 1 / u) ** 2)


def staircase_wave(schedule, frequencies, step=20e-12, seed=3):
    """A tank waveform at frequencies[k] over slot k of the schedule, on an uneven time grid."""
    rng = np.random.default_rng(seed)
    stop = schedule[-1][2]
    t = np.concatenate(([0.0], np.cumsum(step * rng.uniform(0.5, 1.5, int(2 * stop / step)))))
    t = np.append(t[t < stop], stop)
    slot = np.searchsorted([start for _, start, _ in schedule], t, side="right") - 1
    rate = np.asarray(frequencies)[slot]
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(rate[:-1] * np.diff(t))))
    return t, 0.014 * np.sin(phase)


class PeakAndQTest(unittest.TestCase):
    def test_known_bandpass(self):
        f = np.logspace(np.log10(50e6), np.log10(600e6), 541)
        for centre, q in ((203.7e6, 2.9), (118.2e6, 3.4), (371.0e6, 2.2)):
            found_centre, found_q = model_curves.peak_and_q(f, bandpass(f, centre, q))
            self.assertAlmostEqual(found_centre / centre, 1, delta=1e-4)
            self.assertAlmostEqual(found_q / q, 1, delta=2e-3)

    def test_coarse_grid_is_refined(self):
        # a 3.7 % grid: the highest sample alone would be off by up to 1.8 %
        f = np.logspace(np.log10(50e6), np.log10(600e6), 70)
        found_centre, _ = model_curves.peak_and_q(f, bandpass(f, 207.3e6, 3.0))
        self.assertAlmostEqual(found_centre / 207.3e6, 1, delta=2e-3)

    def test_sweep_file(self):
        # Octave steps around 800 Hz with the same magnitude either side, so the peak is exactly at
        # 800 Hz and the -3 dB points lie a share (3.0103 / 4.437) of an octave either side of it
        found_centre, found_q = model_curves.peak_and_q(*model_curves.read_sweep(CASES / "model_ac_peak.txt"))
        self.assertAlmostEqual(found_centre, 800, places=6)
        share = 10 * np.log10(2) / (-20 * np.log10(0.6))
        self.assertAlmostEqual(found_q, 1 / (2 ** share - 2 ** -share), places=9)
        self.assertAlmostEqual(found_q, 1.0250, delta=1e-4)

    def test_peak_at_the_end(self):
        f = np.logspace(np.log10(50e6), np.log10(600e6), 541)
        with self.assertRaises(MeasureError):
            model_curves.peak_and_q(f, bandpass(f, 700e6, 3.0))
        with self.assertRaises(MeasureError):
            model_curves.peak_and_q(f, bandpass(f, 40e6, 3.0))

    def test_band_edge_outside_sweep(self):
        f = np.logspace(np.log10(150e6), np.log10(600e6), 400)
        with self.assertRaises(MeasureError):
            model_curves.peak_and_q(f, bandpass(f, 160e6, 2.0))
        f = np.logspace(np.log10(50e6), np.log10(250e6), 400)
        with self.assertRaises(MeasureError):
            model_curves.peak_and_q(f, bandpass(f, 240e6, 2.0))

    def test_bad_input(self):
        f = np.logspace(8, 9, 50)
        m = bandpass(f, 300e6, 3.0)
        with self.assertRaises(MeasureError):
            model_curves.peak_and_q(f[::-1], m)
        with self.assertRaises(MeasureError):
            model_curves.peak_and_q(f, m[:-1])
        with self.assertRaises(MeasureError):
            model_curves.peak_and_q(f, np.where(f > 4e8, np.nan, m))
        with self.assertRaises(MeasureError):
            model_curves.peak_and_q(f, -m)

    def test_garbled_files(self):
        with self.assertRaises(MeasureError):
            model_curves.read_sweep(CASES / "model_ac_no_mag.txt")
        with self.assertRaises(MeasureError):
            model_curves.read_sweep(CASES / "model_ac_cut.txt")
        with self.assertRaises(MeasureError):
            model_curves.read_sweep(CASES / "no_such_sweep.txt")


class StaircaseTest(unittest.TestCase):
    def test_schedule(self):
        schedule = model_curves.staircase((0, 9, 18), 0.8e-6, 130e-9)
        self.assertEqual([code for code, _, _ in schedule], [0, 9, 18])
        np.testing.assert_allclose([start for _, start, _ in schedule], [0.0, 0.8e-6, 0.93e-6])
        np.testing.assert_allclose([end for _, _, end in schedule], [0.8e-6, 0.93e-6, 1.06e-6])

    def test_known_frequencies(self):
        codes = (0, 4, 9, 18, 27, 31, 36, 45, 54, 58, 63)
        schedule = model_curves.staircase(codes, 0.8e-6, 130e-9)
        planted = [98e6 * 1.0145 ** code for code in codes]
        # every slot starts off by 5 % to stand for the settling that the read must skip
        wrong = [frequency * 1.05 for frequency in planted]
        t, tank = staircase_wave(schedule, planted)
        found = model_curves.staircase_frequencies(t, tank, schedule, 80e-9, 2e-9)
        self.assertEqual(list(found), list(codes))
        for code, frequency in zip(codes, planted):
            self.assertAlmostEqual(found[code] / frequency, 1, delta=1e-4)

        # a read that starts before the settle wait sees the wrong frequency
        split = []
        for (code, start, end), good, bad in zip(schedule, planted, wrong):
            split += [(code, start, start + 60e-9, bad), (code, start + 60e-9, end, good)]
        moved = [(index, start, end) for index, (_, start, end, _) in enumerate(split)]
        t, tank = staircase_wave(moved, [frequency for *_, frequency in split])
        found = model_curves.staircase_frequencies(t, tank, schedule, 80e-9, 2e-9)
        for code, frequency in zip(codes, planted):
            self.assertAlmostEqual(found[code] / frequency, 1, delta=1e-4)
        found = model_curves.staircase_frequencies(t, tank, schedule, 20e-9, 2e-9)
        self.assertGreater(found[63] / planted[-1], 1.01)

    def test_short_window(self):
        schedule = model_curves.staircase((0, 9), 0.8e-6, 130e-9)
        t, tank = staircase_wave(schedule, [100e6, 120e6])
        with self.assertRaises(MeasureError):
            model_curves.staircase_frequencies(t, tank, schedule, 100e-9, 2e-9)
        with self.assertRaises(MeasureError):
            model_curves.staircase_frequencies(t, tank, schedule, 130e-9, 2e-9)

    def test_record_too_short(self):
        schedule = model_curves.staircase((0, 9, 18), 0.8e-6, 130e-9)
        t, tank = staircase_wave(schedule[:2], [100e6, 120e6])
        with self.assertRaises(MeasureError):
            model_curves.staircase_frequencies(t, tank, schedule, 80e-9, 2e-9)


class CodePinsTest(unittest.TestCase):
    def test_codes_on_the_pins(self):
        codes = tuple(sorted(model.MODEL_CODES + model.PROBE_CODES))
        schedule = model_curves.staircase(codes, model.START, model.SLOT)
        sources = {}
        for line in model.code_pins(schedule).splitlines():
            name, _, _, wave = line.split(" ", 3)
            if name.startswith("vb"):
                words = wave[len("pwl("):-1].split()
                times = [float(word) for word in words[0::2]]
                levels = [int(word.strip("{}").split("*")[1]) for word in words[1::2]]
                sources[int(name[2:])] = (times, levels)
        self.assertEqual(sorted(sources), list(range(6)))
        for code, start, end in schedule:
            middle = (start + end) / 2
            word = sum(int(np.interp(middle, *sources[bit])) << bit for bit in range(6))
            self.assertEqual(word, code)


class RatioCurveTest(unittest.TestCase):
    def test_linear_between_codes(self):
        codes = (0, 9, 18, 27, 36, 45, 54, 63)
        ratios = [0.97, 0.975, 0.98, 0.982, 0.981, 0.979, 0.976, 0.972]
        curve = model_curves.ratio_curve(codes, ratios)
        self.assertEqual(len(curve), 64)
        np.testing.assert_allclose(curve[list(codes)], ratios)
        self.assertAlmostEqual(curve[4], 0.97 + 4 / 9 * 0.005, places=12)
        self.assertAlmostEqual(curve[31], 0.982 - 4 / 9 * 0.001, places=12)
        self.assertAlmostEqual(curve[58], 0.976 - 4 / 9 * 0.004, places=12)

    def test_bad_codes(self):
        for codes in ((0, 9, 9, 63), (0, 18, 9, 63), (1, 9, 18, 63), (0, 9, 18, 62)):
            with self.assertRaises(MeasureError):
                model_curves.ratio_curve(codes, [0.98] * 4)
        with self.assertRaises(MeasureError):
            model_curves.ratio_curve((0, 63), [0.98])
        with self.assertRaises(MeasureError):
            model_curves.ratio_curve((0, 63), [0.98, float("nan")])
        with self.assertRaises(MeasureError):
            model_curves.ratio_curve((0, 63), [0.98, 0.0])


class CurveFileTest(unittest.TestCase):
    def test_format(self):
        centres = [115e6 * 1.015 ** code for code in range(64)]
        qs = [3.0 - code / 100 for code in range(64)]
        ratios = [0.98 + code / 1e4 for code in range(64)]
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "curves.txt"
            model_curves.write_curves(path, centres, qs, ratios)
            lines = path.read_text().splitlines()
        self.assertEqual(len(lines), 64)
        for code, line in enumerate(lines):
            words = line.split()
            self.assertEqual(len(words), 4)
            self.assertEqual(words[0], str(code))
            self.assertRegex(words[1], r"^\d\.\d{6}e[+-]\d\d$")
            self.assertAlmostEqual(float(words[1]) / centres[code], 1, delta=1e-6)
            self.assertAlmostEqual(float(words[2]) / qs[code], 1, delta=1e-6)
            self.assertAlmostEqual(float(words[3]) / ratios[code], 1, delta=1e-6)

    def test_bad_curves(self):
        good = [1.0] * 64
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "curves.txt"
            for centres, qs, ratios in ((good[:63], good, good), (good, good + [1.0], good),
                                        (good, good, good[:-1] + [0.0]), (good, [float("inf")] + good[1:], good)):
                with self.assertRaises(MeasureError):
                    model_curves.write_curves(path, centres, qs, ratios)


class ReadFiguresTest(unittest.TestCase):
    NAMES = ("code", "done", "fail", "centre_mhz")

    def test_model_output(self):
        text = (CASES / "model_output.txt").read_text()
        figures = model_curves.read_figures(text, self.NAMES + ("fosc_mhz_4",))
        self.assertEqual(figures["code"], 30)
        self.assertEqual(figures["fail"], 0)
        self.assertAlmostEqual(figures["centre_mhz"], 201.183412)
        self.assertAlmostEqual(figures["fosc_mhz_4"], 127.416522)

    def test_model_error(self):
        text = (CASES / "model_output.txt").read_text() + "model error: the search did not end within 4096 reference cycles\n"
        with self.assertRaises(MeasureError):
            model_curves.read_figures(text, self.NAMES)

    def test_missing_and_garbled(self):
        text = (CASES / "model_output.txt").read_text()
        with self.assertRaises(MeasureError):
            model_curves.read_figures(text, self.NAMES + ("fosc_mhz_31",))
        with self.assertRaises(MeasureError):
            model_curves.read_figures(text.replace("centre_mhz = 201.183412", "centre_mhz = 201.1x"), self.NAMES)
        with self.assertRaises(MeasureError):
            model_curves.read_figures(text.replace("centre_mhz = 201.183412", "centre_mhz = nan"), self.NAMES)
        with self.assertRaises(MeasureError):
            model_curves.read_figures(text + "code = 31\n", self.NAMES)
        with self.assertRaises(MeasureError):
            model_curves.read_figures("", self.NAMES)


class ErrorTest(unittest.TestCase):
    def test_centre_either_side(self):
        self.assertAlmostEqual(model_curves.centre_error(206e6), 3.0, places=9)
        self.assertAlmostEqual(model_curves.centre_error(194e6), 3.0, places=9)
        self.assertAlmostEqual(model_curves.centre_error(201.2e6), 0.6, places=9)
        with self.assertRaises(MeasureError):
            model_curves.centre_error(0.0)

    def test_worst_code_either_order(self):
        transistor = {4: 127.0e6, 31: 196.0e6, 58: 296.0e6}
        # 0.2 % high at code 4, 0.7 % low at code 58
        model = {4: 127.254e6, 31: 196.098e6, 58: 293.928e6}
        errors, worst = model_curves.frequency_errors(model, transistor)
        self.assertAlmostEqual(errors[4], 0.2, places=6)
        self.assertAlmostEqual(errors[31], 0.05, places=6)
        self.assertAlmostEqual(worst, 0.7, places=6)

        # the worst at the first code, above the transistor
        model = {4: 127.889e6, 31: 196.098e6, 58: 295.408e6}
        errors, worst = model_curves.frequency_errors(model, transistor)
        self.assertAlmostEqual(worst, 0.7, places=6)
        self.assertAlmostEqual(errors[58], 0.2, places=6)

    def test_codes_must_agree(self):
        with self.assertRaises(MeasureError):
            model_curves.frequency_errors({4: 1e8, 31: 2e8}, {4: 1e8, 58: 3e8})
        with self.assertRaises(MeasureError):
            model_curves.frequency_errors({}, {})
        with self.assertRaises(MeasureError):
            model_curves.frequency_errors({4: 1e8}, {4: 0.0})


if __name__ == "__main__":
    unittest.main()
