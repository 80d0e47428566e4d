#!/usr/bin/env python3
"""Short supply runs of the dco bench at chosen operating points, for sizing the buffer and decoupling.

Run through signoff with the dco bench's cells and environment. Points are given as TARGET:BAND:CODE
(GHz), or found from a coarse tuning sweep with --find. Prints the dco bench's supply figures.
"""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco

FIND_CODES = (256, 512, 767)


def find_points(base, targets):
    """Locked points from a coarse sweep of every band at three codes, as the dco bench chooses them."""
    with ThreadPoolExecutor(1) as pool:
        runs = [pool.submit(dco.tune, base, band, code) for band in dco.BANDS for code in FIND_CODES]
        curves = {(band, code): found for band, code, found in (run.result() for run in runs)}
    return {target: dco.locked_point(curves, target)[:3] for target in targets}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("points", nargs="*", help="TARGET_GHZ:BAND:CODE")
    parser.add_argument("--find", nargs="*", type=float, default=[], help="targets in GHz to find first")
    parser.add_argument("--park", action="store_true", help="also the parked operating points")
    arguments = parser.parse_args()

    base = Path(dco.setting("DIR"))
    if not dco.TOOL.exists():
        raise dco.BenchFailure("build/model/dco_measure is missing; run make first")

    points = {}
    for point in arguments.points:
        target, band, code = point.split(":")
        points[float(target) * 1e9] = (int(band), int(code), None)
    if arguments.find:
        for target, (band, code, rail) in find_points(base, [value * 1e9 for value in arguments.find]).items():
            print(f"note: {target / 1e9:.1f} GHz in band {band} at code {code}, rail {rail:.4f} V")
            points[target] = (band, code, rail)

    for target, (band, code, rail) in sorted(points.items()):
        label = f"{target / 1e9:.1f}".replace(".", "p")
        if rail is None:
            # the input threshold of the delay is half the rail, read from the tuning run at that point
            rail = dco.tune(base, band, code)[2]["rail_v"]
        found = dco.ripple_run(base, label, band, code, rail, target)
        print(f"frequency_ghz_{label} = {found['frequency_ghz']:.4f}")
        print(f"pj_pp_ps_{label} = {found['tie_pp_ps']:.3f}")
        print(f"buffer_delay_ps_{label} = {found['delay_ps']:.3f}")
        print(f"buffer_delay_pp_ps_{label} = {found['delay_pp_ps']:.3f}")
        print(f"duty_{label} = {found['duty_cycle']:.4f}")
        print(f"ripple_supply_pp_mv_{label} = {found['supply_pp_mv']:.2f}")
        if "quiet_supply_pp_mv" in found:
            print(f"supply_pp_mv = {found['quiet_supply_pp_mv']:.2f}")

    if arguments.park:
        park = dco.parked(base)
        print(f"park_current_ua = {park[1]['i(vprobe)'] * 1e6:.3f}")
        print(f"park_clk_div_v = {park[1]['v(clk_div)']:.4f}")
        print(f"run_current_ua = {park[0]['i(vprobe)'] * 1e6:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except dco.BenchFailure as failure:
        print(f"supply ripple runs failed: {failure}", file=sys.stderr)
        sys.exit(1)
