import contextlib
import io
import math
import os
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import tie_distance  # noqa: E402

NPLUS = "nplus"
TIE = "tie"
PMOS = "pmos"
NTAP = "ntap"


def draw(layout, name, shapes, nwells=()):
    """A cell with boxes in um: N+ is Activ alone, a tie is Activ under pSD."""
    cell = layout.create_cell(name)
    activ = layout.layer(1, 0)
    psd = layout.layer(14, 0)
    nwell = layout.layer(31, 0)
    for kind, box in shapes:
        shape = kdb.DBox(*box)
        cell.shapes(activ).insert(shape)
        if kind in (TIE, PMOS):
            cell.shapes(psd).insert(shape)
    for box in nwells:
        cell.shapes(nwell).insert(kdb.DBox(*box))


def write_gds(path, shapes, nwells=()):
    layout = kdb.Layout()
    layout.dbu = 0.001
    draw(layout, "top", shapes, nwells)
    layout.write(str(path))


class DistanceTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "case.gds"

    def tearDown(self):
        self.folder.cleanup()

    def measure(self, shapes, nwells=()):
        write_gds(self.path, shapes, nwells)
        _, dbu, bbox, layers = tie_distance.read_layers(self.path)
        distance, _ = tie_distance.farthest(*tie_distance.derive(dbu, bbox, layers))
        return distance * dbu

    def assert_distance(self, measured, expected):
        # an upper bound, within a few nanometres
        self.assertGreaterEqual(measured, expected - 0.001)
        self.assertLess(measured, expected + 0.005)

    def test_straight(self):
        distance = self.measure([(NPLUS, (10, 0, 12, 2)), (TIE, (0, 0, 1, 2))])
        self.assert_distance(distance, 11.0)

    def test_diagonal(self):
        distance = self.measure([(NPLUS, (10, 10, 12, 12)), (TIE, (0, 0, 1, 1))])
        self.assert_distance(distance, 11.0 * math.sqrt(2))

    def test_far_end_of_a_long_shape(self):
        # The near end is 1 um from the tie, so a check that looks for any part within 20 um
        # passes this shape, while its far end is 31 um away.
        shapes = [(NPLUS, (0, 0, 30, 1)), (TIE, (-2, 0, -1, 1))]
        distance = self.measure(shapes)
        self.assert_distance(distance, 31.0)
        _, dbu, bbox, layers = tie_distance.read_layers(self.path)
        nplus, ties = tie_distance.derive(dbu, bbox, layers)
        self.assertTrue(nplus.not_interacting(ties.sized(round(20 / dbu))).is_empty())

    def test_worst_shape_in_both_orders(self):
        near = (NPLUS, (5, 0, 6, 1))
        far = (NPLUS, (-9, 0, -8, 1))
        tie = (TIE, (0, 0, 1, 1))
        self.assert_distance(self.measure([near, far, tie]), 9.0)
        self.assert_distance(self.measure([far, near, tie]), 9.0)

    def test_nearest_tie_in_both_orders(self):
        nplus = (NPLUS, (0, 0, 1, 1))
        near = (TIE, (4, 0, 5, 1))
        far = (TIE, (-8, 0, -7, 1))
        self.assert_distance(self.measure([nplus, near, far]), 4.0)
        self.assert_distance(self.measure([nplus, far, near]), 4.0)

    def test_tie_ring(self):
        # N+ in the middle of a ring's 30 um hole: the hole must not count as a tie
        ring = [(TIE, (-1, -1, 31, 0)), (TIE, (-1, 30, 31, 31)), (TIE, (-1, 0, 0, 30)),
                (TIE, (30, 0, 31, 30))]
        self.assert_distance(self.measure(ring + [(NPLUS, (14, 14, 16, 16))]), 15.0)

    def test_nwell_left_out(self):
        # an N-well tap far away, and a P+ diffusion in the N-well nearer than the tie
        shapes = [(NPLUS, (0, 0, 1, 1)), (TIE, (-6, 0, -5, 1)), (NTAP, (60, 0, 61, 1)),
                  (PMOS, (3, 0, 4, 1))]
        self.assert_distance(self.measure(shapes, nwells=[(59, -1, 62, 2), (2, -1, 5, 2)]), 6.0)


class ErrorTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "case.gds"
        self.netlist = Path(self.folder.name) / "cells.spice"
        self.saved = os.environ.pop("SIGNOFF_NETLIST", None)

    def tearDown(self):
        self.folder.cleanup()
        if self.saved is not None:
            os.environ["SIGNOFF_NETLIST"] = self.saved

    def run_main(self, *args):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = tie_distance.main([str(self.path), *args])
        return status, out.getvalue(), err.getvalue()

    def assert_fails(self, text):
        status, out, err = self.run_main()
        self.assertEqual(status, 1)
        self.assertNotIn("max_um", out)
        self.assertIn(text, err)

    def test_printed(self):
        write_gds(self.path, [(NPLUS, (10, 0, 12, 2)), (TIE, (0, 0, 1, 2))])
        status, out, _ = self.run_main()
        self.assertEqual(status, 0)
        self.assertIn("max_um = 11.00", out)

    def test_missing_file(self):
        self.assert_fails("no layout")

    def test_empty_file(self):
        self.path.write_bytes(b"")
        self.assert_fails("cannot be read")

    def test_garbled_file(self):
        self.path.write_text("this is not a layout\n")
        self.assert_fails("cannot be read")

    def test_no_nplus(self):
        write_gds(self.path, [(TIE, (0, 0, 1, 1))])
        self.assert_fails("no N+")

    def test_no_tie(self):
        write_gds(self.path, [(NPLUS, (0, 0, 1, 1))])
        self.assert_fails("no substrate tie")

    def test_cell_of_the_netlist(self):
        # two top cells at 11 um and 5 um; the netlist names the second
        layout = kdb.Layout()
        layout.dbu = 0.001
        draw(layout, "other", [(NPLUS, (10, 0, 12, 2)), (TIE, (0, 0, 1, 2))])
        draw(layout, "core", [(NPLUS, (5, 0, 6, 1)), (TIE, (0, 0, 1, 1))])
        layout.write(str(self.path))
        self.netlist.write_text("* extracted\n.subckt core a b vss\nX0 a b vss vss sg13_lv_nmos\n.ends\n")
        status, out, _ = self.run_main("--netlist", str(self.netlist))
        self.assertEqual(status, 0)
        self.assertIn("max_um = 5.00", out)
        os.environ["SIGNOFF_NETLIST"] = str(self.netlist)
        status, out, _ = self.run_main()
        self.assertIn("max_um = 5.00", out)
        del os.environ["SIGNOFF_NETLIST"]
        status, _, err = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("top cells", err)

    def test_netlist_without_subcircuit(self):
        write_gds(self.path, [(NPLUS, (10, 0, 12, 2)), (TIE, (0, 0, 1, 2))])
        self.netlist.write_text("* nothing here\n")
        status, _, err = self.run_main("--netlist", str(self.netlist))
        self.assertEqual(status, 1)
        self.assertIn("no subcircuit", err)

    def test_netlist_of_another_cell(self):
        write_gds(self.path, [(NPLUS, (10, 0, 12, 2)), (TIE, (0, 0, 1, 2))])
        self.netlist.write_text(".subckt core a b\n.ends\n")
        status, _, err = self.run_main("--netlist", str(self.netlist))
        self.assertEqual(status, 1)
        self.assertIn("no cell core", err)

    def test_wrong_cell(self):
        write_gds(self.path, [(NPLUS, (10, 0, 12, 2)), (TIE, (0, 0, 1, 2))])
        status, _, err = self.run_main("--cell", "core")
        self.assertEqual(status, 1)
        self.assertIn("no cell core", err)


if __name__ == "__main__":
    unittest.main()
