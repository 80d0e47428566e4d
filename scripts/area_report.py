#!/usr/bin/env python3
import argparse
import ast
import math
import operator
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

REFERENCE_CELL = "INVx1_ASAP7_75t_R"
CELL_LEF = "platforms/asap7/lef/asap7sc7p5t_28_R_1x_220121a.lef"
CELL_NETLIST = "asap7/netlist/asap7sc7p5t_28_R.cdl"
MIN_LENGTH = 21e-9
MOS_CAP_FF_PER_UM2 = 10.0
RESISTOR_SHEET_OHM = 200.0
RESISTOR_WIDTH_UM = 0.1
RESISTOR_PITCH_UM = 0.2
RESISTOR_END_SQUARES = 1
OVERHEAD = 1.5
SCALES = {"cscale": 1.0, "rscale": 1.0}
WIRE_PARAMETER = "cwire"

SUFFIXES = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[kmunpf])?(?![\w.])", re.I)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}
MOS_MODEL = re.compile(r"[np]mos_\w+$")
FLOW_LINE = re.compile(r"^\s*(area_um2|core_area_um2)\s*=\s*(.*?)\s*$", re.M)


class AreaFailure(Exception):
    pass


@dataclass
class Card:
    path: Path
    number: int
    words: list
    options: dict

    def fail(self, what):
        raise AreaFailure(f"{shown(self.path)} line {self.number}: {what}")


@dataclass
class Subcircuit:
    name: str
    ports: list
    defaults: dict
    card: Card
    parameters: list = field(default_factory=list)
    elements: list = field(default_factory=list)


@dataclass
class Count:
    transistors: int = 0
    fins: int = 0
    fin_gates: int = 0
    capacitors: int = 0
    capacitance: float = 0.0
    resistors: int = 0
    resistance: float = 0.0
    resistor_squares: float = 0.0

    def add(self, other, times=1):
        for name in self.__dataclass_fields__:
            setattr(self, name, getattr(self, name) + times * getattr(other, name))


@dataclass
class Kit:
    cell: str
    width: float
    height: float
    fins: int
    lef: Path
    netlist: Path

    @property
    def fin_gate_area(self):
        return self.width * self.height / self.fins


@dataclass
class Block:
    name: str
    count: Count
    transistor_area: float
    capacitor_area: float
    resistor_area: float

    @property
    def device_area(self):
        return self.transistor_area + self.capacitor_area + self.resistor_area

    @property
    def area(self):
        return self.device_area * OVERHEAD


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# expressions

def evaluate(text, scope, card):
    expression = text[1:-1] if text.startswith("{") and text.endswith("}") else text
    python = NUMBER.sub(lambda found: repr(number(found)), expression.strip().lower())
    try:
        tree = ast.parse(python, mode="eval")
    except SyntaxError:
        card.fail(f"cannot read the value '{text}'")

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in scope:
                card.fail(f"the value '{text}' names the unknown parameter {node.id}")
            return scope[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        card.fail(f"cannot read the value '{text}'")

    try:
        value = walk(tree)
    except (ZeroDivisionError, OverflowError):
        card.fail(f"the value '{text}' cannot be evaluated")
    if not math.isfinite(value):
        card.fail(f"the value '{text}' is not finite")
    return value


def number(found):
    mantissa, exponent, suffix = found.groups()
    value = float(mantissa + (exponent or ""))
    return value * SUFFIXES[suffix.lower()] if suffix else value


# netlist cards

def strip_comment(line):
    line = line.split(";", 1)[0]
    found = re.search(r"(^|\s)\$", line)
    return line[:found.start()] if found else line


def split_words(text, path, number):
    text = re.sub(r"\s*=\s*", "=", text)
    words, current, depth = [], "", 0
    for character in text:
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth < 0:
                raise AreaFailure(f"{shown(path)} line {number}: unbalanced braces")
        if character.isspace() and depth == 0:
            if current:
                words.append(current)
            current = ""
        else:
            current += character
    if depth:
        raise AreaFailure(f"{shown(path)} line {number}: unbalanced braces")
    if current:
        words.append(current)
    return words


def cards(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise AreaFailure(f"{shown(path)} cannot be read: {error}")
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.lstrip().startswith("*"):
            continue
        line = strip_comment(line).strip()
        if not line:
            continue
        if line.startswith("+"):
            if not joined:
                raise AreaFailure(f"{shown(path)} line {number}: continuation with no line before it")
            joined[-1][1] += " " + line[1:]
            continue
        joined.append([number, line])

    found = []
    for number, line in joined:
        words = split_words(line, path, number)
        positional, options = [], {}
        for word in words:
            if "=" not in word:
                if options:
                    raise AreaFailure(f"{shown(path)} line {number}: '{word}' follows a parameter")
                positional.append(word)
                continue
            key, value = word.split("=", 1)
            if not key or not value or key.lower() in options:
                raise AreaFailure(f"{shown(path)} line {number}: cannot read '{word}'")
            options[key.lower()] = value
        found.append(Card(Path(path), number, positional, options))
    return found


def library(path):
    subcircuits, parameters, current = {}, [], None
    for card in cards(path):
        head = card.words[0].lower() if card.words else ""
        if head == ".subckt":
            if current:
                card.fail("nested subcircuit definitions are not read")
            words = card.words[1:]
            if words and words[-1].lower() == "params:":
                words = words[:-1]
            if not words:
                card.fail("subcircuit without a name")
            name = words[0].lower()
            if name in subcircuits:
                card.fail(f"subcircuit {name} is defined twice")
            current = Subcircuit(name, words[1:], card.options, card)
            subcircuits[name] = current
        elif head == ".ends":
            if not current:
                card.fail(".ends outside a subcircuit")
            if len(card.words) > 2 or card.options or (len(card.words) == 2 and card.words[1].lower() != current.name):
                card.fail(f".ends does not close subcircuit {current.name}")
            current = None
        elif head == ".param":
            if len(card.words) != 1 or not card.options:
                card.fail("cannot read the parameter line")
            (current.parameters if current else parameters).append(card)
        elif head and head[0] in "ncrx":
            if not current:
                card.fail("device outside a subcircuit")
            current.elements.append(card)
        else:
            card.fail("cannot read this line")
    if current:
        current.card.fail(f"subcircuit {current.name} has no .ends")
    return subcircuits, parameters


# device counts

def multiplier(card, scope):
    value = evaluate(card.options.get("m", "1"), scope, card)
    if value < 1 or value != round(value):
        card.fail(f"the multiplier m={card.options['m']} is not a whole number of at least 1")
    return int(round(value))


def only(card, allowed):
    unknown = sorted(set(card.options) - set(allowed))
    if unknown:
        card.fail(f"unexpected parameter {unknown[0]}")


def count_subcircuit(subcircuits, name, scope, given=None, stack=()):
    subcircuit = subcircuits[name]
    local = dict(scope)
    for key, text in subcircuit.defaults.items():
        local[key] = evaluate(text, scope, subcircuit.card)
    local.update(given or {})
    for card in subcircuit.parameters:
        for key, text in card.options.items():
            local[key] = evaluate(text, local, card)

    total = Count()
    for card in subcircuit.elements:
        kind = card.words[0][0].lower()
        if kind == "n":
            only(card, ("nfin", "l", "m"))
            if len(card.words) != 6 or not MOS_MODEL.match(card.words[5].lower()):
                card.fail("a transistor needs four nodes and an nmos_ or pmos_ model")
            fins = evaluate(card.options.get("nfin", "1"), local, card)
            if fins < 1 or abs(fins - round(fins)) > 1e-9:
                card.fail(f"nfin={card.options.get('nfin')} is not a whole number of at least 1")
            length = evaluate(card.options["l"], local, card) if "l" in card.options else MIN_LENGTH
            if length <= 0:
                card.fail(f"l={card.options['l']} is not positive")
            pitches = max(1, math.ceil(length / MIN_LENGTH - 1e-6))
            times = multiplier(card, local)
            total.transistors += times
            total.fins += times * int(round(fins))
            total.fin_gates += times * int(round(fins)) * pitches
        elif kind in "cr":
            only(card, ("m",))
            if len(card.words) != 4:
                card.fail(f"a {'capacitor' if kind == 'c' else 'resistor'} needs two nodes and a value")
            text = card.words[3]
            if kind == "c" and re.search(rf"\b{WIRE_PARAMETER}\b", text.lower()):
                continue
            value = evaluate(text, local, card)
            if value <= 0:
                card.fail(f"the value {text} is not positive")
            times = multiplier(card, local)
            if kind == "c":
                total.capacitors += times
                total.capacitance += times * value
            else:
                total.resistors += times
                total.resistance += times * value
                total.resistor_squares += times * (value / RESISTOR_SHEET_OHM + 2 * RESISTOR_END_SQUARES)
        else:
            if len(card.words) < 2:
                card.fail("an instance needs a subcircuit")
            inner = card.words[-1].lower()
            if inner not in subcircuits:
                card.fail(f"subcircuit {inner} is not defined in this file")
            if inner in stack or inner == name:
                card.fail(f"subcircuit {inner} instantiates itself")
            if len(card.words) - 2 != len(subcircuits[inner].ports):
                card.fail(f"subcircuit {inner} has {len(subcircuits[inner].ports)} ports, the instance gives "
                          f"{len(card.words) - 2}")
            given = {key: evaluate(text, local, card) for key, text in card.options.items() if key != "m"}
            unknown = sorted(set(given) - set(subcircuits[inner].defaults))
            if unknown:
                card.fail(f"subcircuit {inner} has no parameter {unknown[0]}")
            total.add(count_subcircuit(subcircuits, inner, scope, given, stack + (name,)), multiplier(card, local))
    return total


def count_block(path, name):
    subcircuits, parameters = library(path)
    if name.lower() not in subcircuits:
        raise AreaFailure(f"{shown(path)} defines no subcircuit {name}")
    scope = dict(SCALES)
    for card in parameters:
        for key, text in card.options.items():
            scope[key] = evaluate(text, scope, card)
    return count_subcircuit(subcircuits, name.lower(), scope)


def block_area(name, count, kit):
    return Block(name, count,
                 transistor_area=count.fin_gates * kit.fin_gate_area,
                 capacitor_area=count.capacitance * 1e15 / MOS_CAP_FF_PER_UM2,
                 resistor_area=count.resistor_squares * RESISTOR_WIDTH_UM * RESISTOR_PITCH_UM)


def cells(config):
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise AreaFailure(f"{shown(config)} cannot be read: {error}")
    library_table = data.get("library", {})
    names, pattern = library_table.get("cells"), library_table.get("schematic")
    if not names or not isinstance(names, list) or not pattern or "{cell}" not in pattern:
        raise AreaFailure(f"{shown(config)} has no [library] cells list and schematic pattern")
    return [(name, ROOT / pattern.format(cell=name)) for name in names]


# standard cell of the kit

def reference_cell(pdk_root, flow_home):
    if not pdk_root or not flow_home:
        raise AreaFailure("PDK_ROOT and FLOW_HOME must name the kit and the OpenROAD flow")
    lef, netlist = Path(flow_home) / CELL_LEF, Path(pdk_root) / CELL_NETLIST
    try:
        lef_text, netlist_text = lef.read_text(), netlist.read_text()
    except OSError as error:
        raise AreaFailure(f"the ASAP7 cell files cannot be read: {error}")

    macro = re.search(rf"^MACRO {REFERENCE_CELL}\s*$(.*?)^END {REFERENCE_CELL}\s*$", lef_text, re.M | re.S)
    size = macro and re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.M)
    if not size:
        raise AreaFailure(f"{lef} gives no SIZE for {REFERENCE_CELL}")
    body = re.search(rf"^\.SUBCKT {REFERENCE_CELL}\b.*?$(.*?)^\.ENDS", netlist_text, re.M | re.S | re.I)
    if not body:
        raise AreaFailure(f"{netlist} has no subcircuit {REFERENCE_CELL}")
    fins = [int(found) for found in re.findall(r"^M\S*\s.*\bnfin=(\d+)", body.group(1), re.M | re.I)]
    devices = re.findall(r"^M", body.group(1), re.M | re.I)
    if not fins or len(fins) != len(devices):
        raise AreaFailure(f"{netlist} gives no fin count for every transistor of {REFERENCE_CELL}")
    return Kit(REFERENCE_CELL, float(size.group(1)), float(size.group(2)), sum(fins), lef, netlist)


# logic

def flow_areas(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise AreaFailure(f"flow log {path} cannot be read: {error}")
    found = {}
    for key, value in FLOW_LINE.findall(text):
        try:
            area = float(value)
        except ValueError:
            raise AreaFailure(f"flow log {path} has the line '{key} = {value}'")
        if not math.isfinite(area) or area <= 0:
            raise AreaFailure(f"flow log {path} has the line '{key} = {value}'")
        if key in found and found[key] != area:
            raise AreaFailure(f"flow log {path} gives two values of {key}")
        found[key] = area
    for key in ("area_um2", "core_area_um2"):
        if key not in found:
            raise AreaFailure(f"flow log {path} has no line '{key} = <value>'")
    if found["area_um2"] > found["core_area_um2"]:
        raise AreaFailure(f"flow log {path} gives more standard-cell area than core area")
    return found["area_um2"], found["core_area_um2"]


def circuits_commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise AreaFailure(f"git describe failed: {done.stderr.strip()}")
    return done.stdout.strip()


# document

def grouped(value):
    return f"{value:.3g}" if value < 100 else f"{value:,.0f}".replace(",", " ")


def whole(value):
    return f"{value:,}".replace(",", " ")


def figure(value):
    return f"{value:.4g}"


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def document(blocks, kit, logic, flow_run, commit, config):
    cell_area, core_area = logic
    total = Count()
    for block in blocks:
        total.add(block.count)
    analog = sum(block.area for block in blocks)
    capacitor_area = sum(block.capacitor_area for block in blocks)
    names = ", ".join(block.name for block in blocks)

    lines = [
        "Area report",
        "===========",
        "",
        f"ROVIC's area is that of its analog blocks and its logic. Nothing analog is laid out, so every analog figure "
        f"on this page is an estimate from the device counts of the schematic subcircuits and the densities "
        f"below. The logic's area is read from the log of an OpenROAD flow run. This page is generated by "
        f"scripts/area_report.py (make area) and is not to be edited by hand.",
        "",
        f"The analog blocks are the cells of the sign-off configuration {shown(config)} ({names}), each read "
        f"from its schematic in circuits/ at commit ``{commit}``. The logic's figures were read from {flow_run}.",
        "",
        "Area",
        "----",
        "",
        f"The analog blocks take an estimated {grouped(analog)} um2 and the logic's core {grouped(core_area)} um2, "
        f"{grouped(analog + core_area)} um2 in all. The on-chip capacitance is {figure(total.capacitance * 1e12)} pF, "
        f"and its MOS capacitors take {100 * capacitor_area * OVERHEAD / analog:.0f}% of the estimated analog area.",
        "",
        "The columns of transistors, capacitors and resistors give the area of each kind of device, and the "
        "device area is their sum. The estimated area is the device area times the overhead. For the logic the "
        "device area is the standard-cell area and the estimated area is the core area of the flow run. The "
        "capacitor column is the capacitance at 10 fF/um2 alone, as the datasheet gives it in its Area section.",
        "",
    ]
    rows = [[block.name, grouped(block.transistor_area), grouped(block.capacitor_area),
             grouped(block.resistor_area), grouped(block.device_area), grouped(block.area)] for block in blocks]
    rows.append(["analog", grouped(sum(block.transistor_area for block in blocks)), grouped(capacitor_area),
                 grouped(sum(block.resistor_area for block in blocks)),
                 grouped(sum(block.device_area for block in blocks)), grouped(analog)])
    rows.append(["logic", "", "", "", grouped(cell_area), grouped(core_area)])
    rows.append(["total", "", "", "", "", grouped(analog + core_area)])
    lines += table(["Block", "Transistors (um2)", "Capacitors (um2)", "Resistors (um2)", "Devices (um2)",
                    "Estimated (um2)"], rows)

    lines += [
        "",
        "Devices",
        "-------",
        "",
        "A fin-gate is one fin under one gate pitch. Capacitance is given at cscale = 1 and resistance at "
        "rscale = 1. Wire-load capacitors, whose value is the cwire parameter, are estimates of routing "
        "and not devices, so they are left out of every count. The top-level subcircuit that joins the blocks "
        "adds only wire loads and the load of the logic's clock pin, and it is not counted.",
        "",
    ]
    rows = [[block.name, whole(block.count.transistors), whole(block.count.fins), whole(block.count.fin_gates),
             whole(block.count.capacitors), figure(block.count.capacitance * 1e12), whole(block.count.resistors),
             figure(block.count.resistance / 1e3)] for block in blocks]
    rows.append(["analog", whole(total.transistors), whole(total.fins), whole(total.fin_gates),
                 whole(total.capacitors), figure(total.capacitance * 1e12), whole(total.resistors),
                 figure(total.resistance / 1e3)])
    lines += table(["Block", "Transistors", "Fins", "Fin-gates", "Capacitors", "Capacitance (pF)", "Resistors",
                    "Resistance (kohm)"], rows)

    lines += [
        "",
        "Densities and assumptions",
        "-------------------------",
        "",
    ]
    rows = [
        ["Transistor", f"{kit.fin_gate_area:.5f} um2 a fin-gate",
         f"{kit.cell} is {kit.width:g} by {kit.height:g} um (SIZE in {kit.lef.name} of the flow's ASAP7 "
         f"platform) and has {kit.fins} fins under one gate (its netlist in {kit.netlist.name} of the kit)."],
        ["Gate pitches of a transistor", f"one for each {MIN_LENGTH * 1e9:g} nm of length begun",
         f"A longer device is drawn as a stack of minimum-length gates (two pitches at 42 nm, five at 96 nm). "
         f"A device without l takes the model card's {MIN_LENGTH * 1e9:g} nm."],
        ["MOS capacitor", f"{MOS_CAP_FF_PER_UM2:g} fF/um2", "Thin-oxide MOS capacitor, a design rule of the project."],
        ["Resistor", f"{RESISTOR_SHEET_OHM:g} ohm a square, {RESISTOR_WIDTH_UM:g} um wide on a "
         f"{RESISTOR_PITCH_UM:g} um pitch",
         f"An assumption, because the ASAP7 kit has no resistor device. Each resistor also counts "
         f"{RESISTOR_END_SQUARES} square at each end for its contacts."],
        ["Overhead", f"{OVERHEAD:g} times the device area", "Routing, spacing and wells inside each block."],
    ]
    lines += table(["Quantity", "Figure", "Basis"], rows)
    lines += [
        "",
        "The fin-gate area of the smallest inverter carries its cell boundary and rails, so it is high for the "
        "wide devices of the DAC and the regulator. Those devices are a small share of the analog area, which "
        "the capacitors set.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default=str(ROOT / "signoff/rovic.toml"))
    parser.add_argument("--flow-log", required=True)
    parser.add_argument("--flow-run", required=True, help="text naming the flow run of the log")
    parser.add_argument("--circuits-commit", help="commit of circuits/, by default git describe --always --dirty")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    parser.add_argument("--flow-home", default=os.environ.get("FLOW_HOME"))
    parser.add_argument("--output", default=str(ROOT / "doc/area.rst"))
    arguments = parser.parse_args(argv)
    try:
        if not arguments.flow_run.strip():
            raise AreaFailure("--flow-run must name the flow run")
        kit = reference_cell(arguments.pdk_root, arguments.flow_home)
        blocks = [block_area(name, count_block(path, name), kit) for name, path in cells(arguments.config)]
        logic = flow_areas(arguments.flow_log)
        commit = arguments.circuits_commit or circuits_commit()
        text = document(blocks, kit, logic, arguments.flow_run.strip(), commit, arguments.config)
    except AreaFailure as failure:
        print(f"area report failed: {failure}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
