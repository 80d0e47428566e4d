"""DAC sweep of every code for the dco bench."""
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from mismatch import with_mismatch  # noqa: E402

CODES = 1024
BITS = 10
SOURCE_OHMS = 100

# continuation sweep: the codes are visited in Gray order, so one leg switches between
# neighbours. Newton takes the flat parts of a bit's swing in large steps, but its inverter
# flips within a few mV, and uniform steps of 5.6 mV fell back to gmin stepping at most codes.
# Each bit's threshold is therefore found first, and the moving bit approaches it in steps of
# 25 mV and crosses it in steps of 3 mV. A 0.16 V step straight after the crossing stopped
# the sweep, and single steps on either side of the fine part fell back often.
SEGMENTS = ((2, None), (2, 0.05), (8, 0.012), (2, -0.012), (2, -0.05))
THRESHOLD_STEP = 0.002
THRESHOLD_RANGE = (0.25, 0.7)
RESTARTS = 8

# a code whose operating point fails is solved again in a run of its own, first with the
# references preset near their levels and then with their filters too
PRESETS = ["v(x1.vh)={0.6*vdd/0.7}", "v(x1.vl)={0.35*vdd/0.7}",
           "v(x1.fh1)={0.6*vdd/0.7}", "v(x1.fh2)={0.6*vdd/0.7}",
           "v(x1.fl1)={0.35*vdd/0.7}", "v(x1.fl2)={0.35*vdd/0.7}"]
SWEEP_WORKERS = 2


class SweepFailure(Exception):
    def __init__(self, message, runs=(), failures=()):
        super().__init__(message)
        self.runs, self.failures = list(runs), list(failures)


def supply(header):
    found = re.findall(r"(?mi)^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text())
    if not found:
        raise SweepFailure(f"{header} sets no vdd")
    return float(found[-1])


def bits(code):
    return [(code >> index) & 1 for index in range(BITS)]


def deck(header, cells, codes, vdd, presets):
    lines = [
        "dac sweep",
        f".include {Path(header).resolve()}",
        f".include {Path(cells).resolve()}",
        "vsupply vdd 0 {vdd}",
    ]
    for index in range(BITS):
        lines.append(f"vb{index} d{index}s 0 0")
        lines.append(f"rd{index} d{index}s d{index} {SOURCE_OHMS}")
    lines.append(f"x1 {' '.join(f'd{index}' for index in range(BITS))} vset vdd 0 dac")
    if presets:
        lines.append(".nodeset " + " ".join(PRESETS[:presets]))

    # gmin stepping from the start, in small factors, took the fewest iterations here; every
    # op starts from scratch, so the bits are altered in place and each code is solved once
    lines.append(".option reltol=1e-5 vntol=1e-8 noopiter gmin=1e-10 gminfactor=3")
    lines += [".control", "set num_threads=1", "set numdgt=10"]
    previous = None
    for code in codes:
        for index, level in enumerate(bits(code)):
            if previous is None or level != bits(previous)[index]:
                lines.append(f"alter vb{index} dc = {level * vdd:.6f}")
        lines += [f"echo sweep code {code}", "op", "echo sweep plot $curplot", "print v(vset) i(vsupply)"]
        previous = code
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def parse(text, codes):
    """vset and supply current of every code whose op made a plot of its own."""
    solved = {}
    plots = set()
    blocks = re.split(r"(?m)^sweep code (\d+)\s*$", text)
    for position in range(1, len(blocks), 2):
        code = int(blocks[position])
        block = blocks[position + 1]
        plot = re.search(r"(?m)^sweep plot (\S+)", block)
        vset = re.search(r"(?m)^v\(vset\)\s*=\s*(\S+)", block)
        current = re.search(r"(?m)^i\(vsupply\)\s*=\s*(\S+)", block)
        if not (plot and vset and current) or plot[1] in plots:
            continue
        plots.add(plot[1])
        solved[code] = (float(vset[1]), -float(current[1]))
    return {code: solved[code] for code in codes if code in solved}


def run(folder, name, header, cells, codes, vdd, presets):
    path = folder / f"{name}.sp"
    path.write_text(deck(header, cells, codes, vdd, presets))
    log = folder / f"{name}.log"

    # notes on stderr would land inside printed numbers, so the streams go to two files
    with open(log, "w") as stream, open(folder / f"{name}.err", "w") as errors:
        done = subprocess.run(["ngspice", path.name], cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=stream, stderr=errors)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SweepFailure(f"ngspice exited with {done.returncode} on {name}; see {log}")
    return parse(text, codes), text


def gray(index):
    return index ^ (index >> 1)


def threshold_deck(header, cells, vdd):
    """Each bit alone swept in fine steps, the others low."""
    lines = [
        "dac bit thresholds",
        f".include {Path(header).resolve()}",
        f".include {Path(cells).resolve()}",
        "vsupply vdd 0 {vdd}",
    ]
    for index in range(BITS):
        lines += [f"vb{index} d{index}s 0 0", f"rd{index} d{index}s d{index} {SOURCE_OHMS}"]
    lines.append(f"x1 {' '.join(f'd{index}' for index in range(BITS))} vset vdd 0 dac")
    lines.append(".nodeset " + " ".join(PRESETS[:2]))
    lines.append(".option reltol=1e-5 vntol=1e-8")
    lines += [".control", "set num_threads=1", "set numdgt=12", "set wr_singlescale", "set wr_vecnames"]
    low, high = (fraction * vdd for fraction in THRESHOLD_RANGE)
    for index in range(BITS):
        lines += [f"dc vb{index} {low:.6f} {high:.6f} {THRESHOLD_STEP}", f"wrdata threshold{index}.txt v(vset)",
                  f"alter vb{index} dc = 0"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def switching_point(text, end=None):
    """Input level midway across the largest vset change of a threshold table that reaches end."""
    lines = text.splitlines()
    if not lines or lines[0].split() != ["v-sweep", "v(vset)"]:
        raise SweepFailure(f"the threshold table starts with '{lines[0] if lines else ''}'")
    points = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != 2:
            raise SweepFailure(f"the threshold table holds the line '{line}'")
        points.append(tuple(float(field) for field in fields))
    if len(points) < 3:
        raise SweepFailure("the threshold table holds fewer than three points")
    if end is not None and points[-1][0] < end - 1.5 * THRESHOLD_STEP:
        raise SweepFailure(f"the threshold sweep stopped at {points[-1][0]:.3f} V")
    jumps = [(abs(high[1] - low[1]), (low[0] + high[0]) / 2) for low, high in zip(points, points[1:])]
    largest, level = max(jumps)

    # vset dips while both switches of the leg conduct, so the jump is measured against the
    # whole swing, and at ss_hot it holds only half of it
    if largest < 0.25 * abs(points[-1][1] - points[0][1]):
        raise SweepFailure(f"no step holds a quarter of the bit's swing, largest near {level:.3f} V")
    return level


def thresholds(folder, header, cells, vdd):
    path = folder / "thresholds.sp"
    path.write_text(threshold_deck(header, cells, vdd))
    with open(folder / "thresholds.log", "w") as stream, open(folder / "thresholds.err", "w") as errors:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=stream, stderr=errors)
    if done.returncode != 0:
        raise SweepFailure(f"ngspice exited with {done.returncode} on the bit thresholds; see {folder}")
    levels = []
    for index in range(BITS):
        table = folder / f"threshold{index}.txt"
        if not table.exists():
            raise SweepFailure(f"the threshold sweep of bit {index} wrote nothing; see {folder}")
        levels.append(switching_point(table.read_text(), THRESHOLD_RANGE[1] * vdd))
    return levels


def points_per_code():
    return sum(points for points, _ in SEGMENTS)


def ramp(fraction, threshold, vdd):
    """Share of the input swing at a fraction of the step, piecewise linear through SEGMENTS.

    A segment starts at its offset below the threshold (the first one at zero) and runs to the
    start of the next (the last one to the supply).
    """
    total = points_per_code()
    ends = [threshold - offset if offset is not None else None for _, offset in SEGMENTS[1:]] + [vdd]
    terms = []
    start, level = 0.0, 0.0
    for (points, _), end in zip(SEGMENTS, ends):
        width = points / total
        slope = (end / vdd - level) / width
        terms.append(f"min(max({fraction}-{start:.12g},0),{width:.12g})*{slope:.12g}")
        start += width
        level = end / vdd
    return "(" + " + ".join(terms) + ")"


def bit_source(index, threshold, vdd):
    """Bench-side source of one bit: bit k of the Gray code of the sweep index, moving to the next one.

    A rising bit follows the ramp and a falling one follows it backwards, so either crosses its
    threshold in the fine part.
    """
    whole = "floor(v(index)+1e-6)"
    fraction = f"max(v(index)-{whole},0)"

    def binary(value, bit):
        return f"(floor(({value})/{2 ** bit})-2*floor(({value})/{2 ** (bit + 1)}))"

    now = f"abs({binary(whole, index)}-{binary(whole, index + 1)})"
    later = f"abs({binary(whole + '+1', index)}-{binary(whole + '+1', index + 1)})"
    share = f"({later}*{ramp(fraction, threshold, vdd)} + (1-{later})*(1-{ramp(f'(1-{fraction})', threshold, vdd)}))"
    return f"bd{index} d{index}s 0 v = {{vdd}}*((1-{share})*{now} + {share}*{later})"


def continuation_deck(header, cells, first, levels, vdd):
    """One dc analysis from Gray index first to the last, each point starting from the one before."""
    lines = [
        "dac sweep by continuation",
        f".include {Path(header).resolve()}",
        f".include {Path(cells).resolve()}",
        "vsupply vdd 0 {vdd}",
        "vindex index 0 0",
    ]
    for index in range(BITS):
        lines += [bit_source(index, levels[index], vdd), f"rd{index} d{index}s d{index} {SOURCE_OHMS}"]
    lines.append(f"x1 {' '.join(f'd{index}' for index in range(BITS))} vset vdd 0 dac")
    lines.append(".nodeset " + " ".join(PRESETS[:2]))
    lines.append(".option reltol=1e-5 vntol=1e-8")
    lines += [".control", "set num_threads=1", "set numdgt=12", "set wr_singlescale", "set wr_vecnames",
              f"dc vindex {first} {CODES - 1} {1 / points_per_code():.12g}",
              "wrdata sweep.txt v(vset) i(vsupply)", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_rows(text):
    """vset and supply current by Gray index, from the whole points of a continuation's table."""
    lines = text.splitlines()
    if not lines or lines[0].split() != ["v-sweep", "v(vset)", "i(vsupply)"]:
        raise SweepFailure(f"the sweep table starts with '{lines[0] if lines else ''}'")
    solved = {}
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != 3:
            raise SweepFailure(f"the sweep table holds the line '{line}'")
        position, vset, current = (float(field) for field in fields)
        index = round(position)
        if abs(position - index) < 0.1 / points_per_code():
            solved[index] = (vset, -current)
    return solved


def continuation(folder, name, header, cells, first, levels, vdd):
    path = folder / f"{name}.sp"
    path.write_text(continuation_deck(header, cells, first, levels, vdd))
    table = folder / "sweep.txt"
    table.unlink(missing_ok=True)
    with open(folder / f"{name}.log", "w") as stream, open(folder / f"{name}.err", "w") as errors:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=stream, stderr=errors)
    if done.returncode != 0:
        raise SweepFailure(f"ngspice exited with {done.returncode} on {name}; see {folder / name}.log")

    # an aborted sweep still writes the points it reached
    if not table.exists():
        return {}
    solved = read_rows(table.read_text())
    table.rename(folder / f"{name}.txt")
    return solved


def sweep(folder, name, header, netlist, seed, vdd):
    """Every code by continuation in one run folder; a point that stops the sweep is solved alone."""
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.sp"
    cells.write_text(with_mismatch(netlist, seed))
    levels = thresholds(folder, header, cells, vdd)
    solved = {}
    first = 0
    for restart in range(RESTARTS + 1):
        found = continuation(folder, f"continuation{restart}", header, cells, first, levels, vdd)
        solved.update({gray(index): values for index, values in found.items()})
        reached = max(found, default=first - 1)
        if reached == CODES - 1:
            break

        # the op method for the index the sweep stopped at, then on from the next one
        stuck = gray(reached + 1)
        again = {}
        for attempt, presets in enumerate((2, len(PRESETS))):
            again, _ = run(folder, f"point{reached + 1}_{attempt}", header, cells, [stuck], vdd, presets)
            if again:
                break
        if not again:
            raise SweepFailure(f"{name}: no operating point at code {stuck}; see {folder}")
        solved.update(again)
        first = reached + 2
        if first > CODES - 1:
            break
    missing = [code for code in range(CODES) if code not in solved]
    if missing:
        raise SweepFailure(f"{name}: no operating point at codes {missing[:8]}"
                           f"{' and more' if len(missing) > 8 else ''} after {RESTARTS} restarts; see {folder}")
    vset = [solved[code][0] for code in range(CODES)]
    current = [solved[code][1] for code in range(CODES)]
    return vset, current


def smallest_step_lsb(vset):
    span = vset[-1] - vset[0]
    if not span > 0:
        raise SweepFailure(f"vset falls from code 0 to code {len(vset) - 1}")
    lsb = span / (len(vset) - 1)
    return min((high - low) / lsb for low, high in zip(vset, vset[1:]))


def largest_step(values):
    return max(abs(high - low) for low, high in zip(values, values[1:]))


def dac_sweep(folder, header, netlist, seeds=(1, 2, 3), workers=SWEEP_WORKERS):
    """Every code at the corner of header, without mismatch and for each seed.

    The smallest step is the worst of every run, and dac_runs holds each run's own figures with
    seed 0 for the run without mismatch. The current is the DAC's supply current, whose
    code-to-code change is the change in the current that the references deliver to the ladder.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = supply(header)
    if not re.search(r"(?mi)^\s*\.subckt\s+dac\s", netlist):
        raise SweepFailure("the netlist holds no dac subcircuit")

    def attempt(seed):
        try:
            return sweep(folder, f"dac_sweep_seed{seed}", header, netlist, seed, vdd), None
        except SweepFailure as failure:
            return None, str(failure)

    # every seed runs even when one fails, and the failure carries the figures of the others
    runs = [0, *seeds]
    with ThreadPoolExecutor(workers) as pool:
        outcomes = list(pool.map(attempt, runs))
    done = [(seed, result) for seed, (result, _) in zip(runs, outcomes) if result]
    figures = [(seed, smallest_step_lsb(vset), largest_step(current) * 1e6) for seed, (vset, current) in done]
    failures = [(seed, reason) for seed, (_, reason) in zip(runs, outcomes) if reason]
    if failures:
        raise SweepFailure("; ".join(reason for _, reason in failures), figures, failures)
    results = [result for _, result in done]
    nominal = results[0][0]
    steps = [smallest_step_lsb(vset) for vset, _ in results]
    current_steps = [largest_step(current) for _, current in results]
    return {
        "dac_min_step_lsb": min(steps),
        "dac_max_current_step_ua": max(current_steps) * 1e6,
        "dac_vset_v": nominal,
        "dac_runs": [(seed, step, current * 1e6) for seed, step, current in zip(runs, steps, current_steps)],
    }
