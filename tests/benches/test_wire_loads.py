import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import wire_loads  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
ROWS = {
    "step": (18.0, 40.0, "ps", False),
    "spur": (None, -35.0, "dBc", False),
    "gain": (5.0, None, "MHz", True),
}


def written(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


class Margins(unittest.TestCase):
    def test_nearest_limit_and_sign(self):
        self.assertAlmostEqual(wire_loads.margin(25.7, 18.0, 40.0), 7.7)
        self.assertAlmostEqual(wire_loads.margin(34.3, 18.0, 40.0), 5.7)
        self.assertAlmostEqual(wire_loads.margin(44.0, 18.0, 40.0), -4.0)
        self.assertAlmostEqual(wire_loads.margin(-55.1, None, -35.0), 20.1)
        self.assertAlmostEqual(wire_loads.margin(2.5, 5.0, None), -2.5)


class Values(unittest.TestCase):
    def test_worst_seed_in_both_orders(self):
        with tempfile.TemporaryDirectory() as folder:
            for order in ("25.0\n", "39.0\n"), ("39.0\n", "25.0\n"):
                text = HEADER + "".join(f"step,tt,{value.strip()},ps,schematic\n" for value in order)
                found = wire_loads.values(written(folder, "values.csv", text), ROWS)
                self.assertEqual(found[("step", "tt")], 39.0)
            text = HEADER + "step,ss_hot,17.0,ps,schematic\nstep,ss_hot,39.5,ps,schematic\n"
            self.assertEqual(wire_loads.values(written(folder, "values.csv", text), ROWS)[("step", "ss_hot")], 17.0)

    def test_unmeasured_rows_are_left_out(self):
        with tempfile.TemporaryDirectory() as folder:
            text = HEADER + "spur,tt,-55.1,dBc,schematic\ngain,,,MHz,\n"
            self.assertEqual(wire_loads.values(written(folder, "values.csv", text), ROWS), {("spur", "tt"): -55.1})

    def test_garbled_or_missing_input_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            cases = ("", "row,where,value\nstep,tt,20\n", HEADER + "step,tt,2x,ps,schematic\n",
                     HEADER + "step,tt,nan,ps,schematic\n", HEADER + "other,tt,1,ps,schematic\n",
                     HEADER + "step,tt,20,ps\n", HEADER + "gain,,,MHz,\n")
            for text in cases:
                with self.assertRaises(wire_loads.TableFailure, msg=repr(text)):
                    wire_loads.values(written(folder, "values.csv", text), ROWS)
            with self.assertRaises(wire_loads.TableFailure):
                wire_loads.values(Path(folder) / "absent.csv", ROWS)


class Table(unittest.TestCase):
    def test_move_and_status(self):
        single = {("step", "ss_hot"): 34.3, ("spur", "tt"): -55.1}
        double = {("step", "ss_hot"): 44.0, ("spur", "tt"): -50.1}
        text = wire_loads.table(single, double, ROWS)
        self.assertIn("     - ss_hot\n     - 18 to 40 ps\n     - 34.3\n     - 44\n     - 5.7\n     - -4\n"
                      "     - -9.7\n     - missed", text)
        self.assertIn("     - tt\n     - at most -35 dBc\n     - -55.1\n     - -50.1\n     - 20.1\n     - 15.1\n"
                      "     - -5\n     - met", text)

    def test_limits_from_the_project(self):
        config = Path(__file__).resolve().parents[2] / "signoff/rovic.toml"
        rows = wire_loads.limits(config)
        self.assertEqual(rows["tdc_raw_step"][:2], (18, 40))
        self.assertEqual(rows["range_high"][:2], (4.0, None))
        self.assertTrue(rows["power_analog_stretch"][3])


if __name__ == "__main__":
    unittest.main()
