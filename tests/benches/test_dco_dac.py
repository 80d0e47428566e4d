import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import dco_dac  # noqa: E402


def ramp(codes=1024, low=0.35, high=0.6):
    return [low + (high - low) * code / (codes - 1) for code in range(codes)]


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


class Staircase(unittest.TestCase):
    def test_carries_of_three_bits_held_longer(self):
        starts, stop = dco_dac.staircase(dwell=2.0, carry_dwell=8.0)
        self.assertEqual(starts[:3], [0.0, 2.0, 4.0])
        self.assertEqual(starts[9] - starts[8], 8.0)
        self.assertEqual(starts[8] - starts[7], 2.0)
        self.assertEqual(stop, 1024 * 2.0 + 127 * 6.0)

    def test_bits_step_at_their_codes(self):
        text = dco_dac.staircase_deck("header.sp", "cells.sp", 0.7)
        starts, _ = dco_dac.staircase()
        source = next(line for line in text.splitlines() if line.startswith("vb9 "))
        self.assertIn(f"{starts[512]:.6e} 0.000000 {starts[512] + dco_dac.EDGE:.6e} 0.700000", source)
        self.assertEqual(source.count(" 0.700000"), 1)
        self.assertEqual(text.count(".meas tran vset"), 1024)
        self.assertNotIn("sin(", text)


def readings(values, currents):
    lines = [f"vset{code} = {value}" for code, value in enumerate(values)]
    return "\n".join(lines + [f"current{code} = {value}" for code, value in enumerate(currents)]) + "\n"


class ReadStaircase(unittest.TestCase):
    def test_every_code_with_its_current_sign(self):
        vset, current = dco_dac.read_staircase(readings(ramp(), [-1.2e-3] * 1024))
        self.assertAlmostEqual(vset[1023], 0.6)
        self.assertAlmostEqual(current[0], 1.2e-3)

    def test_missing_code_fails(self):
        text = readings(ramp(), [-1.2e-3] * 1024).replace("vset700 =", "vset700x =")
        with self.assertRaises(dco_dac.SweepFailure):
            dco_dac.read_staircase(text)

    def test_failed_measure_fails(self):
        text = readings(ramp(), [-1.2e-3] * 1024).replace("current5 = -0.0012", "current5 = failed")
        with self.assertRaises(dco_dac.SweepFailure):
            dco_dac.read_staircase(text)


if __name__ == "__main__":
    unittest.main()
