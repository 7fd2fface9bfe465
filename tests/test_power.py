import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import power  # noqa: E402

REPORT = (CASES / "power_report.log").read_text()
DECK_LOG = (CASES / "power_deck.log").read_text()

LIBERTY = '''/* header, with a "quote" and a { brace */
library (small) {
  cell (flop) {
    pin (CLK) {
      direction : input;
      internal_power () {
        when : "D";
        rise_power (scalar) { values ("0.01"); }
      }
      internal_power () {
        when : "!D";
        rise_power (scalar) { values ("0.02"); }
      }
      internal_power () {
        rise_power (scalar) { values ("0.015"); }
      }
    }
    pin (D) {
      direction : input;
      internal_power () {
        rise_power (scalar) { values ("0.001"); }
      }
    }
    pin (Q) {
      direction : output;
      internal_power () {
        related_pin : "CLK";
        rise_power (scalar) { values ("0.03"); }
      }
      internal_power () {
        when : "D";
        related_pin : "CLK";
        rise_power (scalar) { values ("0.04"); }
      }
    }
    statetable ("CLK D", "IQ") {
      table : "H L : - : L, \\
               H H : - : H";
    }
  }
}
'''


class ReportTest(unittest.TestCase):
    def test_total(self):
        self.assertAlmostEqual(power.total_power(REPORT), 4.915490e-05, delta=1e-12)

    def test_garbled_total(self):
        for text in (REPORT.replace("4.915490e-05", "4.91549O-05"), REPORT.replace("Total ", "Sum ")):
            with self.subTest(text=text[-200:]), self.assertRaises(power.PowerError):
                power.total_power(text)

    def test_total_not_the_sum(self):
        with self.assertRaises(power.PowerError):
            power.total_power(REPORT.replace("4.915490e-05 100.0%", "9.830980e-05 100.0%"))

    def test_cut_report(self):
        with self.assertRaises(power.PowerError):
            power.total_power(REPORT[:REPORT.index("Total")])


class DeckTest(unittest.TestCase):
    def test_figures(self):
        values = power.deck_figures(DECK_LOG)
        self.assertEqual(values["trim_code"], 29)
        self.assertAlmostEqual(values["pa_uw"], 368.96748, places=5)
        self.assertAlmostEqual(values["pd_uw"], 1.2614076e-3, places=10)

    def test_missing_figure(self):
        with self.assertRaisesRegex(power.PowerError, "pd_uw"):
            power.deck_figures(DECK_LOG.replace("pd_uw", "pdx_uw"))

    def test_repeated_figure(self):
        with self.assertRaisesRegex(power.PowerError, "pa_uw"):
            power.deck_figures(DECK_LOG + "pa_uw = 1.0\n")

    def test_failed_run(self):
        with self.assertRaisesRegex(power.PowerError, "ngspice failed"):
            power.deck_figures("Error: no such vector ia\n" + DECK_LOG)


class LibertyTest(unittest.TestCase):
    def test_corners(self):
        self.assertEqual(power.liberty_for("tt", "1.2").name, "sg13g2_stdcell_typ_1p20V_25C.lib")
        self.assertEqual(power.liberty_for("ss", "1.08").name, "sg13g2_stdcell_slow_1p08V_125C.lib")
        self.assertEqual(power.liberty_for("ff", "1.32").name, "sg13g2_stdcell_fast_1p32V_m40C.lib")

    def test_no_liberty(self):
        for process, vdd in (("sf", "1.2"), ("tt", "1.0"), ("nokit", "1.2")):
            with self.subTest(process=process, vdd=vdd), self.assertRaises(power.PowerError):
                power.liberty_for(process, vdd)

    def test_default_group_dropped_on_inputs_only(self):
        text, dropped = power.drop_default_input_power(LIBERTY)
        self.assertEqual(dropped, 1)
        self.assertNotIn('"0.015"', text)
        for kept in ('"0.01"', '"0.02"', '"0.001"', '"0.03"', '"0.04"', "H H : - : H"):
            self.assertIn(kept, text)
        power.groups(text)

    def test_unbalanced(self):
        with self.assertRaises(power.PowerError):
            power.drop_default_input_power(LIBERTY + "}\n")
        with self.assertRaises(power.PowerError):
            power.drop_default_input_power(LIBERTY[:-3])


def one_flop_vcd(half_period_ps, periods, with_cell=True):
    """A VCD of one sg13g2_dfrbpq_1 holding 1 with its clock running."""
    lines = ["$timescale 1ps $end", "$scope module power_tb $end", "$scope module dut $end",
             "$var wire 1 ! clk_ref $end", "$var wire 1 \" d $end", "$var wire 1 # rb $end",
             "$var wire 1 $ q $end"]
    if with_cell:
        lines += ["$scope module f $end", "$var wire 1 ! CLK $end", "$var wire 1 \" D $end",
                  "$var wire 1 # RESET_B $end", "$var wire 1 $ Q $end", "$upscope $end"]
    lines += ["$upscope $end", "$upscope $end", "$enddefinitions $end",
              "#0", "$dumpvars", "0!", "1\"", "1#", "1$", "$end"]
    for edge in range(1, 2 * periods + 1):
        lines += [f"#{edge * half_period_ps}", f"{edge % 2}!"]
    return "\n".join(lines) + "\n"


class RestTest(unittest.TestCase):
    """OpenROAD's power of one flop, against the kit's table by hand."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)
        netlist = self.path / "one.v"
        netlist.write_text("module one (clk_ref, d, rb, q);\n  input clk_ref, d, rb;\n  output q;\n"
                           "  sg13g2_dfrbpq_1 f (.CLK(clk_ref), .D(d), .Q(q), .RESET_B(rb));\nendmodule\n")
        lef = power.pdk_root() / "libs.ref/sg13g2_stdcell/lef"
        self.design = (f"read_lef {lef / 'sg13g2_tech.lef'}\nread_lef {lef / 'sg13g2_stdcell.lef'}\n"
                       f"read_verilog {netlist}\nlink_design one\n")
        self.liberty = power.liberty_for("tt", "1.2")

    def tearDown(self):
        self.folder.cleanup()

    def rest(self, half_period_ps, with_cell=True):
        vcd = self.path / "one.vcd"
        vcd.write_text(one_flop_vcd(half_period_ps, 40, with_cell))
        return power.power_at_rest(self.path, self.liberty, self.design, vcd,
                                   period_ns=2 * half_period_ps / 1000)

    def test_known_flop(self):
        # With D, RESET_B and Q high, the clock pin's conditional energies at the fastest slew
        # are 11.0 fJ rising and 21.1 fJ falling, so 40 MHz gives about 1.28 uW; the kit's
        # default group on the same pin would double it.
        at_40 = self.rest(12500)
        self.assertGreater(at_40, 1.22e-6)
        self.assertLess(at_40, 1.36e-6)
        at_20 = self.rest(25000)
        self.assertAlmostEqual(at_40 / at_20, 2.0, delta=0.02)

    def test_pins_left_out(self):
        with self.assertRaisesRegex(power.PowerError, "every pin"):
            self.rest(12500, with_cell=False)


if __name__ == "__main__":
    unittest.main()
