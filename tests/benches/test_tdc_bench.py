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


class Windows(unittest.TestCase):
    def test_every_edge_and_word_inside_a_window(self):
        stop = tdc.gates()[-1][0] + tdc.TAIL
        spans = tdc.windows(stop)
        inside = lambda moment: any(begin <= moment <= end for begin, end in spans)
        for open_time, width in tdc.gates():
            close = open_time + width
            for moment in (open_time, close, close + 300e-12, open_time + tdc.HIGH, close + tdc.HIGH,
                           open_time + tdc.SWAP_DELAY):
                if moment >= stop:
                    continue
                self.assertTrue(inside(moment), f"{moment * 1e9:.3f} ns lies outside every window")

    def test_windows_leave_most_of_the_ramp_coarse(self):
        stop = tdc.gates()[-1][0] + tdc.TAIL
        fine = sum(end - begin for begin, end in tdc.windows(stop) if begin >= tdc.RAMP_START)
        self.assertLess(fine, 0.5 * (stop - tdc.RAMP_START))
        self.assertGreater(fine, 0.2 * (stop - tdc.RAMP_START))

    def test_rest_between_the_windows_of_a_gate_settles(self):
        stop = tdc.gates()[-1][0] + tdc.TAIL
        covered = tdc.windows(stop) + tdc.settle_spans(stop)
        inside = lambda moment: any(begin <= moment <= end for begin, end in covered)
        for open_time, width in tdc.gates():
            moment = open_time - tdc.LEAD
            while moment < min(open_time + width + tdc.HIGH, stop):
                self.assertTrue(inside(moment), f"{moment * 1e9:.3f} ns runs at the coarse ceiling")
                moment += 10e-12

    def test_windows_merge_and_keep_order(self):
        spans = tdc.windows(tdc.gates()[-1][0] + tdc.TAIL)
        for (_, end), (begin, _) in zip(spans, spans[1:]):
            self.assertGreater(begin, end)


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
