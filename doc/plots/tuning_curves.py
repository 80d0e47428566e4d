#!/usr/bin/env python3
# Generates doc/tuning_curves.png from the dco bench's tuning_curves_CORNER.csv files.
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("tt", "ss_hot", "ff_cold")


def newest_tables(folder):
    tables = {}
    for path in sorted(Path(folder).rglob("tuning_curves_*.csv"), key=lambda path: path.stat().st_mtime):
        tables[path.stem.removeprefix("tuning_curves_")] = path
    if not tables:
        sys.exit(f"no tuning_curves_*.csv under {folder}; run the dco bench first")
    return tables


def read(path):
    bands = {}
    with open(path) as stream:
        for row in csv.DictReader(stream):
            bands.setdefault(int(row["band"]), []).append((int(row["code"]), float(row["frequency_hz"]) / 1e9))
    if not bands:
        sys.exit(f"{path} is empty")
    return bands


def main(folder, output):
    tables = newest_tables(folder)
    order = [corner for corner in CORNERS if corner in tables] + sorted(set(tables) - set(CORNERS))
    figure, axes = plt.subplots(1, len(order), sharey=True, figsize=(3.4 * len(order) + 0.6, 4.0), dpi=100,
                                squeeze=False)
    for axis, corner in zip(axes[0], order):
        bands = read(tables[corner])
        colours = plt.cm.viridis([band / 15 for band in range(16)])
        for band, points in sorted(bands.items()):
            codes, frequencies = zip(*sorted(points))
            axis.plot(codes, frequencies, ".-", color=colours[band], markersize=3, linewidth=0.8,
                      label=f"{band}" if band in (0, 15) else None)
        for level in (3.0, 4.0):
            axis.axhline(level, color="grey", linewidth=0.6, linestyle="--")
        axis.axvspan(256, 767, color="grey", alpha=0.1, linewidth=0)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("DAC code", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0][0].set_ylabel("frequency (GHz)", fontsize=8)
    axes[0][0].legend(title="band", fontsize=7, title_fontsize=7)
    figure.suptitle("dco bench, DAC, regulator, ring and buffer on transistors", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: tuning_curves.py BUILD_FOLDER OUTPUT_PNG")
    main(sys.argv[1], sys.argv[2])
