"""Threshold mismatch for block benches.

The kit has no mismatch models, so every transistor gets its own BSIM-CMG `delvtrand`, drawn from a
Gaussian. Each draw is seeded by the seed, the subcircuit and the device name, so a device keeps its
shift when other devices are added or moved, and every instance of a subcircuit shares it.
"""
import os
import random
import re

SIGMA_V = 0.015
DEFAULT_SEEDS = (1, 2, 3)

SUBCKT = re.compile(r"(?i)^\s*\.subckt\s+(\S+)")
ENDS = re.compile(r"(?i)^\s*\.ends\b")


def shift(seed, subckt, device, sigma=SIGMA_V):
    return random.Random(f"{seed}:{subckt}:{device}").gauss(0.0, sigma)


def with_mismatch(text, seed, sigma=SIGMA_V):
    """The netlist with `delvtrand` set on every transistor; seed 0 leaves it unchanged."""
    if seed == 0:
        return text
    lines = text.split("\n")
    subckt = ""
    devices = 0
    for index, line in enumerate(lines):
        if opened := SUBCKT.match(line):
            subckt = opened[1].lower()
            continue
        if ENDS.match(line):
            subckt = ""
            continue
        if not line[:1] in ("N", "n") or "delvtrand" in line.lower():
            continue

        # a device may continue on '+' lines, and the parameter goes after its last one
        last = index
        while last + 1 < len(lines) and lines[last + 1].lstrip().startswith("+"):
            last += 1
        name = line.split()[0].lower()

        # an inline comment runs to the end of the line, so the parameter goes ahead of it
        body, marker, comment = lines[last].partition(" $")
        lines[last] = f"{body} delvtrand={shift(seed, subckt, name, sigma):.6f}{marker}{comment}"
        devices += 1
    if devices == 0:
        raise ValueError("no transistor found for mismatch")
    return "\n".join(lines)


def parse_seeds(text):
    """Seeds from a list such as "1-16" or "1,4,9-12", in the order given."""
    seeds = []
    for part in text.split(","):
        found = re.fullmatch(r"\s*(\d+)\s*(?:-\s*(\d+)\s*)?", part)
        if not found:
            raise ValueError(f"'{text}' is not a list of seeds such as 1-16 or 1,4,9-12")
        first, last = int(found[1]), int(found[2] or found[1])
        if first < 1 or last < first:
            raise ValueError(f"'{part.strip()}' in '{text}' is not a range of seeds from 1 up")
        seeds += range(first, last + 1)
    if len(set(seeds)) != len(seeds):
        raise ValueError(f"'{text}' names a seed twice")
    return tuple(seeds)


def seeds_from_environment(default=DEFAULT_SEEDS):
    """ROVIC_SEEDS when it is set, else the default; seed 0 is the run without mismatch and is never listed."""
    text = os.environ.get("ROVIC_SEEDS")
    return default if text is None else parse_seeds(text)


if __name__ == "__main__":
    import sys

    if len(sys.argv) != 4:
        sys.exit("usage: mismatch.py SEED NETLIST OUTPUT")
    with open(sys.argv[2]) as source, open(sys.argv[3], "w") as target:
        target.write(with_mismatch(source.read(), int(sys.argv[1])))
