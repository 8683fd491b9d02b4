#!/usr/bin/env python3
"""Loop gain of every feedback loop: one deck a block, each with its own loop breaks."""
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "python"))

from stivra import loops, measure, ngspice  # noqa: E402

DECKS = ["scgen", "lpf", "core"]
FIGURE = re.compile(r"^((?:pm|fc|iload)_[a-z0-9_]+) = (\S+)\s*$", re.M)
LOAD = re.compile(r"^load_ua = (\S+)\s*$", re.M)

# whole-macro cases: OFS code and the DC load current aimed at, none at rest
MACRO_CASES = [
    ("rest", 15, None),
    ("plus_ofs0", 0, 50.0),
    ("minus_ofs0", 0, -50.0),
    ("plus_ofs31", 31, 50.0),
    ("minus_ofs31", 31, -50.0),
]
# load current for each ampere into lpf1's summing nodes, and the DAC step, both read at tt;
# the cases land within a few uA of their aim at every corner, and each prints its own
DC_GAIN = 412.0
DAC_STEP_UA = 0.256

# the deck's loop of known gain, read back through the same probes within 1% at every point
KNOWN_TOLERANCE = 0.01


def known_gain(frequency):
    return 500 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e6))


def deck_text(name, header, netlist, extra=""):
    with open(os.path.join(ROOT, "benches", "signoff", "loops", f"{name}.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{extra}{body}"


def complex_columns(table, *names):
    return [table[f"{name}_re"] + 1j * table[f"{name}_im"] for name in names]


def margin(frequency, v1, i1, v2, i2):
    return measure.phase_margin(frequency, measure.return_ratio(v1, i1, v2, i2))


def run_block(name, header, netlist, folder):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text(name, header, netlist))
    data = ["core_reference.txt"] if name == "core" else []
    output = ngspice.run(deck, data=data)
    figures = FIGURE.findall(output)
    if not figures:
        raise RuntimeError(f"stability deck {name} printed no phase margin")
    for figure, value in figures:
        float(value)
        print(f"{figure} = {value}")

    # the core alone: reference branch broken at the gates of its two mirrors
    if name == "core":
        table = ngspice.read_table(os.path.join(folder, "core_reference.txt"))
        pm, fc = margin(table["frequency"], *complex_columns(table, "ref_v1", "ref_i1", "ref_v2", "ref_i2"))
        print(f"pm_driver_deg = {pm:.4f}")
        print(f"fc_reference_mhz = {fc / 1e6:.4f}")


def run_macro(case, code, aim, header, netlist, folder):
    work = os.path.join(folder, f"macro_{case}")
    os.makedirs(work, exist_ok=True)
    offset = (code - 15.5) * DAC_STEP_UA
    idc = 0.0 if aim is None else (aim - offset) * 1e-6 / DC_GAIN
    bits = " ".join(f"ofs_b{bit}={(code >> bit) & 1}" for bit in range(5))
    extra = f".include {os.path.join(ROOT, 'spice', 'stivra.spice')}\n.param {bits} idc={idc:.6g}\n"
    deck = os.path.join(work, "macro.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text("macro", header, netlist, extra))
    runs = ["reference_voltage", "reference_current", "driver_voltage", "driver_current"]
    output = ngspice.run(deck, data=[f"{run}.txt" for run in runs])
    tables = {run: ngspice.read_table(os.path.join(work, f"{run}.txt")) for run in runs}
    load = LOAD.search(output)
    if not load:
        raise RuntimeError(f"macro deck {case} printed no load current")

    frequency = tables["reference_voltage"]["frequency"]
    for run in runs[1:]:
        if not np.array_equal(tables[run]["frequency"], frequency):
            raise RuntimeError(f"macro deck {case}: {run} has other frequencies")
    voltage, current = tables["reference_voltage"], tables["reference_current"]
    known = measure.return_ratio(*complex_columns(voltage, "known_v", "known_i"),
                                 *complex_columns(current, "known_v", "known_i"))
    error = np.max(np.abs(known / known_gain(frequency) - 1))
    if error > KNOWN_TOLERANCE:
        raise RuntimeError(f"macro deck {case}: the loop of known gain reads up to {100 * error:.2g}% off")
    reference = margin(frequency, *complex_columns(voltage, "ref_v", "ref_i"),
                       *complex_columns(current, "ref_v", "ref_i"))
    driver = margin(frequency, *complex_columns(tables["driver_voltage"], "drv_v", "drv_i"),
                    *complex_columns(tables["driver_current"], "drv_v", "drv_i"))

    print(f"pm_driver_deg = {reference[0]:.4f}")
    print(f"pm_driver_deg = {driver[0]:.4f}")
    print(f"fc_macro_reference_{case}_mhz = {reference[1] / 1e6:.4f}")
    print(f"fc_macro_driver_cm_{case}_mhz = {driver[1] / 1e6:.4f}")
    print(f"iload_macro_{case}_ua = {float(load.group(1)):.4f}")
    print(f"macro {case}: reference {reference[0]:.2f} deg at {reference[1] / 1e6:.3f} MHz, "
          f"driver common mode {driver[0]:.2f} deg at {driver[1] / 1e6:.3f} MHz, "
          f"known loop within {100 * error:.2g}%", file=sys.stderr)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        opened = loops.open_core(handle.read())
    netlist = os.path.join(folder, "netlist_probed.spice")
    with open(netlist, "w") as handle:
        handle.write(opened)

    for name in DECKS:
        run_block(name, header, netlist, folder)
    for case, code, aim in MACRO_CASES:
        run_macro(case, code, aim, header, netlist, folder)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, RuntimeError, ValueError, OSError) as error:
        print(f"stability bench: {error}", file=sys.stderr)
        sys.exit(1)
