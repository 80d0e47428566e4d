import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import dco_dac  # noqa: E402


def ramp(codes=1024, low=0.35, high=0.6):
    return [low + (high - low) * code / (codes - 1) for code in range(codes)]


def printed(entries):
    """ngspice output for (code, plot, vset, current) entries."""
    lines = []
    for code, plot, vset, current in entries:
        lines += [f"sweep code {code}", "Doing analysis at TEMP = 25.000000", f"sweep plot {plot}"]
        if vset is not None:
            lines.append(f"v(vset) = {vset}")
        if current is not None:
            lines.append(f"i(vsupply) = {current}")
    return "\n".join(lines) + "\n"


class Steps(unittest.TestCase):
    def test_straight_ramp_is_one_lsb(self):
        self.assertAlmostEqual(dco_dac.smallest_step_lsb(ramp()), 1.0, places=9)

    def test_half_step_at_the_carry(self):
        vset = ramp()
        lsb = (vset[-1] - vset[0]) / 1023
        vset = vset[:512] + [value - 0.5 * lsb for value in vset[512:1023]] + [vset[1023]]
        self.assertAlmostEqual(dco_dac.smallest_step_lsb(vset), 0.5, delta=0.002)

    def test_step_back_is_negative(self):
        vset = ramp()
        lsb = (vset[-1] - vset[0]) / 1023
        vset[300] -= 3 * lsb
        self.assertAlmostEqual(dco_dac.smallest_step_lsb(vset), -2.0, delta=0.01)

    def test_falling_curve_fails(self):
        with self.assertRaises(dco_dac.SweepFailure):
            dco_dac.smallest_step_lsb(ramp()[::-1])

    def test_largest_current_step_either_sign(self):
        self.assertAlmostEqual(dco_dac.largest_step([1e-3, 1.04e-3, 1.0e-3, 0.99e-3]), 40e-6, places=12)
        self.assertAlmostEqual(dco_dac.largest_step([1e-3, 0.96e-3, 0.97e-3]), 40e-6, places=12)


class Parse(unittest.TestCase):
    def test_every_code_read_with_its_current_sign(self):
        solved = dco_dac.parse(printed([(0, "op1", "3.5e-01", "-1.2e-03"), (1, "op2", "3.5025e-01", "-1.3e-03")]),
                               [0, 1])
        self.assertEqual(solved, {0: (0.35, 1.2e-3), 1: (0.35025, 1.3e-3)})

    def test_failed_op_leaves_its_code_out(self):
        # a failed op makes no plot, so the next print repeats the previous plot's values
        text = printed([(0, "op1", "3.5e-01", "-1.2e-03"), (1, "op1", "3.5e-01", "-1.2e-03"),
                        (2, "op2", "3.505e-01", "-1.3e-03")])
        self.assertEqual(sorted(dco_dac.parse(text, [0, 1, 2])), [0, 2])

    def test_missing_value_leaves_its_code_out(self):
        text = printed([(0, "op1", "3.5e-01", None), (1, "op2", None, "-1.2e-03")])
        self.assertEqual(dco_dac.parse(text, [0, 1]), {})

    def test_garbled_number_fails(self):
        with self.assertRaises(ValueError):
            dco_dac.parse(printed([(0, "op1", "3.5e-01Note:", "-1.2e-03")]), [0])


class WorstSeed(unittest.TestCase):
    def sweep_with(self, curves, bad_seed):
        def sweep(folder, name, header, netlist, seed, vdd):
            scale = 3 if seed == bad_seed else 1
            return curves[seed], [1e-3 + 1e-6 * (code % 7) * scale for code in range(1024)]
        original = dco_dac.sweep
        dco_dac.sweep = sweep
        try:
            with tempfile.TemporaryDirectory() as folder:
                header = Path(folder) / "header.spice"
                header.write_text(".param vdd=0.7\n")
                return dco_dac.dac_sweep(Path(folder), header, ".subckt dac a b\n.ends\n", seeds=(1, 2))
        finally:
            dco_dac.sweep = original

    def curves(self, bad_seed):
        good = ramp()
        bad = ramp()
        lsb = (bad[-1] - bad[0]) / 1023
        bad = bad[:512] + [value - 0.7 * lsb for value in bad[512:1023]] + [bad[1023]]
        return {0: good, 1: bad if bad_seed == 1 else good, 2: bad if bad_seed == 2 else good}

    def test_worst_seed_in_either_order(self):
        for bad_seed in (1, 2):
            figures = self.sweep_with(self.curves(bad_seed), bad_seed)
            self.assertAlmostEqual(figures["dac_min_step_lsb"], 0.3, delta=0.002)
            self.assertAlmostEqual(figures["dac_max_current_step_ua"], 18.0, delta=0.01)
            self.assertEqual(len(figures["dac_vset_v"]), 1024)
            self.assertAlmostEqual(figures["dac_vset_v"][1], ramp()[1], places=12)

    def test_header_without_supply_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder) / "header.spice"
            header.write_text(".temp 25\n")
            with self.assertRaises(dco_dac.SweepFailure):
                dco_dac.dac_sweep(Path(folder), header, ".subckt dac a b\n.ends\n")

    def test_netlist_without_dac_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder) / "header.spice"
            header.write_text(".param vdd=0.7\n")
            with self.assertRaises(dco_dac.SweepFailure):
                dco_dac.dac_sweep(Path(folder), header, ".subckt ring a b\n.ends\n")


if __name__ == "__main__":
    unittest.main()
