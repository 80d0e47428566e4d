#!/usr/bin/env python3
import csv
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
ROW_LINE = re.compile(r"row ([\w.+-]+), (met|missed|measured|not measured)(?: on the schematic)?: (.*)")
STATUS_LINE = re.compile(r"exit (\d+) seconds (\d+) commit (\S+)(?: config (\S+))? bench (\S+) arguments (.*)")
CORNER_CONFIG = "scripts/crossing_corners.toml"
FIGURE_WORD = re.compile(r"[A-Za-z_]\w*=[^\s,(]+(?:\(sigma [^)]*\))?")


class Unreadable(Exception):
    pass


@dataclass(frozen=True)
class Point:
    process: str
    vdd: float
    temp: float
    rscale: float
    cscale: float

    def __str__(self):
        return f"{self.process}, {self.vdd:g} V, {self.temp:g} C, rscale {self.rscale:g}, cscale {self.cscale:g}"


@dataclass(frozen=True)
class Condition:
    name: str
    title: str
    corner: str
    point: Point
    arguments: str


CROSSINGS = [
    Condition("ss_cold", "Slow and cold", "ss_hot", Point("ss", 0.665, -40, 1.2, 1.2),
              "--corner ss_hot --at temp=-40"),
    Condition("ff_hot_low_supply", "Fast and hot at low supply", "ff_cold", Point("ff", 0.665, 125, 0.8, 0.8),
              "--corner ff_cold --at vdd=0.665 --at temp=125"),
    Condition("ff_hot", "Fast, high supply and hot", "ff_cold", Point("ff", 0.735, 125, 0.8, 0.8),
              "--corner ff_cold --at temp=125"),
    Condition("ss_small_passives", "Slow devices, small passives", "ss_hot", Point("ss", 0.665, 125, 0.8, 0.8),
              "--corner ss_hot --at rscale=0.8 --at cscale=0.8"),
    Condition("ff_large_passives", "Fast devices, large passives", "ff_cold", Point("ff", 0.735, -40, 1.2, 1.2),
              "--corner ff_cold --at rscale=1.2 --at cscale=1.2"),
]
CORNERS = [
    Condition("tt", "Typical", "tt", Point("tt", 0.70, 25, 1.0, 1.0), "--corner tt"),
    Condition("ss_hot", "Slow and hot", "ss_hot", Point("ss", 0.665, 125, 1.2, 1.2), "--corner ss_hot"),
    Condition("ff_cold", "Fast and cold", "ff_cold", Point("ff", 0.735, -40, 0.8, 0.8), "--corner ff_cold"),
]

# block, then its benches in the order of the runs
BLOCKS = [
    ("Reference buffer", ["refbuf"]),
    ("GRO gate", ["gate"]),
    ("GRO and TDC", ["gate_close", "gro_hold", "gro_hold_loss", "tdc"]),
    ("DAC", ["dac", "dac_zout", "dac_noise", "dac_power_up"]),
    ("Regulator", ["regulator_ac", "regulator_noise", "regulator_ripple", "regulator_step"]),
    ("Ring, output buffer and decoupling", ["ring_bands", "dco"]),
    ("Divider and loop model", ["model"]),
]
COMMANDS = {"tdc", "model", "dco"}
BENCHES = [bench for _, benches in BLOCKS for bench in benches]


@dataclass
class RowResult:
    name: str
    status: str
    detail: str
    value: float = math.nan
    where: str = ""


@dataclass
class Run:
    condition: Condition
    bench: str
    made: bool = False
    problem: str = ""
    exit_code: int = 0
    seconds: int = 0
    commit: str = ""
    fault: str = ""
    rows: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)
    config: str = ""
    refusal: str = ""
    scales: set = field(default_factory=set)

    @property
    def readable(self):
        return self.made and not self.problem


def number(word, what):
    if not re.fullmatch(NUMBER, word):
        raise Unreadable(f"{what}: '{word}' is not a number")
    return float(word)


def read_status(text):
    match = STATUS_LINE.fullmatch(text.strip())
    if not match:
        raise Unreadable(f"status line not understood: '{text.strip()[:80]}'")
    return {"exit": int(match[1]), "seconds": int(match[2]), "commit": match[3], "config": match[4] or "signoff/rovic.toml",
            "bench": match[5], "arguments": match[6]}


def read_console(text, bench):
    """Group summaries and row verdicts that signoff sim printed."""
    lines = text.splitlines()
    if not any(line.startswith("Not a sign-off.") for line in lines):
        last = next((line for line in reversed(lines) if line.strip()), "nothing")
        raise Unreadable(f"signoff sim stopped before its closing line; its last line was: {last.strip()[:200]}")
    groups, rows = [], {}
    for line in lines:
        if match := ROW_LINE.fullmatch(line):
            rows[match[1]] = RowResult(match[1], match[2], match[3])
        elif line.startswith(f"{bench} ") and ": " in line:
            label, summary = line.split(": ", 1)
            groups.append((label, summary))
    if not groups:
        raise Unreadable(f"signoff sim printed no summary for bench {bench}")
    return groups, rows


def summary_fault(summary):
    """The fault that a group summary gives, or '' where it lists figures."""
    words = re.sub(r" and \d+ more$", "", summary).split(", ")
    return "" if all(FIGURE_WORD.fullmatch(word) for word in words) else summary


def read_values(text):
    reader = csv.reader(text.splitlines())
    if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
        raise Unreadable("values.csv has no header row, or another one")
    found = []
    for line in reader:
        if len(line) != 5:
            raise Unreadable(f"values.csv line has {len(line)} fields: {','.join(line)[:80]}")
        found.append((line[0], line[1], number(line[2], f"values.csv row {line[0]}"), line[4]))
    return found


def read_figures(text):
    """{name: [values]} of the lines 'name = number' in a run's log; nan where the value is not a number."""
    found = {}
    for match in filter(None, map(VALUE_LINE.match, text.split("\n"))):
        if match[3].strip() == "bytes.":
            continue
        real = re.fullmatch(rf"({NUMBER})(,-?0\.0*e\+00)?", match[2])
        found.setdefault(match[1].lower(), []).append(float(real[1]) if real else math.nan)
    return found


def read_conditions(text):
    """Process, supply, temperature and passive scales that a deck or header sets; the last .param wins."""
    process = re.search(r"(?im)^\.(?:include|lib)\s+\S*7nm_(tt|ss|ff)\.pm", text)
    temp = re.findall(rf"(?im)^\.temp\s+({NUMBER})\s*$", text)
    params = {name.lower(): value for name, value in re.findall(rf"(?im)^\.param\s+(vdd|rscale|cscale)\s*=\s*({NUMBER})\s*$", text)}
    missing = [name for name, found in (("process", process), ("temp", temp), *((name, params.get(name)) for name in ("vdd", "rscale", "cscale"))) if not found]
    if missing:
        raise Unreadable(f"the header sets no {', '.join(missing)}")
    return Point(process[1].lower(), float(params["vdd"]), float(temp[-1]), float(params["rscale"]), float(params["cscale"]))


def scales_used(text):
    """rscale and cscale where an element value uses them, not where a .param sets them."""
    body = "\n".join(line for line in text.splitlines() if not line.lower().startswith(".param"))
    return {name.lower() for name in re.findall(r"(?i)\{[^}\n]*?\b([rc]scale)\b", body)}


def point_folder(where):
    return re.sub(r"[^\w.+-]", "_", where)


def read_verdict(row):
    """Worst value and its place from a judged row, as '49.98 % (at least 45, at most 55) at ss_hot temp=-40.0'."""
    match = re.fullmatch(rf"({NUMBER})[^(]*\([^)]*\) at (.+?)(?:; \d+ values from .*)?", row.detail)
    if not match:
        raise Unreadable(f"row {row.name}: verdict not understood: {row.detail[:120]}")
    row.value, row.where = float(match[1]), match[2]


def read_run(folder, condition, bench, spec):
    run = Run(condition, bench)
    status = folder / f"{condition.name}_{bench}.status"
    if not status.exists():
        return run
    run.made = True
    out = folder / f"{condition.name}_{bench}"
    try:
        told = read_status(status.read_text())
        run.exit_code, run.seconds, run.commit = told["exit"], told["seconds"], told["commit"]
        run.config = told["config"]
        expected = condition.arguments if run.config == "signoff/rovic.toml" else f"--corner {condition.name}"
        if told["bench"] != bench or told["arguments"] != expected or run.config not in ("signoff/rovic.toml", CORNER_CONFIG):
            raise Unreadable(f"the status names bench {told['bench']} with '{told['arguments']}' from {run.config}")
        refused = out.with_name(out.name + ".refused")
        if run.config == CORNER_CONFIG:
            if not refused.exists():
                raise Unreadable("the run used the named corners, but the refusal of the first attempt is missing")
            run.refusal = refused.read_text().strip().removeprefix("SIGNOFF ERROR: ")
        console = out.with_name(out.name + ".console")
        if not console.exists():
            raise Unreadable("the console output is missing")
        run.groups, run.rows = read_console(console.read_text(errors="replace"), bench)
        run.fault = "; ".join(fault for _, summary in run.groups if (fault := summary_fault(summary)))
        values = out / "spec" / "values.csv"
        if not values.exists():
            raise Unreadable("spec/values.csv is missing")
        listed = read_values(values.read_text())
        for name, _, _, _ in listed:
            if name not in run.rows:
                raise Unreadable(f"values.csv holds row {name}, which signoff sim did not judge")
        for row in run.rows.values():
            if row.status == "not measured":
                place = re.search(r"gave no value: at (.+?), ", row.detail)
                row.where = place[1] if place else ""
                continue
            read_verdict(row)
            if not any(name == row.name and where == row.where and math.isclose(value, row.value, rel_tol=1e-6)
                       for name, where, value, _ in listed):
                raise Unreadable(f"row {row.name}: {row.value:g} at {row.where} has no line in values.csv")

        for place in sorted(path for path in (out / "spec" / bench).glob("*") if path.is_dir()):
            log = place / ("command.log" if bench in COMMANDS else "run.log")
            header = place / ("header.spice" if bench in COMMANDS else "run.sp")
            if not header.exists():
                raise Unreadable(f"{place.name} has no {header.name}")
            run.points[place.name] = read_conditions(header.read_text())
            netlist = [header.read_text()] + [path.read_text() for path in [place / "cells.spice"] if path.exists()]
            run.scales |= scales_used("\n".join(netlist))
            if log.exists():
                run.figures[place.name] = read_figures(log.read_text(errors="replace"))
        if not run.points:
            raise Unreadable("the run left no point folder")
        if condition.point not in run.points.values():
            raise Unreadable("no point of the run has the crossing's conditions: " + "; ".join(map(str, run.points.values())))

        for row in run.rows.values():
            if row.status == "not measured" or row.name not in spec:
                continue
            figure = spec[row.name]["figure"].split(".", 1)[1].lower()
            printed = run.figures.get(point_folder(row.where), {}).get(figure, [])
            if not any(math.isclose(value, row.value, rel_tol=1e-5) for value in printed):
                raise Unreadable(f"row {row.name}: {row.value:g} at {row.where} is not among the figures in the run's log")
    except (Unreadable, OSError) as error:
        run.problem = str(error)
    return run


def condition_text(key, value):
    return {"temp": f"{value} C", "vdd": f"{value} V"}.get(key, f"{key} {value}")


def in_history(commits):
    """The commits, oldest first, as far as git knows them."""
    done = subprocess.run(["git", "rev-list", "--abbrev-commit", "--abbrev=12", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    order = done.stdout.split()[::-1]
    return sorted(commits, key=lambda commit: (order.index(commit.split("+")[0]) if commit.split("+")[0] in order else len(order), commit))


def commit_list(commits):
    if not commits:
        return "no commit"
    if len(commits) == 1:
        return f"commit {commits[0]}"
    return "commits " + ", ".join(commits[:-1]) + f" and {commits[-1]}"


def same_design(commits):
    """Whether the circuits, benches, configuration, model and logic are alike at every commit."""
    plain = sorted({commit.split("+")[0] for commit in commits})
    if any("+" in commit for commit in commits):
        return False
    for commit in plain[1:]:
        done = subprocess.run(["git", "diff", "--quiet", plain[0], commit, "--", *DESIGN], cwd=ROOT)
        if done.returncode != 0:
            return False
    return True


DESIGN = ["circuits", "benches", "signoff", "model", "rtl"]


def load_config(root):
    with open(root / "signoff" / "rovic.toml", "rb") as stream:
        config = tomllib.load(stream)
    with open(root / config["include"], "rb") as stream:
        config["spec"] = tomllib.load(stream).get("spec", []) + config.get("spec", [])
    return config


SPEC = {}


def limits(entry):
    words = [f"at least {entry['min']:g}" if "min" in entry else "", f"at most {entry['max']:g}" if "max" in entry else ""]
    return ", ".join(filter(None, words)) + (f" {entry['unit']}" if entry.get("unit") else "")


def known_unmet(root):
    text = (root / "signoff" / "pending").read_text()
    return set(re.findall(r"(?m)^rovic:spec:(\w+)", text))


def table(header, lines, widths=None, title=""):
    out = [f".. list-table:: {title}".rstrip(), "   :header-rows: 1"]
    if widths:
        out.append(f"   :widths: {' '.join(map(str, widths))}")
    out.append("")
    for line in [header, *lines]:
        out.append(f"   * - {line[0] or ' '}")
        out += [f"     - {cell or ' '}" for cell in line[1:]]
    return out + [""]


def figure_text(value):
    return f"{value:.4g}"


def cell(run, row):
    if not run or not run.made:
        return "not run"
    if run.problem:
        return "not read"
    result = run.rows.get(row)
    if not result:
        return "no row"
    if result.status == "not measured":
        return "no figure"
    return figure_text(result.value) + (" missed" if result.status == "missed" else "")


def bench_rows(bench):
    return [name for name, entry in SPEC.items() if entry["figure"].split(".", 1)[0] == bench]


def header_line(first="Row"):
    return [first, "Limit", *(corner.name for corner in CORNERS), *(crossing.name for crossing in CROSSINGS)]


def failures(runs, known, notes):
    """(run, row or '', kind) of every failure at a crossing, kind 'new' or 'known'. Where a note is kept for the whole
    run, its rows that gave no figure make one entry, with the row names joined by commas."""
    found = []
    for crossing in CROSSINGS:
        for bench in BENCHES:
            run = runs[crossing.name, bench]
            if not run.made:
                continue
            if run.problem:
                found.append((run, "", "new"))
                continue
            bad = [name for name, result in run.rows.items() if result.status in ("missed", "not measured")
                   and not (SPEC[name].get("corners") and crossing.corner not in SPEC[name]["corners"])]
            together = [name for name in bad if run.rows[name].status == "not measured"] if f"{crossing.name}.{bench}" in notes else []
            if together:
                found.append((run, ", ".join(together), "new" if set(together) - known else "known"))
            for name in bad:
                if name not in together:
                    found.append((run, name, "known" if name in known else "new"))
            if run.fault and not bad:
                found.append((run, "", "new"))
    return found


def describe(run, row, notes):
    key = f"{run.condition.name}.{run.bench}" + (f".{row}" if row and ", " not in row else "")
    if key in notes:
        notes[key][1] = True
        return notes[key][0]
    if run.problem:
        return f"The run could not be read: {run.problem}."
    if not row:
        return "The run failed. " + plain_fault(run.fault)
    result = run.rows[row]
    if result.status == "not measured":
        return plain_fault(result.detail)
    return f"Missed by {abs(margin(SPEC[row], result.value)):.3g} {SPEC[row].get('unit', '')}.".replace(" .", ".")


def margin(entry, value):
    return min([sign * (value - entry[key]) for sign, key in ((1, "min"), (-1, "max")) if key in entry], default=0)


def plain_fault(text):
    """A short note from signoff's fault text, with the log it names."""
    log = re.search(r"see (\S+?)\.?$", text)
    where = f" (log ``{log[1]}``)" if log else ""
    if "operating point could not be simulated" in text or "Transient op failed" in text:
        return "No operating point: ngspice's transient operating point failed with the time step too small" + where + "."
    if "Timestep too small" in text or "timestep too small" in text:
        return "The transient stopped with the time step too small" + where + "."
    return "No figure: " + re.sub(r"; see \S+$", "", text).rstrip(".") + where + "."


def write(folder, runs, known, notes):
    commits = in_history({run.commit for run in runs.values() if run.commit})
    made = [run for run in runs.values() if run.made]
    minutes = sum(run.seconds for run in made) / 60
    lines = ["Corner crossings", "================", ""]
    lines += [
        "The three locked corners move process, supply, temperature and the passive spread together. "
        "The crossings below combine them in the other ways that the specification's ranges allow "
        "(supply 0.665 to 0.735 V, junction -40 to 125 C, rscale and cscale 0.8 to 1.2). "
        "Every deck bench of the blocks was run once at each crossing, outside CI, and so were the tdc, model and dco benches"
        + (". " if all(run.made for run in runs.values() if run.condition in CROSSINGS) else " where time allowed. ")
        + "All runs use the schematic with estimated wire loads (no layout exists), so every figure on this page "
        "is from the schematic, or from the model fitted to schematic runs for the model bench's loop rows.",
        "",
        f"This page is generated by scripts/crossings.py through ``make crossings`` from the runs in {folder}. "
        f"The runs were made at {commit_list(commits)} "
        f"with one ``signoff sim -j 1`` call for each bench at each crossing, and their wall times add up to {minutes:.0f} minutes.",
        "",
    ]
    if len(commits) > 1:
        lines += [("The circuits, benches, configuration, model and logic are the same at each of these commits, "
                   "which differ only in the crossing scripts and documents." if same_design(commits) else
                   "Note that the circuits, benches or configuration differ between these commits, or a run was made "
                   "with uncommitted changes to them (marked +modified)."), ""]

    lines += ["Crossings", "---------", ""]
    lines += ["A crossing starts from the locked corner that its process belongs to and overrides the conditions it names. "
              "Passives stay at that corner's scale unless the crossing sets them. "
              "The last column gives whether every run's deck or header was read back with the crossing's process model, "
              "temperature, supply and passive scales.", ""]
    rows = []
    for condition in CROSSINGS + CORNERS:
        made = [run for (name, _), run in runs.items() if name == condition.name and run.made]
        confirmed = f"{sum(run.readable for run in made)} of {len(made)} runs"
        point = condition.point
        rows.append([condition.name, point.process, f"{point.vdd:g} V", f"{point.temp:g} C", f"{point.rscale:g}",
                     f"{point.cscale:g}", f"``{condition.arguments}``", confirmed])
    lines += table(["Name", "Process", "vdd", "Temperature", "rscale", "cscale", "signoff sim arguments", "Conditions read back"], rows)
    compared = [bench for bench in BENCHES if all(runs[corner.name, bench].made for corner in CORNERS)]
    if compared:
        lines += ["The locked corners were run again in the same set with the "
                  f"{', '.join(compared[:-1]) + ' and ' + compared[-1] if len(compared) > 1 else compared[0]} "
                  f"bench{'es' if len(compared) > 1 else ''}, so that each crossing stands beside its corner from the same circuits. "
                  "The other benches were run at the crossings only, for time, and their corner columns read not run.", ""]
    named = [run for run in runs.values() if run.readable and run.config == CORNER_CONFIG]
    if named:
        lines += ["signoff sim refuses ``--at rscale`` or ``--at cscale`` for a deck whose own text never names the parameter, "
                  "even where its cells use it. Those runs were made again at the same conditions as a named corner "
                  f"(``--corner NAME`` from {CORNER_CONFIG}, which includes the project's configuration and adds the two "
                  "passive crossings as corners). They are the "
                  + ", ".join(dict.fromkeys(run.bench for run in named)) + " benches.", ""]
    unscaled = [run for run in runs.values() if run.readable and run.condition.name.endswith("passives") and not run.scales]
    if unscaled:
        lines += ["The netlists of these runs hold no resistor or capacitor that scales with rscale or cscale, so at the passive "
                  "crossings they give their base corner's figures: "
                  + ", ".join(sorted({run.bench for run in unscaled})) + ".", ""]
    with_own = [(name, entry["at"]) for name, entry in SPEC.items() if entry.get("at") and entry["figure"].split(".", 1)[0] in BENCHES]
    if with_own:
        lines += ["Rows with conditions of their own keep each one that a crossing does not set "
                  f"({'; '.join(name + ' at ' + ' and '.join(condition_text(key, value) for key, value in at.items()) for name, at in with_own)}). "
                  "Their place is given with every failure below.", ""]

    found = failures(runs, known, notes)
    new = [item for item in found if item[2] == "new"]
    old = [item for item in found if item[2] == "known"]
    lines += ["Failures at the crossings", "-------------------------", ""]
    if new:
        lines += ["These rows and runs held at the locked corners, or have no record of failing there, and fail at a crossing. "
                  "A run that stopped, found no operating point or could not be read counts as a failure.", ""]
        lines += table(["Crossing", "Bench", "Row", "Figure", "Limit", "Note"],
                       [failure_line(run, row, notes) for run, row, _ in new], [12, 10, 14, 9, 12, 43])
    else:
        lines += ["No row or run that holds at the locked corners failed at a crossing.", ""]
    lines += ["Rows already unmet at the locked corners", "----------------------------------------", ""]
    lines += ["These rows stand in the project's pending list, unmet at one or more of the locked corners, "
              "and are not counted as crossing failures.", ""]
    if not old:
        lines += ["None of them was run at a crossing.", ""]
    else:
        lines += table(["Crossing", "Bench", "Row", "Figure", "Limit", "Note"],
                       [failure_line(run, row, notes) for run, row, _ in old], [12, 10, 14, 9, 12, 43])

    lines += ["Figures by block", "----------------", ""]
    lines += ["Each table gives the worst figure of a row over its run. "
              "A figure that misses its limit is marked missed, and a row that gave no figure reads no figure. "
              "Not read means the run left output that could not be parsed, and not run that no run was made.", ""]
    for block, benches in BLOCKS:
        lines += [block, "~" * len(block), ""]
        for bench in benches:
            names = bench_rows(bench)
            if names:
                body = []
                for name in names:
                    entry = SPEC[name]
                    limit = limits(entry) + (f" ({', '.join(entry['corners'])} only)" if entry.get("corners") else "")
                    body.append([name, limit, *(cell(runs[condition.name, bench], name) for condition in CORNERS + CROSSINGS)])
                lines += table(header_line(), body, title=f"{bench} bench")
            else:
                lines += figures_table(bench, runs)

    lines += ["Runs", "----", ""]
    lines += ["Minutes of wall time of each run, with exit code 1 where signoff sim found a fault or a missed row. "
              "A dash marks a run that was not made.", ""]
    body = []
    for bench in BENCHES:
        body.append([bench, *(run_cell(runs.get((condition.name, bench))) for condition in CORNERS + CROSSINGS)])
    lines += table(["Bench", *(condition.name for condition in CORNERS + CROSSINGS)], body)
    missing = [run for run in runs.values() if not run.made and run.condition in CROSSINGS]
    if missing:
        lines += ["Runs not made", "-------------", ""]
        lines += ["These crossing runs were not made, so the crossings are not closed for their benches:", ""]
        for bench in BENCHES:
            names = [run.condition.name for run in missing if run.bench == bench]
            if names:
                lines.append(f"* {bench} at {', '.join(names)}")
        lines.append("")
    return "\n".join(lines).rstrip() + "\n"


def failure_line(run, row, notes):
    if ", " in row:
        return [run.condition.name, run.bench, row, "none", "see each row", describe(run, row, notes)]
    entry = SPEC.get(row, {})
    result = run.rows.get(row) if row else None
    figure = figure_text(result.value) if result and not math.isnan(result.value) else "none"
    place = f" ({result.where})" if result and result.where else ""
    return [run.condition.name, run.bench, (row or "whole run") + place, figure, limits(entry) if entry else "runs to its end",
            describe(run, row, notes)]


def figures_table(bench, runs):
    names = []
    for condition in CORNERS + CROSSINGS:
        run = runs.get((condition.name, bench))
        if run and run.readable:
            for figures in run.figures.values():
                names += [name for name in figures if name not in names and not name.startswith("total")]
    if not names:
        return [f"The {bench} bench has no row. It printed no figure that could be read.", ""]
    body = []
    for name in names:
        cells = []
        for condition in CORNERS + CROSSINGS:
            run = runs.get((condition.name, bench))
            if not run or not run.made:
                cells.append("not run")
            elif run.problem:
                cells.append("not read")
            elif run.fault:
                cells.append("failed")
            else:
                values = [value for figures in run.figures.values() for value in figures.get(name, [])]
                cells.append(figure_text(values[-1]) if values else "none")
        body.append([name, "none", *cells])
    return [f"The {bench} bench has no row of its own. Its figures feed the model.", "", *table(header_line("Figure"), body, title=f"{bench} bench")]


def run_cell(run):
    if not run or not run.made:
        return "-"
    if run.problem:
        return f"{run.seconds / 60:.1f}, not read"
    return f"{run.seconds / 60:.1f}, exit {run.exit_code}"


def read_notes(root):
    path = root / "scripts" / "crossings_notes.toml"
    if not path.exists():
        return {}
    with open(path, "rb") as stream:
        return {key: [" ".join(text.split()), False] for key, text in tomllib.load(stream).items()}


def main(argv):
    if len(argv) != 3:
        print("usage: crossings.py RUN-FOLDER OUTPUT", file=sys.stderr)
        return 2
    folder, output = Path(argv[1]), Path(argv[2])
    config = load_config(ROOT)
    SPEC.update({entry["name"]: entry for entry in config["spec"]})
    runs = {}
    for condition in CROSSINGS + CORNERS:
        for bench in BENCHES:
            runs[condition.name, bench] = read_run(folder, condition, bench, SPEC)
    notes = read_notes(ROOT)
    text = write(folder, runs, known_unmet(ROOT), notes)
    output.write_text(text)
    for key, (_, used) in notes.items():
        if not used:
            print(f"crossings: note {key} matches no failure", file=sys.stderr)
    broken = [run for run in runs.values() if run.made and run.problem]
    absent = [run for run in runs.values() if not run.made and run.condition in CROSSINGS]
    for run in broken:
        print(f"crossings: {run.condition.name} {run.bench}: {run.problem}", file=sys.stderr)
    for run in absent:
        print(f"crossings: {run.condition.name} {run.bench}: not run", file=sys.stderr)
    return 1 if broken or absent else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
