"""Deck running and the small arithmetic behind the model's block fits."""
import fcntl
import hashlib
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

ABORTS = re.compile(r"Timestep too small|simulation\(s\) aborted|doAnalyses|^\s*Error|ERROR|Fatal|"
                    r"no such vector|Unable to open|cannot open|Too (few|many) parameters|"
                    r"iteration limit|solution failed|op failed", re.M)
FAILED_MEASURE = re.compile(r"(?mi)^\s*\.?meas\w*\s.*\bfailed|^\s*\w+\s*=\s*failed|Error: measure")
RAILS = {"vdd", "vss", "vreg", "0", "gnd"}


class FitFailure(Exception):
    pass


# runs simulated here and runs taken from another bench, for the bench's note
SHARING = {"simulated": 0, "taken": 0}


def run_deck(folder, name, deck, stop=None):
    """Runs one deck in its own folder and returns the log, failing on any abort or short transient.

    The model and loop benches fit the same blocks at the same corner, so a deck that another bench of
    the same sign-off run has already simulated, byte for byte once its includes are read in, is taken
    from that run rather than simulated again.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    store = shared_runs()
    if store is None:
        return simulate(folder, name, stop)

    entry = store / hashlib.sha256((simulator() + expanded(deck)).encode()).hexdigest()[:32]
    store.mkdir(parents=True, exist_ok=True)
    with open(f"{entry}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (entry / "done").exists():
            for path in entry.iterdir():
                if path.name != "done":
                    shutil.copy2(path, folder / path.name)
            text = (folder / f"{name}.log").read_text(errors="replace")
            check_log(text, name, 0, stop)
            SHARING["taken"] += 1
            return text

        before = {path.name for path in folder.iterdir()}
        text = simulate(folder, name, stop)
        entry.mkdir(exist_ok=True)
        for path in folder.iterdir():
            if path.is_file() and (path.name not in before or path.name == f"{name}.log"):
                shutil.copy2(path, entry / path.name)
        (entry / "done").write_text(f"{folder}\n")
        SHARING["simulated"] += 1
        return text


def simulate(folder, name, stop):
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", f"{name}.sp"], cwd=folder, stdin=subprocess.DEVNULL, stdout=stream,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    check_log(text, name, done.returncode, stop)
    return text


def shared_runs():
    """The folder of runs shared by the benches of one sign-off run, beside the benches' own folders."""
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        return None
    return Path(run).resolve().parent.parent / ".shared_runs"


def simulator():
    """The ngspice binary and its start-up files, which a shared run must also have in common."""
    binary = shutil.which("ngspice")
    if binary is None:
        raise FitFailure("ngspice is not on the path")
    status = os.stat(binary)
    words = [f"{binary} {status.st_size} {status.st_mtime_ns}"]
    if folder := os.environ.get("SPICE_USERINIT_DIR"):
        words += sorted(f"{path.name}\n{path.read_text(errors='replace')}" for path in Path(folder).iterdir()
                        if path.is_file())
    return "\n".join(words) + "\n"


def expanded(deck, base=None, depth=0):
    """The deck with every .include read in and the included comments dropped, so that two copies of one
    file, each headed by the name of its own bench, give the same text."""
    if depth > 4:
        raise FitFailure("includes nested more than four deep")
    lines = []
    for line in deck.splitlines():
        if match := re.match(r"(?i)^\s*\.include\s+(\S+)", line):
            path = Path(match[1].strip("'\""))
            if not path.is_absolute():
                if base is None:
                    raise FitFailure(f"the include {path} of a shared run is not an absolute path")
                path = base / path
            lines.append(expanded(path.read_text(errors="replace"), path.parent, depth + 1))
        elif depth == 0 or not line.lstrip().startswith("*"):
            lines.append(line)
    return "\n".join(lines)


def check_log(text, name, returncode=0, stop=None):
    if returncode != 0:
        raise FitFailure(f"ngspice exited with {returncode} on {name}")

    # ngspice can abort an analysis or miss a measure and still exit with 0
    if bad := ABORTS.search(text):
        raise FitFailure(f"ngspice printed '{bad[0].strip()}' in {name}")
    if bad := FAILED_MEASURE.search(text):
        raise FitFailure(f"a measure failed in {name}: '{bad[0].strip()}'")
    if stop is not None:
        reached = [float(value) for value in re.findall(r"(?m)^final_time\s*=\s*(\S+)", text)]
        if not reached or reached[-1] < stop * 0.999:
            raise FitFailure(f"the transient of {name} did not reach {stop * 1e9:g} ns")


def measured(text, name):
    found = re.findall(rf"(?mi)^{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise FitFailure(f"measure {name} found nothing")
    try:
        return float(found[-1])
    except ValueError:
        raise FitFailure(f"measure {name} printed '{found[-1]}'") from None


def ports(netlist, cell):
    found = re.findall(rf"(?mi)^\.subckt\s+{re.escape(cell)}\s+(.*(?:\n\+.*)*)", netlist)
    if len(found) != 1:
        raise FitFailure(f"the netlist defines {cell} {len(found)} times")
    return re.sub(r"\n\+", " ", found[0]).split()


def instance(netlist, name, cell, nets):
    """An instance line that connects each port of the cell by name, so port order can change."""
    names = ports(netlist, cell)
    if unknown := [port for port in names if port not in nets]:
        raise FitFailure(f"{cell} has ports that this bench does not drive: {' '.join(unknown)}")
    return f"{name} {' '.join(nets[port] for port in names)} {cell}"


def body(netlist, cell):
    found = re.findall(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b", netlist)
    if len(found) != 1:
        raise FitFailure(f"the netlist defines {cell} {len(found)} times")
    return found[0]


def transistors(text):
    """(name, drain, gate, source) of every transistor line of a subcircuit."""
    devices = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 5 and fields[0][:1] in "Nn":
            devices.append((fields[0].lower(), fields[1], fields[2], fields[3]))
    return devices


def ring_nodes(text, output):
    """Gate nets on the loop through the output.

    A gate reaches every net that is channel-connected to the devices it drives, so stacked enable
    devices and source resistors stay inside their stage.
    """
    devices = transistors(text)
    group = {}

    def root(net):
        while group.setdefault(net, net) != net:
            net = group[net]
        return net

    for _, drain, _, source in devices:
        if drain not in RAILS and source not in RAILS:
            group[root(drain)] = root(source)
    edges = {}
    for _, drain, gate, source in devices:
        for net in (drain, source):
            if net not in RAILS:
                edges.setdefault(gate, set()).add(root(net))
    members = {}
    for net in list(group):
        members.setdefault(root(net), set()).add(net)
    edges = {gate: set().union(*(members.get(r, {r}) for r in roots)) for gate, roots in edges.items()}

    def reach(start, graph):
        seen, todo = set(), [start]
        while todo:
            for net in graph.get(todo.pop(), ()):
                if net not in seen:
                    seen.add(net)
                    todo.append(net)
        return seen

    backward = {}
    for gate, nets in edges.items():
        for net in nets:
            backward.setdefault(net, set()).add(gate)
    loop = reach(output, edges) & reach(output, backward) & set(edges)
    if output not in loop or len(loop) < 3:
        raise FitFailure(f"no ring of at least three nodes through {output}")
    return sorted(loop, key=lambda net: (net != output, net))


def interpolate(xs, ys, x):
    """Straight-line interpolation, extended from the end segments."""
    if len(xs) != len(ys) or len(xs) < 2 or any(b <= a for a, b in zip(xs, xs[1:])):
        raise FitFailure("interpolation needs at least two increasing points")
    k = 1
    while k < len(xs) - 1 and x > xs[k]:
        k += 1
    return ys[k - 1] + (ys[k] - ys[k - 1]) * (x - xs[k - 1]) / (xs[k] - xs[k - 1])


def periodic_interpolate(phases, values, phase):
    """Straight-line interpolation of a function of phase with period 1."""
    pairs = sorted((p % 1.0, v) for p, v in zip(phases, values))
    if len(pairs) < 2:
        raise FitFailure("periodic interpolation needs at least two points")
    xs = [pairs[-1][0] - 1.0] + [p for p, _ in pairs] + [pairs[0][0] + 1.0]
    ys = [pairs[-1][1]] + [v for _, v in pairs] + [pairs[0][1]]
    return interpolate(xs, ys, phase % 1.0)


def pole_from_area(before, after, area, width):
    """Pole of a first-order step from the area between its final value and the response."""
    step = after - before
    if step == 0:
        raise FitFailure("the step has no height")
    tau = (after * width - area) / step
    if tau <= 0 or tau > width / 3:
        raise FitFailure(f"a time constant of {tau * 1e9:.3g} ns does not fit a {width * 1e9:g} ns window")
    return 1 / (2 * math.pi * tau)


def fastest_slew(levels, times):
    """Steepest slope between successive level crossings of one edge, in units per second."""
    if len(levels) != len(times) or len(levels) < 2:
        raise FitFailure("slew needs at least two crossings")
    slopes = []
    for (v0, t0), (v1, t1) in zip(zip(levels, times), zip(levels[1:], times[1:])):
        if t1 <= t0:
            raise FitFailure("level crossings out of order")
        slopes.append(abs(v1 - v0) / (t1 - t0))
    return max(slopes)


def cycle_counts(edges, period):
    """Whole clock periods between successive output edges; a fraction far from whole fails."""
    counts = []
    for first, second in zip(edges, edges[1:]):
        ratio = (second - first) / period
        if abs(ratio - round(ratio)) > 0.2:
            raise FitFailure(f"an output period of {ratio:.3f} clock periods is not a whole count")
        counts.append(round(ratio))
    if not counts:
        raise FitFailure("no output period")
    return counts


def worst_count(counts, n):
    return max(counts, key=lambda count: (abs(count - n), count))


def nearest_limit(values, low, high):
    """Key of the value nearest either limit of a band, or furthest outside it."""
    if not values:
        raise FitFailure("no value to judge against the band")
    return min(values, key=lambda key: min(values[key] - low, high - values[key]))


def largest(values):
    """Key of the largest value."""
    if not values:
        raise FitFailure("no value to pick the largest of")
    return max(values, key=lambda key: values[key])


def kick_shift(before, last_before, first_after, last_after, cycles):
    """Timing shift of an edge train from a kick between two windows of `cycles` periods each.

    Returns (shift, period): the shift is positive when the edges after the kick come late.
    """
    period = ((last_before - before) + (last_after - first_after)) / (2 * cycles)
    if period <= 0:
        raise FitFailure("edge windows out of order")
    whole = round((first_after - last_before) / period)
    return first_after - last_before - whole * period, period


def phase_noise(isf, white, flicker, frequency, offset=1e6):
    """Phase noise at an offset in the 1/f^2 region, and the 1/f^3 corner, from sensitivities and noise.

    isf[node] gives (phases, timing shift per charge in s/C); white[node] gives (phases, one-sided
    white current density in A^2/Hz); flicker[device] gives (node, phases, flicker coefficient K in A^2,
    for a density of K/f). A white source spreads over every harmonic of the cycle, so it takes the mean
    of the squared sensitivity; a flicker source is slow against the cycle, so it takes the square of
    the mean, which is small when the sensitivity averages out over the cycle.
    """
    diffusion = 0.0
    for node, (phases, densities) in white.items():
        if node not in isf:
            raise FitFailure(f"no impulse sensitivity for {node}")
        sensitivity = [periodic_interpolate(*isf[node], phase) for phase in phases]
        diffusion += sum(h * h * s for h, s in zip(sensitivity, densities)) / len(phases)
    if diffusion <= 0:
        raise FitFailure("no white noise reached the ring")
    upconverted = 0.0
    for device, (node, phases, coefficients) in flicker.items():
        if node not in isf:
            raise FitFailure(f"no impulse sensitivity for {node} of {device}")
        mean = sum(periodic_interpolate(*isf[node], phase) * math.sqrt(max(k, 0.0))
                   for phase, k in zip(phases, coefficients)) / len(phases)
        upconverted += mean * mean
    level = 10 * math.log10(frequency ** 2 * diffusion / (2 * offset ** 2))
    return level, upconverted / diffusion


def white_and_corner(low, low_density, high_density):
    """White density and 1/f corner from a density in the 1/f region and one in the white region."""
    if low <= 0 or low_density <= 0 or high_density <= 0:
        raise FitFailure("noise densities must be positive")
    excess = max(low_density ** 2 - high_density ** 2, 0.0)
    return high_density, low * excess / high_density ** 2


KEYS = ["corner", "vdd_v", "fref_hz", "gro_step_s", "gate_delay_s", "divider_delay_s", "divider_counts",
        "tuning_codes", *(f"tuning_band_{band}" for band in range(16)), "rail_v", "dac_vset_v",
        "regulator_pole_hz", "regulator_fall_v_per_s", "ring_pn_dbc_hz_at_1mhz", "ring_flicker_corner_hz",
        "rail_noise_v_rthz", "rail_flicker_corner_hz", "ref_floor_dbc_hz"]


def fit_file(values, header=()):
    """The fit file's text; every key must be present, with numbers of the right count."""
    if missing := [key for key in KEYS if key not in values]:
        raise FitFailure(f"fit values missing: {' '.join(missing)}")
    if unknown := [key for key in values if key not in KEYS]:
        raise FitFailure(f"fit values not in the fit file: {' '.join(unknown)}")
    codes = len(values["tuning_codes"])
    counts = {"gate_delay_s": 2, "divider_counts": 3, "dac_vset_v": 1024, "tuning_codes": codes, "rail_v": codes,
              **{f"tuning_band_{band}": codes for band in range(16)}}
    if codes < 3:
        raise FitFailure("at least three tuning codes are needed")
    lines = [f"# {line}" for line in header]
    for key in KEYS:
        value = values[key]
        if key == "corner":
            if not re.fullmatch(r"\w+", str(value)):
                raise FitFailure(f"corner name '{value}' is not one word")
            lines.append(f"corner = {value}")
            continue
        numbers = value if isinstance(value, (list, tuple)) else [value]
        if len(numbers) != counts.get(key, 1):
            raise FitFailure(f"{key} has {len(numbers)} values, not {counts.get(key, 1)}")
        if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in numbers):
            raise FitFailure(f"{key} holds a value that is not a finite number")
        lines.append(f"{key} = " + " ".join(f"{x:.9g}" for x in numbers))
    return "\n".join(lines) + "\n"
