import sys
import tempfile
import unittest
import unittest.mock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import loop  # noqa: E402


class LoopChgtol(unittest.TestCase):
    def headers(self, folder, control):
        path = Path(folder) / "control.sp"
        path.write_text(control)
        header = Path(folder) / "header.spice"
        header.write_text(f'.option seed=1\n.temp 25\n.include "{path}"\n')
        return header

    def test_normal_and_tightened_header(self):
        with tempfile.TemporaryDirectory() as folder:
            normal = loop.header_chgtol(self.headers(folder, "* normal\n.option chgtol=3e-18\n"))
            self.assertAlmostEqual(normal * loop.LOOP_CHGTOL_FACTOR, 1e-17, delta=1e-21)
            tight = loop.header_chgtol(self.headers(folder, ".option chgtol=1.5e-18 reltol=1e-4\n"))
            self.assertLess(tight, normal)

    def test_header_without_chgtol_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(loop.BenchFailure):
                loop.header_chgtol(self.headers(folder, ".option reltol=1e-4\n"))


class Aborts(unittest.TestCase):
    def test_warning_in_gmin_stepping_passes(self):
        log = "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node n.x#di\n" \
              "Note: Dynamic gmin stepping completed\n"
        self.assertIsNone(loop.ABORTS.search(log))

    def test_failures_are_caught(self):
        for line in ("singular matrix:  check node x", "Error: singular matrix", "doAnalyses: TRAN:  Timestep too small",
                     "simulation(s) aborted"):
            self.assertIsNotNone(loop.ABORTS.search(line), line)


class Staircase(unittest.TestCase):
    def test_carries_are_held_longer(self):
        starts, stop = loop.staircase(2e-9, 8e-9)
        self.assertEqual(len(starts), 1024)
        self.assertAlmostEqual(starts[512] - starts[511], 2e-9, delta=1e-15)
        self.assertAlmostEqual(starts[513] - starts[512], 8e-9, delta=1e-15)
        self.assertAlmostEqual(starts[9] - starts[8], 8e-9, delta=1e-15)
        self.assertAlmostEqual(starts[8] - starts[7], 2e-9, delta=1e-15)
        self.assertAlmostEqual(stop, 2e-9 * 1024 + 6e-9 * 127, delta=1e-15)


class LockedPoint(unittest.TestCase):
    def curves(self, falling_band=None):
        # band b runs 6% slower than band b - 1, 1 MHz a code in band 0 at 5 GHz mid-scale
        curves = {}
        for band in range(16):
            for code in loop.TUNING_CODES:
                frequency = (5e9 + 1e6 * (code - 512)) * 0.94 ** band
                if band == falling_band:
                    frequency = 5e9 - 1e6 * code
                curves[band, code] = {"frequency": frequency, "rail": 0.3 + 0.0004 * code, "current": 1e-4}
        return curves

    def test_band_nearest_mid_scale(self):
        band, code, rail, _ = loop.blocks.locked_point(self.curves(), 4e9)
        # band 3 reaches 4 GHz at code 328 and band 4 at code 635
        self.assertEqual(band, 4)
        self.assertAlmostEqual(code, round(512 + (4e9 / 0.94 ** 4 - 5e9) / 1e6), delta=1)
        self.assertAlmostEqual(rail, 0.3 + 0.0004 * code, delta=0.0004)

    def test_falling_band_fails(self):
        with self.assertRaises(loop.fit.FitFailure):
            loop.blocks.locked_point(self.curves(falling_band=3), 4e9)

    def test_unreachable_frequency_fails(self):
        with self.assertRaises(loop.fit.FitFailure):
            loop.blocks.locked_point(self.curves(), 9e9)


class MatchedCode(unittest.TestCase):
    def fits(self, curve):
        folder = tempfile.mkdtemp()
        path = Path(folder) / "fit.txt"
        path.write_text("tuning_codes = 64 256 512 767 960\n"
                        f"tuning_band_5 = {' '.join(f'{value:.9g}' for value in curve)}\n")
        return path

    def test_code_moves_by_the_local_slope(self):
        # 2 MHz a code between 512 and 767, 1 MHz a code below
        curve = [3.6e9, 3.694e9, 3.95e9, 4.46e9, 4.6e9]
        path = self.fits(curve)
        self.assertEqual(loop.matched_code(path, 5, 540, 0, 4.0e9 + 10e6), 545)
        self.assertEqual(loop.matched_code(path, 5, 540, 0, 4.0e9 - 10e6), 535)
        self.assertEqual(loop.matched_code(path, 5, 300, 0, 4.0e9 - 10e6), 290)

    def test_model_residual_counts(self):
        path = self.fits([3.6e9, 3.694e9, 3.95e9, 4.46e9, 4.6e9])
        self.assertEqual(loop.matched_code(path, 5, 540, 2500, 4.0e9), 535)

    def test_falling_band_fails(self):
        path = self.fits([4.6e9, 4.46e9, 3.95e9, 3.694e9, 3.6e9])
        with self.assertRaises(loop.BenchFailure):
            loop.matched_code(path, 5, 540, 0, 4.0e9)


class RailLoad(unittest.TestCase):
    @staticmethod
    def curves(current=lambda rail: 1e-4 + 8e-4 * (rail - 0.4)):
        return {(2, code): {"frequency": 3e9 + 1e6 * code, "rail": 0.35 + 0.0002 * code,
                            "current": current(0.35 + 0.0002 * code)} for code in loop.TUNING_CODES}

    def test_line_through_the_points_around_the_code(self):
        # codes 256 and 512 lie at 0.4012 and 0.4524 V
        load = loop.rail_load(self.curves(), 2, 469)
        self.assertAlmostEqual(load["ring_vload"], 0.4012, places=9)
        self.assertAlmostEqual(load["ring_iload"], 1e-4 + 8e-4 * 0.0012, places=12)
        self.assertAlmostEqual(load["ring_gload"], 8e-4, places=9)

    def test_bent_curve_takes_the_local_secant(self):
        curves = self.curves(lambda rail: 1e-3 * rail * rail)
        load = loop.rail_load(curves, 2, 600)
        low, high = curves[2, 512], curves[2, 767]
        self.assertAlmostEqual(load["ring_vload"], low["rail"], places=12)
        self.assertAlmostEqual(load["ring_gload"], 1e-3 * (low["rail"] + high["rail"]), places=9)

    def test_codes_past_the_ends_take_the_end_segments(self):
        curves = self.curves()
        self.assertAlmostEqual(loop.rail_load(curves, 2, 10)["ring_vload"], curves[2, 64]["rail"], places=12)
        self.assertAlmostEqual(loop.rail_load(curves, 2, 1000)["ring_vload"], curves[2, 767]["rail"], places=12)

    def test_flat_rail_or_no_current_fails(self):
        flat = self.curves()
        for code in loop.TUNING_CODES:
            flat[2, code]["rail"] = 0.45 + 1e-7 * code
        with self.assertRaises(loop.BenchFailure):
            loop.rail_load(flat, 2, 469)
        with self.assertRaises(loop.BenchFailure):
            loop.rail_load(self.curves(lambda rail: 0.0), 2, 469)

    def test_phase_standins_stand_in_together(self):
        with tempfile.TemporaryDirectory() as folder, unittest.mock.patch.dict(
                "os.environ", {"SIGNOFF_NETLIST": str(Path(folder) / "cells.sp")}):
            (Path(folder) / "cells.sp").write_text("")
            for partial in (["ring"], ["ring", "outbuf"], ["ring", "outbuf", "divider", "dac"]):
                with self.assertRaises(loop.BenchFailure):
                    loop.Cells(Path(folder) / "run", partial, phase=True)

    def test_phase_ring_takes_every_key(self):
        text = (Path(loop.ROOT) / "benches/phase/ring.sp").read_text()
        for name in loop.rail_load(self.curves(), 2, 469):
            self.assertRegex(text, rf"(?m)^\.param\b.*\b{name}=")

    def test_standin_ring_takes_every_key(self):
        text = (Path(loop.ROOT) / "benches/behavioural/ring.sp").read_text()
        for name in loop.rail_load(self.curves(), 2, 469):
            self.assertRegex(text, rf"(?m)^\.param\b.*\b{name}=")
        self.assertRegex(text, r"(?m)^Bload vreg vss I = ")


class Control(unittest.TestCase):
    def test_ceilings_in_ring_cycles(self):
        self.assertAlmostEqual(loop.PHASE_CEILING, 1.25e-12, delta=1e-18)
        self.assertAlmostEqual(loop.FREQUENCY_CEILING, 5e-12, delta=1e-18)

    def test_transient_takes_the_given_ceiling(self):
        text = loop.control(270e-9, [], loop.PHASE_CEILING, uic=True)
        self.assertRegex(text, r"(?m)^\.tran 1\.25e-12 2\.700000e-07 0 1\.25e-12 uic$")
        self.assertIn("rusage traniter tranpoints rejected", text)

    def test_no_forcing_source_is_left(self):
        source = Path(loop.__file__).read_text()
        for name in ("fine_windows", "close_windows", "FINE_FREQUENCY", "CLOSE_FREQUENCY", "sin("):
            self.assertNotIn(name, source)


class Statistics(unittest.TestCase):
    LOG = ("Transient iterations = 4174\n\nTransient timepoints = 2088\n\nAccepted timepoints = 2083\n\n"
           "Rejected timepoints = 5\n\nTransient analysis time = 0.0113976\n")

    def test_rusage_lines_are_read(self):
        found = loop.statistics(self.LOG, "run.log")
        self.assertEqual(found, {"points": 2088, "rejected": 5, "iterations": 4174})

    def test_missing_line_fails(self):
        with self.assertRaises(loop.BenchFailure):
            loop.statistics(self.LOG.replace("Rejected timepoints = 5", ""), "run.log")


if __name__ == "__main__":
    unittest.main()
