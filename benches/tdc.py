#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cpu  # noqa: E402
from mismatch import seeds_from_environment, with_mismatch  # noqa: E402

TOOL = ROOT / "build/model/tdc_ramp"
SEEDS = (1, 2, 3)
MISREAD_STEPS = 2

PERIOD = 4e-9
HIGH = 2e-9
EDGE = 30e-12
SWAP_DELAY = 100e-12
PRIMER = (1e-9, 0.2e-9)
LONG_GATES = ((5e-9, 1e-9), (9e-9, 3e-9))
RAMP_START = 17e-9
RAMP_GATES = 64
RAMP_FIRST = 150e-12
RAMP_SLOPE = 3.3e-12
TAIL = 1.5e-9

# the header's chgtol sets the step where nodes move (2 to 3 ps in a gate); the ceiling binds only in the
# rests, where the held GRO and the idle gate move by microvolts
COARSE_CEILING = 40e-12

# logic flop input and wire on every output, and on ref the input of a BUFx12f clock root
# (2.34 fF, A pin in the typical RVT Liberty of the kit) with 1 fF of wire
LOGIC_LOAD = "1f"
CLOCK_ROOT_LOAD = "3.4f"

# output capacitance of the sources behind their resistors; without it the input node is far stiffer
# than the step, trap rings on it, and at ff_cold the step collapsed on ref_in while a sense flop resolved
DRIVER_LOAD = "10f"

ABORTS = re.compile(r"Timestep too small|simulation\(s\) aborted|doAnalyses|^\s*Error|ERROR|Fatal|"
                    r"no such vector|Unable to open|cannot open|Too (few|many) parameters|"
                    r"singular matrix|iteration limit|measure .* failed", re.M)


class BenchFailure(Exception):
    pass


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise BenchFailure(f"SIGNOFF_{name} is not set; run this bench through signoff")
    return value


def gates():
    """Open time and signed width (div less ref) of every gate."""
    ramp = [(RAMP_START + k * PERIOD, RAMP_FIRST + k * RAMP_SLOPE) for k in range(RAMP_GATES)]
    return [PRIMER, *LONG_GATES, *ramp]


def pulses(edges, stop):
    points = [(0.0, 0)]
    for edge in edges:
        for moment, level in ((edge, 0), (edge + EDGE, 1), (edge + HIGH, 1), (edge + HIGH + EDGE, 0)):
            if moment < stop:
                points.append((moment, level))
    return " ".join(f"{moment:.6e} {{{level}*vdd}}" for moment, level in points)


def swap_points(stop):
    """swap toggles 100 ps after every reference edge, as the logic drives it."""
    points, level, moment = [(0.0, 0)], 0, RAMP_START % PERIOD + SWAP_DELAY
    while moment < stop:
        points += [(moment, level), (moment + EDGE, 1 - level)]
        level, moment = 1 - level, moment + PERIOD
    return " ".join(f"{moment:.6e} {{{level}*vdd}}" for moment, level in points)


def deck(seed, cells, stop):
    ref_edges = [open_time for open_time, _ in gates()]
    div_edges = [open_time + width for open_time, width in gates()]
    ring = " ".join(f"v(xtdc.ring{k})={{{'vdd' if k % 2 else 0}}}" for k in range(7))
    outputs = [f"p{k}" for k in range(7)] + [f"c{k}" for k in range(4)] + ["sign"]
    columns = ["v(ref)", "v(div)", "v(strobe)", "v(en)", "v(sign)", "v(xtdc.ring0)"] + [f"v({name})" for name in outputs[:11]]
    return "\n".join([
        f"tdc ramp, seed {seed}",
        f".include {setting('HEADER')}",
        f".include {cells}",
        ".option method=trap",
        "",
        "vsupply vdd 0 {vdd}",
        "",
        "* reference and divider edges through a source impedance into the buffers that drive the gate",
        f"vref ref_source 0 pwl({pulses(ref_edges, stop)})",
        "rref ref_source ref_in 500",
        f"cdrive_ref ref_in 0 {{{DRIVER_LOAD}*cscale}}",
        "xrefbuf ref_in ref vdd 0 refbuf",
        f"vdiv div_source 0 pwl({pulses(div_edges, stop)})",
        "rdiv div_source div_in 500",
        f"cdrive_div div_in 0 {{{DRIVER_LOAD}*cscale}}",
        "xdivbuf div_in div vdd 0 refbuf",
        f"cclock ref 0 {{{CLOCK_ROOT_LOAD}*cscale}}",
        "cw_ref ref 0 {cwire}",
        "cw_div div 0 {cwire}",
        "",
        f"vswap swap_source 0 pwl({swap_points(stop)})",
        "rswap swap_source swap {2k*rscale}",
        f"cdrive_swap swap 0 {{{DRIVER_LOAD}*cscale}}",
        "cw_swap swap 0 {cwire}",
        "",
        "xgate ref div swap en strobe sign vdd 0 gro_gate",
        "xtdc en strobe p0 p1 p2 p3 p4 p5 p6 c0 c1 c2 c3 vdd 0 gro_tdc",
        "cw_en en 0 {cwire}",
        "cw_strobe strobe 0 {cwire}",
        *(f"cload_{name} {name} 0 {{{LOGIC_LOAD}*cscale}}" for name in outputs),
        "",
        "* the gate and the GRO have no operating point at the extreme corners, so the ring starts in its state 0",
        f".ic {ring}",
        f".tran 1p {stop:.6e} 0 {COARSE_CEILING:.3g} uic",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "let final_time = time[length(time) - 1]",
        "print final_time",
        f"wrdata ramp.txt {' '.join(columns)}",
        "quit",
        ".endc",
        ".end",
    ])


def ngspice(folder, deck_text, stop):
    (folder / "ramp.sp").write_text(deck_text)
    log = folder / "ramp.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "ramp.sp"], cwd=folder, stdin=subprocess.DEVNULL, stdout=stream,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchFailure(f"ngspice exited with {done.returncode}; see {log}")

    # ngspice can abort a transient and still exit with 0
    if bad := ABORTS.search(text):
        raise BenchFailure(f"ngspice printed '{bad[0].strip()}' in {log}")
    reached = [float(value) for value in re.findall(r"(?m)^final_time\s*=\s*(\S+)", text)]
    if not reached or reached[-1] < stop * 0.999:
        raise BenchFailure(f"the transient did not reach {stop * 1e9:g} ns; see {log}")


def measure(folder):
    done = subprocess.run([str(TOOL), "--wave", "ramp.txt", "--vdd", setting("VDD"), "--misread-steps", str(MISREAD_STEPS),
                           "--ring", "v(xtdc.ring0)", "--trace", "ramp_trace.csv"],
                          cwd=folder, capture_output=True, text=True)
    (folder / "tdc_ramp.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchFailure(f"tdc_ramp failed in {folder}: {done.stderr.strip()[:300]}")
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    for name in ("raw_step_ps", "sum_error_steps", "misread_words", "gate_error_steps"):
        if name not in figures:
            raise BenchFailure(f"tdc_ramp printed no {name} in {folder}")
    return figures


def misread_gates(trace, limit=MISREAD_STEPS):
    """Ramp gates whose code is more than limit raw steps from their input time, or unreadable."""
    rows = trace.strip().split("\n")
    if not rows or rows[0].split(",")[:6] != ["gate", "ref_ns", "div_ns", "width_ps", "word", "running_error_steps"]:
        raise BenchFailure("the ramp trace has no header")
    found, before = [], 0.0
    for row in rows[1:]:
        fields = row.split(",")
        if len(fields) != 6:
            raise BenchFailure(f"unreadable ramp trace line '{row}'")
        try:
            gate, running = int(fields[0]), float(fields[5])
        except ValueError:
            raise BenchFailure(f"unreadable ramp trace line '{row}'") from None
        if not fields[4]:
            found.append((gate, None, None))
        elif abs(running - before) > limit:
            found.append((gate, running - before, int(fields[4])))
        before = running
    return found


def seeds():
    try:
        return seeds_from_environment(SEEDS)
    except ValueError as garbled:
        raise BenchFailure(f"ROVIC_SEEDS: {garbled}") from None


def workers():
    value = os.environ.get("TDC_WORKERS", str(len(seeds())))
    if not value.isdigit() or int(value) < 1:
        raise BenchFailure(f"TDC_WORKERS is '{value}', not a positive count")
    return int(value)


def seed_run(seed, netlist):
    folder = Path(setting("DIR")) / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.sp"
    cells.write_text(with_mismatch(netlist, seed))
    stop = gates()[-1][0] + TAIL
    ngspice(folder, deck(seed, cells, stop), stop)
    figures = measure(folder)
    figures["misreads"] = misread_gates((folder / "ramp_trace.csv").read_text())
    return seed, figures


def seed_figures(seed, figures):
    return (f"note: seed {seed} figures: raw_step_ps {figures['raw_step_ps']} sum_error_steps "
            f"{figures['sum_error_steps']} misread_words {figures['misread_words']}")


def main():
    chosen = seeds()
    if not TOOL.exists():
        raise BenchFailure("build/model/tdc_ramp is missing; run make first")
    netlist = Path(setting("NETLIST")).read_text()
    for block in ("refbuf", "gro_gate", "gro_tdc"):
        if not re.search(rf"(?im)^\.subckt\s+{block}\s", netlist):
            raise BenchFailure(f"the netlist does not define {block}")
    started = time.time()

    def attempt(seed):
        try:
            return seed_run(seed, netlist), None
        except BenchFailure as failure:
            return None, f"seed {seed}: {failure}"

    # every seed runs even when one fails, so a failure still shows the others
    with ThreadPoolExecutor(workers()) as pool:
        outcomes = list(pool.map(attempt, chosen))
    results = [result for result, _ in outcomes if result]
    failures = [reason for _, reason in outcomes if reason]
    if failures:
        for seed, figures in results:
            print(seed_figures(seed, figures))
        raise BenchFailure("; ".join(failures))

    # every seed's figure is judged on its own
    for seed, figures in results:
        for name in ("raw_step_ps", "sum_error_steps", "misread_words"):
            print(f"{name} = {figures[name]}")
    for seed, figures in results:
        error = float(figures["gate_error_steps"])
        step = float(figures["raw_step_ps"])
        print(f"note: seed {seed}: raw step {step:.2f} ps, running sum within {figures['sum_error_steps']} raw steps, "
              f"{figures['misread_words']} misread words, mean error {error:+.4f} raw step a gate "
              f"({error * step:+.3f} ps, start and stop skew with hold loss)")
        for gate, error, word in figures["misreads"]:
            if error is None:
                print(f"note: seed {seed}: ramp gate {gate} gave no readable word")
            else:
                print(f"note: seed {seed}: ramp gate {gate} read {error:+.2f} raw steps from its input time (word {word})")
    for seed, figures in results:
        print(seed_figures(seed, figures))
    print(f"note: {len(chosen)} seeds of 15 mV threshold mismatch, {RAMP_GATES} gates from "
          f"{RAMP_FIRST * 1e12:g} ps in {RAMP_SLOPE * 1e12:g} ps steps, {(time.time() - started) / 60:.1f} minutes, "
          f"{resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.1f} CPU minutes")
    return 0


if __name__ == "__main__":
    cpu.report_at_exit("tdc")
    try:
        sys.exit(main())
    except BenchFailure as failure:
        print(f"tdc bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
