#!/usr/bin/env python3
"""Solver settings for the whole-circuit transient, against the default solver."""
import argparse
import os
import resource
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "python"))
sys.path.insert(0, os.path.join(ROOT, "benches", "signoff"))

import main as whole  # noqa: E402
from stivra import measure  # noqa: E402

# name, options line, largest step; the first is the reference. A run keeps its largest step
# throughout, but its tolerances can change while it is paused: the main bench steps with the
# fastest 15 ns setting whose amplitude and DC stay within TOLERANCE at every corner, and with
# the fastest one that stays within all of it over each window that gives SFDR
SETTINGS = [
    ("default", "", 10e-9),
    ("klu", ".options klu", 10e-9),
    ("klu_tmax15", ".options klu", 15e-9),
    ("klu_reltol2", ".options klu reltol=2e-3", 10e-9),
    ("klu_reltol2_tmax15", ".options klu reltol=2e-3", 15e-9),
    ("klu_reltol5", ".options klu reltol=5e-3", 10e-9),
    # ngspice tightens the truncation tolerance to 1 where XSPICE devices are present (the
    # sequencer's d_cosim); xtrtol sets it back. chgtol is the floor of the charge tolerance,
    # which loosens the step control only on nodes of less than about 50 fF
    ("klu_tmax15_xtrtol3", ".options klu xtrtol=3", 15e-9),
    ("klu_tmax15_xtrtol7", ".options klu xtrtol=7", 15e-9),
    ("klu_tmax15_chgtol13", ".options klu chgtol=1e-13", 15e-9),
    ("klu_tmax15_xtrtol3_chgtol13", ".options klu xtrtol=3 chgtol=1e-13", 15e-9),
    ("klu_tmax20_xtrtol3_chgtol13", ".options klu xtrtol=3 chgtol=1e-13", 20e-9),
    # candidates for the coarse steps, which read amplitude and DC only
    ("klu_tmax15_xtrtol7_chgtol13", ".options klu xtrtol=7 chgtol=1e-13", 15e-9),
    ("klu_tmax15_xtrtol3_chgtol12", ".options klu xtrtol=3 chgtol=1e-12", 15e-9),
    ("klu_tmax15_xtrtol3_chgtol13_reltol2", ".options klu xtrtol=3 chgtol=1e-13 reltol=2e-3", 15e-9),
]

# the bench's own tolerance for a figure that a change must not move
TOLERANCE = {"sfdr_db": 0.2, "amp_pct": 0.05, "dc_ua": 0.01, "idd_pct": 0.5}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def trim_run(bench, name, solver, tmax, saves):
    """The main bench's first run: offset readings at OFS 8 and 23, amplitude at AMP 7."""
    began = cpu_seconds()
    run = whole.Run(bench, name, bench.trim_header,
                    [(0, whole.OFFSET_CODES[0]), (whole.READING + whole.PERIOD, whole.OFFSET_CODES[1])],
                    whole.AMP_PROBE_CODE, saves, solver=solver, tmax=tmax)
    try:
        wave = run.advance(whole.SECOND_READING + whole.PERIOD)
    finally:
        run.close()
    figures = {}
    for label, start in (("a", whole.READING), ("b", whole.SECOND_READING)):
        reading = bench.window(wave, start)
        figures[f"sfdr_db_{label}"] = reading["sfdr_db"]
        figures[f"amp_ua_{label}"] = reading["amp_ua"]
        figures[f"dc_ua_{label}"] = reading["dc_ua"]
        figures[f"idd_ua_{label}"] = reading["idd_ua"]
    return figures, cpu_seconds() - began, len(wave["time"])


def moves(figures, reference):
    worst = {key: 0.0 for key in TOLERANCE}
    for label in ("a", "b"):
        worst["sfdr_db"] = max(worst["sfdr_db"], abs(figures[f"sfdr_db_{label}"] - reference[f"sfdr_db_{label}"]))
        worst["dc_ua"] = max(worst["dc_ua"], abs(figures[f"dc_ua_{label}"] - reference[f"dc_ua_{label}"]))
        for key in ("amp", "idd"):
            change = 100 * abs(figures[f"{key}_ua_{label}"] / reference[f"{key}_ua_{label}"] - 1)
            worst[f"{key}_pct"] = max(worst[f"{key}_pct"], change)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stivra solver study")
    parser.add_argument("--only", help="one setting by name, with no reference: the machine's speed")
    args = parser.parse_args(argv)
    bench = whole.Bench()
    saves = whole.SAVES
    reference = None
    settings = [setting for setting in SETTINGS if args.only in (None, setting[0])]
    if not settings:
        raise OSError(f"no setting is named {args.only}")
    for name, solver, tmax in settings:
        figures, seconds, points = trim_run(bench, f"trim_{name}", solver, tmax, saves)
        if reference is None:
            reference, reference_seconds = figures, seconds
        worst = moves(figures, reference)
        within = all(worst[key] <= TOLERANCE[key] for key in TOLERANCE)
        print(f"{name}_options = {solver or 'none'} tmax={tmax * 1e9:g}n")
        for key, value in figures.items():
            print(f"{name}_{key} = {value:.5f}")
        for key, value in worst.items():
            print(f"{name}_move_{key} = {value:.5f}")
        print(f"{name}_cpu_s = {seconds:.1f}")
        print(f"{name}_cpu_ratio = {seconds / reference_seconds:.3f}")
        print(f"{name}_points = {points}")
        print(f"{name}_within_tolerance = {int(within)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (whole.BenchError, whole.ngspice.SpiceError, measure.MeasurementError, OSError) as error:
        print(f"solver study: {error}", file=sys.stderr)
        sys.exit(1)
