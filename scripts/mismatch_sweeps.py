#!/usr/bin/env python3
import argparse
import math
import re
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from mismatch import SIGMA_V, parse_seeds  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
CONFIGS = (ROOT / "signoff/rovic.toml", ROOT / "signoff/rovic.limits.toml")
CI_SEEDS = (1, 2, 3)
WATCHED = {"tdc": ("benches/tdc.py", "benches/mismatch.py", "circuits", "model", "signoff"),
           "dco": ("benches/dco.py", "benches/dco_dac.py", "benches/mismatch.py", "circuits", "model", "signoff")}

TDC_SEED = re.compile(r"note: seed (\d+) figures: (.*)")
TDC_FIELDS = re.compile(r"raw_step_ps (\S+) sum_error_steps (\S+) misread_words (\S+)")
TDC_DONE = re.compile(r"(?m)^note: (\d+) seeds of 15 mV threshold mismatch, .*, ([\d.]+) minutes, ([\d.]+) CPU minutes$")
DCO_SEED = re.compile(r"note: dac seed (\d+)(?: \(no mismatch\))?: (.*)")
DCO_FIELDS = re.compile(r"smallest step (\S+) LSB, largest current step (\S+) uA")
DCO_LOST = re.compile(r"(?m)^note: dac seed (\d+) failed: (.*)$")
DCO_DONE = re.compile(r"(?m)^note: ([\d.]+) minutes, ([\d.]+) CPU minutes in ngspice and the measurements$")
FAILED = re.compile(r"(?m)^(tdc|dco) bench failed: (.*)$")


class ParseFailure(Exception):
    pass


@dataclass
class Row:
    bench: str
    name: str
    figure: str
    title: str
    unit: str
    short: str
    digits: int
    low: float = None
    high: float = None
    spec: str = ""

    def meets(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def margin(self, value):
        """Distance inside the limits; negative outside them. Rows without a limit rank by value."""
        if self.low is None and self.high is None:
            return -value
        return min(value - self.low if self.low is not None else math.inf,
                   self.high - value if self.high is not None else math.inf)

    def heading(self):
        return f"{self.title} ({self.unit})" if self.unit else self.title

    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f"at least {self.low:g}"
        if self.high is not None:
            return f"at most {self.high:g}"
        return "none"


ROWS = {
    "tdc": [Row("tdc", "raw_step_ps", "tdc.raw_step_ps", "Raw step", "ps", "step", 2),
            Row("tdc", "sum_error_steps", "tdc.sum_error_steps", "Running sum error", "raw steps", "sum", 2),
            Row("tdc", "misread_words", "tdc.misread_words", "Misread words", "", "misread", 0)],
    "dco": [Row("dco", "dac_min_step_lsb", "dco.dac_min_step_lsb", "Smallest DAC step", "LSB", "step", 4),
            Row("dco", "dac_max_current_step_ua", "dco.dac_max_current_step_ua", "Largest DAC current step", "uA",
                "current", 2)],
}


@dataclass
class Run:
    bench: str
    corner: str
    state: str
    reason: str = ""
    folder: str = ""
    seeds: tuple = ()
    figures: dict = field(default_factory=dict)
    nominal: dict = field(default_factory=dict)
    lost: dict = field(default_factory=dict)
    minutes: float = None
    cpu_minutes: float = None
    commit: str = ""


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ParseFailure(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ParseFailure(f"{where}: '{text}' is not a finite number")
    return value


def printed(text, name):
    return [float(value) for value in re.findall(rf"(?m)^{name} = (\S+)$", text)]


def seed_lines(text, prefix, seed_pattern, fields_pattern, names, skip=None):
    """Figures by seed from the bench's note lines of one kind."""
    figures = {}
    for line in text.splitlines():
        if not line.startswith(prefix) or (skip and skip(line)):
            continue
        found = seed_pattern.fullmatch(line)
        fields = fields_pattern.fullmatch(found[2]) if found else None
        if not fields:
            raise ParseFailure(f"unreadable seed line '{line}'")
        seed = int(found[1])
        if seed in figures:
            raise ParseFailure(f"seed {seed} is printed twice")
        figures[seed] = {name: number(value, f"seed {seed} {label}") for (name, label), value in
                         zip(names, fields.groups())}
    return figures


def parse_tdc(text, seeds):
    """Figures by seed from a finished tdc log, checked against the figures signoff judged."""
    names = [(name, name) for name in ("raw_step_ps", "sum_error_steps", "misread_words")]
    figures = seed_lines(text, "note: seed ", TDC_SEED, TDC_FIELDS, names,
                         skip=lambda line: " figures:" not in line)
    if list(figures) != list(seeds):
        raise ParseFailure(f"the log holds seeds {sorted(figures)}, not {list(seeds)}")
    for name, _label in names:
        if printed(text, name) != [figures[seed][name] for seed in seeds]:
            raise ParseFailure(f"the printed {name} figures differ from the seed lines")
    return figures


def dco_seed_lines(text):
    return seed_lines(text, "note: dac seed ", DCO_SEED, DCO_FIELDS,
                      [("dac_min_step_lsb", "smallest step"), ("dac_max_current_step_ua", "current step")],
                      skip=lambda line: bool(DCO_LOST.match(line)))


def parse_dco(text, seeds):
    """Figures by seed, and those of the run without mismatch, from a finished dco log."""
    figures = dco_seed_lines(text)
    if list(figures) != [0, *seeds]:
        raise ParseFailure(f"the log holds DAC runs {sorted(figures)}, not 0 and {list(seeds)}")

    # the bench prints the worst of every run, at more digits than the seed lines
    for name, worst, digits in (("dac_min_step_lsb", min, 4), ("dac_max_current_step_ua", max, 3)):
        judged = printed(text, name)
        if len(judged) != 1:
            raise ParseFailure(f"the log prints {name} {len(judged)} times")
        if abs(worst(run[name] for run in figures.values()) - judged[0]) > 0.6 * 10 ** -digits:
            raise ParseFailure(f"the printed {name} is not the worst of the seed lines")
    return {seed: values for seed, values in figures.items() if seed}, figures[0]


def seed_outputs(folder, seeds):
    """Figures of the seeds that an unfinished tdc run measured, and why every other seed gave none."""
    figures, lost = {}, {}
    for seed in seeds:
        output = folder / f"seed{seed}" / "tdc_ramp.out"
        if output.exists():
            text = output.read_text(errors="replace")
            values = {name: printed(text, name) for name in ("raw_step_ps", "sum_error_steps", "misread_words")}
            if any(len(found) != 1 for found in values.values()):
                raise ParseFailure(f"{output} does not print each figure once")
            figures[seed] = {name: found[0] for name, found in values.items()}
            continue
        log = folder / f"seed{seed}" / "ramp.log"
        if not log.exists():
            lost[seed] = "not started before the run stopped"
            continue
        error = re.search(r"(?m)^.*(Timestep too small|aborted|Error|ERROR|Fatal).*$", log.read_text(errors="replace"))
        lost[seed] = error[0].strip()[:120] if error else "not finished"
    return figures, lost


def read_run(folder, bench, corner, seeds):
    run = Run(bench, corner, "not run", folder=folder.name, seeds=tuple(seeds))
    if not folder.exists():
        return run
    listed = folder.with_name(folder.name + ".seeds")
    if listed.exists():
        seeds = run.seeds = parse_seeds(listed.read_text().strip())
    commit = folder.with_name(folder.name + ".commit")
    if not commit.exists():
        raise ParseFailure(f"{commit} is missing, so the commit of the run is unknown")
    run.commit = commit.read_text().strip()
    log = folder / "spec" / bench / corner / "command.log"
    if not log.exists():
        run.state, run.reason = "stopped", "the bench left no log"
        return run
    text = log.read_text(errors="replace")
    if failed := FAILED.search(text):
        run.state, run.reason = "failed", failed[2]
        if bench == "tdc":
            run.figures, run.lost = seed_outputs(log.parent, seeds)
        else:
            figures = dco_seed_lines(text)
            lost = {int(seed): re.sub(r"^dac_sweep_seed\d+: ", "", reason).split("; see")[0]
                    for seed, reason in DCO_LOST.findall(text)}
            if (figures or lost) and sorted([*figures, *lost]) != [0, *seeds]:
                raise ParseFailure(f"{log} accounts for DAC runs {sorted([*figures, *lost])}, not 0 and {list(seeds)}")
            run.nominal = figures.pop(0, {})
            run.figures, run.lost = figures, lost
        return run
    done = (TDC_DONE if bench == "tdc" else DCO_DONE).search(text)
    if not done and "Traceback" in text:
        run.state, run.reason = "failed", text.strip().splitlines()[-1]

        # the DAC sweep keeps its figures until every seed is done, so a failure loses them all
        if seed := re.search(r"dac_sweep_seed(\d+)", run.reason):
            cause = re.sub(r"^[\w.]*Failure: (dac_sweep_seed\d+: )?", "", run.reason).split("; see")[0]
            run.lost = {int(seed[1]): cause}
        return run
    if not done:
        run.state, run.reason = "stopped", "the bench stopped before its last line (time-out or interrupted)"
        if bench == "tdc":
            run.figures, run.lost = seed_outputs(log.parent, seeds)
        return run
    if bench == "tdc":
        if int(done[1]) != len(seeds):
            raise ParseFailure(f"{log} reports {done[1]} seeds, not {len(seeds)}")
        run.figures = parse_tdc(text, seeds)
        run.minutes, run.cpu_minutes = float(done[2]), float(done[3])
    else:
        run.figures, run.nominal = parse_dco(text, seeds)
        run.minutes, run.cpu_minutes = float(done[1]), float(done[2])
    run.state = "finished"
    return run


def combine(parts, seeds):
    """One run of a bench at a corner from its first run and any later parts that cover seeds it lost."""
    first = parts[0]
    whole = Run(first.bench, first.corner, first.state, first.reason, seeds=tuple(seeds))
    lost = {}
    for part in parts:
        for seed, values in part.figures.items():
            if seed in whole.figures and whole.figures[seed] != values:
                raise ParseFailure(f"seed {seed} of {part.bench} at {part.corner} differs between two runs")
            whole.figures[seed] = values
        whole.nominal = whole.nominal or part.nominal
        lost |= part.lost
    if set(whole.figures) - set(seeds):
        raise ParseFailure(f"{first.bench} at {first.corner} holds seeds outside {list(seeds)}")
    if first.state == "not run" and len(parts) == 1:
        return whole
    whole.lost = {seed: lost.get(seed, "no figures, because another seed stopped the run") for seed in seeds
                  if seed not in whole.figures}
    whole.state = "finished" if not whole.lost else "incomplete"
    return whole


def limits():
    rows = {}
    for path in CONFIGS:
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            rows[spec["figure"]] = (spec.get("min"), spec.get("max"), spec["name"])
    return rows


def spans(seeds):
    """Seeds as ranges, 1-4, 6-16."""
    groups = []
    for seed in seeds:
        if groups and seed == groups[-1][1] + 1:
            groups[-1][1] = seed
        else:
            groups.append([seed, seed])
    return ", ".join(f"{low}-{high}" if high > low else f"{low}" for low, high in groups)


def fixed(value, digits):
    return f"{value:.{digits}f}"


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule, *map(line, rows), rule, ""]


def worst_seeds(row, figures):
    margins = {seed: row.margin(values[row.name]) for seed, values in figures.items()}
    least = min(margins.values())
    return [seed for seed, margin in margins.items() if margin == least]


def summary(row, run, seeds):
    seeds = [seed for seed in seeds if seed in run.figures]
    values = [run.figures[seed][row.name] for seed in seeds]
    worst = worst_seeds(row, run.figures)
    misses = [seed for seed in seeds if not row.meets(run.figures[seed][row.name])]
    every = "no limit" if row.limit() == "none" else ("yes" if not misses else f"no ({len(misses)} of {len(seeds)})")
    if run.lost and row.limit() != "none":
        every = f"no ({len(misses)} of {len(seeds)}, {len(run.lost)} lost)" if misses else f"unknown ({len(run.lost)} lost)"
    shown = ", ".join(map(str, worst[:4])) + (f" and {len(worst) - 4} more" if len(worst) > 4 else "")
    return [run.corner, fixed(min(values), row.digits), fixed(max(values), row.digits),
            fixed(statistics.mean(values), row.digits + 1), fixed(statistics.stdev(values), row.digits + 1),
            shown, row.limit(), every], misses


def commits(runs):
    """The commits of the runs, and for a bench run on several, whether its own files differ between them."""
    found = sorted({run.commit for run in runs if run.commit})
    text = f"commit{'s' if len(found) > 1 else ''} " + (", ".join(f"``{commit}``" for commit in found) or "none")
    if any(commit.endswith("-dirty") for commit in found):
        text += " (dirty marks uncommitted changes in the worktree)"
    notes = []
    for bench, files in WATCHED.items():
        names = sorted({run.commit.removesuffix("-dirty") for run in runs if run.bench == bench and run.commit})
        if len(names) < 2:
            continue
        changed = set()
        for other in names[1:]:
            done = subprocess.run(["git", "diff", "--name-only", names[0], other, "--", *files], cwd=ROOT,
                                  capture_output=True, text=True)
            if done.returncode != 0:
                raise ParseFailure(f"git cannot compare commits {names[0]} and {other}: {done.stderr.strip()}")
            changed |= set(done.stdout.split())
        notes.append(f"The {bench} runs differ between their commits in {', '.join(sorted(changed))}." if changed else
                     f"The {bench} bench, its circuits and the models are the same at each of its commits.")
    return text + "." + "".join(f" {note}" for note in notes)


def document(parts, seeds):
    runs = [combine(found, seeds) for found in parts]
    every_part = [part for found in parts for part in found]
    known = limits()
    for rows in ROWS.values():
        for row in rows:
            if row.figure in known:
                row.low, row.high, row.spec = known[row.figure]
    first, last = seeds[0], seeds[-1]
    span = f"{first} to {last}" if list(seeds) == list(range(first, last + 1)) else ", ".join(map(str, seeds))
    every = all(run.state == "finished" for run in runs)
    lines = [
        "Mismatch sweeps",
        "===============",
        "",
        f"The tdc bench and the DAC sweep of the dco bench were run over mismatch seeds {span} at "
        f"{', '.join(CORNERS[:-1])} and {CORNERS[-1]}. "
        f"{'' if every else 'Some seeds gave no figures, and the Not run section lists them. '}"
        f"Every transistor carries its own threshold shift, drawn from a Gaussian of {SIGMA_V * 1e3:g} mV sigma "
        "through the BSIM-CMG parameter delvtrand and seeded by the seed, the subcircuit and the device name. "
        "The figures come from the schematic netlists with no layout parasitics, run in ngspice with one thread "
        f"through signoff sim on {commits(every_part)} The CI runs seeds 1, 2 and 3 of the same benches, so the "
        "first three seeds of every table repeat the CI's figures. This page is generated by "
        "scripts/mismatch_sweeps.py from the logs of make sweeps (make sweep-doc rebuilds it from the runs).",
        "",
        "The statistics are taken over the seeds alone, with the sample standard deviation. The worst seed is the one "
        "with the least margin to its limit, or the largest value for a row without a limit, and tied seeds are all "
        "named. A row is met only when every seed meets it.",
        "",
    ]

    for bench, heading, about in (
            ("tdc", "TDC ramp", "Each seed runs the GRO TDC through two long gates, which give the raw step, and "
                                "64 ramp gates, which give the running sum error and the misread words."),
            ("dco", "DAC steps", "Each seed sweeps every DAC code. The tuning curves and the supply ripple runs of "
                                 "the dco bench carry no mismatch and are not reported here. The run without mismatch "
                                 "is listed at the foot of the table of seeds but stays out of the statistics. The "
                                 "largest current step is the largest change of the DAC's supply current between "
                                 "neighbouring codes, which no row limits.")):
        lines += [heading, "-" * len(heading), "", about, ""]
        rows = ROWS[bench]
        finished = [run for run in runs if run.bench == bench and len(run.figures) >= 2]
        if not finished:
            lines += ["No corner of this bench finished.", ""]
            continue

        lines += ["Figures by seed", "~~~~~~~~~~~~~~~", "",
                  "Columns are named by corner and row: " + ", ".join(
                      f"{row.short} is the {row.title[0].lower() + row.title[1:]} in {row.unit}" if row.unit else
                      f"{row.short} is the number of {row.title.lower()}" for row in rows) + ".",
                  ""]
        header = ["Seed", *(f"{run.corner} {row.short}" for run in finished for row in rows)]
        body = [[str(seed), *(fixed(run.figures[seed][row.name], row.digits) if seed in run.figures else "lost"
                              for run in finished for row in rows)] for seed in seeds]
        if any(run.nominal for run in finished):
            body.append(["no mismatch", *(fixed(run.nominal[row.name], row.digits) for run in finished for row in rows)])
        lines += table(header, body)

        lines += ["Spread", "~~~~~~", ""]
        all_misses = []
        for row in rows:
            body = []
            for run in finished:
                cells, misses = summary(row, run, seeds)
                body.append(cells)
                all_misses += [(row, run, seed) for seed in misses]
            named = f"row ``{row.spec}``" if row.spec else "no row of the specification"
            lines += [f"{row.heading()}, {named}:", "",
                      *table(["Corner", "Min", "Max", "Mean", "Std dev", "Worst seed", "Limit", "Every seed meets"],
                             body)]

        lines += ["Misses", "~~~~~~", ""]
        partial = [run for run in runs if run.bench == bench and run.lost]
        if partial:
            lines += ["At these corners a seed stopped the bench, and the seeds marked lost gave no figures. The "
                      "other seeds are read from their own measurement output where the bench left one, and otherwise "
                      "come from a later run over the remaining seeds, which the Runs section lists.",
                      ""]
            for run in partial:
                reasons = {}
                for seed, reason in sorted(run.lost.items()):
                    reasons.setdefault(reason, []).append(seed)
                lines += [f"* {run.corner}, seed{'s' if len(lost) > 1 else ''} {spans(lost)}: {reason}."
                          for reason, lost in reasons.items()]
            lines.append("")
        if not all_misses:
            lines += ["Every seed that gave figures meets every row.", ""]
        else:
            lines += ["These seeds miss their row:", ""]
            for row in rows:
                for run in finished:
                    missed = [seed for miss_row, miss_run, seed in all_misses if miss_row is row and miss_run is run]
                    if not missed:
                        continue
                    listed = ", ".join(f"{seed} ({fixed(run.figures[seed][row.name], row.digits)})" for seed in missed)
                    ci = [seed for seed in CI_SEEDS if seed in missed]
                    seen = "also missed by the CI's seeds" if ci else "not seen with the CI's seeds 1 to 3"
                    limit = f"{row.limit()} {row.unit}".rstrip()
                    lines.append(f"* {row.title} at {run.corner}, limit {limit}, {seen}: "
                                 f"seed{'s' if len(missed) > 1 else ''} {listed}.")
            lines.append("")

    lines += ["Runs", "----", "",
              "Each run covered one corner alone, two ngspice runs at a time. The times are those that the benches "
              "report, so a run that stopped has none.", ""]
    body = []
    for run in every_part:
        minutes = fixed(run.minutes, 1) if run.minutes is not None else "none"
        cpu = fixed(run.cpu_minutes, 1) if run.cpu_minutes is not None else "none"
        span = spans(run.seeds) if run.state != "not run" else "none"
        body.append([run.folder, span, run.state, minutes, cpu, run.commit or "none"])
    lines += table(["Run", "Seeds", "State", "Wall minutes", "CPU minutes", "Commit"], body)
    for run in every_part:
        if run.state in ("failed", "stopped"):
            reason = re.sub(r"^[\w.]*Failure: ", "", run.reason).split("; see")[0].replace(f"{ROOT}/", "")
            reason = re.sub(r"/\S*?/(build/sweeps/)", r"\1", reason)
            if run.bench == "dco" and run.lost:
                reason = "; ".join(f"seed {seed}, {cause}" for seed, cause in sorted(run.lost.items()))
            lines.append(f"* {run.folder} {run.state}: {reason}.")
    lines.append("")

    lines += ["Not run", "-------", "", "These gave no figures:", ""]
    for run in runs:
        if run.state == "not run":
            lines.append(f"* The {run.bench} bench at {run.corner}.")
        elif run.lost:
            lost = [seed for seed in seeds if seed in run.lost]
            lines.append(f"* The {run.bench} bench at {run.corner}, seed{'s' if len(lost) > 1 else ''} {spans(lost)}.")
    lines += ["* Extracted layouts, since no block has a layout yet.",
              "* Mismatch in the other benches, and in the tuning and supply ripple runs of the dco bench.",
              ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("sweeps", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--seeds", default="1-16")
    arguments = parser.parse_args()
    seeds = parse_seeds(arguments.seeds)
    if len(seeds) < 2:
        raise ParseFailure("a spread needs at least two seeds")
    parts = []
    for bench in ROWS:
        for corner in CORNERS:
            later = sorted(arguments.sweeps.glob(f"{bench}_{corner}_part*[0-9]"),
                           key=lambda folder: int(folder.name.rpartition("part")[2]))
            parts.append([read_run(folder, bench, corner, seeds)
                          for folder in [arguments.sweeps / f"{bench}_{corner}", *later]])
    arguments.output.write_text(document(parts, seeds))
    missing = [f"{found[0].bench} at {found[0].corner}" for found in parts
               if combine(found, seeds).state != "finished"]
    if missing:
        print(f"{arguments.output} written without {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ParseFailure, ValueError) as failure:
        print(f"mismatch_sweeps: {failure}", file=sys.stderr)
        sys.exit(1)
