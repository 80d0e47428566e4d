import contextlib
import io
import os
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import area_report  # noqa: E402

CASE = ROOT / "tests/cases/area_nested.sp"
FLOW_LOG = ROOT / "tests/cases/flow_log_area.txt"
KIT = area_report.Kit("INVx1_ASAP7_75t_R", 0.162, 0.27, 6, Path("cells.lef"), Path("cells.cdl"))


def written(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


class KnownAnswer(unittest.TestCase):
    def test_nested_pairs(self):
        count = area_report.count_block(CASE, "nested")
        self.assertEqual(count.transistors, 4)
        self.assertEqual(count.fins, 2 + 3 + 4 + 3)
        self.assertEqual(count.fin_gates, 2 + 6 + 4 + 6)
        self.assertEqual(count.capacitors, 2)
        self.assertAlmostEqual(count.capacitance, 10e-15, delta=1e-20)
        self.assertEqual(count.resistors, 1)
        self.assertAlmostEqual(count.resistance, 4e3)

    def test_nested_area(self):
        block = area_report.block_area("nested", area_report.count_block(CASE, "nested"), KIT)
        self.assertAlmostEqual(block.transistor_area, 18 * 0.00729)
        self.assertAlmostEqual(block.capacitor_area, 1.0)
        self.assertAlmostEqual(block.resistor_area, (4000 / 200 + 2) * 0.1 * 0.2)
        self.assertAlmostEqual(block.area, 1.5 * (18 * 0.00729 + 1.0 + 0.44))

    def test_multiplier(self):
        with tempfile.TemporaryDirectory() as folder:
            text = CASE.read_text().replace("x1 a b vss pair", "x1 a b vss pair m=3")
            count = area_report.count_block(written(folder, "area_case.sp", text), "nested")
            self.assertEqual(count.fins, 3 * 5 + 7)
            self.assertEqual(count.capacitors, 4)

    def test_suffixes(self):
        card = area_report.Card(CASE, 1, [], {})
        for text, value in (("20p", 20e-12), ("{20p*cscale}", 20e-12), ("1meg", 1e6), ("2.5k", 2500),
                            ("3m", 3e-3), ("4u", 4e-6), ("5n", 5e-9), ("6f", 6e-15), ("1e-9", 1e-9)):
            self.assertAlmostEqual(area_report.evaluate(text, {"cscale": 1.0}, card), value, delta=value * 1e-12)


class Project(unittest.TestCase):
    def test_cells_and_capacitance(self):
        blocks = dict(area_report.cells(ROOT / "signoff/rovic.toml"))
        self.assertEqual(list(blocks), ["refbuf", "gro_gate", "gro_tdc", "dac", "regulator", "ring", "outbuf",
                                        "divider", "decap"])
        picofarads = {name: area_report.count_block(path, name).capacitance * 1e12 for name, path in blocks.items()}
        self.assertAlmostEqual(picofarads["dac"], 322)
        self.assertAlmostEqual(picofarads["regulator"], 55)
        self.assertAlmostEqual(picofarads["decap"], 100)

    def test_reference_cell_of_the_kit(self):
        kit = area_report.reference_cell(os.environ.get("PDK_ROOT"), os.environ.get("FLOW_HOME"))
        self.assertEqual((kit.width, kit.height, kit.fins), (0.162, 0.27, 6))
        self.assertAlmostEqual(kit.fin_gate_area, 0.00729)

    def test_wrong_kit_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(area_report.AreaFailure):
                area_report.reference_cell(str(Path(folder) / "nokit"), str(Path(folder) / "nokit"))
            with self.assertRaises(area_report.AreaFailure):
                area_report.reference_cell(None, None)


class Garbled(unittest.TestCase):
    def test_garbled_lines_fail_with_file_and_line(self):
        lines = CASE.read_text().splitlines()
        cases = {
            "Nn a b vss vss nmos_lvt nfin={2*width} l=21n": (
                "Nn a b vss vss nmos_lvt nfin=two l=21n", "Nn a b vss nmos_lvt nfin=2",
                "Nn a b vss vss resistor_x nfin=2", "Nn a b vss vss nmos_lvt nfin={2*width l=21n",
                "Nn a b vss vss nmos_lvt nfin={1.5*width}", "Nn a b vss vss nmos_lvt nfin=2 w=54n",
                "Nn a b vss vss nmos_lvt nfin=2 l=21n vss", "Vn a vss 0.7"),
            "Cpair a vss {5f*cscale} ; five femtofarads at cscale = 1": (
                "Cpair a vss {5q*cscale}", "Cpair a vss {5f*cscale)}", "Cpair a vss {-5f}", "Cpair a vss",
                "Cpair a vss {5f*__import__}"),
            "Rtop a b {4k*rscale}": ("Rtop a b {4k*rscale} {1k}", "Rtop a b {4k/0}", ".model rx r"),
            "x2 b a vss pair width={unit}": ("x2 b a vss pair depth=2", "x2 b a pair", "x2 b a vss pairs"),
        }
        with tempfile.TemporaryDirectory() as folder:
            for line, replacements in cases.items():
                number = lines.index(line) + 1
                for replacement in replacements:
                    text = "\n".join(lines[:number - 1] + [replacement] + lines[number:]) + "\n"
                    path = written(folder, "area_case.sp", text)
                    with self.assertRaises(area_report.AreaFailure, msg=replacement) as caught:
                        area_report.count_block(path, "nested")
                    self.assertIn(f"area_case.sp line {number}", str(caught.exception), msg=replacement)

    def test_broken_structure_fails(self):
        text = CASE.read_text()
        with tempfile.TemporaryDirectory() as folder:
            for broken in (text.replace(".ends pair\n", ""), text.replace("+ nfin=3", "nfin=3"),
                           text.replace(".param unit=2", ".param"), "+ nfin=2\n" + text,
                           text.replace("Rtop", "Nloose a b vss vss nmos_lvt\n.ends\nRtop")):
                with self.assertRaises(area_report.AreaFailure, msg=broken):
                    area_report.count_block(written(folder, "area_case.sp", broken), "nested")
            with self.assertRaises(area_report.AreaFailure):
                area_report.count_block(CASE, "absent")
            with self.assertRaises(area_report.AreaFailure):
                area_report.count_block(Path(folder) / "absent.sp", "nested")


class FlowLog(unittest.TestCase):
    def test_trial_log(self):
        self.assertEqual(area_report.flow_areas(FLOW_LOG), (1000.0, 2000.0))

    def test_missing_or_unparsable_lines_fail(self):
        text = FLOW_LOG.read_text()
        with tempfile.TemporaryDirectory() as folder:
            for broken in (text.replace("core_area_um2 = 2000\n", ""), text.replace("area_um2 = 1000\n", ""),
                           text.replace("= 1000", "= n/a"), text.replace("= 2000", "="),
                           text + "area_um2 = 1200\n", text.replace("= 1000", "= 3000"), ""):
                with self.assertRaises(area_report.AreaFailure, msg=broken):
                    area_report.flow_areas(written(folder, "flow.log", broken))
            with self.assertRaises(area_report.AreaFailure):
                area_report.flow_areas(Path(folder) / "absent.log")


class Document(unittest.TestCase):
    def test_generated_page(self):
        with tempfile.TemporaryDirectory() as folder:
            output = Path(folder) / "area.rst"
            arguments = ["--flow-log", str(FLOW_LOG), "--flow-run", "the trial log", "--circuits-commit", "0123abc",
                         "--output", str(output)]
            self.assertEqual(area_report.main(arguments), 0)
            text = output.read_text()
            self.assertIn("generated by scripts/area_report.py", text)
            self.assertIn("not to be edited by hand", text)
            self.assertIn("``0123abc``", text)
            self.assertIn("were read from the trial log.", text)
            self.assertIn("   * - logic\n     - \n     - \n     - \n     - 1 000\n     - 2 000\n", text)

    def test_failure_writes_nothing(self):
        with tempfile.TemporaryDirectory() as folder:
            output = Path(folder) / "area.rst"
            arguments = ["--flow-log", str(Path(folder) / "absent.log"), "--flow-run", "none",
                         "--circuits-commit", "0123abc", "--output", str(output)]
            message = io.StringIO()
            with contextlib.redirect_stderr(message):
                self.assertEqual(area_report.main(arguments), 1)
            self.assertIn("absent.log cannot be read", message.getvalue())
            self.assertFalse(output.exists())


if __name__ == "__main__":
    unittest.main()
