#!/usr/bin/env python3
"""Datasheet plots: output current and spectrum, output impedance, amplitude and DC against the trim codes."""
import argparse
import csv
import datetime
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
sys.path.insert(0, os.path.join(ROOT, "benches", "signoff"))

import main as main_bench  # noqa: E402
from stivra import measure  # noqa: E402

SIZE = (6, 3.5)
DPI = 100
LINEARITY_COLUMNS = ["amp_code", "ofs_code", "amp_ua", "dc_ua", "sfdr_db"]


class PlotError(RuntimeError):
    pass


def read_columns(path):
    """A wrdata table with its column names on the first line."""
    if not os.path.exists(path):
        raise PlotError(f"{path} is missing: run its bench first")
    with open(path) as handle:
        names = handle.readline().split()
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path} is garbled: {error}") from None
    if not names or table.shape[0] < 2 or table.shape[1] != len(names):
        raise PlotError(f"{path} is not a table of {len(names)} named columns")
    return {name: table[:, index] for index, name in enumerate(names)}


def stamp(path):
    made = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
    return made.strftime("%Y-%m-%d")


def save(figure, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: {path} written ({os.path.getsize(path) // 1024} kB)")


# output current over one period and its spectrum

def waveform(runs, path):
    record = os.path.join(runs, "stivra", "spec", "main", "tt", "corner.dat")
    wave = read_columns(record)
    for name in ("time", "i(vmp)"):
        if name not in wave:
            raise PlotError(f"{record} has no column {name}")
    time, current = wave["time"], wave["i(vmp)"]

    # the reading window of the nominal run, after the settled period
    start = main_bench.T_EN + main_bench.FINAL_AFTER + main_bench.PERIOD
    grid, samples = measure.resample(time, current, start, start + main_bench.PERIOD, 512)
    amplitudes = measure.harmonics(time, current, main_bench.F0, start, 1, 33)
    sfdr = measure.sfdr_db(amplitudes)
    thd = measure.thd_pct(amplitudes)
    orders = np.arange(2, 34)
    relative = 20 * np.log10(np.maximum(amplitudes[2:], 1e-30) / amplitudes[1])

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    left.plot((grid - start) * 1e6, samples * 1e6, linewidth=1)
    left.set_xlabel("time in the period (us)")
    left.set_ylabel("OUTP current (uA)")
    left.set_title(f"{amplitudes[1] * 1e6:.2f} uA peak, DC {amplitudes[0] * 1e6:+.3f} uA", fontsize=9)
    left.grid(alpha=0.3)
    floor = min(-110.0, float(np.min(relative)) - 5)
    colours = ["tab:orange" if order <= 9 else "tab:blue" for order in orders]
    right.bar(orders, relative - floor, bottom=floor, width=0.7, color=colours)
    right.axhline(-50, color="red", linewidth=0.8, linestyle="--")
    right.set_xlabel("harmonic (2 to 9 in orange)")
    right.set_ylabel("dBc")
    right.set_ylim(floor, 0)
    right.set_title(f"SFDR 2-9 {sfdr:.1f} dB, THD 2-33 {thd:.3f}%", fontsize=9)
    right.grid(alpha=0.3)
    figure.suptitle(f"main bench, tt, nominal; core extracted, other blocks schematic; run of {stamp(record)}",
                    fontsize=8)
    save(figure, path)
    return {"amp_ua": amplitudes[1] * 1e6, "dc_ua": amplitudes[0] * 1e6, "sfdr_db": sfdr, "thd_pct": thd}


# output impedance of one side against frequency

def zout(extracted_run, schematic_run, path):
    figure, axis = plt.subplots(figsize=SIZE)
    made = None
    for run, label, style in ((extracted_run, "extracted core", "-"), (schematic_run, "schematic core", "--")):
        record = os.path.join(run, "spec", "zout_sweep", "tt", "zout_sweep.dat")
        if run == schematic_run and not os.path.exists(record):
            continue
        if not os.path.exists(record):
            raise PlotError(f"{record} is missing: run make zout-sweep first")
        sweep = read_columns(record)
        for name in ("frequency", "zout_mohm"):
            if name not in sweep:
                raise PlotError(f"{record} has no column {name}")
        axis.loglog(sweep["frequency"], sweep["zout_mohm"], style, linewidth=1.2, label=label)
        made = made or stamp(record)
    axis.plot([50e3], [1], "v", color="red", label="limit, 1 MOhm at 50 kHz")
    axis.axvline(50e3, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("each side (MOhm)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    axis.set_title(f"zout_sweep, tt, OFS 15 at rest, bench load, body floating; run of {made}", fontsize=8)
    save(figure, path)


# amplitude and DC current against the trim codes

def read_linearity(path):
    if not os.path.exists(path):
        raise PlotError(f"{path} is missing: run the model's linearity sweep first")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != LINEARITY_COLUMNS:
            raise PlotError(f"{path}: header {header} is not {LINEARITY_COLUMNS}")
        rows = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(LINEARITY_COLUMNS):
                raise PlotError(f"{path}:{number}: {len(fields)} fields, not {len(LINEARITY_COLUMNS)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise PlotError(f"{path}:{number}: a field is not a number") from None
            if not np.all(np.isfinite(values)):
                raise PlotError(f"{path}:{number}: a field is not finite")
            amp, ofs = values[0], values[1]
            if amp != int(amp) or not 0 <= amp <= 15 or ofs != int(ofs) or not 0 <= ofs <= 31:
                raise PlotError(f"{path}:{number}: codes {amp:g}, {ofs:g} are outside AMP 0 to 15 and OFS 0 to 31")
            rows.append(values)
    if not rows:
        raise PlotError(f"{path} holds no rows")
    table = np.array(rows)
    pairs = {(int(amp), int(ofs)) for amp, ofs in table[:, :2]}
    if len(pairs) != len(rows):
        raise PlotError(f"{path} repeats a code pair")
    return table


def linearity(record, path):
    table = read_linearity(record)
    amp_codes = np.unique(table[:, 0])
    ofs_codes = np.unique(table[:, 1])

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    colours = plt.cm.viridis(np.linspace(0, 1, max(len(ofs_codes), len(amp_codes))))
    for index, ofs in enumerate(ofs_codes):
        rows = table[table[:, 1] == ofs]
        rows = rows[np.argsort(rows[:, 0])]
        left.plot(rows[:, 0], rows[:, 2], color=colours[index * len(colours) // len(ofs_codes)], linewidth=0.8)
    left.axhspan(49, 51, color="green", alpha=0.15)
    left.set_xlabel("AMP code")
    left.set_ylabel("amplitude (uA peak)")
    left.set_title(f"one line a code of OFS ({len(ofs_codes)})", fontsize=9)
    left.grid(alpha=0.3)
    for index, amp in enumerate(amp_codes):
        rows = table[table[:, 0] == amp]
        rows = rows[np.argsort(rows[:, 1])]
        right.plot(rows[:, 1], rows[:, 3], color=colours[index * len(colours) // len(amp_codes)], linewidth=0.8)
    right.axhspan(-0.5, 0.5, color="green", alpha=0.15)
    right.set_xlabel("OFS code")
    right.set_ylabel("DC current (uA)")
    right.set_title(f"one line a code of AMP ({len(amp_codes)})", fontsize=9)
    right.grid(alpha=0.3)
    figure.suptitle(f"model, full-linearity sweep, lowest SFDR {np.min(table[:, 4]):.1f} dB; run of {stamp(record)}",
                    fontsize=8)
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("plots", nargs="*", default=["waveform", "zout"],
                        choices=["waveform", "zout", "linearity"])
    parser.add_argument("--runs", default=os.path.join("build", "signoff"),
                        help="folder that holds a finished signoff run")
    parser.add_argument("--zout-run", default=os.path.join("build", "signoff", "datasheet-zout_sweep"))
    parser.add_argument("--zout-schematic-run", default=os.path.join("build", "signoff", "datasheet-zout_sweep-schematic"))
    parser.add_argument("--linearity", default=os.path.join("build", "model", "linearity.csv"))
    parser.add_argument("--out", default=os.path.join("doc", "plots"))
    args = parser.parse_args(argv)
    try:
        for plot in args.plots:
            if plot == "waveform":
                waveform(args.runs, os.path.join(args.out, "output_current.png"))
            elif plot == "zout":
                zout(args.zout_run, args.zout_schematic_run, os.path.join(args.out, "output_impedance.png"))
            else:
                linearity(args.linearity, os.path.join(args.out, "trim_codes.png"))
    except (PlotError, measure.MeasurementError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
