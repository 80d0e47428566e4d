import os
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import tdc  # noqa: E402

HEADER = "gate,ref_ns,div_ns,width_ps,word,running_error_steps"


def trace(rows):
    return "\n".join([HEADER] + [f"{gate},0,0,150,{word},{running}" for gate, word, running in rows]) + "\n"


class Misreads(unittest.TestCase):
    def test_quantization_is_not_a_misread(self):
        rows = [(1, 10, 0.4), (2, 20, -0.5), (3, 31, 0.45), (4, 41, -0.55)]
        self.assertEqual(tdc.misread_gates(trace(rows)), [])

    def test_short_and_long_words_in_both_orders(self):
        short_first = [(1, 10, 0.2), (2, 17, -2.9), (3, 31, 0.1)]
        self.assertEqual([(gate, round(error, 3)) for gate, error, _ in tdc.misread_gates(trace(short_first))],
                         [(2, -3.1), (3, 3.0)])
        long_first = [(1, 10, 0.2), (2, 23, 3.3), (3, 31, 0.1)]
        self.assertEqual([(gate, round(error, 3)) for gate, error, _ in tdc.misread_gates(trace(long_first))],
                         [(2, 3.1), (3, -3.2)])

    def test_a_shift_that_stays_is_one_misread(self):
        rows = [(1, 10, 0.2), (2, 22, 2.4), (3, 32, 2.5), (4, 42, 2.3)]
        self.assertEqual([(gate, round(error, 3), word) for gate, error, word in tdc.misread_gates(trace(rows))],
                         [(2, 2.2, 22)])

    def test_unreadable_word(self):
        rows = [(1, 10, 0.2), (2, "", 0.2), (3, 31, 0.3)]
        self.assertEqual(tdc.misread_gates(trace(rows)), [(2, None, None)])

    def test_garbled_trace_fails(self):
        for text in ("", "gate,word\n1,3\n", HEADER + "\n1,0,0,150,10\n", HEADER + "\n1,0,0,150,10,0.4q\n"):
            with self.assertRaises(tdc.BenchFailure):
                tdc.misread_gates(text)


class Deck(unittest.TestCase):
    def setUp(self):
        os.environ["SIGNOFF_HEADER"] = "header.sp"

    def tearDown(self):
        os.environ.pop("SIGNOFF_HEADER", None)

    def deck(self):
        return tdc.deck(1, "cells.sp", tdc.gates()[-1][0] + tdc.TAIL).split("\n")

    def test_only_the_supply_and_the_inputs_are_sources(self):
        sources = sorted(line.split()[0] for line in self.deck() if line[:1].lower() in ("v", "i", "b"))
        self.assertEqual(sources, ["vdiv", "vref", "vsupply", "vswap"])

    def test_no_capacitor_beyond_the_loads(self):
        for line in self.deck():
            if line[:1].lower() == "c":
                self.assertRegex(line.split()[3], r"^\{(cwire|[0-9.]+f\*cscale)\}$", line)

    def test_coarse_ceiling_on_the_transient(self):
        (line,) = [line for line in self.deck() if line.startswith(".tran")]
        fields = line.split()
        self.assertAlmostEqual(float(fields[4]), tdc.COARSE_CEILING)
        self.assertAlmostEqual(float(fields[2]), tdc.gates()[-1][0] + tdc.TAIL)


class Workers(unittest.TestCase):
    def tearDown(self):
        os.environ.pop("TDC_WORKERS", None)

    def test_one_worker_a_seed_by_default(self):
        os.environ.pop("TDC_WORKERS", None)
        self.assertEqual(tdc.workers(), len(tdc.SEEDS))

    def test_garbled_count_fails(self):
        for value in ("0", "two", "-1", "1.5"):
            os.environ["TDC_WORKERS"] = value
            with self.assertRaises(tdc.BenchFailure):
                tdc.workers()


if __name__ == "__main__":
    unittest.main()
