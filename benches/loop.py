#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches/cosim/rovic_cosim.sv"]
TOOLS = ROOT / "build/model"
BLOCKS = ["refbuf", "gro_gate", "gro_tdc", "dac", "regulator", "ring", "outbuf", "divider"]

N = 16
FREF = 250e6
SETPOINT = 8
LATE_STEPS = 12
START_TOLERANCE = 1
# time step ceiling, at most 5 ps and a fifth of the raw step once that is known
CEILING = [5e-12]

# supply network between the ideal source and the IP's vdd pin
SUPPLY_L = 1e-9
SUPPLY_R = 0.5

# the spur is read from the last reference cycles of a run, at a forced fine step
SPUR_CYCLES = 16
FINE_STEP = 1.25e-12
FINE_FREQUENCY = 60e9
FINE_SPAN = (SPUR_CYCLES + 0.25) / FREF
SPUR_MARGIN = 0.5e-9

# whole transistor loop from 12 raw steps late, at the coarse step throughout, because a fine step from
# part way through moves the ring's frequency by 0.13% and the loop leaves its 3-step window
WHOLE_STOP = 135e-9

# ss_hot and ff_cold: a behavioural settling run beside a transistor run that starts near lock
SPLIT_CORNERS = ("ss_hot", "ff_cold")
SETTLE_STOP = 250e-9
NEAR_LOCK_STEPS = 6
NEAR_LOCK_STOP = 100e-9
SETTLE_STANDINS = ["refbuf", "gro_gate", "gro_tdc", "ring", "outbuf", "divider"]

# The whole tt run ends at 135 ns, before the flag's 32-cycle count can end after settling, so
# lock_ns still comes from edge times; v(lock) is saved for the trace.
LOCK_FLAG = None
EARLY_REF = 0.15e-9
FIRST_REF = 1.0e-9
REF_EDGE = 150e-12

# loop gain per code that the trim aims at with GAINMUL = 64
G_DESIGN = 0.108

# band holding 4.0 GHz nearest mid-code, from the dco bench's tuning curves at each corner
START_BAND = {"tt": 5, "ss_hot": 2, "ff_cold": 10}
FIT_CODES = (384, 640)
CODE_RANGE = (256, 767)
BAND_RATIO = 0.94
BAND_ATTEMPTS = 4
REFINEMENTS = 3

ABORTS = re.compile(r"Timestep too small|simulation\(s\) aborted|doAnalyses|^\s*Error|ERROR|Fatal|"
                    r"no such vector|Unable to open|cannot open|Too (few|many) parameters|"
                    r"singular matrix|iteration limit", re.M)

# the gate's strobe stands for tdc_open, inverted inside the wrapper
LOGIC_INPUTS = "rst_n setup ref xana.strobe sign c3 c2 c1 c0 p6 p5 p4 p3 p2 p1 p0".split()
# reset synchroniser, CODE, BAND and NDIV before the early reference pulse, the rest after it
SETUP_EDGES = [20e-12, 40e-12, 60e-12, 80e-12, 100e-12, 120e-12, 550e-12, 570e-12, 590e-12, 610e-12]
SETUP_WIDTH = 10e-12
LOGIC_OUTPUTS = "swap restart s1 s0 b3 b2 b1 b0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 lock error error1 error0".split()
DRIVEN = LOGIC_OUTPUTS[:18]


RUNNING = []


class BenchFailure(Exception):
    pass


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise BenchFailure(f"SIGNOFF_{name} is not set; run this bench through signoff")
    return value


def ngspice(folder, name, deck, stop):
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"

    if len(RUNNING) >= 2:
        raise BenchFailure(f"{name} would be a third ngspice process")
    RUNNING.append(name)

    # interactive mode with quit, because batch mode runs the transient once more for the control block
    try:
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", f"{name}.sp"], cwd=folder, stdin=subprocess.DEVNULL, stdout=stream,
                                  stderr=subprocess.STDOUT)
    finally:
        RUNNING.remove(name)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchFailure(f"ngspice exited with {done.returncode} on {name}; see {log}")

    # ngspice can abort a transient and still exit with 0
    if bad := ABORTS.search(text):
        raise BenchFailure(f"ngspice printed '{bad[0].strip()}' in {log}")
    reached = [float(value) for value in re.findall(r"(?m)^final_time\s*=\s*(\S+)", text)]
    if not reached or reached[-1] < stop * 0.999:
        raise BenchFailure(f"the transient of {name} did not reach {stop * 1e9:g} ns; see {log}")
    return text


def measured(text, name):
    found = re.findall(rf"(?mi)^{name}\s*=\s*(\S+)", text)
    if not found or re.search(rf"(?mi)^\s*\.?meas\w*\s+tran\s+{name}\b.*failed", text):
        raise BenchFailure(f"measure {name} found nothing")
    return float(found[-1])


def tool(folder, name, arguments, output):
    done = subprocess.run([str(TOOLS / name), *arguments], cwd=folder, capture_output=True, text=True)
    (folder / output).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchFailure(f"{name} failed: {done.stderr.strip()[:300]}")
    return done.stdout


class Cells:
    """A run folder and the corner's cells, with the blocks in standins taken from benches/behavioural.

    A second file, for the operating point, holds the analog core alone: the clocked blocks are loads.
    """

    def __init__(self, folder, standins, fitted=None):
        self.folder = folder
        self.standins = list(standins)
        folder.mkdir(parents=True, exist_ok=True)
        text = Path(setting("NETLIST")).read_text()
        for block in self.standins:
            standin = (ROOT / "benches/behavioural" / f"{block}.sp").read_text()
            for name, value in (fitted or {}).items():
                standin, found = re.subn(rf"(?m)^(\.param\b.*\b{name}=)\S+", rf"\g<1>{value:.6g}", standin)
                if found > 1:
                    raise BenchFailure(f"{block}.sp sets {name} {found} times")
            text = without(text, block) + standin + "\n"
        if fitted and self.standins:
            missing = [name for name in fitted if not re.search(rf"\b{name}=", text)]
            if missing:
                raise BenchFailure(f"no stand-in takes the fitted {', '.join(missing)}")
        self.cells = folder / "cells.sp"
        self.cells.write_text(text)

        core = text
        for block in CLOCKED:
            core = without(core, block)
        self.core = folder / "cells_core.sp"
        self.core.write_text(core + CLOCKED_LOADS)

    def ngspice(self, name, deck, stop):
        return ngspice(self.folder, name, deck, stop)


def compile_logic(folder, name, band, code, gainmul):
    parameters = {"NDIV": N, "BAND": band, "CODE": code, "GAINMUL": gainmul, "SETPOINT": SETPOINT, "TRACK": 1}
    command = ["iverilog", "-g2012", "-o", str(folder / f"{name}.vvp"), "-s", "rovic_cosim"]
    command += [f"-Provic_cosim.{key}={value}" for key, value in parameters.items()]
    command += [str(path) for path in LOGIC]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchFailure(f"iverilog failed: {done.stderr.strip()[:300]}")


def without(text, block):
    text, found = re.subn(rf"(?ims)^\.subckt\s+{block}\s.*?^\.ends\b[^\n]*\n", "", text)
    if found != 1:
        raise BenchFailure(f"the netlist does not define {block} once")
    return text


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def supply(current=None):
    """The ideal source feeds the IP's vdd pin through the supply network."""
    lines = ["vsupply vdd_source 0 {vdd}", f"rsupply vdd_source vdd_tap {SUPPLY_R:g}"]
    if current is None:
        return "\n".join(lines + [f"lsupply vdd_tap vdd {SUPPLY_L:g}"])
    return "\n".join(lines + [f"lsupply vdd_tap vdd {SUPPLY_L:g} ic={current:.6g}"])


def fine_step(begin):
    """Bench-only sources that hold the time step under FINE_STEP from begin to the end of the run.

    Three 60 GHz sines, 60 degrees apart and each on its own capacitor, bound the step through the truncation
    error of trapezoidal integration. Breakpoints every step would do it too, but a PWL source costs four
    points a step, and the temporary breakpoints of an XSPICE source force first-order integration, which
    moved the ring's frequency by 1.3%.
    """
    return "\n".join(f"vfine{k} fine{k} 0 sin(0 1 {FINE_FREQUENCY:g} {begin:.6e} 0 {60 * k})\ncfine{k} fine{k} 0 1p"
                     for k in range(3))


def top(cells, band, code, reference, start=None, logic="rovic", current=None, core=False):
    """The whole analog macro with the supply and the reference, and the cosimulated logic once started.

    Without start, the logic's pins are held at the preset levels for the operating point. With start,
    the transient begins from that operating point, because ngspice finds none with the cosimulation.
    """
    presets = {f"d{index}": bit for index, bit in enumerate(bits(code, 10))}
    presets |= {f"b{index}": bit for index, bit in enumerate(bits(band, 4))}
    presets |= {"s1": N == 16, "s0": N == 14, "restart": 1, "swap": 0}
    lines = [
        f".include {setting('HEADER')}",
        f".include {cells.core if core else cells.cells}",
        f".include {ROOT}/circuits/rovic_analog.sp",
        ".option method=trap",
        "",
        supply(current),
        f"vref ref_source 0 pwl({reference})",
        "rref ref_source ref_in 500",
        "xana ref_in ref en sign p0 p1 p2 p3 p4 p5 p6 c0 c1 c2 c3 swap d0 d1 d2 d3 d4 d5 d6 d7 d8 d9",
        "+ b0 b1 b2 b3 s0 s1 restart clk_out vdd 0 rovic_analog",
        "cfabric clk_out 0 20f",
        "",
    ]

    # output resistance of the logic's drivers
    lines += [f"rdrive_{name} {name}_o {name} {{2k*rscale}}" for name in DRIVEN]

    if start is None:
        lines += [f"vpin_{name} {name}_o 0 {{{'vdd' if presets[name] else 0}}}" for name in DRIVEN]
        lines.append(".ic v(xana.osc)=0")
        if "dac" not in cells.standins:
            lines.append(".nodeset v(xana.xdac.vh)={0.6*vdd/0.7} v(xana.xdac.vl)={0.35*vdd/0.7}")
        return "\n".join(lines)

    inputs = " ".join(digital(name) for name in LOGIC_INPUTS)
    outputs = " ".join(name + "_q" for name in LOGIC_OUTPUTS)
    lines += [
        "* reset and the register writes, which end before the first reference edge",
        "vrst_n rst_n 0 pwl(0 0 5p 0 7p {vdd})",
        f"vsetup setup 0 pwl({setup_pulses()})",
        f"aword [{' '.join(LOGIC_INPUTS)}] [{inputs}] tologic",
        f"alogic [{inputs}] [{outputs}] logic",
        f"adrive [{' '.join(name + '_q' for name in DRIVEN)}] [{' '.join(name + '_o' for name in DRIVEN)}] fromlogic",
        "alock [lock_q] [lock_o] fromlogic",
        "rlock lock_o lock {2k*rscale}",
        "cflag lock 0 {1f*cscale}",
        ".model tologic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        f'.model logic d_cosim simulation="ivlng" sim_args=["./{logic}.vvp"] delay=10p',
        ".model fromlogic dac_bridge out_low=0 out_high={vdd} t_rise=15p t_fall=15p",
        start,
    ]
    return "\n".join(lines)


def digital(node):
    return node.replace(".", "_") + "_d"


def operating_point(cells, name, band, code, reference):
    """The analog core at its operating point with the pins at the preset, as .ic lines and the supply current.

    ngspice finds no operating point for the whole macro, because the clocked blocks hold dynamic
    nodes, so those start from zero and are cleared by the first reference edge.
    """
    deck = "\n".join([f"operating point at band {band} code {code}", top(cells, band, code, reference, core=True),
                      control(10e-12, [f"wrdata {name}.txt all"])])
    cells.ngspice(name, deck, 10e-12)
    rows = (cells.folder / f"{name}.txt").read_text().split("\n")
    names, values = rows[0].split(), rows[1].split()
    if len(names) != len(values) or names[0] != "time":
        raise BenchFailure(f"{name}.txt has no operating point row")
    found = dict(zip(names[1:], values[1:]))
    current = [float(value) for node, value in found.items() if node.lower() in ("lsupply#branch", "i(lsupply)")]
    if len(current) != 1:
        raise BenchFailure(f"{name}.txt holds no current of the supply inductor")

    # device-internal nodes, branch currents and the nets of the clocked blocks take no initial condition
    core = ("xana.xdac.", "xana.xregulator.", "xana.xring.", "xana.xoutbuf.", "xana.xdecap.", "xana.vset", "xana.vreg", "xana.osc")
    nodes = [f"v({node})={float(value):.6g}" for node, value in found.items()
             if "#" not in node and (node.startswith(core) or node in DRIVEN or node in ("vdd", "vdd_tap"))]
    if not any(node.startswith("v(xana.") for node in nodes) or not any(node.startswith("v(vdd)=") for node in nodes):
        raise BenchFailure(f"{name}.txt holds no node of the analog core or the supply")
    return "\n".join(".ic " + " ".join(nodes[k:k + 8]) for k in range(0, len(nodes), 8)), current[0]


def gro_start(cells, instance):
    """The frozen GRO's nodes float, so the operating point needs them: state 0 of the ring."""
    if "gro_tdc" in cells.standins:
        return ""
    return ".ic " + " ".join(f"v({instance}.ring{k})={{{'vdd' if k % 2 else 0}}}" for k in range(7))


def setup_pulses():
    points = ["0 0"]
    for start in SETUP_EDGES:
        points += [f"{start:.4e} 0", f"{start + 1e-12:.4e} {{vdd}}", f"{start + SETUP_WIDTH:.4e} {{vdd}}",
                   f"{start + SETUP_WIDTH + 1e-12:.4e} 0"]
    return " ".join(points)


def pulses(edges, stop, width=2e-9):
    """PWL points of 0-to-vdd pulses that rise at each edge and fall a width later."""
    points = [(0.0, 0)]
    for edge in edges:
        high = width if edge != EARLY_REF else 0.2e-9
        for moment, level in ((edge, 0), (edge + REF_EDGE, 1), (edge + high, 1), (edge + high + REF_EDGE, 0)):
            if moment < stop and (moment, level) != points[-1]:
                points.append((moment, level))
    return " ".join(f"{moment:.6e} {{{level}*vdd}}" for moment, level in points)


def control(stop, saves, uic=False, ceiling=None):
    ceiling = ceiling or CEILING[0]
    return "\n".join([
        f".tran {ceiling:.3g} {stop:.6e} 0 {ceiling:.3g}" + " uic" * uic,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "let final_time = time[length(time) - 1]",
        "print final_time",
        *saves,
        "quit",
        ".endc",
        ".end",
    ])


def table(path):
    rows = path.read_text().split("\n")
    names = rows[0].split()
    columns = {name: [] for name in names}
    for row in rows[1:]:
        if not row.strip():
            continue
        values = row.split()
        if len(values) != len(names):
            raise BenchFailure(f"{path.name} has a row of {len(values)} values under {len(names)} names")
        for name, value in zip(names, values):
            columns[name].append(float(value))
    if not names or names[0] != "time" or not columns["time"]:
        raise BenchFailure(f"{path.name} holds no waveform")
    return columns


def rising(time, value, threshold):
    return [time[k] + (threshold - value[k]) / (value[k + 1] - value[k]) * (time[k + 1] - time[k])
            for k in range(len(time) - 1) if value[k] < threshold <= value[k + 1]]


def raw_step(cells):
    """Raw step from the period of the free-running GRO, which is 14 steps."""
    stop = 5e-9
    deck = "\n".join([
        "raw step of the gro",
        f".include {setting('HEADER')}",
        f".include {cells.cells}",
        ".option method=trap",
        supply(0),
        ".ic v(vdd)={vdd} v(vdd_tap)={vdd}",
        "ven en_source 0 pwl(0 0 0.5n 0 0.55n {vdd} 4.9n {vdd} 4.95n 0)",
        "ren en_source en 1k",
        "vstrobe strobe_source 0 pwl(0 {vdd} 0.45n {vdd} 0.5n 0)",
        "rstrobe strobe_source strobe 1k",
        "xtdc en strobe p0 p1 p2 p3 p4 p5 p6 c0 c1 c2 c3 vdd 0 gro_tdc",
        gro_start(cells, "xtdc"),
        ".meas tran cycle_first when v(xtdc.ring0)={vdd/2} rise=2 td=0.6n",
        ".meas tran cycle_last when v(xtdc.ring0)={vdd/2} rise=6 td=0.6n",
        ".meas tran gro_step_ps param='(cycle_last - cycle_first) / (4 * 14) * 1e12'",
        # ngspice loses the fast cold ring at a 5 ps ceiling, so this short run takes 2 ps
        control(stop, [], uic=True, ceiling=2e-12),
    ])
    return measured(cells.ngspice("gro", deck, stop), "gro_step_ps") * 1e-12


CLOCKED = ["refbuf", "gro_gate", "gro_tdc", "divider"]


def load_block(name, ports):
    """A stand-in for the operating point: each net held near ground, so that no node floats."""
    return "\n".join([f".subckt {name} {' '.join(ports)} vdd vss",
                      *(f"rhold_{port} {port} vss 1meg" for port in ports), ".ends"])


CLOCKED_LOADS = "\n".join([
    load_block("refbuf", ["ref_in", "ref"]),
    load_block("gro_gate", ["ref", "div", "swap", "en", "strobe", "sign"]),
    load_block("gro_tdc", ["en", "strobe", *(f"p{k}" for k in range(7)), *(f"c{k}" for k in range(4))]),
    load_block("divider", ["clk", "s0", "s1", "restart", "div"]),
]) + "\n"


def oscillator(cells, name, band, code, stop=14e-9):
    """The oscillator and divider at a fixed code: the logic sees one reference edge, which starts it."""
    compile_logic(cells.folder, name, band, code, 64)
    reference = pulses([EARLY_REF, FIRST_REF], stop)
    start, current = operating_point(cells, f"{name}_op", band, code, reference)
    deck = "\n".join([
        f"oscillator at band {band} code {code}",
        top(cells, band, code, reference, start, logic=name, current=current),
        ".meas tran ref_pin when v(ref)={vdd/2} rise=2",
        ".meas tran div_first when v(xana.div)={vdd/2} rise=1 td=" + f"{FIRST_REF:.4e}",
        ".meas tran div_second when v(xana.div)={vdd/2} rise=2 td=" + f"{FIRST_REF:.4e}",
        ".meas tran div_third when v(xana.div)={vdd/2} rise=3 td=" + f"{FIRST_REF:.4e}",
        f".meas tran osc_start when v(clk_out)={{vdd/2}} rise=1 td={stop - 6e-9:.4e}",
        f".meas tran osc_stop when v(clk_out)={{vdd/2}} rise=17 td={stop - 6e-9:.4e}",
        control(stop, [f"wrdata {name}_wave.txt v(clk_out) v(xana.div) v(xana.vreg)"], uic=True),
    ])
    text = cells.ngspice(name, deck, stop)
    found = {key: measured(text, key) for key in ("ref_pin", "div_first", "div_second", "div_third", "osc_start", "osc_stop")}
    found["frequency"] = 16 / (found["osc_stop"] - found["osc_start"])

    # rail over the measured cycles, and the divider's delay from the clock edge before div
    wave = table(cells.folder / f"{name}_wave.txt")
    time, rail = wave["time"], wave["v(xana.vreg)"]
    window = [k for k in range(1, len(time)) if found["osc_start"] <= time[k] <= found["osc_stop"]]
    if len(window) < 2:
        raise BenchFailure(f"{name}: no rail samples over the measured cycles")
    area = sum(0.5 * (rail[k] + rail[k - 1]) * (time[k] - time[k - 1]) for k in window[1:])
    found["vreg"] = area / (time[window[-1]] - time[window[0]])
    clock = [edge for edge in rising(time, wave["v(clk_out)"], 0.5 * float(setting("VDD"))) if edge < found["div_third"]]
    if not clock:
        raise BenchFailure(f"{name}: no clock edge before the third div edge")
    found["div_delay"] = found["div_third"] - clock[-1]
    return found


def parallel(*calls):
    """Runs up to two calls side by side, each of which starts one ngspice process at a time."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(call) for call in calls]
    return [future.result() for future in futures]


def tune(cells, step):
    """Band and preset code for N times the reference, from two codes a band and a check at the code found."""
    target = N * FREF
    band = START_BAND.get(setting("CORNER"), 8)
    for attempt in range(BAND_ATTEMPTS):
        low, high = parallel(*(lambda code=code: oscillator(cells, f"dco_{band}_{code}", band, code) for code in FIT_CODES))
        slope = (high["frequency"] - low["frequency"]) / (FIT_CODES[1] - FIT_CODES[0])
        if slope <= 0:
            raise BenchFailure(f"frequency falls with the code in band {band} ({slope / 1e6:.3g} MHz a code)")
        code = round(FIT_CODES[0] + (target - low["frequency"]) / slope)
        if CODE_RANGE[0] <= code <= CODE_RANGE[1]:
            break
        middle = low["frequency"] + slope * (512 - FIT_CODES[0])
        shift = round(math.log(middle / target) / math.log(1 / BAND_RATIO))
        moved = min(15, max(0, band + (shift or (1 if code < CODE_RANGE[0] else -1))))
        print(f"note: band {band} reaches {target / 1e9:g} GHz only at code {code}, trying band {moved}")
        if moved == band:
            raise BenchFailure(f"no band reaches {target / 1e9:g} GHz between codes {CODE_RANGE[0]} and {CODE_RANGE[1]}")
        band = moved
    else:
        raise BenchFailure(f"no band found for {target / 1e9:g} GHz in {BAND_ATTEMPTS} attempts")

    # the tuning curve bends, so the code is refined by secant steps from the nearer fit point
    nearer = (FIT_CODES[0], low) if abs(code - FIT_CODES[0]) < abs(code - FIT_CODES[1]) else (FIT_CODES[1], high)
    for refinement in range(REFINEMENTS):
        preset = oscillator(cells, f"dco_{band}_{code}", band, code)
        error = preset["frequency"] / target - 1
        if abs(error) < 3e-4 or refinement == REFINEMENTS - 1:
            break
        slope = (preset["frequency"] - nearer[1]["frequency"]) / (code - nearer[0])
        if slope <= 0:
            raise BenchFailure(f"frequency falls with the code in band {band} near code {code}")
        moved = min(CODE_RANGE[1], max(CODE_RANGE[0], round(code - (preset["frequency"] - target) / slope)))
        if moved == code:
            break
        nearer, code = (code, preset), moved
    gain = slope / (FREF * preset["frequency"] * step)
    gainmul = min(255, max(16, round(64 * G_DESIGN / gain)))
    print(f"note: band {band}, code {code}, {preset['frequency'] / 1e9:.4f} GHz, "
          f"{slope / 1e6:.3f} MHz a code, loop gain {gain:.4f} raw steps a cycle a code, GAINMUL {gainmul}")

    # the ring's slope on the rail comes from the fit point nearer the preset, at least 32 codes away
    spans = sorted((abs(code - point), point, fit) for point, fit in zip(FIT_CODES, (low, high)) if abs(code - point) >= 32)
    if not spans:
        raise BenchFailure(f"code {code} lies within 32 codes of both fit points")
    return band, code, gainmul, preset, spans[0][2]


WAVE_COLUMNS = ["v(ref)", "v(xana.div)", "v(clk_out)", *(f"v(d{k})" for k in range(10)), "v(xana.vset)",
                "v(xana.vreg)", "i(vsupply)", "v(vdd)", "v(lock)", "v(en)", "v(xana.strobe)", "v(sign)", "v(swap)",
                *(f"v(p{k})" for k in range(7)), *(f"v(c{k})" for k in range(4))]


def closed_loop(cells, name, band, code, gainmul, step, preset, late, stop, fine_from=None):
    """The whole loop from track mode, with the second gate late raw steps late."""
    compile_logic(cells.folder, name, band, code, gainmul)
    period = 1 / FREF
    delay = preset["ref_pin"] - FIRST_REF
    second = preset["div_second"] - (SETPOINT + late) * step - delay
    edges = [EARLY_REF, FIRST_REF] + [second + k * period for k in range(int((stop - second) / period) + 1)]
    reference = pulses(edges, stop)
    start, current = operating_point(cells, f"{name}_op", band, code, reference)
    deck = "\n".join([
        f"rovic closed loop at N = {N}",
        top(cells, band, code, reference, start + "\n" + gro_start(cells, "xana.xtdc"), logic=name, current=current),
        fine_step(fine_from) if fine_from is not None else "",
        control(stop, [f"wrdata {name}.txt " + " ".join(WAVE_COLUMNS)], uic=True),
    ])
    cells.ngspice(name, deck, stop)


def measure(cells, name, step, late, spur_from=None, trace=None):
    """Figures of one closed-loop run from its waveform, as a dict, and the tool's notes."""
    arguments = [
        "--wave", f"{name}.txt", "--step-ps", f"{step * 1e12:.4f}", "--setpoint", str(SETPOINT), "--n", str(N),
        "--fref-mhz", f"{FREF / 1e6:g}", "--vdd", setting("VDD"), "--window", "3", "--min-cycles", "10",
        "--ref", "v(ref)", "--div", "v(xana.div)", "--osc", "v(clk_out)", "--code-prefix", "v(d",
        "--supply", "i(vsupply)", "--supply-pin", "v(vdd)", "--begin-ns", f"{(FIRST_REF + 1e-9) * 1e9:g}",
        "--start-steps", f"{late:g}", "--start-tolerance", f"{START_TOLERANCE:g}",
        "--spur-cycles", str(SPUR_CYCLES)]
    if spur_from is not None:
        arguments += ["--spur-begin-ns", f"{spur_from * 1e9:.4f}"]
    if trace:
        arguments += ["--trace", trace]
    if LOCK_FLAG:
        arguments += ["--lock-flag", LOCK_FLAG]
    output = tool(cells.folder, "loop_measure", arguments, f"loop_measure_{name}.out")

    figures, notes = {}, []
    for line in output.splitlines():
        if match := re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line):
            figures[match[1]] = match[2]
        elif line.strip():
            notes.append(line[5:].strip() if line.startswith("note:") else line.strip())

    # a spur read at a coarser step than FINE_STEP is left out
    largest = float(figures.get("spur_max_step_ps", "inf"))
    if spur_from is not None and "ref_spur_dbc" in figures and largest > FINE_STEP * 1e12 * 1.001:
        for key in [key for key in figures if key.startswith("ref_spur")]:
            del figures[key]
        notes.append(f"ref_spur_dbc left out because the spur window holds a time step of {largest:g} ps")
    return figures, notes


def settling_run(folder, band, code, gainmul, step, preset, nearer):
    """Settling from 12 raw steps late with the oscillator, dividers and clocked blocks behavioural.

    The ring is fitted to the transistor runs at this corner around the preset code. Its rail is taken from
    a first run of the stand-ins, because the stand-in ring draws no current from the regulator.
    """
    swing = preset["vreg"] - nearer["vreg"]
    if abs(swing) < 1e-3:
        raise BenchFailure(f"the fit points lie {swing * 1e3:.2f} mV apart on the rail")
    fitted = {"ring_f0": preset["frequency"], "ring_kvco": (preset["frequency"] - nearer["frequency"]) / swing,
              "ring_vmid": preset["vreg"], "ring_band_ratio": 1, "gro_step": step, "div_delay": preset["div_delay"]}

    unloaded = oscillator(Cells(folder, SETTLE_STANDINS, fitted), "fit_rail", band, code)
    fitted["ring_vmid"] = unloaded["vreg"]
    cells = Cells(folder, SETTLE_STANDINS, fitted)
    check = oscillator(cells, "fit_check", band, code)
    closed_loop(cells, "settle", band, code, gainmul, step, check, LATE_STEPS, SETTLE_STOP)
    return cells, fitted, check


def report(figures, notes, names, prefix, run):
    for name in names:
        if name in figures:
            print(f"{prefix}{name} = {figures[name]}")
    for note in notes:
        print(f"note: {run}: {note}")


def main():
    standins = [block for block in os.environ.get("ROVIC_STANDIN", "").replace(",", " ").split() if block]
    if standins == ["all"]:
        standins = BLOCKS
    if unknown := set(standins) - set(BLOCKS):
        raise BenchFailure(f"no stand-in for {', '.join(sorted(unknown))}")
    folder = Path(setting("DIR"))
    corner = setting("CORNER")
    for path in [TOOLS / "loop_measure", *LOGIC]:
        if not path.exists():
            raise BenchFailure(f"{path.relative_to(ROOT)} is missing; run make first")
    clock = time.time()

    cells = Cells(folder, standins)
    step = raw_step(cells)
    CEILING[0] = min(5e-12, step / 5)
    band, code, gainmul, preset, nearer = tune(cells, step)
    fitted_minutes = (time.time() - clock) / 60

    # figures of a run with stand-ins are renamed so that no row of the specification reads them
    prefix = "behavioural_" if standins else ""
    blocks = f"stand-ins for {', '.join(standins)}" if standins else "every block on transistors"
    if corner not in SPLIT_CORNERS or standins:
        closed_loop(cells, "loop", band, code, gainmul, step, preset, LATE_STEPS, WHOLE_STOP)
        figures, notes = measure(cells, "loop", step, LATE_STEPS, trace="lock_trace.csv")
        (folder / "lock_trace.txt").write_text(f"closed loop at {corner}, {blocks}\n")
        report(figures, notes, figures, prefix, f"closed loop from {LATE_STEPS} raw steps late, {blocks}")
    else:
        fine_from = NEAR_LOCK_STOP - FINE_SPAN
        (settle_cells, fitted, check), _ = parallel(
            lambda: settling_run(folder / "settle", band, code, gainmul, step, preset, nearer),
            lambda: closed_loop(cells, "lock", band, code, gainmul, step, preset, NEAR_LOCK_STEPS, NEAR_LOCK_STOP,
                                fine_from))
        settled, settle_notes = measure(settle_cells, "settle", step, LATE_STEPS)
        locked, lock_notes = measure(cells, "lock", step, NEAR_LOCK_STEPS, fine_from + SPUR_MARGIN, "lock_trace.csv")
        (folder / "lock_trace.txt").write_text(f"transistor run near lock at {corner}\n")

        settle_run = (f"settling run from {LATE_STEPS} raw steps late with stand-ins for "
                      f"{', '.join(SETTLE_STANDINS)} fitted at {corner}")
        lock_run = f"transistor run from {NEAR_LOCK_STEPS} raw steps late, every block on transistors"
        report(settled, settle_notes, ["lock_ns", "settle_ns"], "", settle_run)
        if "initial_error_steps" in settled:
            print(f"settling_initial_error_steps = {settled['initial_error_steps']}")
        report(locked, lock_notes, [name for name in locked if name not in ("lock_ns", "settle_ns")], "", lock_run)
        for name in ("lock_ns", "settle_ns"):
            if name in locked:
                print(f"near_lock_{name} = {locked[name]}")
        print(f"note: lock_ns and settle_ns come from the {settle_run}; count_error, correction_sign, ref_spur_dbc, "
              f"supply_pp_mv and analog_power_mw from the {lock_run}")
        print(f"note: fitted ring {fitted['ring_f0'] / 1e9:.4f} GHz at {fitted['ring_vmid']:.4f} V on the rail, "
              f"{fitted['ring_kvco'] / 1e9:.3f} GHz/V, divider delay {fitted['div_delay'] * 1e12:.1f} ps; "
              f"stand-in oscillator at the preset {check['frequency'] / 1e9:.4f} GHz")

    print(f"note: raw step {step * 1e12:.2f} ps, {len(standins)} stand-ins ({' '.join(standins) or 'none'}), "
          f"supply {SUPPLY_L * 1e9:g} nH and {SUPPLY_R:g} ohm, fits {fitted_minutes:.1f} minutes, "
          f"{(time.time() - clock) / 60:.1f} minutes in all")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchFailure as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
