#!/usr/bin/env python3
import concurrent.futures
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cpu  # noqa: E402
import dco_dac  # noqa: E402
import fit  # noqa: E402
from fit import FitFailure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build/model/rovic_model"

FREF = 250e6
MODES = (12, 14, 16)
BANDS = 16
TUNING_CODES = (64, 256, 512, 767, 960)
PHASE_NOISE_FREQUENCY = 3.5e9
REF_FLOOR_DBC_HZ = -150
WORKERS = 2

# logic pins are driven through the output resistance of a logic cell
DRIVER = "{2k*rscale}"
# the slowest band runs near 1.4 GHz at ss_hot, and three periods must follow the settling time
TUNING_STOP = 6e-9
SETTLE = 1e-9
# the regulator run keeps a 5 ps ceiling, because with none the step grows while the rail settles and
# Newton fails at the dac's bias node (xdac.vbn near 9 ns at tt)
CEILING = 5e-12

# step ceilings in steps a ring cycle
STEPS_FREQUENCY = 50
STEPS_PHASE = 200
# band 0 at code 960 runs near 8 GHz at ff_cold, and the bank's fixed load sets the fall with the band code
FASTEST_HZ = 9e9
BANK_FIXED_UNITS = 9.0
# the fastest gro cycle is 14 raw steps of 18 ps
GRO_FASTEST_HZ = 1 / (14 * 18e-12)

# regulator steps: small step up for the pole, then the gain trim's 96-code step down
STEP_CODE = 512
STEP_UP = 32
STEP_DOWN = 96
STEP_TIMES = (12e-9, 30e-9, 72e-9)

# impulse sensitivity: kicks of 1 fC, seven cycles apart, spread over the cycle
# 1 fC moves a ring node by about 7% of its swing; at tt, kicks of 0.5 fC gave the same phase
# noise within 0.02 dB, so the response is still linear
KICK_CHARGE = 1e-15
KICK_WIDTH = 4e-12
KICK_SPACING = 7
KICKS = 36
NOISE_PHASES = 24
NOISE_FREQUENCY = 1e6

RAIL_NOISE_LOW = 1e4
RAIL_NOISE_HIGH = 1e7


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise FitFailure(f"SIGNOFF_{name} is not set; run this bench through signoff")
    return value


class Bench:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.vdd = float(setting("VDD"))

    def start(self, title):
        return [title, f".include {self.header}", f".include {setting('NETLIST')}", ".option method=trap",
                "vsupply vdd 0 {vdd}"]

    @staticmethod
    def pins(values):
        """Logic pins through a driver's resistance, each at a level or stepping through (time, level) pairs."""
        lines = []
        for pin, value in values.items():
            if isinstance(value, list):
                points, previous = ["0 {%d*vdd}" % value[0][1]], value[0][1]
                for moment, level in value[1:]:
                    if level != previous:
                        points += [f"{moment:.6e} {{{previous}*vdd}}", f"{moment + 10e-12:.6e} {{{level}*vdd}}"]
                        previous = level
                lines.append(f"v{pin} {pin}_source 0 pwl({' '.join(points)})")
            else:
                lines.append(f"v{pin} {pin}_source 0 {{{value}*vdd}}")
            lines.append(f"r{pin} {pin}_source {pin} {DRIVER}")
        return lines

    def dac_start(self):
        """The reference followers need a start near their levels, where the DAC still has them."""
        nets = set(re.findall(r"\S+", fit.body(self.netlist, "dac")))
        if {"vh", "vl"} <= nets:
            return [".nodeset v(xdac.vh)={0.6*vdd/0.7} v(xdac.vl)={0.35*vdd/0.7}"]
        return []

    def oscillator(self, band, code, vset=None):
        """DAC, regulator, ring and output buffer, the ring's rail through an ammeter; with vset, a source holds
        the DAC's output at that level in place of the DAC (held_level)."""
        dac = [f"vheld vset 0 {vset:.9g}"] if vset is not None else [
            fit.instance(self.netlist, "xdac", "dac", {**{f"d{k}": f"d{k}" for k in range(10)},
                                                       "vset": "vset", "vdd": "vdd", "vss": "0"})]
        return [
            *dac,
            fit.instance(self.netlist, "xregulator", "regulator", {"vset": "vset", "vreg": "vreg", "vdd": "vdd",
                                                                   "vss": "0"}),
            "vring vreg rail 0",
            fit.instance(self.netlist, "xring", "ring", {**{f"b{k}": f"b{k}" for k in range(4)}, "osc": "osc",
                                                         "vreg": "rail", "vss": "0"}),
            fit.instance(self.netlist, "xoutbuf", "outbuf", {"osc": "osc", "clk_out": "clk_out", "clk_div": "clk_div",
                                                             "restart": "restart", "vreg": "rail", "vdd": "vdd",
                                                             "vss": "0"}),
            "* fabric load and the divider's tspc clock input",
            "cfabric clk_out 0 20f",
            "cdivider clk_div 0 3f",
            *self.pins({"restart": 0}),
            *self.pins({f"b{k}": (band >> k) & 1 for k in range(4)}),
            *(self.dac_start() if vset is None else []),
        ]

    def code_pins(self, code):
        if isinstance(code, list):
            return self.pins({f"d{k}": [(moment, (value >> k) & 1) for moment, value in code] for k in range(10)})
        return self.pins({f"d{k}": (code >> k) & 1 for k in range(10)})

    def run(self, name, lines, stop=None):
        return fit.run_deck(self.folder / name, name, "\n".join(lines) + "\n", stop)

    @staticmethod
    def tran(stop, ceiling, measures=(), extra=(), uic=False):
        return [f".tran {ceiling:.3g} {stop:.6e} 0 {ceiling:.3g}" + " uic" * uic, *measures, ".control", "run",
                "let final_time = time[length(time) - 1]", "print final_time", *extra, "quit", ".endc", ".end"]

    def tuning_point(self, band, code):
        """Frequency and rail of one band at one code, from a kicked start."""
        expected = FASTEST_HZ * BANK_FIXED_UNITS / (BANK_FIXED_UNITS + band)
        stop = TUNING_STOP
        vset = self.held_level(band, code)
        for _attempt in range(4):
            found = self.tuning_run(band, code, vset, 1 / (STEPS_FREQUENCY * expected), stop)
            if found is None:
                stop *= 2
            elif found["frequency"] > expected:
                expected = 1.2 * found["frequency"]
            else:
                return found
        raise FitFailure(f"band {band} code {code} gave no frequency within {stop * 1e9:g} ns at 50 steps a cycle")

    def held_level(self, band, code):
        """vset at the start of a tuning run, from the run's own starting operating point with the DAC on transistors.

        The DAC holds its code through a tuning run, and its reference filters (8 us) hold vset at this level for
        the run, so the tuning run takes the level through a source in place of the DAC, whose devices were five
        sixths of a tuning run's CPU time (the dco bench's tuning runs, Design failures, "Tuning runs spent their
        time in the held DAC").
        """
        name = f"level_{band}_{code}"
        lines = self.start(f"dac level at band {band} code {code}") + self.oscillator(band, code) + self.code_pins(code)
        lines += [".ic v(osc)=0", ".tran 1e-15 2e-15", ".control", "run", "print v(vset)[0]", "quit", ".endc", ".end"]
        text = self.run(name, lines)
        found = re.findall(r"(?m)^v\(vset\)\[0\]\s*=\s*(\S+)", text)
        if len(found) != 1:
            raise FitFailure(f"{name} printed no starting level of vset")
        return float(found[0])

    def tuning_run(self, band, code, vset, ceiling, stop):
        """One tuning run with vset held, or None when the ring is too slow for three periods after the settling
        time."""
        name = f"tune_{band}_{code}"
        lines = self.start(f"tuning point band {band} code {code}, vset held at {vset:.6f} V")
        lines += self.oscillator(band, code, vset) + self.code_pins(code)
        lines += [".ic v(osc)=0"]
        lines += self.tran(stop, ceiling, [
            f".meas tran first when v(clk_out)={{vdd/2}} rise=2 td={SETTLE:.3e}",
            f".meas tran last when v(clk_out)={{vdd/2}} rise=5 td={SETTLE:.3e}",
            f".meas tran rail avg v(rail) from={SETTLE:.3e} to={stop:.3e}",
            f".meas tran ring_current avg i(vring) from={SETTLE:.3e} to={stop:.3e}",
        ])
        try:
            text = self.run(name, lines, stop)
        except FitFailure:
            # the slow bands at ss, -40 C take more than 6 ns, so their run is made again twice as long
            log = self.folder / name / f"{name}.log"
            if log.exists() and re.search(r"measure\s+last\s+when.*out of interval", log.read_text(errors="replace")):
                return None
            raise
        first, last = fit.measured(text, "first"), fit.measured(text, "last")
        return {"frequency": 3 / (last - first), "rail": fit.measured(text, "rail"),
                "current": fit.measured(text, "ring_current")}

    def dac_sweep(self):
        """vset at every code from operating points, so no code step's glitch reaches the table."""
        try:
            vset, _ = dco_dac.sweep(self.folder, "dac", self.header, self.netlist, 0, self.vdd)
        except dco_dac.SweepFailure as failure:
            raise FitFailure(f"DAC sweep: {failure}") from None
        if vset[-1] <= vset[0]:
            raise FitFailure("vset does not rise from code 0 to code 1023")
        return vset

    def regulator_steps(self):
        """Pole from a small code step up, falling slew from a 96-code step down, ring running."""
        band = BANDS // 2
        up, down, stop = STEP_TIMES
        codes = [(0, STEP_CODE), (up, STEP_CODE + STEP_UP), (down, STEP_CODE + STEP_UP - STEP_DOWN)]
        lines = self.start("regulator steps") + self.oscillator(band, STEP_CODE) + self.code_pins(codes)
        lines += [".ic v(osc)=0"]
        width = down - up - 2e-9
        fractions = (0.1, 0.3, 0.5, 0.7, 0.9)
        extra = [
            f"meas tran before avg v(vreg) from={up - 4e-9:.4e} to={up:.4e}",
            f"meas tran after avg v(vreg) from={down - 6e-9:.4e} to={down:.4e}",
            f"meas tran area integ v(vreg) from={up:.4e} to={up + width:.4e}",
            f"meas tran settled avg v(vreg) from={stop - 6e-9:.4e} to={stop:.4e}",
        ]
        for index, fraction in enumerate(fractions):
            extra += [f"let level{index} = after - {fraction} * (after - settled)",
                      f"meas tran fall{index} when v(vreg)=$&level{index} fall=1 td={down:.4e}",
                      f"print level{index}"]
        text = self.run("regulator", lines + self.tran(stop, CEILING, extra=extra), stop)
        before, after, area, settled = (fit.measured(text, key) for key in ("before", "after", "area", "settled"))
        pole = fit.pole_from_area(before, after, area, width)
        levels = [fit.measured(text, f"level{index}") for index in range(len(fractions))]
        times = [fit.measured(text, f"fall{index}") for index in range(len(fractions))]
        if after - settled < 0.5 * (after - before) * STEP_DOWN / STEP_UP:
            raise FitFailure(f"the rail fell only {1e3 * (after - settled):.2f} mV after the step down")
        return pole, fit.fastest_slew(levels, times), {"step_up_mv": 1e3 * (after - before),
                                                       "step_down_mv": 1e3 * (after - settled)}

    def divider(self, n, rail):
        """Output buffer and divider clocked at N times the reference, the ring replaced by a source."""
        period = 1 / (n * FREF)
        edges = 17
        release = 1e-9
        stop = release + (edges + 0.5) * n * period
        lines = self.start(f"divider in mode {n}")
        lines += [
            "* the ring's output is close to a sine that stops just short of its rails, behind about its own",
            "* output resistance; a sine that touches a rail loses the time step in the squarer",
            f"vosc osc_source 0 sin({rail / 2:.5f} {0.47 * rail:.5f} {1 / period:.6e} 0.2n)",
            "rosc osc_source osc {500*rscale}",
            f"vrail rail 0 {rail:.5f}",
            fit.instance(self.netlist, "xoutbuf", "outbuf", {"osc": "osc", "clk_out": "clk_out", "clk_div": "clk_div",
                                                             "restart": "restart", "vreg": "rail", "vdd": "vdd",
                                                             "vss": "0"}),
            "cfabric clk_out 0 20f",
            fit.instance(self.netlist, "xdivider", "divider", {"clk": "clk_div", "s0": "s0", "s1": "s1",
                                                               "restart": "restart", "div": "div", "vdd": "vdd",
                                                               "vss": "0"}),
            "* gate input",
            "cgate div 0 1f",
            *self.pins({"s0": int(n == 14), "s1": int(n == 16), "restart": [(0, 1), (release, 0)]}),
        ]
        extra = [f"meas tran div{k} when v(div)={self.vdd / 2:.5f} rise={k} td={release:.4e}" for k in range(1, edges + 1)]
        extra += [f"let from = div{edges // 2} - {period:.6e}",
                 f"meas tran clock when v(clk_div)={self.vdd / 2:.5f} rise=1 td=$&from"]

        # the divider and restorer lose the time step at coarser steps, and trap needs damping here
        lines.append(".option xmu=0.4")
        text = self.run(f"divider_{n}", lines + self.tran(stop, 2e-12, extra=extra), stop)
        rises = [fit.measured(text, f"div{k}") for k in range(1, edges + 1)]
        counts = fit.cycle_counts(rises, period)
        delay = rises[edges // 2 - 1] - fit.measured(text, "clock")
        return fit.worst_count(counts, n), delay, counts

    def gro_step(self):
        """Raw step from the period of the free-running GRO, which is 14 steps."""
        stop = 5e-9
        if len(fit.ring_nodes(fit.body(self.netlist, "gro_tdc"), "ring0")) < 7:
            raise FitFailure("the GRO ring through ring0 has fewer than seven stages")
        lines = self.start("raw step of the gro") + [
            "ven en_source 0 pwl(0 0 0.5n 0 0.55n {vdd} 4.9n {vdd} 4.95n 0)",
            "ren en_source en 1k",
            "vstrobe strobe_source 0 pwl(0 {vdd} 0.45n {vdd} 0.5n 0)",
            "rstrobe strobe_source strobe 1k",
            fit.instance(self.netlist, "xtdc", "gro_tdc", {"en": "en", "strobe": "strobe", "vdd": "vdd", "vss": "0",
                                                           **{f"p{k}": f"p{k}" for k in range(7)},
                                                           **{f"c{k}": f"c{k}" for k in range(4)}}),
            ".ic " + " ".join(f"v(xtdc.ring{k})={{{'vdd' if k % 2 else 0}}}" for k in range(7)),
        ]
        ceiling = 1 / (STEPS_FREQUENCY * GRO_FASTEST_HZ)
        for _attempt in range(2):
            text = self.run("gro", lines + self.tran(stop, ceiling, [
                ".meas tran cycle_first when v(xtdc.ring0)={vdd/2} rise=2 td=0.6n",
                ".meas tran cycle_last when v(xtdc.ring0)={vdd/2} rise=6 td=0.6n",
            ], uic=True), stop)
            step = (fit.measured(text, "cycle_last") - fit.measured(text, "cycle_first")) / (4 * 14)
            if 14 * step >= STEPS_FREQUENCY * ceiling:
                return step
            ceiling = 14 * step / (1.2 * STEPS_FREQUENCY)
        raise FitFailure(f"the gro ran at a raw step of {step * 1e12:.2f} ps, faster than its step ceiling allows")

    def gate_delays(self):
        """Delay from each gate input pin to the en edge it causes, ref first, with swap low and high."""
        stop = 4.5e-9
        early, gates, gap = 0.15e-9, (1.5e-9, 3.5e-9), 0.3e-9

        def pulse(times, width, edge):
            points = ["0 0"]
            for moment in times:
                points += [f"{moment:.4e} 0", f"{moment + edge:.4e} {{vdd}}", f"{moment + width:.4e} {{vdd}}",
                           f"{moment + width + edge:.4e} 0"]
            return " ".join(points)

        lines = self.start("gate delays") + [
            f"vref ref_source 0 pwl({pulse([early, *gates], 0.2e-9, 150e-12)})",
            "rref ref_source ref_in 500",
            fit.instance(self.netlist, "xrefbuf", "refbuf", {"ref_in": "ref_in", "ref": "ref", "vdd": "vdd",
                                                             "vss": "0"}),
            "* divider output stage",
            f"vdiv div_source 0 pwl({pulse([early + 0.5e-9, *(moment + gap for moment in gates)], 0.2e-9, 30e-12)})",
            f"rdiv div_source div {DRIVER}",
            *self.pins({"swap": [(0, 0), (2.7e-9, 1)]}),
            fit.instance(self.netlist, "xgate", "gro_gate", {"ref": "ref", "div": "div", "swap": "swap", "en": "en",
                                                             "strobe": "strobe", "sign": "sign", "vdd": "vdd",
                                                             "vss": "0"}),
            fit.instance(self.netlist, "xtdc", "gro_tdc", {"en": "en", "strobe": "strobe", "vdd": "vdd", "vss": "0",
                                                           **{f"p{k}": f"p{k}" for k in range(7)},
                                                           **{f"c{k}": f"c{k}" for k in range(4)}}),
            "* sign into the logic",
            "csign sign 0 1f",
        ]
        lines += [".ic " + " ".join(f"v(xtdc.ring{k})={{{'vdd' if k % 2 else 0}}}" for k in range(7))]
        measures = []
        for index, moment in enumerate(gates):
            measures += [
                f".meas tran ref{index} when v(ref)={{vdd/2}} rise=1 td={moment:.4e}",
                f".meas tran div{index} when v(div)={{vdd/2}} rise=1 td={moment:.4e}",
                f".meas tran open{index} when v(en)={{vdd/2}} rise=1 td={moment:.4e}",
                f".meas tran close{index} when v(en)={{vdd/2}} fall=1 td={moment:.4e}",
            ]
        # with no ceiling Newton fails on ref_in at the first gate's edge
        text = self.run("gate", lines + self.tran(stop, 2e-12, measures, uic=True), stop)
        found = {}
        for index in range(len(gates)):
            ref, div, opened, closed = (fit.measured(text, f"{key}{index}") for key in ("ref", "div", "open", "close"))
            if not ref < opened < closed or closed < div:
                raise FitFailure(f"gate {index} did not open on ref and close on div")
            found[index] = (opened - ref, closed - div)
        return found

    def ring_paths(self):
        nodes = fit.ring_nodes(fit.body(self.netlist, "ring"), "osc")
        return {node: node if node == "osc" else f"xring.{node}" for node in nodes}

    def impulse_sensitivity(self, band, code, period, rail):
        """Timing shift per charge at each ring node from small kicks, and the node voltages over a cycle."""
        paths = self.ring_paths()
        nodes = list(paths)
        middle = f"{rail / 2:.5f}"
        start = 3e-9
        spacing = (KICK_SPACING + 1 / KICKS) * period
        kicks = [(nodes[index % len(nodes)], start + index * spacing) for index in range(KICKS)]
        stop = kicks[-1][1] + KICK_SPACING * period
        peak = 2 * KICK_CHARGE / KICK_WIDTH

        lines = self.start(f"impulse sensitivity at band {band} code {code}") + self.oscillator(band, code)
        lines += self.code_pins(code) + [".ic v(osc)=0", "* triangular kicks of charge into each ring node"]
        for node in nodes:
            points = ["0 0"]
            for target, moment in kicks:
                if target == node:
                    points += [f"{moment:.6e} 0", f"{moment + KICK_WIDTH / 2:.6e} {peak:.6e}",
                               f"{moment + KICK_WIDTH:.6e} 0"]
            lines.append(f"ikick_{node} 0 {paths[node]} pwl({' '.join(points)})")

        sample = 2e-9
        extra = [f"meas tran reference when v(osc)={middle} rise=1 td={sample - 1.5 * period:.6e}"]
        for j in range(NOISE_PHASES):
            moment = sample + j * period / NOISE_PHASES
            extra += [f"meas tran sample{j}_{node} find v({path}) at={moment:.6e}" for node, path in paths.items()]
        extra.append(f"meas tran held_rail avg v(rail) from={SETTLE:.3e} to={start:.3e}")
        for index, (_, moment) in enumerate(kicks):
            extra += [f"meas tran before{index} when v(osc)={middle} rise=1 td={moment - 4 * period:.6e}",
                      f"meas tran last_before{index} when v(osc)={middle} rise=3 td={moment - 4 * period:.6e}",
                      f"meas tran after{index} when v(osc)={middle} rise=1 td={moment + 3 * period:.6e}",
                      f"meas tran last_after{index} when v(osc)={middle} rise=3 td={moment + 3 * period:.6e}"]
        text = self.run("isf", lines + self.tran(stop, period / STEPS_PHASE, extra=extra), stop)

        isf = {node: ([], []) for node in nodes}
        periods = []
        for index, (node, moment) in enumerate(kicks):
            edges = [fit.measured(text, f"{key}{index}") for key in ("before", "last_before", "after", "last_after")]
            shift, measured_period = fit.kick_shift(*edges, cycles=2)
            phase = ((moment + KICK_WIDTH / 2 - edges[1]) / measured_period) % 1.0
            isf[node][0].append(phase)
            isf[node][1].append(shift / KICK_CHARGE)
            periods.append(measured_period)
        period = sum(periods) / len(periods)
        reference = fit.measured(text, "reference")
        samples = []
        for j in range(NOISE_PHASES):
            moment = sample + j * period / NOISE_PHASES
            samples.append((((moment - reference) / period) % 1.0,
                            {node: fit.measured(text, f"sample{j}_{node}") for node in nodes}))
        return isf, samples, period, fit.measured(text, "held_rail")

    def ring_noise(self, band, samples, rail):
        """Short-circuit noise currents of each ring node at bias points over the cycle."""
        paths = self.ring_paths()
        lines = self.start(f"ring noise at band {band}")
        lines += [f"vrail rail 0 {rail:.6f}",
                  fit.instance(self.netlist, "xring", "ring", {**{f"b{k}": f"b{k}" for k in range(4)}, "osc": "osc",
                                                               "vreg": "rail", "vss": "0"}),
                  *self.pins({f"b{k}": (band >> k) & 1 for k in range(4)}),
                  "* each node held through a noiseless 1 ohm, which carries the node's noise current"]
        for node, path in paths.items():
            lines += [f"vhold_{node} hold_{node} 0 dc {samples[0][1][node]:.6f} ac 1",
                      f"rsense_{node} hold_{node} {path} 1 noisy=0"]
        control = []
        for j, (_, voltages) in enumerate(samples):
            control += [f"alter vhold_{node} dc={voltages[node]:.6f}" for node in paths]
            for node, path in paths.items():
                control += [f"noise v(hold_{node},{path}) vhold_{node} lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g} 1",
                            "setplot noise1", f"echo point {j} node {node}", "print all", "destroy all"]
        lines += [".control", *control, "quit", ".endc", ".end"]
        text = self.run("ring_noise", lines)

        white = {node: ([], []) for node in paths}
        flicker = {}
        blocks = re.split(r"(?m)^point (\d+) node (\S+)\s*$", text)[1:]
        if len(blocks) != 3 * len(samples) * len(paths):
            raise FitFailure(f"ring noise printed {len(blocks) // 3} of {len(samples) * len(paths)} points")
        for j, node, block in zip(blocks[0::3], blocks[1::3], blocks[2::3]):
            phase = samples[int(j)][0]
            total = fit.measured(block, "onoise_spectrum") ** 2
            parts = {name: float(value) ** 2 for name, value in
                     re.findall(r'(?m)^"?onoise_(\S+?)_1overf"?\s*=\s*(\S+)', block)}
            if not parts:
                raise FitFailure("the ring noise printed no flicker contribution")
            white[node][0].append(phase)
            white[node][1].append(total - sum(parts.values()))
            for device, density in parts.items():
                entry = flicker.setdefault(f"{device}@{node}", (node, [], []))
                entry[1].append(phase)
                entry[2].append(density * NOISE_FREQUENCY)
        return white, flicker

    def rail_noise(self, code, load):
        """Noise density on vreg from the DAC, its references and the regulator, the ring as a resistor."""
        lines = self.start(f"rail noise at code {code}")
        lines[-1] = "vsupply vdd 0 dc {vdd} ac 1"
        lines += [
            fit.instance(self.netlist, "xdac", "dac", {**{f"d{k}": f"d{k}" for k in range(10)},
                                                       "vset": "vset", "vdd": "vdd", "vss": "0"}),
            fit.instance(self.netlist, "xregulator", "regulator", {"vset": "vset", "vreg": "vreg", "vdd": "vdd",
                                                                   "vss": "0"}),
            "* the running ring's mean current",
            f"rring vreg 0 {load:.4g}",
            *self.code_pins(code),
            *self.dac_start(),
            ".control",
            f"noise v(vreg) vsupply dec 10 {RAIL_NOISE_LOW / 10:g} {RAIL_NOISE_HIGH * 10:g}",
            "setplot noise1",
            "let low = onoise_spectrum[10]",
            "let low_frequency = frequency[10]",
            f"let high = onoise_spectrum[{10 + round(10 * math.log10(RAIL_NOISE_HIGH / RAIL_NOISE_LOW))}]",
            f"let high_frequency = frequency[{10 + round(10 * math.log10(RAIL_NOISE_HIGH / RAIL_NOISE_LOW))}]",
            "print low low_frequency high high_frequency",
            "quit", ".endc", ".end",
        ]
        text = self.run("rail_noise", lines)
        for key, frequency in (("low_frequency", RAIL_NOISE_LOW), ("high_frequency", RAIL_NOISE_HIGH)):
            if abs(fit.measured(text, key) / frequency - 1) > 1e-3:
                raise FitFailure(f"the rail noise point {key} is not at {frequency:g} Hz")
        return fit.white_and_corner(RAIL_NOISE_LOW, fit.measured(text, "low"), fit.measured(text, "high"))


def locked_point(curves, target):
    """Band and code for a frequency: the band whose interpolated code lies nearest mid-scale."""
    best = None
    for band in range(BANDS):
        frequencies = [curves[band, code]["frequency"] for code in TUNING_CODES]
        if not all(b > a for a, b in zip(frequencies, frequencies[1:])):
            raise FitFailure(f"band {band} does not rise with the code")
        if not frequencies[0] <= target <= frequencies[-1]:
            continue
        code = fit.interpolate(frequencies, list(TUNING_CODES), target)
        if best is None or abs(code - 512) < abs(best[1] - 512):
            best = (band, code)
    if best is None:
        raise FitFailure(f"no band reaches {target / 1e9:g} GHz between codes {TUNING_CODES[0]} and {TUNING_CODES[-1]}")
    band, code = best
    rails = [curves[band, code_]["rail"] for code_ in TUNING_CODES]
    currents = [curves[band, code_]["current"] for code_ in TUNING_CODES]
    return band, round(code), fit.interpolate(list(TUNING_CODES), rails, code), \
        fit.interpolate(list(TUNING_CODES), currents, code)


def model(folder, fits, mode, n, extra=()):
    done = subprocess.run([str(MODEL), mode, "--fit", str(fits), "--n", str(n), *extra], cwd=folder,
                          capture_output=True, text=True)
    (folder / f"model_{mode}_{n}.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FitFailure(f"rovic_model {mode} at N = {n} failed: {(done.stderr or done.stdout).strip()[:300]}")
    figures = dict(re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", done.stdout))
    return {key: float(value) for key, value in figures.items() if re.fullmatch(r"[-+.\deE]+|nan|inf", value)}


def figure(results, key, mode):
    if key not in results:
        raise FitFailure(f"rovic_model {mode} printed no {key}")
    return results[key]


def worst(rows, key, mode, pick=max):
    """The worst of one figure over the divider modes, with the mode it came from."""
    values = {n: figure(results, key, mode) for n, results in rows.items()}
    n = pick(values, key=lambda mode_n: values[mode_n])
    return values[n], n


def every_mode(folder, fits, mode, options=lambda n: []):
    """The model at each N; a mode that fails is reported and leaves its rows unprinted, so they fail."""
    results, failed = {}, []
    for n in MODES:
        try:
            results[n] = model(folder, fits, mode, n, options(n))
        except FitFailure as failure:
            print(f"note: {failure}")
            failed.append(n)
    return results, failed


def missing(keys, failed):
    print(f"note: {', '.join(keys)} not printed, because the model failed at N = {', '.join(map(str, failed))}")


def main():
    folder = Path(setting("DIR"))
    bench = Bench(folder, setting("HEADER"), Path(setting("NETLIST")).read_text())
    corner = setting("CORNER")
    clock = time.time()

    pool = concurrent.futures.ThreadPoolExecutor(WORKERS)
    try:
        dac = pool.submit(bench.dac_sweep)
        regulator = pool.submit(bench.regulator_steps)
        tuning = {(band, code): pool.submit(bench.tuning_point, band, code) for band in range(BANDS)
                  for code in TUNING_CODES}
        gro = pool.submit(bench.gro_step)
        gate = pool.submit(bench.gate_delays)
        curves = {key: job.result() for key, job in tuning.items()}
        locked = {n: locked_point(curves, n * FREF) for n in MODES}
        dividers = {n: pool.submit(bench.divider, n, locked[n][2]) for n in MODES}
        noise_band, noise_code, noise_rail, noise_current = locked_point(curves, PHASE_NOISE_FREQUENCY)
        rail = pool.submit(bench.rail_noise, noise_code, noise_rail / noise_current)
        target_period = 1 / fit.interpolate(TUNING_CODES, [curves[noise_band, code]["frequency"]
                                                            for code in TUNING_CODES], noise_code)
        isf, samples, period, held_rail = bench.impulse_sensitivity(noise_band, noise_code, target_period, noise_rail)
        white, flicker = bench.ring_noise(noise_band, samples, held_rail)
        ring_level, ring_corner = fit.phase_noise(isf, white, flicker, 1 / period)
        rail_white, rail_corner = rail.result()
        vset = dac.result()
        pole, fall, steps = regulator.result()
        step = gro.result()
        delays = gate.result()
        divided = {n: job.result() for n, job in dividers.items()}
    finally:
        # a failed run drops the runs still queued
        pool.shutdown(wait=True, cancel_futures=True)

    # phase noise of the 1/f^2 region scales with the square of the frequency
    ring_level += 20 * math.log10(PHASE_NOISE_FREQUENCY * period)
    values = {
        "corner": corner,
        "vdd_v": bench.vdd,
        "fref_hz": FREF,
        "gro_step_s": step,
        "gate_delay_s": [sum(delays[k][0] for k in delays) / len(delays), sum(delays[k][1] for k in delays) / len(delays)],
        "divider_delay_s": max(divided[n][1] for n in MODES),
        "divider_counts": [divided[n][0] for n in MODES],
        "tuning_codes": list(TUNING_CODES),
        **{f"tuning_band_{band}": [curves[band, code]["frequency"] for code in TUNING_CODES] for band in range(BANDS)},
        "rail_v": [sum(curves[band, code]["rail"] for band in range(BANDS)) / BANDS for code in TUNING_CODES],
        "dac_vset_v": vset,
        "regulator_pole_hz": pole,
        "regulator_fall_v_per_s": fall,
        "ring_pn_dbc_hz_at_1mhz": ring_level,
        "ring_flicker_corner_hz": ring_corner,
        "rail_noise_v_rthz": rail_white,
        "rail_flicker_corner_hz": rail_corner,
        "ref_floor_dbc_hz": REF_FLOOR_DBC_HZ,
    }
    header = [f"block fits at {corner} from the model bench, every block on transistors (schematic)",
              "written by benches/model.py; the phase and rail noise are estimates from simulated sensitivities "
              "and device noise"]
    fits = folder / "fit.txt"
    fits.write_text(fit.fit_file(values, header))

    spread = max(abs(divided[n][1] - divided[MODES[0]][1]) for n in MODES)
    if spread > 10e-12:
        raise FitFailure(f"the divider delay differs by {spread * 1e12:.1f} ps between modes")
    print_fits(values, curves, locked, divided, delays, steps, (noise_band, noise_code, 1 / period))
    print(f"note: fits took {(time.time() - clock) / 60:.1f} minutes; {fit.SHARING['simulated']} block runs "
          f"simulated here and {fit.SHARING['taken']} taken from the loop bench's identical runs")

    if not MODEL.exists():
        raise FitFailure(f"{MODEL.relative_to(ROOT)} is missing, so no model row can be printed; the fit file is "
                         f"{fits}")
    rows(folder, fits)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"note: fits and model took {(time.time() - clock) / 60:.1f} minutes, "
          f"{(children.ru_utime + children.ru_stime) / 60:.1f} CPU minutes in ngspice and the model")
    return 0


# codes on either side of the locked code over which the step spread is read, more than the dither's reach
DITHER_SPAN = 8


def dac_step_spread(fits, code, span):
    """Largest departure of a code step from the table's mean step within span codes of code, in LSB."""
    values = dict(re.findall(r"(?m)^(\w+) = (.+)$", Path(fits).read_text()))
    if "dac_vset_v" not in values:
        raise FitFailure(f"{fits} holds no DAC table")
    vset = [float(value) for value in values["dac_vset_v"].split()]
    lsb = (vset[-1] - vset[0]) / (len(vset) - 1)
    low, high = max(0, code - span), min(len(vset) - 1, code + span)
    return max(abs((vset[k + 1] - vset[k]) / lsb - 1) for k in range(low, high))


def rows(folder, fits):
    note = "note: from the model, fitted to transistor block runs at this corner"
    loops, failed = every_mode(folder, fits, "loop", lambda n: ["--csv", str(folder / f"phase_noise_{n}.csv")])
    if failed:
        missing(["bandwidth_mhz", "peaking_db", "their margin figures"], failed)
    else:
        # both rows hold over the trim tolerance, so each is judged at 0.85, 1 and 1.15 of the trimmed gain
        ends = {"bandwidth_mhz": "trimmed gain", "bandwidth_low_mhz": "0.85 of it", "bandwidth_high_mhz": "1.15 of it"}
        bandwidths = {(n, key): figure(results, key, "loop") for n, results in loops.items() for key in ends}
        n, key = fit.nearest_limit(bandwidths, 5, 10)
        print(f"bandwidth_mhz = {bandwidths[n, key]:.4g}")
        print(f"{note}; nearest a limit at N = {n} and {ends[key]}, over N = 12, 14, 16 at 0.85, 1 and 1.15 of the "
              f"trimmed gain")
        ends = {"peaking_db": "trimmed gain", "peaking_low_db": "0.85 of it", "peaking_high_db": "1.15 of it"}
        peakings = {(n, key): figure(results, key, "loop") for n, results in loops.items() for key in ends}
        n, key = fit.largest(peakings)
        print(f"peaking_db = {peakings[n, key]:.4g}")
        print(f"{note}; worst at N = {n} and {ends[key]}")
        trimmed = {n: figure(results, "bandwidth_mhz", "loop") for n, results in loops.items()}
        print(f"bandwidth_trimmed_mhz = {trimmed[fit.nearest_limit(trimmed, 5, 10)]:.4g}")
        for key, pick in (("bandwidth_low_mhz", min), ("bandwidth_high_mhz", max), ("peaking_low_db", max),
                          ("peaking_high_db", max)):
            value, n = worst(loops, key, "loop", pick)
            print(f"{key} = {value:.4g}")
        print(f"{note}; bandwidth nearest a limit at the trimmed gain, and the figures at 0.85 (low) and 1.15 (high) "
              f"of it, worst over N = 12, 14, 16")

    if 14 in loops:
        print(f"jitter_ps = {figure(loops[14], 'jitter_ps', 'loop'):.4g}")
        for source in ("ring", "rail", "dac", "tdc", "ref"):
            print(f"jitter_{source}_ps = {figure(loops[14], f'jitter_{source}_ps', 'loop'):.4g}")
        print(f"{note}; 100 kHz to 100 MHz at 3.5 GHz, an estimate from simulated sensitivities and device noise")
    else:
        missing(["jitter_ps"], [14])

    colds, failed = every_mode(folder, fits, "cold")
    for n, results in colds.items():
        found = {key: results.get(key, math.nan) for key in ("lock", "error_code", "band", "code", "gainmul",
                                                             "lock_time_us")}
        print(f"note: cold start at N = {n}: lock {found['lock']:.0f}, error code {found['error_code']:.0f}, band "
              f"{found['band']:.0f}, code {found['code']:.0f}, GAINMUL {found['gainmul']:.0f}, lock flag at "
              f"{found['lock_time_us']:.4g} us")
    if failed:
        missing(["lock_time_us"], failed)
    else:
        value, n = worst(colds, "lock_time_us", "cold")
        print(f"lock_time_us = {value:.4g}")
        print(f"{note}; reset release to the lock flag, worst at N = {n}")
    if 14 in colds and not math.isnan(colds[14].get("code", math.nan)):
        code = int(colds[14]["code"])
        spread = dac_step_spread(fits, code, DITHER_SPAN)
        print(f"dac_step_spread_lsb = {spread:.3f}")
        print(f"note: jitter_ps is the linear estimate; its DAC term takes the code gain from the measured DAC table "
              f"and the dither as a uniform one-LSB quantizer, so it leaves out the spread of the measured steps around "
              f"the locked code (dac_step_spread_lsb, the largest departure of a step from the mean LSB within "
              f"{DITHER_SPAN} codes of code {code}, the cold start's at N = 14) and the glitch area of each code step "
              f"(the dac_glitch rows); the event-driven lock and step runs use the measured table, steps included")

    dividers, failed = every_mode(folder, fits, "divider")
    if failed:
        missing(["divide_error"], failed)
    else:
        value, n = worst(dividers, "divide_error", "divider")
        print(f"divide_error = {value:g}")
        print(f"{note}; transistor divider counts over 16 output periods, worst at N = {n}")


def print_fits(values, curves, locked, divided, delays, steps, noise_point):
    print("note: block fits on transistors (schematic) at this corner")
    for band in range(BANDS):
        row = " ".join(f"{curves[band, code]['frequency'] / 1e9:.3f}" for code in TUNING_CODES)
        print(f"note: band {band} at codes {' '.join(map(str, TUNING_CODES))}: {row} GHz")
    print("note: rail at those codes " + " ".join(f"{rail:.4f}" for rail in values["rail_v"]) + " V")
    for n, (band, code, rail, current) in locked.items():
        print(f"note: {n * FREF / 1e9:g} GHz in band {band} near code {code}, rail {rail:.4f} V, "
              f"ring {current * 1e3:.3f} mA")
    vset = values["dac_vset_v"]
    print(f"note: vset {vset[0]:.5f} V at code 0 to {vset[-1]:.5f} V at code 1023")
    print(f"fit_gro_step_ps = {values['gro_step_s'] * 1e12:.3f}")
    for swap, (opened, closed) in delays.items():
        print(f"note: gate with swap {swap}: ref to en {opened * 1e12:.2f} ps, div to en {closed * 1e12:.2f} ps")
    print(f"fit_gate_ref_ps = {values['gate_delay_s'][0] * 1e12:.3f}")
    print(f"fit_gate_div_ps = {values['gate_delay_s'][1] * 1e12:.3f}")
    for n, (count, delay, counts) in divided.items():
        print(f"note: divider mode {n}: counts {' '.join(map(str, counts))}, clk_div to div {delay * 1e12:.2f} ps")
    print(f"fit_divider_delay_ps = {values['divider_delay_s'] * 1e12:.3f}")
    print(f"fit_regulator_pole_mhz = {values['regulator_pole_hz'] / 1e6:.4g}")
    print(f"fit_regulator_fall_mv_per_ns = {values['regulator_fall_v_per_s'] / 1e6:.4g}")
    print(f"note: regulator steps of {steps['step_up_mv']:.2f} mV up and {steps['step_down_mv']:.2f} mV down")
    band, code, frequency = noise_point
    print(f"note: ring noise at band {band} code {code} ({frequency / 1e9:.3f} GHz), scaled to 3.5 GHz, an "
          f"estimate from kicked sensitivities and .noise at {NOISE_PHASES} bias points")
    print(f"fit_ring_pn_dbc_hz = {values['ring_pn_dbc_hz_at_1mhz']:.2f}")
    print(f"fit_ring_flicker_corner_khz = {values['ring_flicker_corner_hz'] / 1e3:.4g}")
    print(f"fit_rail_noise_nv_rthz = {values['rail_noise_v_rthz'] * 1e9:.3f}")
    print(f"fit_rail_flicker_corner_khz = {values['rail_flicker_corner_hz'] / 1e3:.4g}")


if __name__ == "__main__":
    cpu.report_at_exit("model")
    try:
        sys.exit(main())
    except FitFailure as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
