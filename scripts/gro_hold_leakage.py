#!/usr/bin/env python3
"""Currents into the held GRO ring nodes over a rest of lock, by device and by leakage path.

Runs the hold-loss deck up to the end of instance a's third 3.8 ns rest with a copy of the GRO
in which every device terminal on a ring node is reached through its own 0 V probe. Each run uses
a copy of the kit's models with one leakage path switched off, so the drift of each held node can
be split into gate tunnelling, GIDL, junction leakage and the subthreshold rest. A diagnosis only,
never part of the sign-off.
"""

import argparse
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK = pathlib.Path("/opt/pdk/asap7/models")
BUILD = ROOT / "build/hold_leakage"

CORNERS = {
    "tt": ("TT", 25, 0.70, 1.0),
    "ss_hot": ("SS", 125, 0.665, 1.2),
    "ff_cold": ("FF", -40, 0.735, 0.8),
    "tt_hot": ("TT", 125, 0.735, 1.0),
    "ss_hot_hot": ("SS", 125, 0.735, 1.2),
    "ff_hot": ("FF", 125, 0.735, 0.8),
}

# each variant switches off one path in a copy of the models
VARIANTS = {
    "full": [],
    "no_gate": [(r"igcmod\s*=\s*1", "igcmod  = 0"), (r"igbmod\s*=\s*1", "igbmod  = 0")],
    "no_gidl": [(r"gidlmod\s*=\s*1", "gidlmod = 0")],
    "no_junction": "jss=0 jsws=0 jswgs=0 jsd=0 jswd=0 jswgd=0",
}

# instance a rests from 13.76 to 17.53 ns at its sources; currents are taken late in the rest,
# where the displacement currents of the stop have died away
STOP_TIMES = [13.9e-9, 14.5e-9, 15.5e-9, 17.5e-9]
CURRENT_START = 16.5e-9
CURRENT_END = 17.5e-9


def model_copy(variant, process):
    folder = BUILD / "models" / variant
    folder.mkdir(parents=True, exist_ok=True)
    text = (PDK / "ngspice" / f"7nm_{process}.pm").read_text()
    change = VARIANTS[variant]
    if isinstance(change, str):
        text = re.sub(r"^(\.model .*)$", r"\1\n+ " + change, text, flags=re.M)
    else:
        for pattern, replacement in change:
            text, count = re.subn(pattern, replacement, text)
            if count == 0 and "igbmod" not in pattern:
                raise SystemExit(f"{variant}: {pattern} not found in the models")
    path = folder / f"7nm_{process}.pm"
    path.write_text(text)
    return path


def probed_gro(path, shifts=()):
    """gro_tdc with a 0 V probe in series with every device terminal on a ring node.

    shifts: (pattern, volts) pairs that add a threshold shift to the devices whose names match,
    to see how much of the drift one group of devices carries."""
    lines = []
    probes = []
    terminals = "dgsb"
    for line in (ROOT / "circuits/gro_tdc.sp").read_text().splitlines():
        line = line.split("$")[0].rstrip()
        fields = line.split()
        if fields and fields[0][0] in "Nn" and not line.startswith("*"):
            name = fields[0].lower()
            for index in range(4):
                node = fields[1 + index]
                if re.fullmatch(r"ring\d", node):
                    probe = f"{node}_{name}_{terminals[index]}"
                    fields[1 + index] = probe
                    probes.append((f"vp_{name}_{terminals[index]}", node, probe))
            for pattern, volts in shifts:
                if re.fullmatch(pattern, name):
                    fields.append(f"delvtrand={volts}")
            line = " ".join(fields)
        lines.append(line)
    text = "\n".join(lines) + "\n"
    sources = "".join(f"{source} {node} {probe} 0\n" for source, node, probe in probes)
    text = text.replace("\n.ends", "\n" + sources + ".ends", 1)
    path.write_text(text)
    return probes


def deck(corner, variant, probes, folder):
    process, temp, vdd, scale = CORNERS[corner]
    models = model_copy(variant, process)
    body = (ROOT / "benches/gro_hold_loss.sp").read_text()
    body = body.replace("\n.end\n", "\n")
    # probe nodes start with their ring node
    state = dict(re.findall(r"v\((x[ab]\.xtdc\.ring\d)\)=(\S+)", body))
    starts = []
    for instance in ("xa", "xb"):
        for _, node, probe in probes:
            starts.append(f"v({instance}.xtdc.{probe})={state[f'{instance}.xtdc.{node}']}")
    body += ".ic " + " ".join(starts) + "\n"
    measures = []
    for stage in range(7):
        node = f"xa.xtdc.ring{stage}"
        for index, time in enumerate(STOP_TIMES):
            measures.append(f".meas tran v{stage}_{index} find v({node}) at={time}")
            for inner in ("top", "bottom"):
                measures.append(f".meas tran {inner}{stage}_{index} find v(xa.xtdc.{inner}{stage}) at={time}")
    for source, _, _ in probes:
        measures.append(f".meas tran {source} avg i(v.xa.xtdc.{source}) from={CURRENT_START} to={CURRENT_END}")
    lines = body.splitlines()
    header = [
        lines[0],
        f".include {models}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param rscale={scale}",
        f".param cscale={scale}",
        f".include {ROOT / 'circuits/wire_single.sp'}",
        f".include {ROOT / 'circuits/refbuf.sp'}",
        f".include {folder / 'gro_tdc_probed.sp'}",
    ]
    return "\n".join(header + lines[1:] + measures + [".end"]) + "\n"


def run(corner, variant, shifts=(), label=""):
    folder = BUILD / corner / (variant + label)
    folder.mkdir(parents=True, exist_ok=True)
    probes = probed_gro(folder / "gro_tdc_probed.sp", shifts)
    (folder / "run.sp").write_text(deck(corner, variant, probes, folder))
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nosdi {PDK / 'osdi/bsimcmg.osdi'}\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdout=log,
                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    values = {}
    for line in (folder / "run.log").read_text().splitlines():
        match = re.match(r"^(\w+)\s+=\s+([-+0-9.eE]+)", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values, probes


def report(corner, variant, values, probes):
    print(f"\n{corner}, {variant}")
    if "hold_loss_steps" not in values or "v0_3" not in values:
        print("  no figures; see the run log")
        return
    print(f"  raw step {values['gate_step_ps']:.3f} ps, hold shift {values['hold_shift_steps']:+.5f} raw step")
    print("  ring node at " + ", ".join(f"{time * 1e9:.1f}" for time in STOP_TIMES) + " ns (V), and slope late in the rest")
    for stage in range(7):
        volts = [values[f"v{stage}_{index}"] for index in range(len(STOP_TIMES))]
        slope = (volts[-1] - volts[-2]) / (STOP_TIMES[-1] - STOP_TIMES[-2]) * 1e-6
        print(f"  ring{stage}: " + " ".join(f"{volt:.4f}" for volt in volts) + f"  {slope:+.3f} mV/ns")
        for inner in ("top", "bottom"):
            volts = [values[f"{inner}{stage}_{index}"] for index in range(len(STOP_TIMES))]
            print(f"    {inner}{stage}: " + " ".join(f"{volt:.4f}" for volt in volts))
        for source, node, _ in probes:
            if node == f"ring{stage}" and source in values:
                # the probe carries current out of the ring node into the terminal
                current = -values[source] * 1e12
                print(f"      {source[3:]:>14} {current:+9.2f} pA into the node")
        total = sum(-values[source] for source, node, _ in probes if node == f"ring{stage}" and source in values)
        print(f"      {'all devices':>14} {total * 1e12:+9.2f} pA into the node")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", nargs="+", default=["tt", "ss_hot", "ff_cold"])
    parser.add_argument("--variant", nargs="+", default=list(VARIANTS))
    parser.add_argument("--shift", nargs="*", default=[], metavar="PATTERN=VOLTS",
                        help="threshold shift on the devices whose names match, such as nhead.=0.1")
    arguments = parser.parse_args()
    shifts = [(item.split("=")[0], float(item.split("=")[1])) for item in arguments.shift]
    label = "".join(f"_{pattern.strip('.*')}{volts:+g}" for pattern, volts in shifts)
    BUILD.mkdir(parents=True, exist_ok=True)
    for corner in arguments.corner:
        for variant in arguments.variant:
            values, probes = run(corner, variant, shifts, label)
            report(corner, variant + label, values, probes)


if __name__ == "__main__":
    main()
