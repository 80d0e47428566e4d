#!/usr/bin/env python3
"""Margin of every row with single and doubled wire loads, as an RST table.

Reads the spec/values.csv that `signoff run` leaves for each load, and the rows' limits from the
configuration and the files it includes.
"""
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

COLUMNS = ("row", "where", "value", "unit", "netlist")


class TableFailure(Exception):
    pass


def limits(config, root=None):
    """Row name to (min, max, unit, stretch), the included files' rows ahead of the file's own."""
    config = Path(config)
    root = root or config.parent.parent
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableFailure(f"{config} cannot be read: {error}")
    found = {}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        found.update(limits(root / name, root))
    for row in data.get("spec", []):
        if "min" not in row and "max" not in row:
            raise TableFailure(f"row {row.get('name')} in {config} has no limit")
        found[row["name"]] = (row.get("min"), row.get("max"), row.get("unit", ""), row.get("stretch", False))
    if not found:
        raise TableFailure(f"{config} and its includes hold no row")
    return found


def margin(value, low, high):
    """Distance to the nearest limit, negative when the value misses it."""
    distances = []
    if low is not None:
        distances.append(value - low)
    if high is not None:
        distances.append(high - value)
    return min(distances)


def values(path, rows):
    """(row, where) to the worst value against its limits; blank values are rows not measured."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableFailure(f"{path} cannot be read: {error}")
    reader = csv.reader(text.splitlines())
    if tuple(next(reader, ())) != COLUMNS:
        raise TableFailure(f"{path} does not start with the header {','.join(COLUMNS)}")
    worst = {}
    for number, record in enumerate(reader, start=2):
        if len(record) != len(COLUMNS):
            raise TableFailure(f"{path} line {number} has {len(record)} fields")
        row, where, value = record[0], record[1], record[2]
        if row not in rows:
            raise TableFailure(f"{path} line {number} names row {row}, which no configuration holds")
        if value == "":
            continue
        try:
            number_value = float(value)
        except ValueError:
            raise TableFailure(f"{path} line {number} has the value '{value}'")
        if not math.isfinite(number_value):
            raise TableFailure(f"{path} line {number} has the value '{value}'")
        low, high, _unit, _stretch = rows[row]
        key = (row, where)
        if key not in worst or margin(number_value, low, high) < margin(worst[key], low, high):
            worst[key] = number_value
    if not worst:
        raise TableFailure(f"{path} holds no measured value")
    return worst


def merged(paths, rows):
    found = {}
    for path in paths:
        found.update(values(path, rows))
    return found


def figure(value):
    return "" if value is None else f"{value:.4g}"


def bound(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def table(single, double, rows):
    corners = ("tt", "ss_hot", "ff_cold")
    order = lambda key: (list(rows).index(key[0]), key[1] not in corners,
                         corners.index(key[1]) if key[1] in corners else 0, key[1])
    keys = sorted(set(single) | set(double), key=order)
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Corner",
        "     - Limit",
        "     - Single",
        "     - Doubled",
        "     - Margin, single",
        "     - Margin, doubled",
        "     - Move",
        "     - Status, doubled",
    ]
    for row, where in keys:
        low, high, unit, stretch = rows[row]
        one, two = single.get((row, where)), double.get((row, where))
        first = None if one is None else margin(one, low, high)
        second = None if two is None else margin(two, low, high)
        move = None if first is None or second is None else second - first
        if two is None:
            status = "not measured"
        elif second >= 0:
            status = "met"
        else:
            status = "missed"
        if stretch:
            status += " (stretch)"
        cells = [row, where, f"{bound(low, high)} {unit}".strip(), figure(one), figure(two), figure(first),
                 figure(second), "" if move is None else f"{move:+.4g}", status]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/rovic.toml")
    parser.add_argument("--single", nargs="+", required=True, help="values.csv of runs with single wire loads")
    parser.add_argument("--double", nargs="+", required=True, help="values.csv of runs with doubled wire loads")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)
    try:
        rows = limits(arguments.config)
        text = table(merged(arguments.single, rows), merged(arguments.double, rows), rows)
    except TableFailure as failure:
        print(f"wire-load table failed: {failure}", file=sys.stderr)
        return 1
    heading = (".. generated by scripts/wire_loads.py (make wire-loads) from the values of two signoff runs;\n"
               "   edit the generator, not this file\n\n")
    Path(arguments.output).write_text(heading + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
