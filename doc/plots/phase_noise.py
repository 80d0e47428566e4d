#!/usr/bin/env python3
"""Generates doc/phase_noise.png from the phase noise by source that `rovic_model loop --csv` writes."""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

SOURCES = ["ring", "rail", "dac", "tdc", "ref", "total"]


def newest_spectrum(folder):
    spectra = sorted(Path(folder).rglob("phase_noise_14.csv"), key=lambda path: path.stat().st_mtime)
    if not spectra:
        sys.exit(f"no phase_noise_14.csv under {folder}; run the model bench first")
    return spectra[-1]


def read(path):
    lines = path.read_text().splitlines()
    title = (f"phase noise at 3.5 GHz by source, from the model on the block fits at {path.parent.name}\n"
             "an estimate from simulated sensitivities and device noise")
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    if not rows:
        sys.exit(f"{path} holds no rows")
    if missing := [name for name in ["frequency_hz", *SOURCES] if name not in rows[0]]:
        sys.exit(f"{path} has no column {', '.join(missing)}")
    try:
        columns = {name: [float(row[name]) for row in rows] for name in ["frequency_hz", *SOURCES]}
    except (TypeError, ValueError):
        sys.exit(f"{path} holds a value that is not a number")
    return title, columns


def main(source, output):
    path = Path(source)
    if path.is_dir():
        path = newest_spectrum(path)
    title, columns = read(path)

    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for name in SOURCES:
        axes.semilogx(columns["frequency_hz"], columns[name], linewidth=1.6 if name == "total" else 0.9,
                      color="black" if name == "total" else None, label=name)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(title, fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, ncol=3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output} from {path}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: phase_noise.py RUN_FOLDER_OR_CSV OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
