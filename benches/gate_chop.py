#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from mismatch import seeds_from_environment, with_mismatch  # noqa: E402

SEEDS = (0, 1, 2, 3)
PERIOD = 2e-9
HIGH = 1e-9
EDGE = 30e-12
SWAP_DELAY = 100e-12
FIRST = 1e-9
WIDTH = 200e-12
GATES = 9
CEILING = 2e-12
STATES = ((0, 0), (1, 0), (0, 1), (1, 1))

ABORTS = re.compile(r"Timestep too small|simulation\(s\) aborted|doAnalyses|^\s*Error|ERROR|Fatal|"
                    r"no such vector|Unable to open|cannot open|singular matrix|iteration limit", re.M)


class BenchFailure(Exception):
    pass


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise BenchFailure(f"SIGNOFF_{name} is not set; run this bench through signoff")
    return value


def pulses(edges, stop):
    points = [(0.0, 0)]
    for edge in edges:
        for moment, level in ((edge, 0), (edge + EDGE, 1), (edge + HIGH, 1), (edge + HIGH + EDGE, 0)):
            if moment < stop:
                points.append((moment, level))
    return " ".join(f"{moment:.6e} {{{level}*vdd}}" for moment, level in points)


def swap_points(stop):
    points, level, moment = [(0.0, 0)], 0, FIRST + SWAP_DELAY
    while moment < stop:
        points += [(moment, level), (moment + EDGE, 1 - level)]
        level, moment = 1 - level, moment + PERIOD
    return " ".join(f"{moment:.6e} {{{level}*vdd}}" for moment, level in points)


def deck(cells, stop):
    ref_edges = [FIRST + k * PERIOD for k in range(GATES)]
    div_edges = [edge + WIDTH for edge in ref_edges]
    ring = " ".join(f"v(xtdc.ring{k})={{{'vdd' if k % 2 else 0}}}" for k in range(7))
    outputs = [f"p{k}" for k in range(7)] + [f"c{k}" for k in range(4)] + ["sign"]
    columns = ["v(ref)", "v(div)", "v(en)", "v(xgate.chop)", "v(xgate.swap_held)", "v(xtdc.ring0)"]
    return "\n".join([
        "gate width against its input with swap and chop",
        f".include {setting('HEADER')}",
        f".include {cells}",
        ".option method=trap",
        "",
        "vsupply vdd 0 {vdd}",
        f"vref ref_source 0 pwl({pulses(ref_edges, stop)})",
        "rref ref_source ref_in 500",
        "xrefbuf ref_in ref vdd 0 refbuf",
        f"vdiv div_source 0 pwl({pulses(div_edges, stop)})",
        "rdiv div_source div_in 500",
        "xdivbuf div_in div vdd 0 refbuf",
        "cclock ref 0 {3.4f*cscale}",
        "cw_ref ref 0 {cwire}",
        "cw_div div 0 {cwire}",
        f"vswap swap_source 0 pwl({swap_points(stop)})",
        "rswap swap_source swap {2k*rscale}",
        "cw_swap swap 0 {cwire}",
        "xgate ref div swap en en_n strobe sign vdd 0 gro_gate",
        "xtdc en en_n strobe p0 p1 p2 p3 p4 p5 p6 c0 c1 c2 c3 vdd 0 gro_tdc",
        "cw_en en 0 {cwire}",
        "cw_en_n en_n 0 {cwire}",
        "cw_strobe strobe 0 {cwire}",
        *(f"cload_{name} {name} 0 {{1f*cscale}}" for name in outputs),
        f".ic {ring}",
        f".tran 1p {stop:.6e} 0 {CEILING:.3g} uic",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "let final_time = time[length(time) - 1]",
        "print final_time",
        f"wrdata gate.txt {' '.join(columns)}",
        "quit",
        ".endc",
        ".end",
    ])


def crossings(times, values, level, rising):
    found = []
    for k in range(1, len(times)):
        before, after = values[k - 1] - level, values[k] - level
        if (before < 0 <= after) if rising else (before >= 0 > after):
            found.append(times[k - 1] + (times[k] - times[k - 1]) * before / (before - after))
    return found


def measure(folder, vdd):
    rows = (folder / "gate.txt").read_text().split("\n")
    names = rows[0].split()
    table = [[float(field) for field in row.split()] for row in rows[1:] if row.strip()]
    column = {name: [row[k] for row in table] for k, name in enumerate(names)}
    times = column["time"]
    half = vdd / 2
    ref_up = crossings(times, column["v(ref)"], half, True)
    div_up = crossings(times, column["v(div)"], half, True)
    # en may pulse in the first picoseconds, while the nodes leave the zero state of the start
    en_up = [moment for moment in crossings(times, column["v(en)"], half, True) if moment > FIRST / 2]
    en_down = [moment for moment in crossings(times, column["v(en)"], half, False) if moment > FIRST / 2]
    if not (len(ref_up) == len(div_up) == len(en_up) == len(en_down) == GATES):
        raise BenchFailure(f"{len(en_up)} en pulses for {GATES} gates in {folder}")

    def level(name, moment):
        index = min(range(len(times)), key=lambda k: abs(times[k] - moment))
        return int(column[name][index] > half)

    gates = []
    for k in range(GATES):
        state = (level("v(xgate.swap_held)", ref_up[k]), level("v(xgate.chop)", ref_up[k]))
        error = (en_down[k] - en_up[k]) - (div_up[k] - ref_up[k])
        gates.append((state, error))

    # highest en between a gate's close and the next open, where a glitch would run the ring
    rest_peak = 0.0
    for k in range(GATES - 1):
        begin, end = en_down[k] + 20e-12, en_up[k + 1] - 20e-12
        rest_peak = max([rest_peak] + [value for moment, value in zip(times, column["v(en)"]) if begin < moment < end])
    return gates[1:], rest_peak


def run(seed, netlist, vdd):
    folder = Path(setting("DIR")) / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.sp"
    cells.write_text(with_mismatch(netlist, seed))
    stop = FIRST + GATES * PERIOD
    (folder / "gate.sp").write_text(deck(cells, stop))
    log = folder / "gate.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", "gate.sp"], cwd=folder, stdin=subprocess.DEVNULL, stdout=stream,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchFailure(f"seed {seed}: ngspice exited with {done.returncode}; see {log}")
    if bad := ABORTS.search(text):
        raise BenchFailure(f"seed {seed}: ngspice printed '{bad[0].strip()}' in {log}")
    reached = [float(value) for value in re.findall(r"(?m)^final_time\s*=\s*(\S+)", text)]
    if not reached or reached[-1] < stop * 0.999:
        raise BenchFailure(f"seed {seed}: the transient did not reach {stop * 1e9:g} ns; see {log}")
    return seed, measure(folder, vdd)


def main():
    # seed 0 is the run without mismatch
    try:
        chosen = (0, *seeds_from_environment(SEEDS[1:]))
    except ValueError as garbled:
        raise BenchFailure(f"ROVIC_SEEDS: {garbled}") from None
    if os.environ.get("CHOP_NOMINAL_ONLY"):
        chosen = (0,)
    netlist = Path(setting("NETLIST")).read_text()
    vdd = float(setting("VDD"))
    workers = int(os.environ.get("TDC_WORKERS", "2"))

    def attempt(seed):
        try:
            return run(seed, netlist, vdd), None
        except BenchFailure as failure:
            return None, str(failure)

    with ThreadPoolExecutor(workers) as pool:
        outcomes = list(pool.map(attempt, chosen))
    failures = [reason for _, reason in outcomes if reason]
    worst_fixed, worst_swing, worst_peak = 0.0, 0.0, 0.0
    for result, _ in outcomes:
        if not result:
            continue
        seed, (gates, rest_peak) = result
        means = {}
        for state in STATES:
            errors = [error for found, error in gates if found == state]
            if not errors:
                failures.append(f"seed {seed}: no gate in state swap {state[0]}, chop {state[1]}")
                continue
            means[state] = sum(errors) / len(errors)
        if len(means) < len(STATES):
            continue
        fixed = sum(means.values()) / 4
        chopped = (means[(0, 0)] + means[(1, 0)] - means[(0, 1)] - means[(1, 1)]) / 4
        swapped = (means[(0, 0)] - means[(1, 0)] + means[(0, 1)] - means[(1, 1)]) / 4
        cross = (means[(0, 0)] - means[(1, 0)] - means[(0, 1)] + means[(1, 1)]) / 4
        print(f"note: seed {seed}: en less input width by state (swap, chop) "
              + ", ".join(f"{state}: {means[state] * 1e12:+.3f} ps" for state in STATES)
              + f"; mean {fixed * 1e12:+.3f} ps, chop term {chopped * 1e12:+.3f} ps, swap term {swapped * 1e12:+.3f} ps,"
              f" cross term {cross * 1e12:+.3f} ps, en peak between gates {rest_peak * 1e3:.1f} mV")
        worst_fixed = max(worst_fixed, abs(fixed))
        worst_swing = max(worst_swing, abs(chopped) + abs(swapped) + abs(cross))
        worst_peak = max(worst_peak, rest_peak)
    if failures:
        raise BenchFailure("; ".join(failures))
    print(f"gate_fixed_ps = {worst_fixed * 1e12:.4f}")
    print(f"gate_alternating_ps = {worst_swing * 1e12:.4f}")
    print(f"rest_peak_mv = {worst_peak * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchFailure as failure:
        print(f"gate chop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
