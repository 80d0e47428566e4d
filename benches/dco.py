#!/usr/bin/env python3
import csv
import math
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cpu  # noqa: E402
from mismatch import seeds_from_environment  # noqa: E402

TOOL = ROOT / "build/model/dco_measure"

BANDS = range(16)
CODES = (64, 256, 512, 767, 960)
LOCKED_CODES = (256, 767)
TARGETS = (3.0e9, 3.5e9, 4.0e9)
WORKERS = 2

# tuning runs from a kicked start, frequency and rail taken over the second half
TUNE_STOP = 5e-9
TUNE_BEGIN = 2.5e-9
STEPS_TUNE = 50
# fastest band 0 seen at any corner is about 8 GHz; the bank's fixed load sets the fall with band code
TUNE_GUESS_HZ = 9e9
BANK_FIXED_UNITS = 9.0
TUNE_RETRIES = 1

# supply ripple: amplitude at the ideal source, 5 ripple periods after the rail has settled.
# The source-only regulator takes about 25 ns to settle from the kicked start at ss_hot, and a rail
# still moving by 0.4 mV reads as 5 ps of time-interval error.
RIPPLE_V = 0.01
RIPPLE_HZ = 100e6
RIPPLE_SETTLE = 30e-9
RIPPLE_ONSET = 10e-9
RIPPLE_PERIODS = 5
STEPS_JITTER = 200
# at 4.0 GHz the ripple waits, so the supply at the pin is first read with the ring alone
QUIET = 15e-9
QUIET_BEGIN = 8e-9

PACKAGE_L = "1n"
PACKAGE_R = "0.5"

ABORTS = re.compile(r"Timestep too small|simulation\(s\) aborted|doAnalyses|^\s*Error|ERROR|Fatal|"
                    r"no such vector|Unable to open|cannot open|Too (few|many) parameters|"
                    r"iteration limit", re.M)
# gmin stepping reports a singular matrix on its way and then completes
SINGULAR = re.compile(r"singular matrix(?![\s\S]*stepping completed)")


class BenchFailure(Exception):
    pass


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise BenchFailure(f"SIGNOFF_{name} is not set; run this bench through signoff")
    return value


WORKER = threading.local()
FOLDERS = []
FOLDER_LOCK = threading.Lock()


def worker_folder(base):
    if not hasattr(WORKER, "folder"):
        with FOLDER_LOCK:
            WORKER.folder = base / f"worker{len(FOLDERS)}"
            FOLDERS.append(WORKER.folder)
        WORKER.folder.mkdir(exist_ok=True)
    return WORKER.folder


def ngspice(folder, name, deck, stop=None):
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchFailure(f"ngspice exited with {done.returncode} on {name}; see {log}")

    # ngspice can abort and still exit with 0
    if bad := ABORTS.search(text) or SINGULAR.search(text):
        raise BenchFailure(f"ngspice printed '{bad[0].strip()}' in {log}")
    if stop is not None:
        reached = [float(value) for value in re.findall(r"(?m)^final_time\s*=\s*(\S+)", text)]
        if not reached or reached[-1] < stop * 0.999:
            raise BenchFailure(f"the transient of {name} did not reach {stop * 1e9:g} ns; see {log}")
    return text


def measure(folder, arguments):
    done = subprocess.run([str(TOOL), *arguments], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchFailure(f"dco_measure {' '.join(arguments)} failed: {done.stderr.strip()[:300]}")
    figures = {}
    for line in done.stdout.splitlines():
        if match := re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line):
            figures[match[1]] = float(match[2])
    return figures


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def dac_nodesets(netlist):
    """Start values for the reference followers, when the DAC has them."""
    block = re.search(r"(?ims)^\.subckt\s+dac\s.*?^\.ends", netlist)
    lines = []
    for node, level in (("vh", 0.6), ("vl", 0.35)):
        if block and re.search(rf"(?m)^\S+\s+(\S+\s+)*{node}\b", block[0]):
            lines.append(f".nodeset v(xdac.{node})={{{level}*vdd/0.7}}")
    return lines


def oscillator(band, code, supply, restart=0, vset=None):
    """DAC, regulator, ring, buffer and decoupling behind the package, with the logic's pins as sources.

    With vset, a source holds the DAC's output at that level in place of the DAC (held_level).
    """
    pins = {f"d{k}": bit for k, bit in enumerate(bits(code, 10))}
    pins |= {f"b{k}": bit for k, bit in enumerate(bits(band, 4))}
    pins["restart"] = restart
    lines = [
        f".include {setting('HEADER')}",
        f".include {setting('NETLIST')}",
        ".option method=trap",
        "",
        "* supply through the package",
        f"vsource source 0 {supply}",
        f"lpackage source lead {PACKAGE_L}",
        f"rpackage lead vdd {PACKAGE_R}",
        "",
        "* logic pins through the output resistance of its drivers",
        *(f"vpin_{name} {name}_o 0 {{{'vdd' if level else 0}}}" for name, level in pins.items()),
        *(f"rdrive_{name} {name}_o {name} {{2k*rscale}}" for name in pins),
        "",
        "xdac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 vset vdd 0 dac" if vset is None else f"vheld vset 0 {vset:.9g}",
        "xregulator vset vreg vdd 0 regulator",
        "xring b0 b1 b2 b3 osc vreg 0 ring",
        "xoutbuf osc clk_out clk_div restart vreg vdd 0 outbuf",
        "xdecap vdd 0 decap",
        "",
        "* fabric and the divider's clock input",
        "cfabric clk_out 0 20f",
        "cdivider clk_div 0 {3f*cscale}",
        "",
        "* wires between blocks",
        *(f"cw_{net} {net} 0 {{cwire}}" for net in ("vset", "vreg", "osc", "clk_out", "clk_div")),
        *(dac_nodesets(Path(setting("NETLIST")).read_text()) if vset is None else []),
    ]
    return lines


def transient(step, stop, saves):
    return [
        f".tran {step:.4g} {stop:.6e} 0 {step:.4g}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "let final_time = time[length(time) - 1]",
        "print final_time",
        f"wrdata wave.txt {' '.join(saves)}",
        "quit",
        ".endc",
        ".end",
    ]


# the ring starts from a state no inverter agrees with, so it leaves it at once
KICK = ".ic v(osc)=0 v(xring.n1)={0.5*vdd} v(xring.n2)=0"


def held_level(folder, band, code):
    """vset at the start of a tuning run, from the run's own starting operating point with the DAC on transistors.

    The DAC holds its code through a tuning run, and its reference filters (8 us) hold vset at this level for
    the run's 5 ns, so the tuning run takes the level through a source in place of the DAC. The DAC's devices
    were five sixths of a tuning run's CPU time; at band 3, code 256, tt the frequency with the source moved by
    0.2 ppm from the run with the DAC.
    """
    name = f"level_{band}_{code}"
    deck = [f"dac level at band {band} code {code}", *oscillator(band, code, "{vdd}"), KICK,
            ".tran 1e-15 2e-15", ".control", "set num_threads=1", "run", "print v(vset)[0]", "quit", ".endc", ".end"]
    text = ngspice(folder, name, "\n".join(deck))
    found = re.findall(r"(?m)^v\(vset\)\[0\]\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise BenchFailure(f"{name} printed no starting level of vset")
    return float(found[0])


def tuning_point(base, band, code, step, vset):
    folder = worker_folder(base)
    name = f"tune_{band}_{code}"
    deck = [f"tuning at band {band} code {code}, vset held at {vset:.6f} V", *oscillator(band, code, "{vdd}", vset=vset),
            KICK, *transient(step, TUNE_STOP, ["v(clk_out)", "v(vreg)"])]
    ngspice(folder, name, "\n".join(deck), TUNE_STOP)
    (folder / "wave.txt").rename(folder / f"{name}.txt")
    found = measure(folder, ["--wave", f"{name}.txt", "--begin", f"{TUNE_BEGIN:g}", "--end", f"{TUNE_STOP:g}",
                             "--threshold", f"{float(setting('VDD')) / 2:g}",
                             "--rail", "v(vreg)"])
    (folder / f"{name}.txt").unlink()
    return found


def tune(base, band, code):
    step = 1 / (STEPS_TUNE * 1.2 * TUNE_GUESS_HZ * BANK_FIXED_UNITS / (BANK_FIXED_UNITS + band))
    vset = held_level(worker_folder(base), band, code)
    for attempt in range(TUNE_RETRIES + 1):
        found = tuning_point(base, band, code, step, vset)
        if found["steps_per_cycle"] >= STEPS_TUNE:
            return band, code, found
        step = 1 / (STEPS_TUNE * 1.2 * found["frequency_ghz"] * 1e9)
    raise BenchFailure(f"band {band} code {code} ran with {found['steps_per_cycle']:.0f} steps a cycle")


def locked_point(curves, target):
    """The band whose code for the target lies nearest mid-scale, within the locked window if any does."""
    choices = []
    for band in BANDS:
        points = sorted((code, found["frequency_ghz"] * 1e9, found["rail_v"]) for (b, code), found in curves.items()
                        if b == band)
        for (c1, f1, v1), (c2, f2, v2) in zip(points, points[1:]):
            if f2 <= f1:
                raise BenchFailure(f"band {band} falls in frequency from code {c1} to {c2}")
            if f1 <= target <= f2:
                code = round(c1 + (target - f1) * (c2 - c1) / (f2 - f1))
                rail = v1 + (v2 - v1) * (code - c1) / (c2 - c1)
                kf = math.log(f2 / f1) / (v2 - v1)
                choices.append((abs(code - 512), band, code, rail, kf, (f2 - f1) / (c2 - c1)))
    if not choices:
        raise BenchFailure(f"no band reaches {target / 1e9:g} GHz between codes {CODES[0]} and {CODES[-1]}")
    inside = [choice for choice in choices if LOCKED_CODES[0] <= choice[2] <= LOCKED_CODES[1]]
    return min(inside or choices)[1:]


def ripple_run(base, label, band, code, rail, target):
    folder = worker_folder(base)
    quiet = QUIET if target == max(TARGETS) else 0
    begin = max(RIPPLE_SETTLE, quiet + RIPPLE_ONSET)
    stop = begin + RIPPLE_PERIODS / RIPPLE_HZ
    step = 1 / (STEPS_JITTER * 1.1 * target)
    supply = f"sin({{vdd}} {RIPPLE_V:g} {RIPPLE_HZ:g} {quiet:g})"
    deck = [f"supply ripple at band {band} code {code}", *oscillator(band, code, supply), KICK,
            *transient(step, stop, ["v(clk_out)", "v(osc)", "v(vreg)", "v(vdd)"])]
    name = f"ripple_{label}"
    ngspice(folder, name, "\n".join(deck), stop)
    (folder / "wave.txt").rename(folder / f"{name}.txt")
    threshold = f"{float(setting('VDD')) / 2:g}"
    found = measure(folder, ["--wave", f"{name}.txt", "--begin", f"{begin:g}", "--end", f"{stop:g}",
                             "--threshold", threshold, "--rail", "v(vreg)", "--supply", "v(vdd)",
                             "--tie", "1", "--ripple-hz", f"{RIPPLE_HZ:g}", "--input", "v(osc)",
                             "--input-threshold", f"{rail / 2:.4f}", "--tone", "v(vreg)"])
    if quiet:
        still = measure(folder, ["--wave", f"{name}.txt", "--begin", f"{QUIET_BEGIN:g}", "--end", f"{quiet:g}",
                                 "--threshold", threshold, "--supply", "v(vdd)"])
        found["quiet_supply_pp_mv"] = still["supply_pp_mv"]
    (folder / f"{name}.txt").unlink()
    if found["steps_per_cycle"] < STEPS_JITTER:
        raise BenchFailure(f"{name} ran with {found['steps_per_cycle']:.0f} steps a cycle")
    return found


def parked(base):
    """Operating points with the ring stopped at its midpoint, restart asserted and released."""
    folder = worker_folder(base)
    results = {}
    for restart in (1, 0):
        lines = oscillator(15, 512, "{vdd}", restart)
        lines = [line.replace("xoutbuf osc clk_out clk_div restart vreg vdd 0 outbuf",
                              "vprobe vdd buffer_vdd 0\nxoutbuf osc clk_out clk_div restart vreg buffer_vdd 0 outbuf")
                 for line in lines]
        deck = [f"buffer with a stopped ring, restart {restart}", *lines, ".control", "set num_threads=1", "op",
                "print i(vprobe) v(clk_div) v(clk_out) v(osc) v(vreg)", "quit", ".endc", ".end"]
        text = ngspice(folder, f"parked_{restart}", "\n".join(deck))
        values = {}
        for name in ("i(vprobe)", "v(clk_div)", "v(clk_out)", "v(osc)", "v(vreg)"):
            found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
            if not found:
                raise BenchFailure(f"the parked operating point printed no {name}")
            values[name] = float(found[-1])
        results[restart] = values
    return results


def dac_workers():
    """The DAC sweeps run side by side by default, all four before the tuning runs: one at a time, each took 47
    minutes under the load of a whole sign-off run, and four in series took the bench towards its time-out."""
    value = os.environ.get("DAC_WORKERS", "4")
    if not value.isdigit() or int(value) < 1:
        raise BenchFailure(f"DAC_WORKERS is '{value}', not a positive count")
    return int(value)


def dac_seeds():
    try:
        return seeds_from_environment()
    except ValueError as garbled:
        raise BenchFailure(f"ROVIC_SEEDS: {garbled}") from None


def dac_note(seed, step, current):
    return (f"note: dac seed {seed}{' (no mismatch)' if seed == 0 else ''}: smallest step {step:.4f} LSB, "
            f"largest current step {current:.3f} uA")


def dac_figures(base, seeds, workers):
    try:
        from dco_dac import SweepFailure, dac_sweep
    except ImportError as missing:
        raise BenchFailure(f"benches/dco_dac.py is missing or broken: {missing}")
    folder = base / "dac"
    folder.mkdir(exist_ok=True)
    try:
        figures = dac_sweep(folder, setting("HEADER"), Path(setting("NETLIST")).read_text(), seeds=seeds,
                            workers=workers)
    except SweepFailure as failure:
        for seed, step, current in failure.runs:
            print(dac_note(seed, step, current))
        for seed, reason in failure.failures:
            print(f"note: dac seed {seed} failed: {reason}")
        raise BenchFailure(f"the DAC sweep failed at seed{'s' if len(failure.failures) > 1 else ''} "
                           f"{', '.join(str(seed) for seed, _ in failure.failures)}") from None
    for key in ("dac_min_step_lsb", "dac_max_current_step_ua", "dac_vset_v", "dac_runs"):
        if key not in figures:
            raise BenchFailure(f"the DAC sweep returned no {key}")
    return figures


def main():
    base = Path(setting("DIR"))
    corner = setting("CORNER")
    seeds, workers = dac_seeds(), dac_workers()
    if not TOOL.exists():
        raise BenchFailure(f"{TOOL.relative_to(ROOT)} is missing; run make first")
    clock = time.time()

    with ThreadPoolExecutor(WORKERS) as pool:
        dac = pool.submit(dac_figures, base, seeds, workers)

        # a DAC sweep with more than one worker finishes before the tuning starts, so the bench never
        # runs more ngspice at once than the larger of the two worker counts
        if workers > 1:
            dac.result()
        park = pool.submit(parked, base)
        runs = [pool.submit(tune, base, band, code) for band in BANDS for code in CODES]
        curves = {}
        for run in runs:
            band, code, found = run.result()
            curves[band, code] = found
    dac, park = dac.result(), park.result()

    table = base / f"tuning_curves_{corner}.csv"
    with open(table, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["band", "code", "frequency_hz", "rail_v", "corner"])
        for (band, code), found in sorted(curves.items()):
            writer.writerow([band, code, f"{found['frequency_ghz'] * 1e9:.6e}", f"{found['rail_v']:.5f}", corner])
    span = measure(base, ["--curves", table.name])

    locked = {target: locked_point(curves, target) for target in TARGETS}
    with ThreadPoolExecutor(WORKERS) as pool:
        ripples = {target: pool.submit(ripple_run, base, f"{target / 1e9:.1f}".replace(".", "p"), band, code, rail,
                                       target)
                   for target, (band, code, rail, *_rest) in locked.items()}
        ripples = {target: run.result() for target, run in ripples.items()}

    print(f"f_min_ghz = {span['f_min_ghz']:.4f}")
    print(f"f_max_ghz = {span['f_max_ghz']:.4f}")
    print(f"band_overlap_mhz = {span['overlap_mhz']:.1f}")
    print(f"dac_min_step_lsb = {dac['dac_min_step_lsb']:.4f}")
    print(f"pj_pp_ps = {max(found['tie_pp_ps'] for found in ripples.values()):.3f}")

    print(f"f_band15_code256_ghz = {curves[15, 256]['frequency_ghz']:.4f}")
    print(f"f_band0_code767_ghz = {curves[0, 767]['frequency_ghz']:.4f}")
    print(f"dac_max_current_step_ua = {dac['dac_max_current_step_ua']:.3f}")
    for target, (band, code, rail, kf, per_code) in locked.items():
        label = f"{target / 1e9:.1f}".replace(".", "p")
        found = ripples[target]
        print(f"band_{label} = {band}")
        print(f"code_{label} = {code}")
        print(f"kf_per_v_{label} = {kf:.3f}")
        print(f"k_mhz_per_code_{label} = {per_code / 1e6:.3f}")
        print(f"pj_pp_ps_{label} = {found['tie_pp_ps']:.3f}")
        print(f"rail_tone_mv_{label} = {found['tone_mv']:.4f}")
        print(f"buffer_delay_pp_ps_{label} = {found['delay_pp_ps']:.3f}")
        print(f"duty_{label} = {found['duty_cycle']:.4f}")
        print(f"note: {target / 1e9:.1f} GHz in band {band} at code {code}, rail {rail:.4f} V from the curves; "
              f"the ripple run ran at {found['frequency_ghz']:.4f} GHz on a {found['rail_v']:.4f} V rail with "
              f"{found['supply_pp_mv']:.2f} mV peak-to-peak at the supply pin, buffer delay {found['delay_ps']:.2f} ps")
    print(f"buffer_delay_pp_ps = {max(found['delay_pp_ps'] for found in ripples.values()):.3f}")
    print(f"kf_max_per_v = {max(kf for _band, _code, _rail, kf, _per_code in locked.values()):.3f}")
    quiet = ripples[max(TARGETS)]["quiet_supply_pp_mv"]
    print(f"supply_pp_mv = {quiet:.2f}")
    print(f"note: supply pin peak-to-peak {quiet:.2f} mV at {max(TARGETS) / 1e9:.1f} GHz without ripple, "
          f"behind {PACKAGE_L}H and {PACKAGE_R} ohm")
    print(f"park_current_ua = {park[1]['i(vprobe)'] * 1e6:.3f}")
    print(f"park_clk_div_v = {park[1]['v(clk_div)']:.4f}")
    print(f"note: with the ring stopped at {park[1]['v(osc)']:.3f} V the buffer draws "
          f"{park[1]['i(vprobe)'] * 1e6:.2f} uA and holds clk_div at {park[1]['v(clk_div)']:.3f} V in restart, "
          f"{park[0]['i(vprobe)'] * 1e6:.1f} uA and {park[0]['v(clk_div)']:.3f} V out of it")
    for seed, step, current in dac["dac_runs"]:
        print(dac_note(seed, step, current))
    vset = dac["dac_vset_v"]
    print(f"note: codes {CODES[0]} to {CODES[-1]} measured, DAC vset {vset[0]:.5f} V at code 0 to {vset[-1]:.5f} V "
          f"at code {len(vset) - 1}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"note: {(time.time() - clock) / 60:.1f} minutes, {(children.ru_utime + children.ru_stime) / 60:.1f} CPU "
          f"minutes in ngspice and the measurements")
    return 0


if __name__ == "__main__":
    cpu.report_at_exit("dco")
    try:
        sys.exit(main())
    except BenchFailure as failure:
        print(f"dco bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
