#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cpu  # noqa: E402
from mismatch import seeds_from_environment, with_mismatch  # noqa: E402

SEEDS = (1, 2, 3)
EDGE = 30e-12

# both instances run the same first gate, then instance a takes five short gates and instance b one
# gate of their total width that ends with a's last, so both rest alike before the gate that is read
FIRST = (2.0e-9, 0.8e-9)
SHORT_START = 3.3e-9
# 190 ps is about seven and a half raw steps at tt (5.6 at ss_hot, 9.4 at ff_cold), so the four stops fall
# on rising and falling stages alike; at 200 ps, close to an even count at all three corners, every
# short gate stopped on the same kind of stage
SHORT_WIDTH = 190e-12
SHORT_REST = 500e-12
SHORT_GATES = 5
READ = (7.0e-9, 1.0e-9)
STOP = 8.3e-9
# the figure is a phase of the ring, so 200 steps a ring cycle at ff_cold
CEILING = 1.4e-12

ABORTS = re.compile(r"Timestep too small|simulation\(s\) aborted|doAnalyses|^\s*Error|ERROR|Fatal|"
                    r"no such vector|Unable to open|cannot open|singular matrix|iteration limit", re.M)


class BenchFailure(Exception):
    pass


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise BenchFailure(f"SIGNOFF_{name} is not set; run this bench through signoff")
    return value


def short_gates():
    return [(SHORT_START + k * (SHORT_WIDTH + SHORT_REST), SHORT_WIDTH) for k in range(SHORT_GATES)]


def long_gate():
    last_open, width = short_gates()[-1]
    close = last_open + width
    return (close - SHORT_GATES * SHORT_WIDTH, SHORT_GATES * SHORT_WIDTH)


def pulses(gates):
    points = [(0.0, 0)]
    for open_time, width in gates:
        points += [(open_time - EDGE / 2, 0), (open_time + EDGE / 2, 1),
                   (open_time + width - EDGE / 2, 1), (open_time + width + EDGE / 2, 0)]
    return " ".join(f"{moment:.6e} {{{level}*vdd}}" for moment, level in points)


def instance(name):
    ring = " ".join(f"v(x{name}.ring{k})={{{'vdd' if k % 2 else 0}}}" for k in range(7))
    outputs = [f"{name}p{k}" for k in range(7)] + [f"{name}c{k}" for k in range(4)]
    return [
        f"r{name} {name}_source {name}_en 500",
        f"cw_{name}_en {name}_en 0 {{cwire}}",
        f"x{name} {name}_en strobe {' '.join(outputs)} vdd 0 gro_tdc",
        *(f"cload_{output} {output} 0 {{1f*cscale}}" for output in outputs),
        f".ic {ring}",
    ]


def deck(cells):
    a_gates = [FIRST, *short_gates(), READ]
    b_gates = [FIRST, long_gate(), READ]
    columns = ["v(a_en)", "v(b_en)", "v(xa.ring0)", *(f"v(xb.ring{k})" for k in range(7))]
    return "\n".join([
        "gro fixed term, five short gates against one long gate",
        f".include {setting('HEADER')}",
        f".include {cells}",
        ".option method=trap",
        "",
        "vsupply vdd 0 {vdd}",
        "vstrobe strobe 0 0",
        "cw_strobe strobe 0 {cwire}",
        "",
        "* ideal en edges behind 500 ohm, alike for rise and fall",
        f"va a_source 0 pwl({pulses(a_gates)})",
        f"vb b_source 0 pwl({pulses(b_gates)})",
        *instance("a"),
        *instance("b"),
        "",
        f".tran 1p {STOP:.6e} 0 {CEILING:.3g} uic",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "let final_time = time[length(time) - 1]",
        "print final_time",
        f"wrdata fixed.txt {' '.join(columns)}",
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


def ring_rises(times, values, vdd):
    """Rises of a ring node through mid-rail, counted once each even when a held node lingers near it."""
    # a held high ring0 sagged to 0.4 vdd in a 0.5 ns rest at ff_cold and rose again with the next gate,
    # so a rise re-arms only near the low rail
    found, armed = [], values[0] < 0.1 * vdd
    for k in range(1, len(times)):
        if armed and values[k - 1] < vdd / 2 <= values[k]:
            found.append(times[k - 1] + (times[k] - times[k - 1]) * (vdd / 2 - values[k - 1]) / (values[k] - values[k - 1]))
            armed = False
        elif values[k] < 0.1 * vdd:
            armed = True
    return found


def phase(rises, moment):
    """Ring periods run up to a moment inside the last gate, from the rises of ring0."""
    before = [rise for rise in rises if rise <= moment]
    if len(before) < 2:
        raise BenchFailure("ring0 did not run in the gate that is read")
    period = before[-1] - before[-2]
    return len(before) + (moment - before[-1]) / period, period


def measure(folder, vdd):
    rows = (folder / "fixed.txt").read_text().split("\n")
    names = rows[0].split()
    table = [[float(field) for field in row.split()] for row in rows[1:] if row.strip()]
    column = {name: [row[k] for row in table] for k, name in enumerate(names)}
    times = column["time"]

    # en width at the gro pins of the gates between the first and the last
    widths = {}
    for name, count in (("a", SHORT_GATES + 2), ("b", 3)):
        opens = crossings(times, column[f"v({name}_en)"], vdd / 2, True)
        closes = crossings(times, column[f"v({name}_en)"], vdd / 2, False)
        if len(opens) != count or len(closes) != count:
            raise BenchFailure(f"instance {name} had {len(opens)} openings and {len(closes)} closings, not {count}, "
                               f"in {folder}")
        widths[name] = sum(close - open_time for open_time, close in zip(opens[1:-1], closes[1:-1]))

    moment = READ[0] + READ[1] - 50e-12
    a_phase, period = phase(ring_rises(times, column["v(xa.ring0)"], vdd), moment)
    b_phase, _ = phase(ring_rises(times, column["v(xb.ring0)"], vdd), moment)
    step = period / 14
    lead = (a_phase - b_phase) * period
    fixed = (lead - (widths["a"] - widths["b"])) / step / (SHORT_GATES - 1)

    # spread of the fourteen edges of the last whole period in the read gate against even steps
    edges = []
    for k in range(7):
        for rising in (True, False):
            edges += crossings(times, column[f"v(xb.ring{k})"], vdd / 2, rising)
    edges = sorted(edge for edge in edges if moment - period <= edge < moment)
    if len(edges) != 14:
        raise BenchFailure(f"{len(edges)} ring edges in the last period of the read gate, not 14, in {folder}")
    spread = [(edge - edges[0]) / step - index for index, edge in enumerate(edges)]
    stage_spread = max(spread) - min(spread)
    return {"step_ps": step * 1e12, "lead_ps": lead * 1e12, "width_ps": (widths["a"] - widths["b"]) * 1e12,
            "fixed_steps": fixed, "stage_spread_steps": stage_spread}


def run(seed, netlist, vdd):
    folder = Path(setting("DIR")) / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.sp"
    cells.write_text(with_mismatch(netlist, seed))
    (folder / "fixed.sp").write_text(deck(cells))
    log = folder / "fixed.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", "fixed.sp"], cwd=folder, stdin=subprocess.DEVNULL, stdout=stream,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchFailure(f"seed {seed}: ngspice exited with {done.returncode}; see {log}")
    if bad := ABORTS.search(text):
        raise BenchFailure(f"seed {seed}: ngspice printed '{bad[0].strip()}' in {log}")
    reached = [float(value) for value in re.findall(r"(?m)^final_time\s*=\s*(\S+)", text)]
    if not reached or reached[-1] < STOP * 0.999:
        raise BenchFailure(f"seed {seed}: the transient did not reach {STOP * 1e9:g} ns; see {log}")
    return seed, measure(folder, vdd)


def main():
    try:
        chosen = seeds_from_environment(SEEDS)
    except ValueError as garbled:
        raise BenchFailure(f"ROVIC_SEEDS: {garbled}") from None
    netlist = Path(setting("NETLIST")).read_text()
    if not re.search(r"(?im)^\.subckt\s+gro_tdc\s", netlist):
        raise BenchFailure("the netlist does not define gro_tdc")
    vdd = float(setting("VDD"))
    workers = os.environ.get("TDC_WORKERS", "2")
    if not workers.isdigit() or int(workers) < 1:
        raise BenchFailure(f"TDC_WORKERS is '{workers}', not a positive count")

    def attempt(seed):
        try:
            return run(seed, netlist, vdd), None
        except BenchFailure as failure:
            return None, f"seed {seed}: {failure}"

    with ThreadPoolExecutor(int(workers)) as pool:
        outcomes = list(pool.map(attempt, chosen))
    results = [result for result, _ in outcomes if result]
    failures = [reason for _, reason in outcomes if reason]
    for seed, figures in results:
        print(f"note: seed {seed}: step {figures['step_ps']:.3f} ps, instance a leads b by {figures['lead_ps']:+.3f} ps "
              f"with {figures['width_ps']:+.3f} ps more en width, fixed term {figures['fixed_steps']:+.5f} raw step "
              f"a gate ({figures['fixed_steps'] * figures['step_ps']:+.3f} ps), edges of the running ring within "
              f"{figures['stage_spread_steps']:.3f} raw step of even steps")
    if failures:
        raise BenchFailure("; ".join(failures))
    print(f"fixed_term_steps = {max(abs(figures['fixed_steps']) for _, figures in results):.5f}")
    print(f"note: worst magnitude of seeds {', '.join(str(seed) for seed in chosen)}; {SHORT_GATES} gates of "
          f"{SHORT_WIDTH * 1e12:g} ps against one of {SHORT_GATES * SHORT_WIDTH * 1e12:g} ps")
    return 0


if __name__ == "__main__":
    cpu.report_at_exit("gro_fixed")
    try:
        sys.exit(main())
    except BenchFailure as failure:
        print(f"gro fixed term bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
