#!/usr/bin/env python3
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("tt", "ss_hot", "ff_cold")


def newest_traces(folder):
    """The newest lock_trace.csv of each corner, which is the folder under the loop bench's own."""
    traces = {}
    for path in sorted(Path(folder).rglob("lock_trace.csv"), key=lambda path: path.stat().st_mtime):
        parts = path.parts
        corner = parts[parts.index("loop") + 1] if "loop" in parts[:-1] else path.parent.name
        traces[corner] = path
    if not traces:
        sys.exit(f"no lock_trace.csv under {folder}; run make loop first")
    return traces


def read(trace):
    with open(trace) as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        sys.exit(f"{trace} is empty")
    return ([float(row["time_ns"]) for row in rows], [float(row["error_steps"]) for row in rows],
            [float(row["code"]) for row in rows])


def main(folder, output):
    traces = newest_traces(folder)
    order = [corner for corner in CORNERS if corner in traces] + sorted(set(traces) - set(CORNERS))
    figure, axes = plt.subplots(2, len(order), sharex=True, figsize=(3.6 * len(order) + 0.6, 4.6), dpi=100,
                                squeeze=False)
    for column, corner in enumerate(order):
        time, error, code = read(traces[corner])
        top, bottom = axes[0][column], axes[1][column]
        top.plot(time, error, ".-", markersize=3, linewidth=0.8)
        top.axhspan(-3, 3, color="0.9")
        about = traces[corner].with_suffix(".txt")
        top.set_title(about.read_text().strip() if about.exists() else corner, fontsize=8)
        bottom.step(time, code, where="post", linewidth=0.8)
        bottom.set_xlabel("time (ns)", fontsize=8)
        for axis in (top, bottom):
            axis.tick_params(labelsize=7)
    axes[0][0].set_ylabel("phase error (raw steps)", fontsize=8)
    axes[1][0].set_ylabel("DAC code", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output} from {', '.join(str(traces[corner]) for corner in order)}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: lock_transient.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
