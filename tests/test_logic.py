import contextlib
import io
import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402


def curve_lines():
    """The logic bench's representative curve, 115 MHz to 315 MHz, as curve file lines."""
    lines = []
    for code in range(64):
        centre = 115.0e6 * math.exp(0.020 * code - 0.008 * code * code / 126.0)
        lines.append(f"{code} {centre:e} {2.9 + 0.2 * code / 63:e} {0.985 - 0.01 * code / 63:e}")
    return lines


def centre_hz(code):
    return float(curve_lines()[code].split()[1])


def fosc_hz(code):
    fields = curve_lines()[code].split()
    return float(fields[1]) * float(fields[3])


class FigureTest(unittest.TestCase):
    def test_summary_read(self):
        values = logic.figures((CASES / "logic_output_pass.txt").read_text(), logic.SUMMARY)
        self.assertEqual(values, {"checks": 43, "failures": 0})

    def test_cut_run_fails(self):
        with self.assertRaisesRegex(logic.BenchError, "no failures"):
            logic.figures((CASES / "logic_output_cut.txt").read_text(), logic.SUMMARY)

    def test_garbled_figure_fails(self):
        with self.assertRaisesRegex(logic.BenchError, "unreadable"):
            logic.figures((CASES / "logic_output_garbled.txt").read_text(), logic.SUMMARY)

    def test_model_error_fails(self):
        with self.assertRaisesRegex(logic.BenchError, "model error"):
            logic.figures((CASES / "logic_output_model_error.txt").read_text(), logic.SUMMARY)

    def test_repeated_figure_fails(self):
        with self.assertRaisesRegex(logic.BenchError, "twice"):
            logic.figures("checks = 3\nfailures = 0\nfailures = 1\n", logic.SUMMARY)

    def test_failed_checks_reported(self):
        text = "pass one\nFAIL two\nchecks = 2\nfailures = 1\n"
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            logic.report("logic", text, logic.SUMMARY)
        self.assertEqual(out.getvalue(), "checks = 2\nfailures = 1\n")
        self.assertIn("FAIL two", err.getvalue())

    def test_no_checks_fails(self):
        with self.assertRaisesRegex(logic.BenchError, "no check"):
            logic.report("logic", "checks = 0\nfailures = 0\n", logic.SUMMARY)


class ModelTest(unittest.TestCase):
    """model_tb on the representative curve, and on broken curve files and arguments."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.path = Path(cls.folder.name)
        cls.image = cls.path / "model.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(cls.image), "rtl/cal_ctrl.sv",
                        "model/bpf_model.sv", "model/model_tb.sv"], cwd=ROOT, check=True)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_model(self, lines, *plusargs):
        curves = self.path / "curves.txt"
        curves.write_text("".join(line + "\n" for line in lines))
        return subprocess.run(["vvp", "-n", str(self.image), f"+curves={curves}", *plusargs],
                              cwd=self.path, capture_output=True, text=True)

    def assert_model_error(self, run):
        self.assertNotEqual(run.returncode, 0)
        self.assertTrue(any(line.startswith("model error:") for line in run.stdout.splitlines()),
                        run.stdout)

    def test_search_keeps_nearest_code(self):
        # 1257 counts in 6.4 us: code 31 (1261.5 expected) beats code 30 (1241.6)
        run = self.run_model(curve_lines(), "+target=1257", "+win_long=1", "+probe0=5",
                             "+probe1=40")
        self.assertEqual(run.returncode, 0, run.stdout)
        values = logic.figures(run.stdout, ("code", "done", "fail", "centre_mhz", "q", "search_us",
                                            "fosc_mhz_5", "fosc_mhz_40"))
        self.assertEqual((values["code"], values["done"], values["fail"]), (31, 1, 0))
        self.assertAlmostEqual(values["centre_mhz"], centre_hz(31) / 1e6, places=5)
        self.assertAlmostEqual(values["q"], 2.9 + 0.2 * 31 / 63, places=5)
        self.assertAlmostEqual(values["fosc_mhz_5"], fosc_hz(5) / 1e6, places=5)
        self.assertAlmostEqual(values["fosc_mhz_40"], fosc_hz(40) / 1e6, places=5)
        # 32 start cycles and six trials of 256 + 2 + 4 or 5 cycles
        self.assertGreater(values["search_us"], 38.0)
        self.assertLess(values["search_us"], 42.0)

    def test_short_window(self):
        # 314 counts in 1.6 us: code 31 (315.4 expected) beats code 30 (310.4)
        run = self.run_model(curve_lines(), "+target=314", "+win_long=0")
        values = logic.figures(run.stdout, ("code", "search_us"))
        self.assertEqual(values["code"], 31)
        self.assertLess(values["search_us"], 12.0)

    def test_short_file(self):
        self.assert_model_error(self.run_model(curve_lines()[:63], "+target=1257"))

    def test_long_file(self):
        lines = curve_lines() + ["64 3.2e8 3.1 0.97"]
        self.assert_model_error(self.run_model(lines, "+target=1257"))

    def test_blank_line(self):
        lines = curve_lines()
        self.assert_model_error(self.run_model(lines[:20] + [""] + lines[20:63], "+target=1257"))

    def test_garbled_line(self):
        lines = curve_lines()
        lines[9] = "9 1.2e8 three 0.98"
        self.assert_model_error(self.run_model(lines, "+target=1257"))

    def test_codes_out_of_order(self):
        lines = curve_lines()
        lines[4], lines[5] = lines[5], lines[4]
        self.assert_model_error(self.run_model(lines, "+target=1257"))

    def test_missing_target(self):
        self.assert_model_error(self.run_model(curve_lines()))

    def test_missing_curves(self):
        run = subprocess.run(["vvp", "-n", str(self.image), "+target=1257"], cwd=self.path,
                             capture_output=True, text=True)
        self.assert_model_error(run)

    def test_probe_out_of_range(self):
        self.assert_model_error(self.run_model(curve_lines(), "+target=1257", "+probe0=64"))


if __name__ == "__main__":
    unittest.main()
