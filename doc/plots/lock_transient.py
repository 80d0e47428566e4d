#!/usr/bin/env python3
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def newest_trace(folder):
    traces = sorted(Path(folder).rglob("lock_trace.csv"), key=lambda path: path.stat().st_mtime)
    if not traces:
        sys.exit(f"no lock_trace.csv under {folder}; run make loop first")
    return traces[-1]


def main(folder, output):
    trace = newest_trace(folder)
    with open(trace) as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        sys.exit(f"{trace} is empty")
    time = [float(row["time_ns"]) for row in rows]
    error = [float(row["error_steps"]) for row in rows]
    code = [float(row["code"]) for row in rows]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    top.plot(time, error, ".-", markersize=3, linewidth=0.8)
    top.axhspan(-3, 3, color="0.9")
    top.set_ylabel("phase error (raw steps)")
    about = trace.with_suffix(".txt")
    top.set_title(about.read_text().strip() if about.exists() else trace.parent.name, fontsize=10)
    bottom.step(time, code, where="post", linewidth=0.8)
    bottom.set_ylabel("DAC code")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output} from {trace}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: lock_transient.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
