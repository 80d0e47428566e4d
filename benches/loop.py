#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cpu  # noqa: E402
import fit  # noqa: E402
import model as blocks  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LOGIC = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches/cosim/rovic_cosim.sv"]
TOOLS = ROOT / "build/model"
BLOCKS = ["refbuf", "gro_gate", "gro_tdc", "dac", "regulator", "ring", "outbuf", "divider"]

N = 16
FREF = 250e6
SETPOINT = 8
LATE_STEPS = 12
START_TOLERANCE = 1
# Step ceilings in ring cycles at N = 16. ngspice's truncation error, checked on charges above the
# header's chgtol, sets the step below them; a deck that reads edge times for phase takes the fine one,
# because at 50 steps a cycle the closed loop's phase was off by a quarter of a raw step.
RING_PERIOD = 1 / (N * FREF)
PHASE_CEILING = RING_PERIOD / 200
FREQUENCY_CEILING = RING_PERIOD / 50

# The closed loops take chgtol at this multiple of the header's, the cheapest control whose check passed.
# Under trtol 1, over the first 100 ns of the tt whole loop, 1e-17 C against the header's 3e-18 C left
# settle_ns unchanged, moved the start by 0.003 raw step and every cycle's phase error by at most 0.13 raw
# step (the tightened control moved it by 0.25), and took a fifth less CPU time. Under trtol 7 (XTRTOL) the
# phase ceiling sets most steps, and over the first 24 ns of the same run 1e-17 against 3e-18 C moved the
# clock edges by 0.06 ps and took 13% less CPU time. The tightened header scales it down too.
LOOP_CHGTOL_FACTOR = 10 / 3

# ngspice lowers trtol from its default of 7 to 1 for the whole circuit when a deck holds an XSPICE
# device, here the cosimulated logic and its bridges, which made the truncation check of the loop decks
# seven times tighter than that of every other deck; xtrtol keeps the default. Over the first 24 ns of the
# tt whole loop the steps then sit at the phase ceiling (20 735 points against 33 254, 724 rejected against
# 6441), the run takes 36% less CPU time, and the clock and divider edges move by at most 0.49 ps, a fiftieth
# of the 25.4 ps raw step.
XTRTOL = 7

# supply network between the ideal source and the IP's vdd pin
SUPPLY_L = 1e-9
SUPPLY_R = 0.5

# the spur is read from the last reference cycles of a run, at the run's own step, and only where the
# numerical floor of the same measurement lies this far under the limit
SPUR_CYCLES = 16
SPUR_LIMIT = -35
FLOOR_MARGIN = 20

# tt: the whole transistor loop from 12 raw steps late, run on until the logic's lock flag has risen and held;
# the flag rose at 193 to 197 ns in the runs so far, and the spur's 16 cycles before the end lie after the
# 32 in-window cycles that raise it
WHOLE_STOP = 250e-9

# ss_hot and ff_cold, where the whole transistor loop takes over 30 minutes a corner, run the
# specification's two runs in its place. The settling run stands in the ring, output buffer and divider by
# a phase model fitted at the corner, with every other block on transistors, from 12 raw steps late; it
# gives settle_ns and the model comparison, and settled within 73 ns at both corners, so it ends at 200 ns.
SPLIT_CORNERS = ("ss_hot", "ff_cold")
SETTLE_STOP = 200e-9
PHASE_STANDINS = ["ring", "outbuf", "divider"]

# The run in lock has every block on transistors and starts at the preset code with the divider 3 raw
# steps late, inside the 3-step settling window, so that the first correction has a sign to show; the
# count and the spur come from its last 16 reference cycles. The spur is read only after the run has
# settled, which took 33.8 ns at ss_hot and 41.6 ns at ff_cold, because the preset runs 1100 to 1400 ppm
# slow and the integrator walks the code while the phase leaves the window; the run lasts 32 cycles to
# 133 ns, so that the 16 cycles begin 25 ns after the later of the two.
IN_LOCK_STEPS = 3
IN_LOCK_CYCLES = SPUR_CYCLES + 16

# The whole transistor loop at tt is the longest run of the sign-off, so its block fits take four
# workers and the other corners two, eight in all.
FIT_WORKERS = {"tt": 4}
SETTLE_WINDOW = 3
SETTLE_CYCLES = 10

LOCK_FLAG = "v(lock)"
EARLY_REF = 0.15e-9
FIRST_REF = 1.0e-9
REF_EDGE = 150e-12

CODE_RANGE = (256, 767)
# Seven codes a band (64 to 960 with 384 and 640) moved the tt preset from 2481 to 3428 ppm slow, so the
# fits keep the model bench's five.
TUNING_CODES = blocks.TUNING_CODES
# second point of the behavioural ring's slope, this far from the preset toward mid-code
SLOPE_SPAN = 64

# the cold start reads the tuning curves, DAC, rail, GRO, gate and divider; these noise keys are stated
# placeholders, because the model runs it with noise off
NOISE_PLACEHOLDERS = {"ring_pn_dbc_hz_at_1mhz": -95, "ring_flicker_corner_hz": 1e6, "rail_noise_v_rthz": 7e-9,
                      "rail_flicker_corner_hz": 100e3, "ref_floor_dbc_hz": -150}

ABORTS = re.compile(r"Timestep too small|simulation\(s\) aborted|doAnalyses|^\s*Error|ERROR|Fatal|"
                    r"no such vector|Unable to open|cannot open|Too (few|many) parameters|"
                    r"(?<!Warning: )singular matrix|iteration limit", re.M)

# the gate's strobe stands for tdc_open, inverted inside the wrapper
LOGIC_INPUTS = "rst_n setup ref xana.strobe sign c3 c2 c1 c0 p6 p5 p4 p3 p2 p1 p0".split()
# reset synchroniser, CODE, BAND and NDIV before the early reference pulse, the rest after it
SETUP_EDGES = [20e-12, 40e-12, 60e-12, 80e-12, 100e-12, 120e-12, 550e-12, 570e-12, 590e-12, 610e-12]
SETUP_WIDTH = 10e-12
LOGIC_OUTPUTS = "swap restart s1 s0 b3 b2 b1 b0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 lock error error1 error0".split()
DRIVEN = LOGIC_OUTPUTS[:18]


RUNNING = []
STATISTICS = {}
STATISTIC_LABELS = {"points": "Transient timepoints", "rejected": "Rejected timepoints",
                    "iterations": "Transient iterations"}
STARTED = time.time()
PROGRESS_SECONDS = 60


def progress(text):
    """A line of the bench's progress file, which make loop prints while the bench runs."""
    with open(Path(setting("DIR")) / "progress.txt", "a") as stream:
        stream.write(f"{(time.time() - STARTED) / 60:5.1f} min  {text}\n")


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
            run = subprocess.Popen(["ngspice", f"{name}.sp"], cwd=folder, stdin=subprocess.DEVNULL, stdout=stream,
                                   stderr=subprocess.STDOUT)
            # reaped by wait4 for the process's own CPU time, because ngspice's analysis time is wall time
            shown, looked = None, time.time()
            while True:
                pid, status, usage = os.wait4(run.pid, os.WNOHANG)
                if pid:
                    code = run.returncode = os.waitstatus_to_exitcode(status)
                    break
                time.sleep(1)
                if time.time() - looked >= PROGRESS_SECONDS:
                    looked = time.time()
                    found = re.findall(r"(?m)^progress: (.*)$", log.read_text(errors="replace"))
                    if found and found[-1] != shown:
                        shown = found[-1]
                        progress(f"{name}: {shown}")
    finally:
        RUNNING.remove(name)
    text = log.read_text(errors="replace")
    if code != 0:
        raise BenchFailure(f"ngspice exited with {code} on {name}; see {log}")

    # ngspice can abort a transient and still exit with 0
    if bad := ABORTS.search(text):
        raise BenchFailure(f"ngspice printed '{bad[0].strip()}' in {log}")
    reached = [float(value) for value in re.findall(r"(?m)^final_time\s*=\s*(\S+)", text)]
    if not reached or reached[-1] < stop * 0.999:
        raise BenchFailure(f"the transient of {name} did not reach {stop * 1e9:g} ns; see {log}")
    found = statistics(text, log)
    found["seconds"] = usage.ru_utime + usage.ru_stime
    STATISTICS[str(log.relative_to(setting("DIR")).with_suffix(""))] = found
    return text


def statistics(text, log):
    """Time points and Newton iterations of a transient, from ngspice's rusage lines."""
    found = {}
    for key, label in STATISTIC_LABELS.items():
        values = re.findall(rf"(?m)^{label}\s*=\s*(\S+)", text)
        if not values:
            raise BenchFailure(f"ngspice printed no '{label}' in {log}")
        found[key] = float(values[-1])
    return found


def report_statistics():
    for name, found in STATISTICS.items():
        print(f"note: ngspice {name}: {found['points']:.0f} time points ({found['rejected']:.0f} rejected), "
              f"{found['iterations']:.0f} Newton iterations, {found['seconds'] / 60:.1f} CPU minutes")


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

    def __init__(self, folder, standins, fitted=None, phase=False):
        self.folder = folder
        self.standins = list(standins)
        self.phase = phase
        if phase and sorted(standins) != sorted(PHASE_STANDINS):
            raise BenchFailure(f"the phase-model stand-ins of {', '.join(PHASE_STANDINS)} pass the ring's phase "
                               f"between them, so they stand in together and alone")
        folder.mkdir(parents=True, exist_ok=True)
        text = Path(setting("NETLIST")).read_text()
        for block in self.standins:
            standin = (ROOT / "benches" / ("phase" if phase else "behavioural") / f"{block}.sp").read_text()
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
                      control(10e-12, [f"wrdata {name}.txt all"], FREQUENCY_CEILING)])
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


def control(stop, saves, ceiling, uic=False):
    return "\n".join([
        f".tran {ceiling:.3g} {stop:.6e} 0 {ceiling:.3g}" + " uic" * uic,
        ".control",
        "set num_threads=1",
        f"set xtrtol={XTRTOL}",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "let final_time = time[length(time) - 1]",
        "print final_time",
        "rusage traniter tranpoints rejected",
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
        control(stop, [], FREQUENCY_CEILING, uic=True),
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
        control(stop, [f"wrdata {name}_wave.txt v(clk_out) v(xana.div) v(xana.vreg)"], PHASE_CEILING, uic=True),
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


def staircase(dwell=2e-9, carry_dwell=8e-9):
    """Start of each code's step in the DAC sweep, and the end of the sweep."""
    starts, moment = [], 0.0
    for code in range(1024):
        starts.append(moment)
        moment += carry_dwell if code and code % 8 == 0 else dwell
    return starts, moment


class FitBench(blocks.Bench):
    """The model bench's block runs, with a DAC staircase that waits out the reference transients at carries.

    After the major carry at code 512 vset is still 4.4 mV high 2 ns later and within 0.05 mV after 8 ns
    (tt), so a plain 2 ns staircase puts code 512 about 17 LSB high and bends the tuning curve between
    the tuning codes. Every code that ends a carry of three or more bits is held for 8 ns.
    """

    def dac_sweep(self):
        edge = 50e-12
        starts, stop = staircase()
        lines = self.start("dac sweep over every code, held longer after carries")
        lines.append(fit.instance(self.netlist, "xdac", "dac", {**{f"d{k}": f"d{k}" for k in range(10)},
                                                                "vset": "vset", "vdd": "vdd", "vss": "0"}))
        lines.append("* input of the regulator")
        lines.append("cregulator vset 0 1f")
        for k in range(10):
            points, level = ["0 0"], 0
            for code in range(1, 1024):
                bit = (code >> k) & 1
                if bit != level:
                    points += [f"{starts[code]:.6e} {{{level}*vdd}}", f"{starts[code] + edge:.6e} {{{bit}*vdd}}"]
                    level = bit
            lines += [f"vd{k} d{k}_source 0 pwl({' '.join(points)})", f"rd{k} d{k}_source d{k} {blocks.DRIVER}"]
        lines += self.dac_start()
        ends = starts[1:] + [stop]
        measures = [f".meas tran vset{code} find v(vset) at={ends[code] - 20e-12:.6e}" for code in range(1024)]
        text = self.run("dac", lines + self.tran(stop, 50e-12, measures), stop)
        values = [fit.measured(text, f"vset{code}") for code in range(1024)]
        if values[-1] <= values[0]:
            raise fit.FitFailure("vset does not rise from code 0 to code 1023")
        return values


def rail_load(curves, band, code):
    """The stand-in ring's rail current: a line through the band's two tuning points around the code.

    Each tuning point gives the mean current of the transistor ring and output buffer through an ammeter
    on their rail. Past the ends of the tuning codes the line runs through the nearest two points.
    """
    k = min(max(1, sum(point <= code for point in TUNING_CODES)), len(TUNING_CODES) - 1)
    low, high = curves[band, TUNING_CODES[k - 1]], curves[band, TUNING_CODES[k]]
    swing = high["rail"] - low["rail"]
    if swing < 1e-3:
        raise BenchFailure(f"the tuning points of band {band} around code {code} lie {swing * 1e3:.2f} mV apart "
                           f"on the rail")
    if not (low["current"] > 0 and high["current"] > 0):
        raise BenchFailure(f"the ring of band {band} draws no current at its tuning points around code {code}")
    return {"ring_iload": low["current"], "ring_vload": low["rail"],
            "ring_gload": (high["current"] - low["current"]) / swing}


def block_fits(folder, corner):
    """The model bench's block runs on transistors at this corner, the fit file they give,
    and the tuning points (frequency, rail and ring current by band and code).

    The divider runs in mode 16 alone, because the cold start at N = 16 reads no other count.
    """
    bench = FitBench(folder, setting("HEADER"), Path(setting("NETLIST")).read_text())
    pool = ThreadPoolExecutor(FIT_WORKERS.get(corner, 2))
    try:
        dac = pool.submit(bench.dac_sweep)
        regulator = pool.submit(bench.regulator_steps)
        tuning = {(band, code): pool.submit(bench.tuning_point, band, code) for band in range(blocks.BANDS)
                  for code in TUNING_CODES}
        gro = pool.submit(bench.gro_step)
        gate = pool.submit(bench.gate_delays)
        curves = {key: job.result() for key, job in tuning.items()}
        locked = blocks.locked_point(curves, N * FREF)
        count, divider_delay, counts = bench.divider(N, locked[2])
        vset = dac.result()
        pole, fall, _ = regulator.result()
        step = gro.result()
        delays = gate.result()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    values = {
        "corner": corner,
        "vdd_v": bench.vdd,
        "fref_hz": FREF,
        "gro_step_s": step,
        "gate_delay_s": [sum(delays[k][0] for k in delays) / len(delays), sum(delays[k][1] for k in delays) / len(delays)],
        "divider_delay_s": divider_delay,
        "divider_counts": [12, 14, count],
        "tuning_codes": list(TUNING_CODES),
        **{f"tuning_band_{band}": [curves[band, code]["frequency"] for code in TUNING_CODES]
           for band in range(blocks.BANDS)},
        "rail_v": [sum(curves[band, code]["rail"] for band in range(blocks.BANDS)) / blocks.BANDS
                   for code in TUNING_CODES],
        "dac_vset_v": vset,
        "regulator_pole_hz": pole,
        "regulator_fall_v_per_s": fall,
        **NOISE_PLACEHOLDERS,
    }
    header = [f"block fits at {corner} from the loop bench, every block on transistors (schematic)",
              "written by benches/loop.py through the block runs of benches/model.py; the divider ran in mode 16 "
              "alone, so the counts of modes 12 and 14 are nominal",
              "the noise keys are placeholders, not fits: the cold start and the step run have noise off"]
    path = folder / "fit.txt"
    path.write_text(fit.fit_file(values, header))
    print(f"note: block fits: divider mode {N} counts {' '.join(map(str, counts))}, raw step {step * 1e12:.2f} ps, "
          f"model bench's own locked point band {locked[0]} code {locked[1]}")
    return path, step, curves


def rovic_model(folder, name, arguments):
    output = tool(folder, "rovic_model", arguments, f"{name}.out")
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", output))


def cold_start(folder, fits):
    """Band, code and GAINMUL where the model's cold start locks, with the Verilated logic on the fitted blocks."""
    found = rovic_model(folder, "model_cold", ["cold", "--fit", str(fits), "--n", str(N), "--noise", "0"])
    if found.get("lock") != "1":
        raise BenchFailure("the model's cold start did not lock")
    try:
        band, code, gainmul = (int(found[key]) for key in ("band", "code", "gainmul"))
    except (KeyError, ValueError):
        raise BenchFailure("the model's cold start printed no whole band, code and gainmul") from None
    if not CODE_RANGE[0] <= code <= CODE_RANGE[1]:
        print(f"note: the cold start locked at code {code}, outside {CODE_RANGE[0]} to {CODE_RANGE[1]}")
    try:
        residual = float(found["residual_ppm"])
    except (KeyError, ValueError):
        raise BenchFailure("the model's cold start printed no residual_ppm") from None
    print(f"note: model cold start locked in {found.get('lock_time_us', '?')} us at band {band}, code {code}, "
          f"GAINMUL {gainmul}, residual {residual:g} ppm in the model")
    return band, code, gainmul, residual


def matched_code(fits, band, code, model_ppm, frequency):
    """Code at which the model's ring runs at a measured frequency, from the fitted band's local slope."""
    values = dict(re.findall(r"(?m)^(\w+) = (.+)$", fits.read_text()))
    codes = [float(x) for x in values["tuning_codes"].split()]
    curve = [float(x) for x in values[f"tuning_band_{band}"].split()]
    k = min(max(1, sum(point <= code for point in codes)), len(codes) - 1)
    slope = (curve[k] - curve[k - 1]) / (codes[k] - codes[k - 1])
    if slope <= 0:
        raise BenchFailure(f"the fitted band {band} does not rise with the code near {code}")
    return round(code + (frequency - N * FREF * (1 + model_ppm * 1e-6)) / slope)


def agreement(folder, fits, band, code, gainmul, trace, name="model_step", start_hz=None, late=LATE_STEPS):
    """The model's response from a start late raw steps late against a transistor or settling trace, cycle by
    cycle, as a share of the nominal 12-step start, and the model's own figures."""
    rows = [line.split(",") for line in (folder / trace).read_text().splitlines()[1:] if line.strip()]
    paired = [k for k, row in enumerate(rows) if row[1] != "nan"]
    if not paired:
        raise BenchFailure(f"{trace} holds no paired cycle")
    cycles = paired[-1] - paired[0] + 1
    arguments = ["step", "--fit", str(fits), "--n", str(N), "--band", str(band), "--code", str(code), "--gainmul",
                 str(gainmul), "--late-steps", f"{late:g}", "--cycles", str(cycles), "--csv", f"{name}.csv"]
    if start_hz:
        arguments += ["--start-hz", f"{start_hz:.3f}"]
    model = rovic_model(folder, name, arguments)
    output = tool(folder, "loop_agreement", ["--model", f"{name}.csv", "--trace", trace, "--start-steps",
                                             f"{LATE_STEPS:g}", "--fref-mhz", f"{FREF / 1e6:g}"],
                  f"loop_agreement_{name}.out")
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", output)), model


WAVE_COLUMNS = ["v(ref)", "v(xana.div)", "v(clk_out)", *(f"v(d{k})" for k in range(10)), "v(xana.vset)",
                "v(xana.vreg)", "i(vsupply)", "v(vdd)", "v(lock)", "v(en)", "v(xana.strobe)", "v(sign)", "v(swap)",
                *(f"v(p{k})" for k in range(7)), *(f"v(c{k})" for k in range(4))]


def closed_loop(cells, name, band, code, gainmul, step, preset, late, stop):
    """The whole loop from track mode, with the second gate late raw steps late."""
    progress(f"{name}: closed loop to {stop * 1e9:g} ns started, "
             f"{'stand-ins for ' + ', '.join(cells.standins) if cells.standins else 'every block on transistors'}")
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
        # only the written vectors are kept, which gives the same rows in less time than keeping every node
        ".save " + " ".join("vsupply#branch" if column == "i(vsupply)" else column for column in WAVE_COLUMNS),
        f".option chgtol={loop_chgtol():.3g}",
        control(stop, [f"wrdata {name}.txt " + " ".join(WAVE_COLUMNS)], PHASE_CEILING, uic=True),
    ])
    cells.ngspice(name, deck, stop)


def header_chgtol(header):
    """The chgtol that the header's own includes set, the last one when several do."""
    found = []
    for path in re.findall(r'(?m)^\.include\s+"?([^"\s]+)"?', Path(header).read_text()):
        if Path(path).is_file():
            found += re.findall(r"(?mi)^\.options?\b.*\bchgtol=(\S+)", Path(path).read_text())
    if not found:
        raise BenchFailure(f"{header} includes no chgtol setting")
    return float(found[-1])


def loop_chgtol():
    return LOOP_CHGTOL_FACTOR * header_chgtol(setting("HEADER"))


def measure(cells, name, step, late, stop, trace):
    """Figures of one closed-loop run from its waveform, as a dict, and the tool's notes.

    The spur and the count come from the last SPUR_CYCLES reference cycles of the run.
    """
    window = stop - (SPUR_CYCLES + 0.6) / FREF
    arguments = [
        "--wave", f"{name}.txt", "--step-ps", f"{step * 1e12:.4f}", "--setpoint", str(SETPOINT), "--n", str(N),
        "--fref-mhz", f"{FREF / 1e6:g}", "--vdd", setting("VDD"), "--window", str(SETTLE_WINDOW),
        "--min-cycles", str(SETTLE_CYCLES), "--ref", "v(ref)", "--div", "v(xana.div)", "--osc", "v(clk_out)",
        "--code-prefix", "v(d", "--supply", "i(vsupply)", "--supply-pin", "v(vdd)",
        "--begin-ns", f"{(FIRST_REF + 1e-9) * 1e9:g}", "--start-steps", f"{late:g}",
        "--start-tolerance", f"{START_TOLERANCE:g}", "--spur-cycles", str(SPUR_CYCLES),
        "--spur-begin-ns", f"{window * 1e9:.4f}", "--count-begin-ns", f"{window * 1e9:.4f}",
        "--lock-flag", LOCK_FLAG, "--trace", trace]
    output = tool(cells.folder, "loop_measure", arguments, f"loop_measure_{name}.out")

    figures, notes = {}, []
    for line in output.splitlines():
        if match := re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line):
            figures[match[1]] = match[2]
        elif line.strip():
            notes.append(line[5:].strip() if line.startswith("note:") else line.strip())

    # a spur whose numerical floor is not far enough under the limit is left out
    if "ref_spur_dbc" in figures:
        floor = float(figures["ref_spur_floor_dbc"])
        if floor > SPUR_LIMIT - FLOOR_MARGIN:
            del figures["ref_spur_dbc"]
            notes.append(f"ref_spur_dbc left out because its numerical floor of {floor:g} dBc at this step lies "
                         f"less than {FLOOR_MARGIN} dB under {SPUR_LIMIT} dBc")
    return figures, notes


def standin_run(folder, name, standins, fitted, band, code, gainmul, step, stop, phase=False):
    """The closed loop from 12 raw steps late with the ring fitted to the transistor runs at this corner.

    Its rail at the preset is taken from a first run of the stand-ins, where the regulator's offset is the
    stand-ins' own, and a second run gives the edge times from which the start is set 12 raw steps late.
    In the settling run the ring, buffer, divider, reference buffer, gate and GRO stand in; in the phase-model
    run only the ring, buffer and divider (phase=True), and the rest stays on transistors.
    """
    unloaded = oscillator(Cells(folder, standins, fitted, phase), "fit_rail", band, code)
    fitted = {**fitted, "ring_vmid": unloaded["vreg"]}
    cells = Cells(folder, standins, fitted, phase)
    check = oscillator(cells, "fit_check", band, code)
    closed_loop(cells, name, band, code, gainmul, step, check, LATE_STEPS, stop)
    return cells, fitted, check


def ring_fit(preset, nearer, load):
    """The stand-in ring from the two transistor oscillator runs around the preset code.

    It draws the rail current of the transistor ring and output buffer (load, from rail_load), which sets the
    regulator's pole and falling slew as in the block fits; without it the rail rose with a pole near 14 MHz
    against the fitted 57 MHz and fell at 0.1 mV/ns against 2.9 at ss_hot.
    """
    swing = preset["vreg"] - nearer["vreg"]
    if abs(swing) < 1e-3:
        raise BenchFailure(f"the fit points lie {swing * 1e3:.2f} mV apart on the rail")
    return {"ring_f0": preset["frequency"], "ring_kvco": (preset["frequency"] - nearer["frequency"]) / swing,
            "ring_vmid": preset["vreg"], "ring_band_ratio": 1, **load}


def report(figures, notes, names, prefix, run):
    for name in names:
        if name in figures:
            print(f"{prefix}{name} = {figures[name]}")
    for note in notes:
        print(f"note: {run}: {note}")


def exact_start(folder, fits, band, code, gainmul, start, figures, trace, prefix, run):
    """The row's comparison: the model starts at the run's own start, its ring scaled to the frequency the run
    starts at (start, an oscillator run at the preset code) and its divider as many raw steps late as the run's
    first measured phase error. The model's own preset error, which the scaling takes out, is printed beside it."""
    if "initial_error_steps" not in figures:
        raise BenchFailure(f"the {run} gives no first phase error, so the model has no exact start")
    late = float(figures["initial_error_steps"])
    compared, model = agreement(folder, fits, band, code, gainmul, trace, "model_step_exact", start["frequency"],
                                late)
    if "preset_error_ppm" not in model:
        raise BenchFailure("the model's step run printed no preset_error_ppm")
    report(compared, [], compared, prefix, run)
    print(f"{prefix}model_preset_error_ppm = {model['preset_error_ppm']}")
    print(f"note: step_error_pct compares the model's step run with the {run}, cycle by cycle, with the model's "
          f"ring scaled to the {start['frequency'] / 1e9:.6f} GHz of that run's start at code {code} and its "
          f"divider {late:g} raw steps late, as the run's first phase error; model_preset_error_ppm is the "
          f"fitted ring's own error at that code, which the scaling takes out")


def matched(folder, fits, band, code, gainmul, model_ppm, preset, trace, prefix, run):
    """The earlier comparison, not the row: the model moved to the code where its fitted ring runs at the
    start's frequency, from the nominal 12-step start."""
    moved = matched_code(fits, band, code, model_ppm, preset["frequency"])
    compared, _ = agreement(folder, fits, band, moved, gainmul, trace, "model_step_matched")
    print(f"{prefix}matched_code_step_error_pct = {compared['step_error_pct']}")
    print(f"note: matched_code_step_error_pct runs the model at code {moved} in place of the preset code {code}, "
          f"where its fitted ring runs at the {preset['frequency'] / 1e9:.5f} GHz of the start, from "
          f"{LATE_STEPS} raw steps late, and is not the row")


def from_preset(folder, fits, band, code, gainmul, trace, prefix):
    """The same comparison with the model's ring unscaled, which adds the model's own preset error."""
    compared, _ = agreement(folder, fits, band, code, gainmul, trace)
    print(f"{prefix}preset_step_error_pct = {compared['step_error_pct']}")
    print(f"note: preset_step_error_pct runs the model at the preset code {code} with its fitted ring unscaled, "
          f"where it starts without the residual of the transistor preset (preset_error_ppm), and is not the row")


class Clock:
    """Wall and CPU minutes of each part of the bench; CPU counts the finished ngspice and tool processes."""

    def __init__(self):
        self.parts = []
        self.wall = time.time()
        self.cpu = self.used()

    @staticmethod
    def used():
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return children.ru_utime + children.ru_stime

    def lap(self, part):
        wall, cpu = time.time(), self.used()
        self.parts.append((part, (wall - self.wall) / 60, (cpu - self.cpu) / 60))
        self.wall, self.cpu = wall, cpu
        progress(f"{part.replace('_', ' ')} done in {self.parts[-1][1]:.1f} minutes")

    def report(self):
        for part, wall, cpu in self.parts:
            print(f"minutes_{part} = {wall:.1f}")
            print(f"cpu_minutes_{part} = {cpu:.1f}")
        print(f"minutes_total = {sum(wall for _, wall, _ in self.parts):.1f}")
        print(f"cpu_minutes_total = {sum(cpu for _, _, cpu in self.parts):.1f}")


def spread_code(code):
    """Second code of the behavioural ring's slope, toward mid-code."""
    return code + SLOPE_SPAN if code < 512 else code - SLOPE_SPAN


def main():
    standins = [block for block in os.environ.get("ROVIC_STANDIN", "").replace(",", " ").split() if block]
    if standins == ["all"]:
        standins = BLOCKS
    if unknown := set(standins) - set(BLOCKS):
        raise BenchFailure(f"no stand-in for {', '.join(sorted(unknown))}")
    folder = Path(setting("DIR"))
    corner = setting("CORNER")
    for path in [TOOLS / "loop_measure", TOOLS / "rovic_model", TOOLS / "loop_agreement", *LOGIC]:
        if not path.exists():
            raise BenchFailure(f"{path.relative_to(ROOT)} is missing; run make first")
    clock = Clock()
    progress(f"loop bench at {corner}: block fits started")

    # preset from the model's cold start on blocks fitted here
    fits, step, curves = block_fits(folder / "fits", corner)
    print(f"fit_gro_step_ps = {step * 1e12:.3f}")
    band, code, gainmul, model_ppm = cold_start(folder, fits)
    print(f"preset_band = {band}")
    print(f"preset_code = {code}")
    print(f"preset_gainmul = {gainmul}")
    print(f"note: block fits: {fit.SHARING['simulated']} runs simulated here and {fit.SHARING['taken']} taken from the "
          f"model bench's identical runs")
    clock.lap("block_fits")

    cells = Cells(folder, standins)
    if "gro_tdc" in standins:
        step = raw_step(cells)
    split = corner in SPLIT_CORNERS and not standins
    if split:
        preset, nearer = parallel(lambda: oscillator(cells, f"dco_{band}_{code}", band, code),
                                  lambda: oscillator(cells, f"dco_{band}_{spread_code(code)}", band, spread_code(code)))
    else:
        preset = oscillator(cells, f"dco_{band}_{code}", band, code)
    print(f"preset_error_ppm = {(preset['frequency'] / (N * FREF) - 1) * 1e6:.1f}")
    print(f"note: preset_error_ppm from the oscillator and divider on transistors at band {band}, code {code}: "
          f"{preset['frequency'] / 1e9:.5f} GHz against {N * FREF / 1e9:g} GHz")
    clock.lap("preset_oscillator")

    # figures of a run with stand-ins are renamed so that no row of the specification reads them
    prefix = "behavioural_" if standins else ""
    blocks_used = f"stand-ins for {', '.join(standins)}" if standins else "every block on transistors"
    if not split:
        closed_loop(cells, "loop", band, code, gainmul, step, preset, LATE_STEPS, WHOLE_STOP)
        clock.lap("closed_loop")
        figures, notes = measure(cells, "loop", step, LATE_STEPS, WHOLE_STOP, "lock_trace.csv")
        (folder / "lock_trace.txt").write_text(f"closed loop at {corner}, {blocks_used}\n")
        run = f"closed loop from {LATE_STEPS} raw steps late, {blocks_used}, {WHOLE_STOP * 1e9:g} ns"
        report(figures, notes, figures, prefix, run)
        exact_start(folder, fits, band, code, gainmul, preset, figures, "lock_trace.csv", prefix, run)
        matched(folder, fits, band, code, gainmul, model_ppm, preset, "lock_trace.csv", prefix, run)
        from_preset(folder, fits, band, code, gainmul, "lock_trace.csv", prefix)
        clock.lap("model_agreement")
    else:
        load = rail_load(curves, band, code)
        ring = ring_fit(preset, nearer, load)
        in_lock_stop = FIRST_REF + (IN_LOCK_CYCLES + 1) / FREF
        (settle_cells, fitted, check), _ = parallel(
            lambda: standin_run(folder / "settle", "settle", PHASE_STANDINS, ring, band, code, gainmul, step,
                                SETTLE_STOP, phase=True),
            lambda: closed_loop(cells, "in_lock", band, code, gainmul, step, preset, IN_LOCK_STEPS, in_lock_stop))
        clock.lap("settling_and_in_lock_runs")
        settled, settle_notes = measure(settle_cells, "settle", step, LATE_STEPS, SETTLE_STOP, "lock_trace.csv")
        locked, lock_notes = measure(cells, "in_lock", step, IN_LOCK_STEPS, in_lock_stop, "in_lock_trace.csv")
        (settle_cells.folder / "lock_trace.txt").write_text(
            f"settling run at {corner}, phase model for {', '.join(PHASE_STANDINS)}\n")
        (folder / "in_lock_trace.txt").write_text(f"run in lock at {corner}, every block on transistors\n")

        settle_run = (f"settling run from {LATE_STEPS} raw steps late to {SETTLE_STOP * 1e9:g} ns with a phase model "
                      f"for {', '.join(PHASE_STANDINS)} fitted at {corner} and every other block on transistors")
        lock_run = (f"run in lock from {IN_LOCK_STEPS} raw steps late to {in_lock_stop * 1e9:g} ns with every block "
                    f"on transistors")
        report(settled, settle_notes, ["settle_ns", "initial_error_steps"], "", settle_run)
        for name in ("lock_ns", "ref_spur_dbc", "count_error", "correction_sign"):
            if name in settled:
                print(f"settling_run_{name} = {settled[name]}")
        lock_names = [name for name in locked if name not in ("lock_ns", "settle_ns", "initial_error_steps")]
        report(locked, lock_notes, lock_names, "", lock_run)
        for name in ("lock_ns", "settle_ns", "initial_error_steps"):
            if name in locked:
                print(f"in_lock_{name} = {locked[name]}")
        exact_start(settle_cells.folder, fits, band, code, gainmul, check, settled, "lock_trace.csv", "", settle_run)
        matched(settle_cells.folder, fits, band, code, gainmul, model_ppm, check, "lock_trace.csv", "", settle_run)
        from_preset(settle_cells.folder, fits, band, code, gainmul, "lock_trace.csv", "")
        print(f"note: settle_ns and step_error_pct come from the {settle_run}; count_error, correction_sign, "
              f"ref_spur_dbc and the supply figures from the {lock_run}, the count and the spur over its last "
              f"{SPUR_CYCLES} reference cycles")
        print(f"note: fitted ring {fitted['ring_f0'] / 1e9:.4f} GHz at {fitted['ring_vmid']:.4f} V on the rail, "
              f"{fitted['ring_kvco'] / 1e9:.3f} GHz/V, rail current {fitted['ring_iload'] * 1e6:.1f} uA at "
              f"{fitted['ring_vload']:.4f} V and {fitted['ring_gload'] * 1e3:.3f} mA/V, divider delay "
              f"{preset['div_delay'] * 1e12:.1f} ps; phase-model oscillator at the preset "
              f"{check['frequency'] / 1e9:.4f} GHz against {preset['frequency'] / 1e9:.4f} GHz on transistors")
        clock.lap("model_agreement")

    print(f"note: raw step {step * 1e12:.2f} ps, {len(standins)} stand-ins ({' '.join(standins) or 'none'}), "
          f"supply {SUPPLY_L * 1e9:g} nH and {SUPPLY_R:g} ohm, preset from the model's cold start at {corner}")
    report_statistics()
    clock.report()
    return 0


if __name__ == "__main__":
    cpu.report_at_exit("loop")
    try:
        sys.exit(main())
    except (BenchFailure, fit.FitFailure) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
