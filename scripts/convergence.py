#!/usr/bin/env python3
"""Every transient figure with the normal and the tightened error control, as an RST table.

Each run is a `signoff sim` folder named BENCH-CORNER-normal or BENCH-CORNER-tight under the given
folder, with a file `commit` beside the two. A row's figure passes when it moves by less than a tenth
of its margin; the TDC's figures pass when they move by less than 0.1 raw step.
"""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wire_loads  # noqa: E402
from wire_loads import TableFailure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN_NAME = re.compile(r"^(?P<bench>\w+)-(?P<corner>\w+)-(?P<control>normal|tight)$")
SEED_NOTE = re.compile(r"(?m)^note: seed (\d+): raw step ([\d.]+) ps, running sum within ([\d.]+) raw steps, "
                       r"(\d+) misread words, mean error ([-+\d.]+) raw step a gate")
CPU_NOTE = re.compile(r"(?m)^note: the \w+ bench used ([\d.]+) CPU minutes")
ANALYSIS_TIME = re.compile(r"(?m)^Total analysis time \(seconds\) = ([\d.]+)")

# rows whose figure is a TDC term in raw steps, or a raw step in ps
TDC_ROWS = {"tdc_running_sum", "gro_fixed_term", "gro_hold_loss", "gro_hold_loss_hot"}
TDC_STEP_ROWS = {"tdc_raw_step"}
TDC_ALLOWED = 0.1


def runs(folder):
    """(bench, corner) to {control: run folder}, with both controls present for each."""
    found = {}
    for path in sorted(Path(folder).iterdir()):
        match = RUN_NAME.match(path.name) if path.is_dir() else None
        if match:
            found.setdefault((match["bench"], match["corner"]), {})[match["control"]] = path
    if not found:
        raise TableFailure(f"{folder} holds no run named BENCH-CORNER-normal or -tight")
    for (bench, corner), pair in found.items():
        if set(pair) != {"normal", "tight"}:
            raise TableFailure(f"{bench} at {corner} has no {({'normal', 'tight'} - set(pair)).pop()} run")
    return found


def logs(run, bench, corner):
    paths = sorted((run / "spec" / bench / corner).glob("*.log"))
    if not paths:
        raise TableFailure(f"{run} holds no log of {bench} at {corner}")
    return "\n".join(path.read_text(errors="replace") for path in paths)


def cpu_minutes(text):
    """The bench's own CPU note, or for a deck the summed analysis times of its ngspice log, which are the wall
    time of a single-threaded run."""
    if found := CPU_NOTE.findall(text):
        return float(found[-1])
    if found := ANALYSIS_TIME.findall(text):
        return sum(map(float, found)) / 60
    # a deck with its own .control section prints no analysis time (Pending, deck_cpu_minutes); the cost
    # column says so, and no figure of the table rests on it
    return None


def seed_terms(text):
    """Seed to (raw step ps, running sum, mean error a gate) from the tdc bench's notes."""
    return {int(seed): (float(step), float(total), float(error))
            for seed, step, total, _, error in SEED_NOTE.findall(text)}


def compare(normal, tight, limits):
    """Lines of the table for one bench at one corner: (figure, normal, tight, move, allowed, verdict)."""
    lines = []
    before = wire_loads.values(normal / "spec" / "values.csv", limits)
    after = wire_loads.values(tight / "spec" / "values.csv", limits)
    for key in sorted(before):
        row, where = key
        if key not in after:
            raise TableFailure(f"row {row} at {where} is missing from the tightened run")
        low, high, unit, _ = limits[row]
        move = after[key] - before[key]
        if row in TDC_ROWS:
            allowed, unit = TDC_ALLOWED, "raw steps"
        elif row in TDC_STEP_ROWS:
            allowed = TDC_ALLOWED * before[key]
        else:
            allowed = abs(wire_loads.margin(before[key], low, high)) / 10
        lines.append((row, before[key], after[key], move, allowed, unit))
    return lines


def table(folder, config):
    limits = wire_loads.limits(config, ROOT)
    body, costs = [], []
    for (bench, corner), pair in sorted(runs(folder).items()):
        lines = compare(pair["normal"], pair["tight"], limits)
        texts = {control: logs(run, bench, corner) for control, run in pair.items()}
        seeds = {control: seed_terms(text) for control, text in texts.items()}
        if set(seeds["normal"]) != set(seeds["tight"]):
            raise TableFailure(f"{bench} at {corner}: the two runs report different seeds")
        for seed in sorted(seeds["normal"]):
            (step, total, error), (_, total_tight, error_tight) = seeds["normal"][seed], seeds["tight"][seed]
            lines.append((f"running sum, seed {seed}", total, total_tight, total_tight - total, TDC_ALLOWED, "raw steps"))
            lines.append((f"mean error a gate, seed {seed}", error, error_tight, error_tight - error, TDC_ALLOWED,
                          "raw steps"))
        if not lines:
            raise TableFailure(f"{bench} at {corner} gave no figure to compare")
        body += [(bench, corner, *line) for line in lines]
        costs.append((bench, corner, cpu_minutes(texts["normal"]), cpu_minutes(texts["tight"])))
    return body, costs


def passes(move, allowed):
    """A figure passes when it moves by less than the allowance; a count that meets its limit exactly leaves
    no margin, so it passes only when it does not move at all."""
    return move == 0 or abs(move) < allowed


def render(body, costs, commit, expected=()):
    misses = [line for line in body if not passes(line[5], line[6])]
    ran = {(bench, corner) for bench, corner, *_ in costs}
    missing = [f"{bench} at {corner}" for bench, corner in expected if (bench, corner) not in ran]
    out = [".. generated by scripts/convergence.py (make convergence); do not edit", "",
           "Convergence", "===========", "",
           f"The benches below were run at their worst corner on commit {commit}, once with the normal error "
           "control (chgtol 3e-18 C) and once with it tightened (chgtol 1.5e-18 C and reltol a tenth, "
           "``-D control=tight``). A row's figure passes when it moves by less than a tenth of its margin, and "
           "the TDC's figures when they move by less than 0.1 raw step. All figures come from the schematic.", ""]
    if missing:
        out += ["Not run for this table, although ``make convergence`` names them: " + ", ".join(missing)
                + ". They are listed in signoff/pending.", ""]
    out += [f"{len(body) - len(misses)} of {len(body)} figures pass."
            + (" The others are listed with their causes in signoff/pending." if misses else ""), ""]
    out += [".. list-table::", "   :header-rows: 1", ""]
    out += ["   * - " + "\n     - ".join(("Bench", "Corner", "Figure", "Normal", "Tightened", "Move", "Allowed",
                                          "Unit", "Verdict"))]
    for bench, corner, figure, before, after, move, allowed, unit in body:
        verdict = "passes" if passes(move, allowed) else "moves too far"
        cells = (bench, corner, figure, f"{before:.6g}", f"{after:.6g}", f"{move:+.3g}", f"{allowed:.3g}", unit, verdict)
        out.append("   * - " + "\n     - ".join(cells))
    out += ["", "Minutes of each run, the bench's own CPU minutes where it prints them, and for a deck ngspice's "
            "analysis time, the wall time of its single-threaded run:", "", ".. list-table::", "   :header-rows: 1", "",
            "   * - Bench\n     - Corner\n     - Normal\n     - Tightened"]
    for bench, corner, normal, tight in costs:
        cells = ["not printed" if value is None else f"{value:.1f}" for value in (normal, tight)]
        out.append(f"   * - {bench}\n     - {corner}\n     - {cells[0]}\n     - {cells[1]}")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder")
    parser.add_argument("output")
    parser.add_argument("--config", default=str(ROOT / "signoff/rovic.toml"))
    parser.add_argument("--expected", default="", help="BENCH:CORNER pairs the table should hold, space-separated")
    arguments = parser.parse_args(argv)
    try:
        commit = (Path(arguments.folder) / "commit").read_text().strip()
        if not commit:
            raise TableFailure(f"{arguments.folder}/commit is empty")
        body, costs = table(arguments.folder, arguments.config)
        expected = [tuple(pair.split(":")) for pair in arguments.expected.split()]
        if any(len(pair) != 2 for pair in expected):
            raise TableFailure(f"--expected holds a pair that is not BENCH:CORNER: {arguments.expected}")
    except (OSError, TableFailure) as failure:
        print(f"convergence table failed: {failure}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(render(body, costs, commit, expected))
    return 0


if __name__ == "__main__":
    sys.exit(main())
