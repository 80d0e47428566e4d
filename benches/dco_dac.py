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

# the reference followers need a start near their levels
PRESETS = ["v(x1.vh)={0.6*vdd/0.7}", "v(x1.vl)={0.35*vdd/0.7}"]
SWEEP_WORKERS = 2

# staircase: the decoded legs switch through three gate stages, which the operating point and dc
# continuation of every code could not follow (no solution at the decoder's switching points),
# so every code is held in a transient and vset read just before the next step; a code that ends
# a carry of three or more bits is held longer, for the references' recovery from the step in
# ladder current
DWELL = 2e-9
CARRY_DWELL = 8e-9
EDGE = 50e-12
READ_BEFORE = 20e-12
# at 0.5 ns the step grew so far in a dwell that the next edge collapsed it on d0 at ff_cold, seed 3 (1.93 us)
CEILING = 0.1e-9
# output capacitance of the driving register, because behind 100 ohm a bare gate leaves a time constant
# of a fraction of a picosecond and the step collapsed on d0 at ff_cold
SOURCE_FARADS = "10f"
ABORTS = re.compile(r"Timestep too small|simulation\(s\) aborted|doAnalyses|^\s*Error|ERROR|Fatal|"
                    r"singular matrix|iteration limit", re.M)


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


def staircase(dwell=DWELL, carry_dwell=CARRY_DWELL):
    """Start of each code's step, and the end of the sweep."""
    starts, moment = [], 0.0
    for code in range(CODES):
        starts.append(moment)
        moment += carry_dwell if code and code % 8 == 0 else dwell
    return starts, moment


def staircase_deck(header, cells, vdd):
    starts, stop = staircase()
    lines = [
        "dac staircase over every code",
        f".include {Path(header).resolve()}",
        f".include {Path(cells).resolve()}",
        "vsupply vdd 0 {vdd}",
    ]
    for index in range(BITS):
        points, level = ["0 0"], 0
        for code in range(1, CODES):
            bit = bits(code)[index]
            if bit != level:
                points += [f"{starts[code]:.6e} {level * vdd:.6f}", f"{starts[code] + EDGE:.6e} {bit * vdd:.6f}"]
                level = bit
        lines += [f"vb{index} d{index}s 0 pwl({' '.join(points)})", f"rd{index} d{index}s d{index} {SOURCE_OHMS}",
                  f"cd{index} d{index} 0 {{{SOURCE_FARADS}*cscale}}"]
    lines.append(f"x1 {' '.join(f'd{index}' for index in range(BITS))} vset vdd 0 dac")
    lines.append(".nodeset " + " ".join(PRESETS))
    lines.append(".option method=trap")
    lines.append(f".tran 1p {stop:.6e} 0 {CEILING:.3g}")
    ends = starts[1:] + [stop]
    for code in range(CODES):
        lines.append(f".meas tran vset{code} find v(vset) at={ends[code] - READ_BEFORE:.6e}")
        lines.append(f".meas tran current{code} find i(vsupply) at={ends[code] - READ_BEFORE:.6e}")
    lines += [".end", ""]
    return "\n".join(lines)


def read_staircase(text):
    """vset and supply current of every code from the staircase's measures."""
    found = {}
    for name, code, value in re.findall(r"(?m)^(vset|current)(\d+)\s*=\s*(\S+)", text):
        try:
            found[name, int(code)] = float(value)
        except ValueError:
            raise SweepFailure(f"the staircase measured {name}{code} as '{value}'")
    missing = [code for code in range(CODES) if ("vset", code) not in found or ("current", code) not in found]
    if missing:
        raise SweepFailure(f"the staircase has no reading at codes {missing[:8]}{' and more' if len(missing) > 8 else ''}")
    return [found["vset", code] for code in range(CODES)], [-found["current", code] for code in range(CODES)]


def sweep(folder, name, header, netlist, seed, vdd):
    """Every code as a transient staircase, each read at the end of its dwell."""
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.sp"
    cells.write_text(with_mismatch(netlist, seed))
    path = folder / "staircase.sp"
    path.write_text(staircase_deck(header, cells, vdd))
    log = folder / "staircase.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SweepFailure(f"ngspice exited with {done.returncode} on {name}; see {log}")
    if bad := ABORTS.search(text):
        raise SweepFailure(f"{name} stopped: '{bad[0]}'; see {log}")
    return read_staircase(text)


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
