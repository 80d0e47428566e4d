import math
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


def evaluate(expression, index, vdd=0.7):
    """Value of a bench source's expression at a sweep index."""
    text = expression.split(" v = ", 1)[1].replace("{vdd}", repr(vdd)).replace("v(index)", repr(float(index)))
    return eval(text, {"floor": math.floor, "abs": abs, "min": min, "max": max})


def table(rows, header="v-sweep v(vset) i(vsupply)"):
    return " " + header + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n"


class GrayOrder(unittest.TestCase):
    def test_neighbours_differ_in_one_bit(self):
        codes = [dco_dac.gray(index) for index in range(1024)]
        self.assertEqual(sorted(codes), list(range(1024)))
        for low, high in zip(codes, codes[1:]):
            self.assertEqual(bin(low ^ high).count("1"), 1)

    def test_whole_index_gives_its_code(self):
        thresholds = [0.33] * 10
        for index in (0, 1, 2, 3, 511, 512, 682, 1023):
            levels = [evaluate(dco_dac.bit_source(bit, thresholds[bit], 0.7), index) for bit in range(10)]
            code = sum(1 << bit for bit, level in enumerate(levels) if level > 0.35)
            self.assertEqual(code, dco_dac.gray(index))
            for level in levels:
                self.assertTrue(abs(level) < 1e-9 or abs(level - 0.7) < 1e-9, level)

    def test_rising_and_falling_bits_cross_in_fine_steps(self):
        points = dco_dac.points_per_code()
        for index, bit, threshold in ((0, 0, 0.33), (2, 0, 0.36), (1, 1, 0.30)):
            source = dco_dac.bit_source(bit, threshold, 0.7)
            levels = [evaluate(source, index + step / points) for step in range(points + 1)]
            steps = [abs(high - low) for low, high in zip(levels, levels[1:])]
            near = [step for step, low, high in zip(steps, levels, levels[1:])
                    if min(low, high) < threshold + 0.004 and max(low, high) > threshold - 0.004]
            self.assertTrue(near)
            self.assertLess(max(near), 0.0031)
            self.assertAlmostEqual(abs(levels[-1] - levels[0]), 0.7, places=9)

    def test_still_bits_stay_put(self):
        points = dco_dac.points_per_code()
        source = dco_dac.bit_source(5, 0.33, 0.7)
        levels = [evaluate(source, 40 + step / points) for step in range(points + 1)]
        self.assertEqual(max(levels) - min(levels), 0)


class Thresholds(unittest.TestCase):
    def test_largest_step_midpoint(self):
        rows = [(0.30 + 0.002 * k, 0.35 if k < 17 else 0.3503) for k in range(40)]
        self.assertAlmostEqual(dco_dac.switching_point(table(rows, "v-sweep v(vset)")), 0.333, places=9)

    def test_falling_output_found_too(self):
        rows = [(0.30 + 0.002 * k, 0.4 if k < 5 else 0.39) for k in range(40)]
        self.assertAlmostEqual(dco_dac.switching_point(table(rows, "v-sweep v(vset)")), 0.309, places=9)

    def test_larger_of_two_jumps_in_either_order(self):
        def curve(first, second):
            return [(0.30 + 0.002 * k, 0.35 + first * (k >= 10) + second * (k >= 30)) for k in range(40)]
        self.assertAlmostEqual(dco_dac.switching_point(table(curve(3e-4, 1e-4), "v-sweep v(vset)")), 0.319, places=9)
        self.assertAlmostEqual(dco_dac.switching_point(table(curve(1e-4, 3e-4), "v-sweep v(vset)")), 0.359, places=9)

    def test_sweep_short_of_its_end_fails(self):
        rows = [(0.30 + 0.002 * k, 0.35 if k < 17 else 0.3503) for k in range(40)]
        self.assertAlmostEqual(dco_dac.switching_point(table(rows, "v-sweep v(vset)"), 0.378), 0.333, places=9)
        with self.assertRaises(dco_dac.SweepFailure):
            dco_dac.switching_point(table(rows[:30], "v-sweep v(vset)"), 0.378)

    def test_gradual_curve_fails(self):
        rows = [(0.30 + 0.002 * k, 0.35 + 1e-6 * k) for k in range(40)]
        with self.assertRaises(dco_dac.SweepFailure):
            dco_dac.switching_point(table(rows, "v-sweep v(vset)"))

    def test_garbled_table_fails(self):
        with self.assertRaises(dco_dac.SweepFailure):
            dco_dac.switching_point(" v-sweep v(vset)\n 3.0e-01\n")
        with self.assertRaises(dco_dac.SweepFailure):
            dco_dac.switching_point(" time v(vset)\n 3.0e-01 1\n 3.1e-01 1\n 3.2e-01 2\n")


class Rows(unittest.TestCase):
    def test_whole_points_only_with_supply_current_sign(self):
        points = dco_dac.points_per_code()
        rows = [(3 + step / points, 0.35 + step * 1e-5, -1e-3 - step * 1e-7) for step in range(2 * points + 1)]
        solved = dco_dac.read_rows(table(rows))
        self.assertEqual(sorted(solved), [3, 4, 5])
        self.assertAlmostEqual(solved[4][0], 0.35 + points * 1e-5, places=12)
        self.assertAlmostEqual(solved[4][1], 1e-3 + points * 1e-7, places=15)

    def test_wrong_columns_fail(self):
        with self.assertRaises(dco_dac.SweepFailure):
            dco_dac.read_rows(table([(0, 0.35)], "v-sweep v(vset)"))
        with self.assertRaises(dco_dac.SweepFailure):
            dco_dac.read_rows(" v-sweep v(vset) i(vsupply)\n 0 0.35\n")

    def test_garbled_number_fails(self):
        with self.assertRaises(ValueError):
            dco_dac.read_rows(" v-sweep v(vset) i(vsupply)\n 0 0.35x -1e-3\n")


class Restarts(unittest.TestCase):
    def run_sweep(self, stops, alone_fails=()):
        """A sweep whose continuations stop just before the Gray indices in stops."""
        calls = []

        def continuation(folder, name, header, cells, first, levels, vdd):
            calls.append(first)
            last = next((stop - 1 for stop in sorted(stops) if stop >= first), 1023)
            return {index: (0.35 + dco_dac.gray(index) * 1e-4, 1e-3) for index in range(first, last + 1)}

        def run(folder, name, header, cells, codes, vdd, presets):
            return {} if codes[0] in alone_fails else {codes[0]: (0.35 + codes[0] * 1e-4, 2e-3)}, ""

        saved = dco_dac.continuation, dco_dac.run, dco_dac.thresholds
        dco_dac.continuation, dco_dac.run = continuation, run
        dco_dac.thresholds = lambda folder, header, cells, vdd: [0.33] * 10
        try:
            with tempfile.TemporaryDirectory() as folder:
                return dco_dac.sweep(Path(folder), "seed", "header", ".subckt dac\n.ends\n", 0, 0.7), calls
        finally:
            dco_dac.continuation, dco_dac.run, dco_dac.thresholds = saved

    def test_stopped_sweep_goes_on_after_the_point(self):
        (vset, current), calls = self.run_sweep([100, 700])
        self.assertEqual(calls, [0, 101, 701])
        self.assertEqual(len(vset), 1024)
        self.assertAlmostEqual(vset[1000], 0.35 + 1000 * 1e-4, places=12)
        self.assertEqual(current[dco_dac.gray(100)], 2e-3)
        self.assertEqual(current[dco_dac.gray(101)], 1e-3)

    def test_point_without_solution_fails(self):
        with self.assertRaises(dco_dac.SweepFailure):
            self.run_sweep([100], alone_fails=(dco_dac.gray(100),))

    def test_too_many_stops_fail(self):
        with self.assertRaises(dco_dac.SweepFailure):
            self.run_sweep(list(range(10, 10 + 3 * (dco_dac.RESTARTS + 1), 3)))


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
