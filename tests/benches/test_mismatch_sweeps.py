import os
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import dco  # noqa: E402
import mismatch  # noqa: E402
import tdc  # noqa: E402
import mismatch_sweeps as sweeps  # noqa: E402

TDC_LOG = """raw_step_ps = 25.71
sum_error_steps = 3.04
misread_words = 1
raw_step_ps = 26.02
sum_error_steps = 1.2
misread_words = 0
note: seed 1: raw step 25.71 ps, running sum within 3.04 raw steps, 1 misread words, mean error +0.0100 raw step a gate
note: seed 1: ramp gate 12 read +2.30 raw steps from its input time (word 40)
note: seed 2: raw step 26.02 ps, running sum within 1.2 raw steps, 0 misread words, mean error -0.0040 raw step a gate
note: seed 1 figures: raw_step_ps 25.71 sum_error_steps 3.04 misread_words 1
note: seed 2 figures: raw_step_ps 26.02 sum_error_steps 1.2 misread_words 0
note: 2 seeds of 15 mV threshold mismatch, 64 gates from 150 ps in 3.3 ps steps, 6.2 minutes, 11.5 CPU minutes
"""

DCO_LOG = """f_min_ghz = 2.5
dac_min_step_lsb = 0.2210
dac_max_current_step_ua = 104.125
note: dac seed 0 (no mismatch): smallest step 0.8000 LSB, largest current step 100.000 uA
note: dac seed 1: smallest step 0.7300 LSB, largest current step 104.125 uA
note: dac seed 2: smallest step 0.2210 LSB, largest current step 101.500 uA
note: 30.1 minutes, 61.0 CPU minutes in ngspice and the measurements
"""


def run_folder(base, bench, corner, log, part=""):
    folder = base / f"{bench}_{corner}{part}"
    (folder / "spec" / bench / corner).mkdir(parents=True)
    (folder / "spec" / bench / corner / "command.log").write_text(log)
    folder.with_name(folder.name + ".commit").write_text("0123456789abcdef0123456789abcdef01234567\n")
    return folder


class Parsing(unittest.TestCase):
    def test_tdc_figures_by_seed(self):
        figures = sweeps.parse_tdc(TDC_LOG, (1, 2))
        self.assertEqual(figures[1], {"raw_step_ps": 25.71, "sum_error_steps": 3.04, "misread_words": 1})
        self.assertEqual(figures[2]["sum_error_steps"], 1.2)

    def test_dco_figures_by_seed(self):
        figures, nominal = sweeps.parse_dco(DCO_LOG, (1, 2))
        self.assertEqual(figures[2], {"dac_min_step_lsb": 0.221, "dac_max_current_step_ua": 101.5})
        self.assertEqual(nominal["dac_min_step_lsb"], 0.8)

    def test_garbled_or_missing_lines_fail(self):
        for text in (TDC_LOG.replace("misread_words 0", "misread_words zero"),
                     TDC_LOG.replace("sum_error_steps 1.2 misread", "sum_error 1.2 misread"),
                     TDC_LOG.replace("note: seed 2 figures: raw_step_ps 26.02 sum_error_steps 1.2 misread_words 0\n", ""),
                     TDC_LOG.replace("raw_step_ps = 26.02", "raw_step_ps = 26.03"),
                     TDC_LOG.replace("misread_words 0", "misread_words nan")):
            with self.assertRaises(sweeps.ParseFailure):
                sweeps.parse_tdc(text, (1, 2))
        for text in (DCO_LOG.replace("step 0.2210 LSB", "step 0.2210LSB"),
                     DCO_LOG.replace("note: dac seed 0 (no mismatch): smallest step 0.8000 LSB, largest current step 100.000 uA\n", ""),
                     DCO_LOG.replace("dac_min_step_lsb = 0.2210", "dac_min_step_lsb = 0.3000"),
                     DCO_LOG.replace("dac_max_current_step_ua = 104.125\n", "")):
            with self.assertRaises(sweeps.ParseFailure):
                sweeps.parse_dco(text, (1, 2))
        with self.assertRaises(sweeps.ParseFailure):
            sweeps.parse_tdc(TDC_LOG, (1, 2, 3))

    def test_runs_and_their_states(self):
        with tempfile.TemporaryDirectory() as folder:
            base = Path(folder)
            run_folder(base, "tdc", "tt", TDC_LOG)
            run_folder(base, "tdc", "ss_hot", "raw_step_ps = 30\n")
            run_folder(base, "dco", "tt", "dco bench failed: band 3 code 64 ran with 12 steps a cycle\n")
            finished = sweeps.read_run(base / "tdc_tt", "tdc", "tt", (1, 2))
            self.assertEqual((finished.state, finished.minutes, finished.cpu_minutes), ("finished", 6.2, 11.5))
            self.assertEqual(sweeps.read_run(base / "tdc_ss_hot", "tdc", "ss_hot", (1, 2)).state, "stopped")
            self.assertEqual(sweeps.read_run(base / "dco_tt", "dco", "tt", (1, 2)).state, "failed")
            self.assertEqual(sweeps.read_run(base / "tdc_ff_cold", "tdc", "ff_cold", (1, 2)).state, "not run")
            (base / "tdc_tt.commit").unlink()
            with self.assertRaises(sweeps.ParseFailure):
                sweeps.read_run(base / "tdc_tt", "tdc", "tt", (1, 2))

    def test_failed_tdc_run_keeps_the_seeds_it_measured(self):
        with tempfile.TemporaryDirectory() as folder:
            base = Path(folder)
            run_folder(base, "tdc", "ff_cold", "tdc bench failed: ngspice printed 'Timestep too small' in seed2\n")
            corner = base / "tdc_ff_cold" / "spec" / "tdc" / "ff_cold"
            (corner / "seed1").mkdir()
            (corner / "seed1" / "tdc_ramp.out").write_text(
                "raw_step_ps = 20.1\ncount_step_ps = 20.4\nsum_error_steps = 1.3\nmisread_words = 0\n")
            (corner / "seed2").mkdir()
            (corner / "seed2" / "ramp.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1.2e-07\n")
            run = sweeps.read_run(base / "tdc_ff_cold", "tdc", "ff_cold", (1, 2))
            self.assertEqual(run.state, "failed")
            self.assertEqual(run.figures, {1: {"raw_step_ps": 20.1, "sum_error_steps": 1.3, "misread_words": 0}})
            self.assertIn("Timestep too small", run.lost[2])
            (corner / "seed1" / "tdc_ramp.out").write_text("raw_step_ps = 20.1\n")
            with self.assertRaises(sweeps.ParseFailure):
                sweeps.read_run(base / "tdc_ff_cold", "tdc", "ff_cold", (1, 2))

    def test_a_later_part_covers_the_seeds_a_stopped_run_lost(self):
        with tempfile.TemporaryDirectory() as folder:
            base = Path(folder)
            run_folder(base, "dco", "tt", "Traceback (most recent call last):\ndco_dac.SweepFailure: dac_sweep_seed3: "
                                          "no operating point at codes [512] after 8 restarts; see dac\n")
            run_folder(base, "dco", "tt", DCO_LOG, "_part2")
            (base / "dco_tt_part2.seeds").write_text("1-2\n")
            first = sweeps.read_run(base / "dco_tt", "dco", "tt", (1, 2, 3))
            self.assertEqual((first.state, first.lost), ("failed", {3: "no operating point at codes [512] after 8 restarts"}))
            later = sweeps.read_run(base / "dco_tt_part2", "dco", "tt", (1, 2, 3))
            self.assertEqual(later.seeds, (1, 2))
            whole = sweeps.combine([first, later], (1, 2, 3))
            self.assertEqual((whole.state, sorted(whole.figures), list(whole.lost)), ("incomplete", [1, 2], [3]))
            self.assertEqual(sweeps.combine([later], (1, 2)).state, "finished")

    def test_dco_run_that_lost_a_seed(self):
        log = DCO_LOG.replace("note: dac seed 2: smallest step 0.2210 LSB, largest current step 101.500 uA",
                              "note: dac seed 2 failed: dac_sweep_seed2: no operating point at codes [7]; see x")
        log = log.replace("note: 30.1 minutes", "dco bench failed: the DAC sweep failed at seed 2\nnote: 30.1 minutes")
        with tempfile.TemporaryDirectory() as folder:
            base = Path(folder)
            run_folder(base, "dco", "tt", log)
            run = sweeps.read_run(base / "dco_tt", "dco", "tt", (1, 2))
            self.assertEqual((run.state, list(run.figures), run.lost), ("failed", [1], {2: "no operating point at codes [7]"}))
            self.assertEqual(run.nominal["dac_min_step_lsb"], 0.8)
            with self.assertRaises(sweeps.ParseFailure):
                sweeps.read_run(base / "dco_tt", "dco", "tt", (1, 2, 3))

    def test_spread_and_worst_seed(self):
        run = sweeps.Run("tdc", "tt", "finished", figures=sweeps.parse_tdc(TDC_LOG, (1, 2)))
        row = sweeps.Row("tdc", "sum_error_steps", "tdc.sum_error_steps", "Running sum error", "raw steps", "sum", 2, high=1.5)
        cells, misses = sweeps.summary(row, run, (1, 2))
        self.assertEqual(cells, ["tt", "1.20", "3.04", "2.120", "1.301", "1", "at most 1.5", "no (1 of 2)"])
        self.assertEqual(misses, [1])
        step = sweeps.Row("tdc", "raw_step_ps", "tdc.raw_step_ps", "Raw step", "ps", "step", 2, low=18, high=40)
        self.assertEqual(sweeps.worst_seeds(step, run.figures), [1])


class Settings(unittest.TestCase):
    def tearDown(self):
        os.environ.pop("ROVIC_SEEDS", None)
        os.environ.pop("DAC_WORKERS", None)

    def test_seed_lists(self):
        self.assertEqual(mismatch.parse_seeds("1-16"), tuple(range(1, 17)))
        self.assertEqual(mismatch.parse_seeds("2,5-7"), (2, 5, 6, 7))
        os.environ.pop("ROVIC_SEEDS", None)
        self.assertEqual(mismatch.seeds_from_environment(), (1, 2, 3))

    def test_garbled_seeds_fail(self):
        for value in ("", "1-", "one", "0-3", "4-2", "1,1", "1;2", "1.5"):
            os.environ["ROVIC_SEEDS"] = value
            with self.assertRaises(ValueError):
                mismatch.seeds_from_environment()
            with self.assertRaises(dco.BenchFailure):
                dco.dac_seeds()
            with self.assertRaises(tdc.BenchFailure):
                tdc.seeds()

    def test_dac_workers(self):
        os.environ.pop("DAC_WORKERS", None)
        self.assertEqual(dco.dac_workers(), 4)
        for value in ("0", "two", "-1", "1.5", ""):
            os.environ["DAC_WORKERS"] = value
            with self.assertRaises(dco.BenchFailure):
                dco.dac_workers()


if __name__ == "__main__":
    unittest.main()
