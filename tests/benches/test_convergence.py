import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import convergence  # noqa: E402

CONFIG = """
[[spec]]
name = "ref_spur"
figure = "loop.ref_spur_dbc"
max = -35
unit = "dBc"

[[spec]]
name = "tdc_running_sum"
figure = "tdc.sum_error_steps"
max = 1.5
unit = "raw steps"

[[spec]]
name = "tdc_raw_step"
figure = "tdc.raw_step_ps"
min = 18
max = 40
unit = "ps"
"""
HEADER = "row,where,value,unit,netlist\n"
NOTE = ("note: seed {seed}: raw step 30.00 ps, running sum within {total} raw steps, 0 misread words, "
        "mean error {error} raw step a gate (-1.0 ps, start and stop skew with hold loss)\n")


def run(folder, name, bench, rows, log):
    path = Path(folder) / name
    (path / "spec" / bench / "tt").mkdir(parents=True)
    (path / "spec" / "values.csv").write_text(HEADER + "".join(f"{row},tt,{value},u,schematic\n" for row, value in rows))
    (path / "spec" / bench / "tt" / "run.log").write_text(log)
    return path


class Table(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        self.config = self.root / "config.toml"
        self.config.write_text(CONFIG)
        (self.root / "runs").mkdir()
        (self.root / "runs" / "commit").write_text("abc1234\n")

    def tearDown(self):
        self.folder.cleanup()

    def loop(self, normal, tight):
        run(self.root / "runs", "loop-tt-normal", "loop", [("ref_spur", normal)],
            "note: the loop bench used 12.5 CPU minutes, its simulations included\n")
        run(self.root / "runs", "loop-tt-tight", "loop", [("ref_spur", tight)],
            "note: the loop bench used 30.0 CPU minutes, its simulations included\n")

    def verdicts(self):
        body, costs = convergence.table(self.root / "runs", self.config)
        return {line[2]: abs(line[5]) < line[6] for line in body}, body, costs

    def test_row_within_a_tenth_of_its_margin(self):
        # margin 20 dB, so 1.9 dB passes and 2.1 dB fails, in either direction
        for normal, tight, passes in ((-55, -53.1, True), (-53.2, -55, True), (-55, -52.9, False), (-52.9, -55, False)):
            with self.subTest(normal=normal, tight=tight):
                for path in (self.root / "runs").glob("loop-*"):
                    for item in sorted(path.rglob("*"), reverse=True):
                        item.rmdir() if item.is_dir() else item.unlink()
                    path.rmdir()
                self.loop(normal, tight)
                verdicts, _, costs = self.verdicts()
                self.assertEqual(verdicts["ref_spur"], passes)
                self.assertEqual(costs, [("loop", "tt", 12.5, 30.0)])

    def test_tdc_terms_in_raw_steps(self):
        normal = NOTE.format(seed=1, total="1.20", error="-0.0500") + NOTE.format(seed=2, total="3.00", error="+0.0100")
        tight = NOTE.format(seed=1, total="1.25", error="-0.0600") + NOTE.format(seed=2, total="3.20", error="+0.0100")
        cost = "note: the tdc bench used 9.0 CPU minutes, its simulations included\n"
        run(self.root / "runs", "tdc-tt-normal", "tdc", [("tdc_running_sum", 3.0), ("tdc_raw_step", 30.0)], normal + cost)
        run(self.root / "runs", "tdc-tt-tight", "tdc", [("tdc_running_sum", 3.2), ("tdc_raw_step", 31.0)], tight + cost)
        verdicts, body, _ = self.verdicts()
        self.assertTrue(verdicts["running sum, seed 1"])
        self.assertFalse(verdicts["running sum, seed 2"])
        self.assertTrue(verdicts["mean error a gate, seed 1"])
        # the running sum's row misses its limit, and is still judged against 0.1 raw step
        self.assertFalse(verdicts["tdc_running_sum"])
        # 1 ps of a 30 ps step is under 0.1 raw step
        self.assertTrue(verdicts["tdc_raw_step"])
        self.assertIn("4 of 6 figures pass.", convergence.render(body, [], "abc1234"))

    def test_missing_run_fails(self):
        run(self.root / "runs", "loop-tt-normal", "loop", [("ref_spur", -55)], "note: the loop bench used 1.0 CPU minutes\n")
        with self.assertRaises(convergence.TableFailure):
            convergence.table(self.root / "runs", self.config)

    def test_garbled_value_fails(self):
        self.loop("-55", "oops")
        with self.assertRaises(convergence.TableFailure):
            convergence.table(self.root / "runs", self.config)

    def test_count_at_its_limit_passes_unmoved(self):
        self.assertTrue(convergence.passes(0, 0))
        self.assertFalse(convergence.passes(1, 0))
        self.assertFalse(convergence.passes(-0.2, 0.1))

    def test_log_without_cost_says_so(self):
        run(self.root / "runs", "loop-tt-normal", "loop", [("ref_spur", -55)], "ref_spur_dbc = -55\n")
        run(self.root / "runs", "loop-tt-tight", "loop", [("ref_spur", -55)], "ref_spur_dbc = -55\n")
        body, costs = convergence.table(self.root / "runs", self.config)
        self.assertEqual(costs, [("loop", "tt", None, None)])
        text = convergence.render(body, costs, "abc", [("loop", "tt"), ("tdc", "ss_hot")])
        self.assertIn("not printed", text)
        self.assertIn("Not run for this table, although ``make convergence`` names them: tdc at ss_hot.", text)

    def test_empty_folder_fails(self):
        self.assertEqual(convergence.main([str(self.root / "runs"), str(self.root / "out.rst"),
                                           "--config", str(self.config)]), 1)


if __name__ == "__main__":
    unittest.main()
