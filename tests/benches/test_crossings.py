import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import crossings  # noqa: E402

CROSSING = crossings.CROSSINGS[0]
SPEC = {"refbuf_duty": {"name": "refbuf_duty", "figure": "refbuf.duty_pct", "min": 45, "max": 55, "unit": "%"}}
STATUS = "exit 0 seconds 43 commit 1a49817366e8 bench refbuf arguments --corner ss_hot --at temp=-40\n"
CONSOLE = """refbuf ss_hot temp=-40.0: rise_first=9.0427e-09, duty_pct=49.985, rise_ps=23.033
row refbuf_duty, met on the schematic: 49.9846 % (at least 45, at most 55) at ss_hot temp=-40.0
Not a sign-off. Schematic of refbuf, gro_gate, gro_tdc; runs in build/crossings/ss_cold_refbuf/spec
"""
VALUES = "row,where,value,unit,netlist\nrefbuf_duty,ss_hot temp=-40.0,49.9846,%,schematic\n"
DECK = """* run at ss, 0.665 V, -40 C
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1
.temp -40.0
.param vdd=0.665
.param rscale=1.2
.param cscale=1.2
"""
LOG = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
rise_first          =   9.04266e-09
duty_pct            =  4.99846e+01
rise_time           =  2.303282e-11 targ=  9.056038e-09 trig=  9.033005e-09
Total analysis time (seconds) = 41.4868
Stack = 0 bytes.
"""


def lay_out(folder, status=STATUS, console=CONSOLE, values=VALUES, deck=DECK, log=LOG):
    files = {"ss_cold_refbuf.status": status, "ss_cold_refbuf.console": console,
             "ss_cold_refbuf/spec/values.csv": values,
             "ss_cold_refbuf/spec/refbuf/ss_hot_temp_-40.0/run.sp": deck,
             "ss_cold_refbuf/spec/refbuf/ss_hot_temp_-40.0/run.log": log}
    for name, text in files.items():
        if text is not None:
            path = folder / name
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)


class KnownRun(unittest.TestCase):
    def test_rows_figures_and_conditions(self):
        with tempfile.TemporaryDirectory() as name:
            lay_out(Path(name))
            run = crossings.read_run(Path(name), CROSSING, "refbuf", SPEC)
        self.assertEqual(run.problem, "")
        self.assertTrue(run.readable)
        self.assertEqual((run.exit_code, run.seconds, run.commit, run.fault), (0, 43, "1a49817366e8", ""))
        row = run.rows["refbuf_duty"]
        self.assertEqual((row.status, row.value, row.where), ("met", 49.9846, "ss_hot temp=-40.0"))
        self.assertEqual(run.points, {"ss_hot_temp_-40.0": crossings.Point("ss", 0.665, -40, 1.2, 1.2)})
        self.assertEqual(sorted(run.figures["ss_hot_temp_-40.0"]), ["duty_pct", "rise_first", "rise_time"])

    def test_missed_row_and_failed_run(self):
        console = CONSOLE.replace("met on", "missed on")
        failed = "refbuf ss_hot temp=-40.0: ngspice: Timestep too small; see x/run.log\n" + \
                 "row refbuf_duty, not measured: ngspice: Timestep too small\nNot a sign-off.\n"
        with tempfile.TemporaryDirectory() as name:
            lay_out(Path(name), console=console)
            missed = crossings.read_run(Path(name), CROSSING, "refbuf", SPEC)
            lay_out(Path(name), console=failed, values="row,where,value,unit,netlist\n")
            stopped = crossings.read_run(Path(name), CROSSING, "refbuf", SPEC)
        self.assertEqual(missed.rows["refbuf_duty"].status, "missed")
        self.assertTrue(stopped.readable)
        self.assertEqual(stopped.fault, "ngspice: Timestep too small; see x/run.log")
        self.assertEqual(stopped.rows["refbuf_duty"].status, "not measured")
        self.assertTrue(math.isnan(stopped.rows["refbuf_duty"].value))

    def test_run_not_made(self):
        with tempfile.TemporaryDirectory() as name:
            run = crossings.read_run(Path(name), CROSSING, "refbuf", SPEC)
        self.assertFalse(run.made)


class NamedCorner(unittest.TestCase):
    crossing = crossings.CROSSINGS[3]
    refusal = "SIGNOFF ERROR: the deck of bench refbuf never uses {cscale}, which this row or its corners set\n"

    def lay_out(self, folder, refused=True):
        status = "exit 0 seconds 50 commit 1a49817366e8 config scripts/crossing_corners.toml bench refbuf " \
                 "arguments --corner ss_small_passives\n"
        deck = DECK.replace(".temp -40.0", ".temp 125").replace("rscale=1.2", "rscale=0.8").replace("cscale=1.2", "cscale=0.8")
        lay_out(folder, status=status, console=CONSOLE.replace("ss_hot temp=-40.0", "ss_small_passives"),
                values=VALUES.replace("ss_hot temp=-40.0", "ss_small_passives"), deck=deck + "cload out 0 {2f*cscale}\n")
        for old in folder.glob("ss_cold_refbuf*"):
            old.rename(folder / old.name.replace("ss_cold", "ss_small_passives"))
        spec = folder / "ss_small_passives_refbuf" / "spec" / "refbuf"
        (spec / "ss_hot_temp_-40.0").rename(spec / "ss_small_passives")
        if refused:
            (folder / "ss_small_passives_refbuf.refused").write_text(self.refusal)

    def test_run_at_the_named_corner(self):
        with tempfile.TemporaryDirectory() as name:
            self.lay_out(Path(name))
            run = crossings.read_run(Path(name), self.crossing, "refbuf", SPEC)
        self.assertEqual(run.problem, "")
        self.assertEqual(run.config, crossings.CORNER_CONFIG)
        self.assertEqual(run.scales, {"cscale"})
        self.assertTrue(run.refusal.startswith("the deck of bench refbuf never uses {cscale}"))
        self.assertEqual(run.rows["refbuf_duty"].where, "ss_small_passives")

    def test_named_corner_without_the_refusal(self):
        with tempfile.TemporaryDirectory() as name:
            self.lay_out(Path(name), refused=False)
            run = crossings.read_run(Path(name), self.crossing, "refbuf", SPEC)
        self.assertFalse(run.readable)


class Garbled(unittest.TestCase):
    cases = {
        "status": {"status": "exit zero\n"},
        "other arguments": {"status": STATUS.replace("temp=-40", "temp=125")},
        "no closing line": {"console": CONSOLE.rsplit("Not a sign-off", 1)[0] + "Traceback (most recent call last):\n"},
        "no summary": {"console": CONSOLE.split("\n", 1)[1]},
        "no console": {"console": None},
        "no values": {"values": None},
        "values header": {"values": VALUES.replace("row,where", "name,where")},
        "values number": {"values": VALUES.replace("49.9846", "49.98q")},
        "values disagree": {"values": VALUES.replace("49.9846", "51.2")},
        "verdict": {"console": CONSOLE.replace("49.9846 % (at least 45, at most 55) at", "about fifty")},
        "no deck": {"deck": None},
        "wrong temperature": {"deck": DECK.replace(".temp -40.0", ".temp 125")},
        "wrong process": {"deck": DECK.replace("7nm_SS", "7nm_FF")},
        "no supply": {"deck": DECK.replace(".param vdd=0.665\n", "")},
        "figure not printed": {"log": LOG.replace("duty_pct            =  4.99846e+01\n", "")},
    }

    def test_every_case_is_unreadable(self):
        for case, changes in self.cases.items():
            with self.subTest(case), tempfile.TemporaryDirectory() as name:
                lay_out(Path(name), **changes)
                run = crossings.read_run(Path(name), CROSSING, "refbuf", SPEC)
                self.assertTrue(run.made)
                self.assertFalse(run.readable)
                self.assertNotEqual(run.problem, "")


class Parsers(unittest.TestCase):
    def test_fault_or_figures(self):
        self.assertEqual(crossings.summary_fault("a=1, b_c=none, d=1..2(sigma 0.3) and 4 more"), "")
        self.assertEqual(crossings.summary_fault("the deck ran no analysis"), "the deck ran no analysis")

    def test_status(self):
        self.assertEqual(crossings.read_status(STATUS)["arguments"], "--corner ss_hot --at temp=-40")
        with self.assertRaises(crossings.Unreadable):
            crossings.read_status("")


if __name__ == "__main__":
    unittest.main()
