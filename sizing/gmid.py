#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gmid.py   gm/ID and latch delay tables of sg13_lv MOS
# ----------------------------------------------------------------------------
"""Writes sizing/gmid_lv.txt from ngspice operating points of the kit's PSP models."""

import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
OUTPUT = ROOT / "gmid_lv.txt"

# name, model section, supply, temperature
CORNERS = [
    ("tt",      "mos_tt", 1.20,  27),
    ("ss_cold", "mos_ss", 1.14, -40),
    ("ff_hot",  "mos_ff", 1.26,  85),
]
LENGTHS = [0.13, 0.3, 0.5, 0.8, 1.0]
VGS     = [round(0.2 + 0.1 * k, 2) for k in range(10)]
FIELDS  = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol", "cdd", "cjd"]

# Latch nodes seen by the delay table, in fF: the two buffer inputs and the
# reset drain of the comparator.
LOADS_FF = [0.0, 2.0, 5.0]
SIGNAL   = 0.16e-3


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def device(name, kind, drain, gate, length):
    width = 1.0
    area  = width * 0.34
    perim = 2 * (width + 0.34)
    return (f"X{name} {drain} {gate} 0 0 sg13_lv_{kind} w={width}u l={length}u ng=1 "
            f"as={area:.3f}p ad={area:.3f}p ps={perim:.2f}u pd={perim:.2f}u")


def deck(section, vdd, temp):
    """One corner: every length of both types, one op per gate voltage.

    The PMOS sit with source and bulk at 0 V and negative gate and drain,
    so both types are swept by the same magnitudes.
    """
    lines = ["gmid sweep",
             f".lib {KIT}/models/cornerMOSlv.lib {section}",
             f".temp {temp}",
             f"VGN gn 0 0",
             f"VGP gp 0 0",
             f"VDN dn 0 {vdd / 2}",
             f"VDP dp 0 {-vdd / 2}"]
    for index, length in enumerate(LENGTHS):
        lines.append(device(f"N{index}", "nmos", "dn", "gn", length))
        lines.append(device(f"P{index}", "pmos", "dp", "gp", length))

    lines += [".control", "set num_threads=1"]
    for vgs in [v for v in VGS if v <= vdd + 1e-9] + [vdd / 2]:
        lines += [f"alter VGN dc = {vgs}", f"alter VGP dc = {-vgs}", "op"]
        for index, length in enumerate(LENGTHS):
            for kind, letter in (("nmos", "N"), ("pmos", "P")):
                instance = f"@n.x{letter.lower()}{index}.nsg13_lv_{kind}"
                values = " ".join(f"$&{instance}[{f}]" for f in FIELDS)
                lines.append(f"echo row {kind} {length} {vgs:.3f} {values}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(section, vdd, temp):
    with tempfile.TemporaryDirectory(prefix="gmid") as work:
        work = Path(work)
        init = [f"osdi {KIT}/osdi/{name}" for name in ("psp103.osdi",)]
        (work / ".spiceinit").write_text("set ng_nomodcheck\n" + "\n".join(init) + "\n")
        (work / "sweep.sp").write_text(deck(section, vdd, temp))
        run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work,
                             capture_output=True, text=True, timeout=600)
    rows = [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("row ")]
    if run.returncode != 0 or not rows:
        sys.exit(f"gmid.py: ngspice failed at {section}\n{run.stdout[-2000:]}{run.stderr[-2000:]}")

    points = {}
    for kind, length, vgs, *values in rows:
        values = dict(zip(FIELDS, (abs(float(v)) for v in values)))
        if len(values) != len(FIELDS):
            sys.exit(f"gmid.py: short row at {section}: {kind} {length} {vgs}")
        points[(kind, float(length), float(vgs))] = values
    return points


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def gate_cap(p):
    return p["cgg"] + p["cgsol"] + p["cgdol"]


def drain_cap(p):
    return p["cdd"] + p["cgdol"] + p["cjd"]


def device_table(name, vdd, points):
    out = [f"{name}: W = 1 um, |VDS| = {vdd / 2:.2f} V",
           f"{'type':<5} {'L um':>5} {'|VGS|':>6} {'ID/W uA/um':>11} {'gm/ID 1/V':>10} "
           f"{'fT GHz':>8} {'gm/gds':>7} {'Cgg fF':>7}"]
    for kind in ("nmos", "pmos"):
        for length in LENGTHS:
            for vgs in [v for v in VGS if v <= vdd + 1e-9]:
                p = points[(kind, length, vgs)]
                ft = p["gm"] / (2 * math.pi * gate_cap(p)) / 1e9
                out.append(f"{kind:<5} {length:>5.2f} {vgs:>6.2f} {p['ids'] * 1e6:>11.3f} "
                           f"{p['gm'] / p['ids']:>10.2f} {ft:>8.2f} {p['gm'] / p['gds']:>7.1f} "
                           f"{gate_cap(p) * 1e15:>7.3f}")
    return out


def delay_table(name, vdd, points):
    """Cross-coupled inverter pair at its metastable point (VDD/2 on both nodes).

    Each node carries the gates of the other inverter, its own drains and a
    load, and tau = C / (gmn + gmp - gdsn - gdsp). The decision time is the
    regeneration of the 0.16 mV step to VDD/2 with no gain ahead of the latch,
    so it is an upper bound.
    """
    gain = math.log(vdd / 2 / SIGNAL)
    out = [f"{name}: latch of Wn = Wp = 1 um at {vdd / 2:.2f} V, decide = tau * ln(VDD/2 / 0.16 mV)",
           f"{'L um':>5} {'gm uS':>7} {'Cself fF':>9} " +
           " ".join(f"{'tau ps +' + format(c, 'g') + 'f':>12}" for c in LOADS_FF) +
           f" {'decide ns +' + format(LOADS_FF[-1], 'g') + 'f':>15}"]
    for length in LENGTHS:
        n = points[("nmos", length, vdd / 2)]
        p = points[("pmos", length, vdd / 2)]
        gm = n["gm"] + p["gm"] - n["gds"] - p["gds"]
        cself = gate_cap(n) + gate_cap(p) + drain_cap(n) + drain_cap(p)
        taus = [(cself + c * 1e-15) / gm for c in LOADS_FF]
        out.append(f"{length:>5.2f} {gm * 1e6:>7.1f} {cself * 1e15:>9.3f} " +
                   " ".join(f"{t * 1e12:>12.1f}" for t in taus) +
                   f" {taus[-1] * gain * 1e9:>15.3f}")
    return out


def main():
    text = ["# gmid_lv.txt   generated by sizing/gmid.py, do not edit",
            "# sg13_lv_nmos and sg13_lv_pmos operating points from ngspice (PSP 103, kit corner",
            "# sections of cornerMOSlv.lib). Gate capacitance includes both overlaps. fT = gm/(2 pi Cgg).",
            ""]
    devices, delays = [], []
    for name, section, vdd, temp in CORNERS:
        points = simulate(section, vdd, temp)
        label = f"{name} ({section}, {vdd} V, {temp} C)"
        devices += device_table(label, vdd, points) + [""]
        delays += delay_table(label, vdd, points) + [""]

    text += ["# " + "-" * 76, "# Devices", "# " + "-" * 76] + devices
    text += ["# " + "-" * 76, "# Latch regeneration", "# " + "-" * 76] + delays
    OUTPUT.write_text("\n".join(text).rstrip() + "\n")
    print(f"wrote {OUTPUT.relative_to(ROOT.parent)} ({len(text)} lines)")


if __name__ == "__main__":
    main()
