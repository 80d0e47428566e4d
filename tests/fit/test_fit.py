import math
import os
import stat
import sys
import tempfile
import threading
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import fit  # noqa: E402
from fit import FitFailure  # noqa: E402

RING = """.subckt ring b0 osc vreg vss
Nn1 n1 osc s1 vss nmos_slvt nfin=72 l=42n
Np1 n1 osc t1 vreg pmos_slvt nfin=72 l=42n
Nn2 n2 n1 s2 vss nmos_slvt nfin=72 l=42n
Np2 n2 n1 t2 vreg pmos_slvt nfin=72 l=42n
Nn3 osc n2 s3 vss nmos_slvt nfin=72 l=42n
Np3 osc n2 t3 vreg pmos_slvt nfin=72 l=42n
Rs1 s1 vss 540
Ca0 n1 da0 2f
Nsa0 da0 b0 vss vss nmos_lvt nfin=3 l=21n
Nbuf bb b0 vss vss nmos_lvt nfin=1
.ends
"""


def gated_ring(stages):
    lines = [".subckt gro en en_bar vdd vss"]
    for k in range(stages):
        previous = f"ring{(k - 1) % stages}"
        lines += [f"Nup{k} top{k} {previous} vdd vdd pmos_lvt nfin=1",
                  f"Nhead{k} ring{k} en_bar top{k} vdd pmos_sram nfin=1",
                  f"Nfoot{k} ring{k} en bottom{k} vss nmos_sram nfin=1",
                  f"Ndown{k} bottom{k} {previous} vss vss nmos_lvt nfin=1"]
    return "\n".join(lines + [".ends"])


def complete_values(codes=3):
    return {"corner": "tt", "vdd_v": 0.7, "fref_hz": 250e6, "gro_step_s": 26.7e-12, "gate_delay_s": [36e-12, 30e-12],
            "divider_delay_s": 34e-12, "divider_counts": [12, 14, 16], "tuning_codes": list(range(codes)),
            **{f"tuning_band_{band}": [3e9 + k for k in range(codes)] for band in range(16)},
            "rail_v": [0.4] * codes, "dac_vset_v": [0.35 + k * 2.4e-4 for k in range(1024)],
            "regulator_pole_hz": 1e8, "regulator_fall_v_per_s": 3e6, "ring_pn_dbc_hz_at_1mhz": -85.0,
            "ring_flicker_corner_hz": 1e4, "rail_noise_v_rthz": 6e-9, "rail_flicker_corner_hz": 5e5,
            "ref_floor_dbc_hz": -150}


class Arithmetic(unittest.TestCase):
    def test_pole_from_first_order_step(self):
        tau, width = 2e-9, 16e-9
        for before, after in ((0.40, 0.41), (0.41, 0.40)):
            area = after * width - (after - before) * tau * (1 - math.exp(-width / tau))
            pole = fit.pole_from_area(before, after, area, width)
            self.assertAlmostEqual(pole / (1 / (2 * math.pi * tau)), 1.0, delta=2e-3)

    def test_pole_rejects_flat_and_slow_steps(self):
        with self.assertRaises(FitFailure):
            fit.pole_from_area(0.4, 0.4, 0.4 * 16e-9, 16e-9)
        with self.assertRaises(FitFailure):
            fit.pole_from_area(0.40, 0.41, 0.41 * 16e-9 - 0.01 * 10e-9, 16e-9)

    def test_fastest_slew_in_both_orders(self):
        levels = [0.50, 0.49, 0.48, 0.47]
        slow, fast = [0, 4e-9, 8e-9, 10e-9], [0, 2e-9, 6e-9, 10e-9]
        self.assertAlmostEqual(fit.fastest_slew(levels, slow), 5e6)
        self.assertAlmostEqual(fit.fastest_slew(levels, fast), 5e6)
        self.assertAlmostEqual(fit.fastest_slew(levels[:3], [0, 5e-9, 10e-9]), 2e6)
        with self.assertRaises(FitFailure):
            fit.fastest_slew(levels, [0, 2e-9, 1e-9, 3e-9])
        with self.assertRaises(FitFailure):
            fit.fastest_slew([0.5], [0])

    def test_cycle_counts(self):
        period = 250e-12
        edges = [1e-9 + k * 16 * period + (3e-12 if k % 2 else 0) for k in range(17)]
        self.assertEqual(fit.cycle_counts(edges, period), [16] * 16)
        self.assertEqual(fit.cycle_counts([0, 15 * period, 31 * period], period), [15, 16])
        with self.assertRaises(FitFailure):
            fit.cycle_counts([0, 15.5 * period], period)
        with self.assertRaises(FitFailure):
            fit.cycle_counts([0], period)

    def test_worst_count_in_both_orders(self):
        self.assertEqual(fit.worst_count([16, 14, 17], 16), 14)
        self.assertEqual(fit.worst_count([17, 14, 16], 16), 14)
        self.assertEqual(fit.worst_count([16, 16], 16), 16)

    def test_nearest_limit_in_both_orders(self):
        self.assertEqual(fit.nearest_limit({"a": 5.2, "b": 7.0, "c": 9.9}, 5, 10), "c")
        self.assertEqual(fit.nearest_limit({"c": 9.9, "b": 7.0, "a": 5.2}, 5, 10), "c")
        self.assertEqual(fit.nearest_limit({"a": 5.05, "b": 9.9}, 5, 10), "a")
        self.assertEqual(fit.nearest_limit({"b": 9.9, "a": 5.05}, 5, 10), "a")

    def test_nearest_limit_outside_the_band(self):
        self.assertEqual(fit.nearest_limit({"low": 4.0, "high": 10.5}, 5, 10), "low")
        self.assertEqual(fit.nearest_limit({(12, "x"): 9.0, (14, "y"): 10.17}, 5, 10), (14, "y"))
        with self.assertRaises(FitFailure):
            fit.nearest_limit({}, 5, 10)

    def test_largest_in_both_orders(self):
        self.assertEqual(fit.largest({"a": 1.1, "b": 1.3, "c": 1.2}), "b")
        self.assertEqual(fit.largest({"c": 1.2, "b": 1.3, "a": 1.1}), "b")
        with self.assertRaises(FitFailure):
            fit.largest({})

    def test_kick_shift_sign_and_size(self):
        period = 280e-12
        for delay in (1.5e-12, -0.7e-12):
            shift, measured = fit.kick_shift(0, 2 * period, 6 * period + delay, 8 * period + delay, 2)
            self.assertAlmostEqual(shift, delay, delta=1e-16)
            self.assertAlmostEqual(measured, period, delta=1e-16)
        with self.assertRaises(FitFailure):
            fit.kick_shift(2 * period, 0, 6 * period, 4 * period, 2)

    def test_phase_noise_known_answer(self):
        phases = [k / 8 for k in range(8)]
        isf = {"osc": (phases, [1e3] * 8)}
        white = {"osc": (phases, [1e-23] * 8)}
        level, corner = fit.phase_noise(isf, white, {"m1@osc": ("osc", phases, [2e-18] * 8)}, 3.5e9)
        self.assertAlmostEqual(level, 10 * math.log10(3.5e9 ** 2 * 1e6 * 1e-23 / 2e12), delta=1e-6)
        self.assertAlmostEqual(corner, 2e-18 / 1e-23, delta=1e-3)

        # two nodes double the white noise, 3 dB
        both = fit.phase_noise({**isf, "n1": isf["osc"]}, {**white, "n1": white["osc"]}, {}, 3.5e9)[0]
        self.assertAlmostEqual(both - level, 10 * math.log10(2), delta=1e-6)

    def test_flicker_cancels_over_a_balanced_cycle(self):
        phases = [k / 16 for k in range(16)]
        isf = {"osc": (phases, [1e3 * math.sin(2 * math.pi * p) for p in phases])}
        white = {"osc": (phases, [1e-23] * 16)}
        flicker = {"m1@osc": ("osc", phases, [2e-18] * 16)}
        self.assertLess(fit.phase_noise(isf, white, flicker, 3.5e9)[1], 1e-6)
        rising = {"m1@osc": ("osc", phases, [2e-18 if p < 0.5 else 0.0 for p in phases])}
        self.assertGreater(fit.phase_noise(isf, white, rising, 3.5e9)[1], 1e4)

    def test_phase_noise_needs_every_node(self):
        phases = [0, 0.5]
        with self.assertRaises(FitFailure):
            fit.phase_noise({"osc": (phases, [1, 1])}, {"n1": (phases, [1e-23, 1e-23])}, {}, 3.5e9)
        with self.assertRaises(FitFailure):
            fit.phase_noise({"osc": (phases, [1, 1])}, {"osc": (phases, [0, 0])}, {}, 3.5e9)

    def test_white_and_corner(self):
        white, corner = 5e-9, 1e5
        low = white * math.sqrt(1 + corner / 1e4)
        found = fit.white_and_corner(1e4, low, white)
        self.assertAlmostEqual(found[0], white)
        self.assertAlmostEqual(found[1] / corner, 1.0, delta=1e-9)
        with self.assertRaises(FitFailure):
            fit.white_and_corner(1e4, -1e-9, white)

    def test_interpolation(self):
        self.assertAlmostEqual(fit.interpolate([0, 10, 20], [1, 2, 4], 15), 3)
        self.assertAlmostEqual(fit.interpolate([0, 10, 20], [1, 2, 4], 30), 6)
        self.assertAlmostEqual(fit.periodic_interpolate([0.25, 0.75], [1, 3], 0.0), 2)
        self.assertAlmostEqual(fit.periodic_interpolate([0.25, 0.75], [1, 3], 0.5), 2)
        self.assertAlmostEqual(fit.periodic_interpolate([0.25, 0.75], [1, 3], 0.25), 1)
        with self.assertRaises(FitFailure):
            fit.interpolate([0, 0], [1, 2], 0)


class Netlists(unittest.TestCase):
    def test_ring_nodes(self):
        self.assertEqual(fit.ring_nodes(RING, "osc"), ["osc", "n1", "n2"])
        self.assertEqual(len(fit.ring_nodes(gated_ring(7), "ring0")), 7)
        with self.assertRaises(FitFailure):
            fit.ring_nodes(RING, "b0")

    def test_instance_follows_port_names(self):
        netlist = ".subckt outbuf osc clk_out clk_div restart vreg vdd vss\n.ends\n"
        nets = {"osc": "a", "clk_out": "b", "clk_div": "c", "restart": "r", "vreg": "v", "vdd": "vdd", "vss": "0"}
        self.assertEqual(fit.instance(netlist, "x1", "outbuf", nets), "x1 a b c r v vdd 0 outbuf")
        with self.assertRaises(FitFailure):
            fit.instance(netlist, "x1", "outbuf", {key: value for key, value in nets.items() if key != "restart"})
        with self.assertRaises(FitFailure):
            fit.instance(netlist, "x1", "decap", nets)

    def test_log_checks(self):
        good = "final_time = 3.5e-09\nfirst = 1.2e-09\n"
        fit.check_log(good, "deck", 0, 3.5e-9)
        for bad in ("doAnalyses: TRAN:  Timestep too small; time = 1e-9", "Error: measure  first  when(WHEN) : out",
                    " meas tran clock when v(x)=0.3 rise=1 td=1n failed!", "Error: The operating point could not"):
            with self.assertRaises(FitFailure):
                fit.check_log(good + bad + "\n", "deck", 0, 3.5e-9)
        with self.assertRaises(FitFailure):
            fit.check_log("final_time = 1.0e-09\n", "deck", 0, 3.5e-9)
        with self.assertRaises(FitFailure):
            fit.check_log(good, "deck", 1, 3.5e-9)
        self.assertAlmostEqual(fit.measured(good, "first"), 1.2e-9)
        with self.assertRaises(FitFailure):
            fit.measured(good, "second")
        with self.assertRaises(FitFailure):
            fit.measured("first = garbled\n", "first")


class FitFile(unittest.TestCase):
    def test_every_key_in_order(self):
        text = fit.fit_file(complete_values(), ["a test"])
        keys = [line.split("=")[0].strip() for line in text.splitlines() if line and not line.startswith("#")]
        self.assertEqual(keys, fit.KEYS)
        self.assertIn("corner = tt\n", text)
        self.assertEqual(len(text.split("dac_vset_v = ")[1].split("\n")[0].split()), 1024)

    def test_bad_values_fail(self):
        for change in ({"tuning_codes": [0, 1]}, {"gate_delay_s": [1e-12]}, {"corner": "two words"},
                       {"regulator_pole_hz": float("nan")}, {"extra_key": 1}):
            values = complete_values()
            values.update(change)
            with self.assertRaises(FitFailure):
                fit.fit_file(values)
        values = complete_values()
        del values["rail_v"]
        with self.assertRaises(FitFailure):
            fit.fit_file(values)


# a stand-in simulator that counts its runs, prints the deck's final time and writes one data file
STAND_IN = """#!/bin/sh
echo run >> "$COUNT"
echo "final_time = 1e-9"
echo data > wave.txt
"""


class SharedRuns(unittest.TestCase):
    def setUp(self):
        self.scratch = Path(tempfile.mkdtemp())
        tools = self.scratch / "tools"
        tools.mkdir()
        (tools / "ngspice").write_text(STAND_IN)
        (tools / "ngspice").chmod(stat.S_IRWXU)
        self.count = self.scratch / "count"
        self.saved = dict(os.environ)
        os.environ.update({"PATH": f"{tools}:{os.environ['PATH']}", "COUNT": str(self.count),
                           "SIGNOFF_DIR": str(self.scratch / "spec/model/tt")})
        os.environ.pop("SPICE_USERINIT_DIR", None)

    def tearDown(self):
        os.environ.clear()
        os.environ.update(self.saved)

    def bench(self, name, cells):
        folder = self.scratch / "spec" / name / "tt"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.spice").write_text(f"* the cells of bench {name}\n{cells}")
        return folder

    def deck(self, folder):
        return f"tuning point\n.include {folder / 'cells.spice'}\n.tran 1p 1n\n.end\n"

    def runs(self):
        return len(self.count.read_text().split()) if self.count.exists() else 0

    def test_same_deck_runs_once(self):
        model, loop = self.bench("model", ".subckt ring a b\n.ends\n"), self.bench("loop", ".subckt ring a b\n.ends\n")
        first = fit.run_deck(model / "tune", "tune", self.deck(model), 1e-9)
        second = fit.run_deck(loop / "tune", "tune", self.deck(loop), 1e-9)
        self.assertEqual(self.runs(), 1)
        self.assertEqual(first, second)
        self.assertEqual((loop / "tune/wave.txt").read_text(), "data\n")

    def test_other_cells_run_again(self):
        model, loop = self.bench("model", ".subckt ring a b\n.ends\n"), self.bench("loop", ".subckt ring a c\n.ends\n")
        fit.run_deck(model / "tune", "tune", self.deck(model), 1e-9)
        fit.run_deck(loop / "tune", "tune", self.deck(loop), 1e-9)
        self.assertEqual(self.runs(), 2)

    def test_side_by_side_runs_once(self):
        folders = [self.bench(name, ".subckt ring a b\n.ends\n") for name in ("model", "loop", "dco")]
        threads = [threading.Thread(target=fit.run_deck, args=(folder / "tune", "tune", self.deck(folder), 1e-9))
                   for folder in folders]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        self.assertEqual(self.runs(), 1)

    def test_short_run_is_not_shared(self):
        model, loop = self.bench("model", ".subckt ring a b\n.ends\n"), self.bench("loop", ".subckt ring a b\n.ends\n")
        with self.assertRaises(FitFailure):
            fit.run_deck(model / "tune", "tune", self.deck(model), 2e-9)
        with self.assertRaises(FitFailure):
            fit.run_deck(loop / "tune", "tune", self.deck(loop), 2e-9)
        self.assertEqual(self.runs(), 2)

    def test_outside_signoff_no_store(self):
        del os.environ["SIGNOFF_DIR"]
        model = self.bench("model", ".subckt ring a b\n.ends\n")
        fit.run_deck(model / "tune", "tune", self.deck(model), 1e-9)
        fit.run_deck(model / "tune", "tune", self.deck(model), 1e-9)
        self.assertEqual(self.runs(), 2)
        self.assertFalse((self.scratch / "spec/.shared_runs").exists())


if __name__ == "__main__":
    unittest.main()
