import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import calib  # noqa: E402
import dacsweep_post  # noqa: E402
import measure  # noqa: E402
import settle_post  # noqa: E402
import startup_post  # noqa: E402


def sweep(frequencies, amplitude=0.04, step=25e-12, overshoot=0.0, settle=0.0, phase=0.0):
    """A differential tank waveform that runs at frequencies[k] in slot k of the dacsweep bench,
    overshoot above it for the first settle seconds of each slot after the first, starting at phase
    (in cycles)."""
    stop = dacsweep_post.TSTART + len(frequencies) * dacsweep_post.SLOT
    t = np.arange(0.0, stop, step)
    slot = np.clip(((t - dacsweep_post.TSTART) // dacsweep_post.SLOT).astype(int), 0, len(frequencies) - 1)
    since = t - dacsweep_post.TSTART - slot * dacsweep_post.SLOT
    early = (slot > 0) & (since < settle)
    cycles = phase + np.cumsum(np.asarray(frequencies)[slot] * (1 + overshoot * early)) * step
    return t, amplitude * np.sin(2 * np.pi * cycles)


class DacsweepTest(unittest.TestCase):
    def test_known_frequencies(self):
        planted = [125e6 * 1.015 ** code for code in range(64)]
        t, tank = sweep(planted)
        frequencies, amplitudes = dacsweep_post.per_code(t, tank)
        for found, wanted in zip(frequencies, planted):
            self.assertAlmostEqual(found / wanted, 1.0, delta=1e-3)
        # a side's amplitude is a quarter of the differential peak-to-peak
        for amplitude in amplitudes:
            self.assertAlmostEqual(amplitude, 0.02, delta=2e-4)

    def test_worst_step_either_way(self):
        planted = [150e6 * 1.014 ** code for code in range(64)]
        planted[41:] = [frequency * 1.03 for frequency in planted[41:]]
        frequencies, _ = dacsweep_post.per_code(*sweep(planted))
        step, index = measure.largest_step(frequencies)
        self.assertAlmostEqual(step, (1.014 * 1.03 - 1) * 100, delta=0.1)
        self.assertEqual(index, 40)
        step_down, _ = measure.largest_step(frequencies[::-1])
        self.assertAlmostEqual(step_down, step, delta=1e-9)

    def test_settling_before_the_window_left_out(self):
        # a 3 % overshoot over the first 30 ns of each slot, as after a carry, is not read
        planted = [125e6 * 1.015 ** code for code in range(64)]
        frequencies, _ = dacsweep_post.per_code(*sweep(planted, overshoot=0.03, settle=30e-9))
        for found, wanted in zip(frequencies, planted):
            self.assertAlmostEqual(found / wanted, 1.0, delta=1e-3)
        # one that lasts past the window's start is
        frequencies, _ = dacsweep_post.per_code(*sweep(planted, overshoot=0.03, settle=50e-9))
        self.assertGreater(frequencies[1] / planted[1], 1.005)

    def test_lowest_code_at_any_phase(self):
        # codes from 88 MHz up, the windows starting anywhere in a cycle
        planted = [88e6 * 1.016 ** code for code in range(64)]
        for phase in np.linspace(0.0, 1.0, 8, endpoint=False):
            frequencies, amplitudes = dacsweep_post.per_code(*sweep(planted, phase=phase))
            self.assertAlmostEqual(frequencies[0] / planted[0], 1.0, delta=1e-3)
            self.assertAlmostEqual(amplitudes[0], 0.02, delta=2e-4)

    def test_short_record_fails(self):
        t, tank = sweep([200e6] * 10)
        with self.assertRaises(measure.MeasureError):
            dacsweep_post.per_code(t, tank)


def start(enable_at=50e-9, swing_at=300e-9, period=5e-9, stop=1.9e-6, envelope=lambda t: 0.04, step=25e-12):
    t = np.arange(0.0, stop, step)
    negen = np.where(t > enable_at, 1.2, 0.0)
    clock = np.where((t > swing_at) & (np.mod(t - swing_at, period) < period / 2), 1.2, 0.0)
    tank = envelope(t) * np.sin(2 * np.pi * t / period)
    return {"time": t, "v(oscclk)": clock, "v(negen)": negen, "v(xdut.tp)": tank / 2, "v(xdut.tn)": -tank / 2}


class StartupTest(unittest.TestCase):
    def test_known_start(self):
        # the clock follows the tank from 300 ns, where the envelope is already full
        delay, ripple, noisy, amplitude = startup_post.figures(start())
        self.assertAlmostEqual(delay, 250e-9, delta=6e-9)
        self.assertLess(ripple, 0.5)
        self.assertLess(noisy, 0.5)
        self.assertAlmostEqual(amplitude, 0.02, delta=2e-4)

    def test_growth_timed_on_the_tank(self):
        # 90 % of a logistic envelope at 200 ns plus 15 ns times ln 9, with the clock locked from 120 ns
        growth = start(swing_at=120e-9, envelope=lambda t: 0.04 / (1 + np.exp(-(t - 200e-9) / 15e-9)))
        delay, _, _, amplitude = startup_post.figures(growth)
        self.assertAlmostEqual(delay, 150e-9 + 15e-9 * np.log(9), delta=1e-9)
        self.assertAlmostEqual(amplitude, 0.02, delta=2e-4)

    def test_worst_of_both_codes(self):
        low, high = (120e-9, 0.8, 20.0, 0.007), (340e-9, 0.3, 30.0, 0.0075)
        found = startup_post.both_codes(low, high, 800e-9)
        swapped = startup_post.both_codes(high, low, 800e-9)
        for figures in (found, swapped):
            self.assertAlmostEqual(figures["start_wait_margin_ns"], 460, delta=1e-9)
            self.assertAlmostEqual(figures["amp_ripple_pct"], 0.8, delta=1e-12)
            self.assertAlmostEqual(figures["amp_ripple_noise_pct"], 30.0, delta=1e-12)
        self.assertAlmostEqual(found["t_code0_ns"], 120, delta=1e-9)
        self.assertAlmostEqual(swapped["t_code0_ns"], 340, delta=1e-9)
        self.assertAlmostEqual(found["amp_code63_mv"], 7.5, delta=1e-9)
        late = startup_post.both_codes((900e-9, 0.1, 1.0, 0.007), high, 800e-9)
        self.assertAlmostEqual(late["start_wait_margin_ns"], -100, delta=1e-9)

    def test_start_wait_from_the_logic(self):
        self.assertAlmostEqual(startup_post.start_wait(), 32 * 25e-9, delta=1e-15)
        with self.assertRaises(measure.MeasureError):
            startup_post.start_wait(ROOT / "tests" / "cases" / "rc_sine.txt")
        with self.assertRaises(measure.MeasureError):
            startup_post.start_wait(ROOT / "tests" / "cases" / "no_such_file.sv")

    def test_ripple_seen(self):
        wobble = start(envelope=lambda t: 0.04 * (1 + 0.05 * np.sin(2 * np.pi * t / 100e-9)))
        _, ripple, noisy, _ = startup_post.figures(wobble)
        self.assertAlmostEqual(ripple, 10.0, delta=1.0)
        self.assertAlmostEqual(noisy, 10.0, delta=1.0)

    def test_step_response(self):
        # a 20 % dip at the step that decays with 30 ns: 20 % excursion, 69 ns to the 2 % band
        def envelope(t):
            late = t > startup_post.STEP
            return 0.04 * (1 - 0.2 * late * np.exp(-np.clip(t - startup_post.STEP, 0, None) / 30e-9))
        data = start(envelope=envelope, stop=startup_post.STEP_END + 5e-9)
        tank = data["v(xdut.tp)"] - data["v(xdut.tn)"]
        overshoot, settle, final = startup_post.step_response(data["time"], tank)
        self.assertAlmostEqual(overshoot, 20.0, delta=2.5)
        self.assertAlmostEqual(settle, 30e-9 * np.log(10), delta=6e-9)
        self.assertAlmostEqual(final, 0.02, delta=2e-4)

    def test_step_unsettled_fails(self):
        data = start(envelope=lambda t: 0.04 * (1 + 0.1 * (t > startup_post.STEP_END - 50e-9)),
                     stop=startup_post.STEP_END + 5e-9)
        with self.assertRaises(measure.MeasureError):
            startup_post.step_response(data["time"], data["v(xdut.tp)"] - data["v(xdut.tn)"])

    def test_enable_must_rise_once(self):
        data = start()
        data["v(negen)"] = 1.2 - data["v(negen)"]
        with self.assertRaises(measure.MeasureError):
            startup_post.figures(data)

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            startup_post.one_code(ROOT / "tests" / "cases" / "no_such_run.txt")

    def test_known_overshoot(self):
        # six times the settled swing at the enable, decaying with 100 ns: above twice it until
        # 100 ns times ln 5 after the enable; the first whole cycle ends within two 5 ns periods of
        # the enable, where the envelope has fallen to 5.5 to 6 times
        def envelope(t):
            since = np.clip(t - 50e-9, 0, None)
            return 0.04 * (1 + 5 * np.exp(-since / 100e-9))
        peak, decay = startup_post.start_overshoot(start(envelope=envelope))
        self.assertAlmostEqual(peak, 5.75, delta=0.25)
        self.assertAlmostEqual(decay, 100e-9 * np.log(5), delta=5e-9)  # a cycle is timed at its middle

    def test_no_overshoot(self):
        peak, decay = startup_post.start_overshoot(start())
        self.assertAlmostEqual(peak, 1.0, delta=0.01)
        self.assertEqual(decay, 0.0)

    def test_later_decay_of_both_codes(self):
        low, high = (7.0, 400e-9), (11.0, 500e-9)
        for found in (startup_post.overshoot_figures(low, high, 800e-9),
                      startup_post.overshoot_figures(high, low, 800e-9)):
            self.assertAlmostEqual(found["start_decay_margin_ns"], 300, delta=1e-9)
        found = startup_post.overshoot_figures(low, high, 800e-9)
        self.assertAlmostEqual(found["start_peak_x0"], 7.0, delta=1e-12)
        self.assertAlmostEqual(found["start_decay_ns63"], 500, delta=1e-9)

    def test_overshoot_needs_one_enable(self):
        data = start()
        data["v(negen)"] = 1.2 - data["v(negen)"]
        with self.assertRaises(measure.MeasureError):
            startup_post.start_overshoot(data)


class CalibLogTest(unittest.TestCase):
    def test_last_value_taken(self):
        log = "code = 12\nnoise\ncode = 29\nfc_mhz = 199.8\n"
        self.assertEqual(calib.value(log, "code"), 29)
        self.assertEqual(calib.value(log, "fc_mhz"), 199.8)

    def test_missing_value_fails(self):
        with self.assertRaises(calib.CalibError):
            calib.value("code = 12\n", "fc_mhz")

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            calib.value("fc_mhz = failed\n", "fc_mhz")


class SettleTest(unittest.TestCase):
    @staticmethod
    def rising(f_from, f_to, tau, stop=1.8e-6):
        """Rising crossings of an oscillation that steps from f_from to f_to at TSTEP with time constant tau."""
        t = np.arange(0.0, stop, 5e-12)
        f = np.where(t < settle_post.TSTEP, f_from, f_to + (f_from - f_to) * np.exp(-(t - settle_post.TSTEP) / tau))
        phase = np.cumsum(f) * 5e-12
        return np.interp(np.arange(1, int(phase[-1])), phase, t)

    def test_known_time_constant(self):
        # an error of 2 % decays to 0.05 % after tau * ln(40)
        for f_from, f_to in ((200e6, 204e6), (204e6, 200e6)):
            rising = self.rising(f_from, f_to, 20e-9)
            found, settled = settle_post.settle_time(rising, settle_post.TSTEP, 1.8e-6, 0.05)
            self.assertAlmostEqual(settled / f_to, 1.0, delta=1e-4)
            self.assertAlmostEqual(found, 20e-9 * np.log(abs(f_from / f_to - 1) / 5e-4), delta=6e-9)

    def test_read_window_error(self):
        # the mean of f_to + (f_from - f_to) exp(-t / tau) over the window, in percent from f_to
        begin, end, tau = 24e-9, 78e-9, 20e-9
        for f_from, f_to in ((200e6, 204e6), (208e6, 204e6)):
            rising = self.rising(f_from, f_to, tau)
            tail = (f_from - f_to) * tau * (np.exp(-begin / tau) - np.exp(-end / tau)) / (end - begin)
            found = settle_post.read_error(rising, settle_post.TSTEP, begin, end, f_to)
            self.assertAlmostEqual(found, tail / f_to * 100, delta=0.03)
            self.assertEqual(found > 0, f_from > f_to)

    def test_read_window_too_short_fails(self):
        rising = self.rising(200e6, 204e6, 20e-9)
        with self.assertRaises(measure.MeasureError):
            settle_post.read_error(rising, settle_post.TSTEP, 60e-9, 70e-9, 204e6)

    def test_unsettled_record_fails(self):
        rising = self.rising(200e6, 204e6, 2e-6)
        with self.assertRaises(measure.MeasureError):
            settle_post.settle_time(rising, settle_post.TSTEP, 1.8e-6, 0.05)

    def test_empty_record_fails(self):
        with self.assertRaises(measure.MeasureError):
            settle_post.settle_time(np.array([1e-6, 1.1e-6]), settle_post.TSTEP, 1.8e-6, 0.05)


class CalibFailureTest(unittest.TestCase):
    # the end of a loop deck halted by its 'stop when' condition, as ngspice 45 prints it
    STOPPED = ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
               "Initial Transient Solution\n1 : condition met: stop  when v(done) > 0.6\n"
               "doAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n"
               "code = 29\n")

    def test_halt_by_condition_is_no_failure(self):
        self.assertEqual(calib.failures(self.STOPPED), [])

    def test_same_line_without_a_met_condition_fails(self):
        log = self.STOPPED.replace("1 : condition met: stop  when v(done) > 0.6\n", "")
        self.assertEqual(calib.failures(log), ["doAnalyses: Too many iterations without convergence"])

    def test_failed_transient_after_a_condition_fails(self):
        log = self.STOPPED.replace("tran simulation interrupted", "tran simulation(s) aborted")
        self.assertEqual(len(calib.failures(log)), 2)

    def test_timestep_failure_fails(self):
        log = "Initial Transient Solution\ndoAnalyses: TRAN:  Timestep too small; trouble with node \"x\"\n"
        self.assertEqual(len(calib.failures(log)), 1)

    def test_missing_logic_image_fails(self):
        log = ("cal_ctrl.vvp: Unable to open input file.\n"
               "Instance: a.xlogic.alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 17/0.\n"
               + self.STOPPED)
        self.assertEqual(len(calib.failures(log)), 2)

    def test_halt_after_resume_is_no_failure(self):
        log = (self.STOPPED.replace("v(done) > 0.6", "time > 1.5e-06").replace("code = 29\n", "")
               + "13 : condition met: stop  when v(done) > 0.6\ndoAnalyses: pause requested\n\n"
               "simulation interrupted\ncode = 29\n")
        self.assertEqual(calib.failures(log), [])

    def test_one_condition_excuses_one_halt(self):
        log = self.STOPPED + "doAnalyses: Too many iterations without convergence\ntran simulation interrupted\n"
        self.assertEqual(len(calib.failures(log)), 1)


if __name__ == "__main__":
    unittest.main()
