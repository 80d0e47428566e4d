"""DAC sweep of every code for the dco bench."""
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from mismatch import with_mismatch  # noqa: E402

CODES = 1024
BITS = 10
SOURCE_OHMS = 100
# a code whose operating point fails is solved again in a run of its own, first with the
# references preset near their levels and then with their filters too
PRESETS = ["v(x1.vh)={0.6*vdd/0.7}", "v(x1.vl)={0.35*vdd/0.7}",
           "v(x1.fh1)={0.6*vdd/0.7}", "v(x1.fh2)={0.6*vdd/0.7}",
           "v(x1.fl1)={0.35*vdd/0.7}", "v(x1.fl2)={0.35*vdd/0.7}"]
RETRIES = 2
SWEEP_WORKERS = 2


class SweepFailure(Exception):
    pass


def supply(header):
    found = re.findall(r"(?mi)^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text())
    if not found:
        raise SweepFailure(f"{header} sets no vdd")
    return float(found[-1])


def bits(code):
    return [(code >> index) & 1 for index in range(BITS)]


def deck(header, cells, codes, vdd, presets):
    lines = [
        "dac sweep",
        f".include {Path(header).resolve()}",
        f".include {Path(cells).resolve()}",
        "vsupply vdd 0 {vdd}",
    ]
    for index in range(BITS):
        lines.append(f"vb{index} d{index}s 0 0")
        lines.append(f"rd{index} d{index}s d{index} {SOURCE_OHMS}")
    lines.append(f"x1 {' '.join(f'd{index}' for index in range(BITS))} vset vdd 0 dac")
    if presets:
        lines.append(".nodeset " + " ".join(PRESETS[:presets]))

    # gmin stepping from the start, in small factors, took the fewest iterations here; every
    # op starts from scratch, so the bits are altered in place and each code is solved once
    lines.append(".option reltol=1e-5 vntol=1e-8 noopiter gmin=1e-10 gminfactor=3")
    lines += [".control", "set numdgt=10"]
    previous = None
    for code in codes:
        for index, level in enumerate(bits(code)):
            if previous is None or level != bits(previous)[index]:
                lines.append(f"alter vb{index} dc = {level * vdd:.6f}")
        lines += [f"echo sweep code {code}", "op", "echo sweep plot $curplot", "print v(vset) i(vsupply)"]
        previous = code
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def parse(text, codes):
    """vset and supply current of every code whose op made a plot of its own."""
    solved = {}
    plots = set()
    blocks = re.split(r"(?m)^sweep code (\d+)\s*$", text)
    for position in range(1, len(blocks), 2):
        code = int(blocks[position])
        block = blocks[position + 1]
        plot = re.search(r"(?m)^sweep plot (\S+)", block)
        vset = re.search(r"(?m)^v\(vset\)\s*=\s*(\S+)", block)
        current = re.search(r"(?m)^i\(vsupply\)\s*=\s*(\S+)", block)
        if not (plot and vset and current) or plot[1] in plots:
            continue
        plots.add(plot[1])
        solved[code] = (float(vset[1]), -float(current[1]))
    return {code: solved[code] for code in codes if code in solved}


def run(folder, name, header, cells, codes, vdd, presets):
    path = folder / f"{name}.sp"
    path.write_text(deck(header, cells, codes, vdd, presets))
    log = folder / f"{name}.log"

    # notes on stderr would land inside printed numbers, so the streams go to two files
    with open(log, "w") as stream, open(folder / f"{name}.err", "w") as errors:
        done = subprocess.run(["ngspice", path.name], cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=stream, stderr=errors)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SweepFailure(f"ngspice exited with {done.returncode} on {name}; see {log}")
    return parse(text, codes), text


def sweep(folder, name, header, netlist, seed, vdd):
    cells = folder / f"{name}_cells.sp"
    cells.write_text(with_mismatch(netlist, seed))
    codes = list(range(CODES))
    solved, _ = run(folder, name, header, cells, codes, vdd, 0)
    for attempt in range(1, RETRIES + 1):
        missing = [code for code in codes if code not in solved]
        if not missing:
            break
        again, _ = run(folder, f"{name}_retry{attempt}", header, cells, missing, vdd, 2 if attempt == 1 else 6)
        solved.update(again)
    missing = [code for code in codes if code not in solved]
    if missing:
        raise SweepFailure(f"{name}: no operating point at codes {missing[:8]}"
                           f"{' and more' if len(missing) > 8 else ''}; see {folder / name}.log")
    vset = [solved[code][0] for code in codes]
    current = [solved[code][1] for code in codes]
    return vset, current


def smallest_step_lsb(vset):
    span = vset[-1] - vset[0]
    if not span > 0:
        raise SweepFailure(f"vset falls from code 0 to code {len(vset) - 1}")
    lsb = span / (len(vset) - 1)
    return min((high - low) / lsb for low, high in zip(vset, vset[1:]))


def largest_step(values):
    return max(abs(high - low) for low, high in zip(values, values[1:]))


def dac_sweep(folder, header, netlist, seeds=(1, 2, 3)):
    """Every code at the corner of header, without mismatch and for each seed.

    The smallest step is the worst of every run. The current is the DAC's supply current, whose
    code-to-code change is the change in the current that the references deliver to the ladder.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = supply(header)
    if not re.search(r"(?mi)^\s*\.subckt\s+dac\s", netlist):
        raise SweepFailure("the netlist holds no dac subcircuit")

    # two sweeps side by side, because a seed whose operating points fall back to a transient
    # can take several times as long as the others
    runs = [0, *seeds]
    with ThreadPoolExecutor(SWEEP_WORKERS) as pool:
        results = list(pool.map(lambda seed: sweep(folder, f"dac_sweep_seed{seed}", header, netlist, seed, vdd), runs))
    nominal = results[0][0]
    steps = [smallest_step_lsb(vset) for vset, _ in results]
    current_steps = [largest_step(current) for _, current in results]
    return {
        "dac_min_step_lsb": min(steps),
        "dac_max_current_step_ua": max(current_steps) * 1e6,
        "dac_vset_v": nominal,
    }
