import shutil
import sys
import tempfile
import unittest
from pathlib import Path

root = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(root / "flow"))
import figures  # noqa: E402

CASES = root / "tests" / "cases" / "flow"


def copy_of_cases(folder):
    target = Path(folder) / "flow"
    shutil.copytree(CASES, target)
    return target


def read(folder):
    return figures.figures(folder, folder, [folder / "timing_slow.log", folder / "timing_fast.log"])


class KnownAnswers(unittest.TestCase):
    def test_case_run(self):
        found = read(CASES)
        self.assertAlmostEqual(found["power_mw"], 0.901)
        self.assertAlmostEqual(found["setup_slack_ns"], -0.025)
        self.assertAlmostEqual(found["hold_slack_ns"], 0.0194)
        self.assertEqual(found["route_violations"], 3)
        self.assertEqual(found["antenna_nets"], 1)
        self.assertAlmostEqual(found["area_um2"], 757.5)
        self.assertAlmostEqual(found["core_area_um2"], 1380.25)

    def test_worst_corner_in_both_orders(self):
        for slow, fast in ((0.2, 0.1), (0.1, 0.2)):
            timing = {"setup_slack_slow_ns": slow, "setup_slack_fast_ns": fast}
            self.assertEqual(figures.worst(timing, "setup_slack"), 0.1)

    def test_power_of_the_named_corner(self):
        report = CASES / "6_finish.rpt"
        self.assertAlmostEqual(figures.corner_power_mw(report, "slow"), 0.709)
        self.assertAlmostEqual(figures.corner_power_mw(report, "fast"), 1.3)


class BrokenInputs(unittest.TestCase):
    def test_missing_corner_or_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            cases = copy_of_cases(folder)
            (cases / "timing_fast.log").write_text("setup_slack_fast_ns = 0.5\n")
            with self.assertRaises(figures.FlowError):
                read(cases)
            with self.assertRaises(figures.FlowError):
                figures.corner_power_mw(cases / "6_finish.rpt", "nominal")
            (cases / "6_report.json").unlink()
            with self.assertRaises((figures.FlowError, OSError)):
                figures.metric(cases / "6_report.json", "finish__design__core__area")

    def test_garbled_inputs_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            cases = copy_of_cases(folder)
            report = cases / "6_finish.rpt"
            report.write_text(report.read_text().replace("9.01e-04 100.0%", "n/a 100.0%"))
            with self.assertRaises(figures.FlowError):
                figures.corner_power_mw(report, "typical")
            (cases / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": "none"}')
            with self.assertRaises(figures.FlowError):
                figures.metric(cases / "5_2_route.json", "detailedroute__route__drc_errors")
            (cases / "5_2_route.json").write_text("{")
            with self.assertRaises(figures.FlowError):
                figures.metric(cases / "5_2_route.json", "detailedroute__route__drc_errors")

    def test_a_figure_printed_twice_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            cases = copy_of_cases(folder)
            slow = cases / "timing_slow.log"
            slow.write_text(slow.read_text() + "setup_slack_slow_ns = 0.3\n")
            with self.assertRaises(figures.FlowError):
                read(cases)


if __name__ == "__main__":
    unittest.main()
