#!/usr/bin/env python3
"""Writes the hand-written fit files fit_tt.txt, fit_ss_hot.txt and fit_ff_cold.txt.

Run from this folder. The figures below are typed in by hand. None is a fit of a
transistor run.
"""

CODES = [64, 256, 512, 768, 960]
BAND_RATIO = 1.06
VL = 0.35

CORNERS = {
    "tt": {
        "vdd": 0.70,
        "step": 26.7e-12,
        "span": 0.250,
        "f512": 4.0e9,
        "gains": [2.15e6, 2.15e6, 2.15e6, 2.15e6],
        "rail_top": None,
        "about": [
            "Raw step 26.7 ps and 2.15 MHz a code near band 8, code 512 at 4.0 GHz are the",
            "figures of the first closed loop on transistors at tt. The DAC span of 250 mV",
            "lies in the range that the DAC sign bench measured (237.7 to 262.6 mV).",
        ],
    },
    "ss_hot": {
        "vdd": 0.665,
        "step": 38.5e-12,
        "span": 0.238,
        "f512": 3.55e9,
        "gains": [2.0e6, 1.85e6, 1.55e6, 1.17e6],
        "rail_top": 0.556,
        "about": [
            "Raw step 38.5 ps is the free-running GRO step at ss_hot. The gain falls from",
            "2 MHz a code at low codes to 1.17 MHz a code near the top, where the rail",
            "nears dropout, as in the first closed loop at ss_hot.",
        ],
    },
    "ff_cold": {
        "vdd": 0.735,
        "step": 19.0e-12,
        "span": 0.262,
        "f512": 4.4e9,
        "gains": [2.4e6, 2.4e6, 2.4e6, 2.4e6],
        "rail_top": None,
        "about": [
            "Raw step 19 ps lies in the 18 to 20 ps that the plan gives for ff_cold.",
            "Band 8 at code 512 is put at 4.4 GHz, an assumed value, so N = 12 lands",
            "in band 14 or 15.",
        ],
    },
}

COMMON = [
    "Bands are 6% apart in frequency and rise with the rail. The regulator pole",
    "(100 MHz), falling slew (5 mV/ns), ring phase noise (-95 dBc/Hz at 1 MHz), rail",
    "noise (7 nV/rtHz) and the reference floor (-150 dBc/Hz) are round figures from",
    "the plan and the first closed loop. The gate and divider delays and both",
    "flicker corners are assumed values.",
]


def band8(corner):
    """Band 8 frequency at each tuning code, from its gain in each segment."""
    f = {512: corner["f512"]}
    gains = corner["gains"]
    f[256] = f[512] - 256 * gains[1]
    f[64] = f[256] - 192 * gains[0]
    f[768] = f[512] + 256 * gains[2]
    f[960] = f[768] + 192 * gains[3]
    return [f[code] for code in CODES]


def write(name, corner):
    vset = [VL + corner["span"] * code / 1023 for code in range(1024)]
    rail = [vset[code] for code in CODES]
    if corner["rail_top"] is not None:
        rail[-1] = corner["rail_top"]
    base = band8(corner)

    lines = [f"# Hand-written fit for the loop model at {name}, a test case, not a fit of block runs."]
    lines += ["# " + text for text in corner["about"] + COMMON]
    lines += ["# Written by make_fits.py in this folder.", ""]
    lines += [
        f"corner = {name}",
        f"vdd_v = {corner['vdd']}",
        "fref_hz = 250e6",
        f"gro_step_s = {corner['step']:.4g}",
        "gate_delay_s = 45e-12 47e-12",
        "divider_delay_s = 60e-12",
        "divider_counts = 12 14 16",
        "tuning_codes = " + " ".join(str(code) for code in CODES),
    ]
    for band in range(16):
        scale = BAND_RATIO ** (8 - band)
        lines.append(f"tuning_band_{band} = " + " ".join(f"{f * scale:.6e}" for f in base))
    lines.append("rail_v = " + " ".join(f"{v:.6f}" for v in rail))
    lines += [
        "regulator_pole_hz = 100e6",
        "regulator_fall_v_per_s = 5e6",
        "ring_pn_dbc_hz_at_1mhz = -95",
        "ring_flicker_corner_hz = 1e6",
        "rail_noise_v_rthz = 7e-9",
        "rail_flicker_corner_hz = 100e3",
        "ref_floor_dbc_hz = -150",
    ]
    values = [f"{v:.7f}" for v in vset]
    rows = [" ".join(values[i:i + 8]) for i in range(0, 1024, 8)]
    lines.append("dac_vset_v = " + " ".join(rows))
    with open(f"fit_{name}.txt", "w") as out:
        out.write("\n".join(lines) + "\n")


for name, corner in CORNERS.items():
    write(name, corner)
