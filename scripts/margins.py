#!/usr/bin/env python3
"""Worst margin of every row with single loads, doubled loads and over the corner crossings.

Prints a Markdown or RST table for the README and the datasheet. Rows that a run could not read
are named with the reason given on the command line (--note ROW=TEXT).
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wire_loads  # noqa: E402

CROSSINGS = {
    "ss_cold": "ss cold",
    "ff_hot_low_supply": "ff hot, 0.665 V",
    "ff_hot": "ff hot",
    "ss_small_passives": "ss, passives 0.8",
    "ff_large_passives": "ff, passives 1.2",
}


def worst(found, row, rows):
    low, high = rows[row][:2]
    margins = [(wire_loads.margin(value, low, high), value, where) for (name, where), value in found.items()
               if name == row]
    return min(margins) if margins else None


def crossing_values(folder, rows):
    """Row to (margin, value, crossing), worst over every crossing run that left values."""
    found = {}
    for name in CROSSINGS:
        for path in sorted(Path(folder).glob(f"{name}_*/spec/values.csv")):
            try:
                values = wire_loads.values(path, rows)
            except wire_loads.TableFailure:
                continue
            for (row, _where), value in values.items():
                margin = wire_loads.margin(value, *rows[row][:2])
                if row not in found or margin < found[row][0]:
                    found[row] = (margin, value, name)
    return found


def amount(margin, unit):
    text = f"{margin:+.3g}" if abs(margin) < 1000 else f"{margin:+.0f}"
    return text + ("" if unit in ("", "%") else " ") + unit


def lines(rows, single, double, crossing, notes, markdown):
    header = ["Row", "Single loads", "Doubled loads", "Worst crossing"]
    table = []
    for row, (low, high, unit, _stretch) in rows.items():
        first, second, third = worst(single, row, rows), worst(double, row, rows), crossing.get(row)
        cells = [row,
                 f"{amount(first[0], unit)} ({first[2]})" if first else notes.get(f"{row}.single", "not measured"),
                 f"{amount(second[0], unit)} ({second[2]})" if second else notes.get(f"{row}.double", "not measured"),
                 f"{amount(third[0], unit)} ({CROSSINGS[third[2]]})" if third else notes.get(f"{row}.crossing",
                                                                                              "not read")]
        table.append(cells)
    if markdown:
        return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)] + ["| " + " | ".join(cells) + " |"
                                                                                 for cells in table]
    text = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + table:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" for cell in cells[1:]]
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/rovic.toml")
    parser.add_argument("--single", nargs="+", required=True)
    parser.add_argument("--double", nargs="+", required=True)
    parser.add_argument("--crossings", required=True, help="folder of the crossing runs")
    parser.add_argument("--note", action="append", default=[], help="ROW.single, ROW.double or ROW.crossing=TEXT")
    parser.add_argument("--rst", action="store_true")
    arguments = parser.parse_args(argv)
    try:
        rows = wire_loads.limits(arguments.config)
        single = wire_loads.merged(arguments.single, rows)
        double = wire_loads.merged(arguments.double, rows)
    except wire_loads.TableFailure as failure:
        print(f"margins failed: {failure}", file=sys.stderr)
        return 1
    if not Path(arguments.crossings).is_dir():
        print(f"margins failed: {arguments.crossings} is not a folder", file=sys.stderr)
        return 1
    notes = dict(note.split("=", 1) for note in arguments.note)
    print("\n".join(lines(rows, single, double, crossing_values(arguments.crossings, rows), notes,
                          not arguments.rst)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
