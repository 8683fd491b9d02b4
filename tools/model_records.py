#!/usr/bin/env python3
"""Long records on the real-number model: full linearity, long spectra and a trim draw."""
import argparse
import concurrent.futures
import csv
import datetime
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
sys.path.insert(0, os.path.join(ROOT, "benches", "signoff"))

from stivra import measure, trim  # noqa: E402
import model  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
READING_US = 55.0
PERIOD_US = 20.0
F0 = 50e3
WORKERS = 3
SAMPLES = 200
SEED = 7
OFFSET_CODES = model.whole.OFFSET_CODES

# mismatch of the model's parameters, one sigma
# MIM units of 3 x 3 um at 2.8 %um over the root of the area (the kit's cap_mim_m3_1 model)
UNIT_SIGMA = 0.028 / 3
# R_S, two res_high_po of 2.85 x 20.66 um at 3.55 %um (the kit's res_high_po model)
RS_SIGMA = 0.0355 / np.sqrt(2.85 * 20.66) / np.sqrt(2)
# each filter section's R2 over R1 (1 MOhm, 1 um wide, about 3150 um long), both sides averaged
LPF_SIGMA = 0.0355 / np.sqrt(3150)
# untrimmed DC of the whole circuit at tt (make offset-sweep, 50 samples, schematic)
OFFSET_SIGMA_A = 0.50e-6
UNITS = [12, 13, 10, 10, 8, 6, 3, 2]


class RecordError(RuntimeError):
    pass


def read_params(path):
    values = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) != 2:
                raise RecordError(f"{path}: unreadable line {line.strip()!r}")
            values.append((fields[0], float(fields[1])))
    if not values:
        raise RecordError(f"{path} is empty")
    return values


def write_values(path, values):
    with open(path, "w") as handle:
        for name, value in values:
            handle.write(f"{name} {value:.10g}\n")


class Pool:
    """One model build and one run folder a worker."""

    def __init__(self, folder):
        self.models = []
        for worker in range(WORKERS):
            path = os.path.join(folder, f"worker{worker}")
            os.makedirs(path, exist_ok=True)
            self.models.append(model.Model(path))

    def map(self, jobs):
        def run(indexed):
            index, (name, params, amp, ofs, stop_us) = indexed
            worker = self.models[index % WORKERS]
            record, _ = worker.run(name, model.CLOCK_NS, READING_US - 1, stop_us, params, amp=amp, ofs=ofs)
            return record
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as executor:
            return list(executor.map(run, enumerate(jobs)))


def reading(record, periods=1, count=33):
    amplitudes = measure.harmonics(*record, F0, READING_US * 1e-6, periods, count, points_per_period=512)
    return amplitudes


def linearity(pool, corner, params, out_csv):
    jobs = [(f"lin_{corner}_{amp}_{ofs}", params, amp, ofs, READING_US + PERIOD_US + 0.5)
            for amp in range(trim.AMP_CODES) for ofs in range(trim.OFS_CODES)]
    records = pool.map(jobs)
    rows = []
    for (_, _, amp, ofs, _), record in zip(jobs, records):
        amplitudes = reading(record)
        rows.append((amp, ofs, amplitudes[1] * 1e6, amplitudes[0] * 1e6, measure.sfdr_db(amplitudes)))
    with open(out_csv, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["amp_code", "ofs_code", "amp_ua", "dc_ua", "sfdr_db"])
        for row in rows:
            writer.writerow([row[0], row[1], f"{row[2]:.4f}", f"{row[3]:.4f}", f"{row[4]:.3f}"])
    return np.array(rows)


def long_spectrum(pool, corner, params, periods=64):
    record, = pool.map([(f"long_{corner}", params, model.AMP_CODE, model.OFS_CODE,
                         READING_US + periods * PERIOD_US + 0.5)])
    return reading(record, periods, 40)


def drawn(values, rng):
    """A copy of the parameters with one mismatch draw applied."""
    table = dict(values)
    for side in ("p", "n"):
        for j, units in enumerate(UNITS):
            factor = 1 + rng.normal(0, UNIT_SIGMA / np.sqrt(units))
            table[f"weight_on_{side}{j}"] *= factor
            table[f"weight_off_{side}{j}"] *= factor
    for section in ("lpf1_gain", "lpf2_gain"):
        table[section] *= 1 + rng.normal(0, LPF_SIGMA)
    scale = 1 + rng.normal(0, RS_SIGMA)
    for i in range(model.ORDER + 1):
        table[f"transfer{i}"] *= scale
    table["dac_zero_a"] += rng.normal(0, OFFSET_SIGMA_A)
    return [(name, table[name]) for name, _ in values]


def amplitude_or_end(readings):
    """The trim procedure's AMP code, or the nearest end code of a part that it refuses."""
    try:
        return trim.amplitude_trim(readings)
    except trim.TrimError:
        needed = trim.amplitude_needed(*readings[0])
        code = min(max(int(round(needed)), 0), trim.AMP_CODES - 1)
        return trim.AmplitudeTrim(code, needed, float("nan"), None, True)


def trim_draw(pool, params, folder):
    """The production trim on the model at tt, over a fixed-seed draw of its mismatch."""
    rng = np.random.default_rng(SEED)
    base = read_params(params)
    files = []
    for sample in range(SAMPLES):
        path = os.path.join(folder, f"sample{sample}.params")
        write_values(path, drawn(base, rng))
        files.append(path)
    stop = READING_US + PERIOD_US + 0.5

    # two offset readings and one amplitude reading
    low, high = [pool.map([(f"s{n}_ofs{code}", path, model.AMP_CODE, code, stop) for n, path in enumerate(files)])
                 for code in OFFSET_CODES]
    codes = []
    for record_a, record_b in zip(low, high):
        a = reading(record_a)
        b = reading(record_b)
        ofs = trim.offset_code([(OFFSET_CODES[0], a[0] * 1e6), (OFFSET_CODES[1], b[0] * 1e6)])
        first = amplitude_or_end([(model.AMP_CODE, a[1] * 1e6)])
        codes.append((ofs, first, a[1] * 1e6))

    # read-back, and the trim point again where it moves the code
    points = pool.map([(f"s{n}_point", path, first.code, ofs, stop)
                       for n, (path, (ofs, first, _)) in enumerate(zip(files, codes))])
    final = []
    moved_jobs = []
    for n, (record, (ofs, first, amp_a)) in enumerate(zip(points, codes)):
        point = reading(record)
        amp = amplitude_or_end([(model.AMP_CODE, amp_a), (first.code, point[1] * 1e6)])
        final.append([ofs, amp.code, point[0] * 1e6, point[1] * 1e6, float(np.isnan(amp.predicted_ua))])
        if amp.code != first.code:
            moved_jobs.append((n, (f"s{n}_moved", files[n], amp.code, ofs, stop)))
    if moved_jobs:
        for (n, _), record in zip(moved_jobs, pool.map([job for _, job in moved_jobs])):
            point = reading(record)
            final[n][2:] = [point[0] * 1e6, point[1] * 1e6]
    return np.array(final), len(moved_jobs)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", help="folder of a finished model_blocks run (one subfolder a corner)")
    parser.add_argument("record", help="markdown record to write")
    parser.add_argument("--out", default=os.path.join("build", "model"))
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    pool = Pool(args.out)
    lines = ["# Model records: full linearity, long spectra and the trim over a mismatch draw", "",
             f"Made by `make model-records` (tools/model_records.py) on {datetime.date.today()}, from the "
             f"model's parameters of the block runs in `{args.runs}` (extracted core, other blocks schematic). "
             "Every figure here comes from the real-number model, not from transistors.", ""]

    params = {}
    for corner in CORNERS:
        path = os.path.join(args.runs, "spec", "model_blocks", corner, "stivra_model.params")
        if not os.path.exists(path):
            raise RecordError(f"{path} is missing: run the model_blocks bench at {corner} first")
        params[corner] = path

    # full linearity
    lines += ["## Linearity over every trim code", "",
              "Amplitude, DC and SFDR at every pair of AMP (0 to 15) and OFS (0 to 31) codes, one period from "
              f"{READING_US:.0f} us. The tt table is `build/model/linearity.csv`.", "",
              "| Corner | Amplitude, AMP 15 to 0 (uA) | Largest step between codes (uA) | DC, OFS 0 to 31 at AMP 7 (uA) "
              "| DAC step (uA) | Lowest SFDR (dB) | at AMP, OFS |", "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        name = "linearity.csv" if corner == "tt" else f"linearity-{corner}.csv"
        table = linearity(pool, corner, params[corner], os.path.join(args.out, name))
        at_mid = table[table[:, 1] == model.OFS_CODE]
        amplitude = at_mid[np.argsort(at_mid[:, 0]), 2]
        at_seven = table[table[:, 0] == model.AMP_CODE]
        dc = at_seven[np.argsort(at_seven[:, 1]), 3]
        worst = table[np.argmin(table[:, 4])]
        lines.append(f"| {corner} | {amplitude[-1]:.2f} to {amplitude[0]:.2f} | {np.max(np.abs(np.diff(amplitude))):.3f} "
                     f"| {dc[0]:.3f} to {dc[-1]:.3f} | {np.mean(np.diff(dc)):.4f} | {worst[4]:.2f} "
                     f"| {worst[0]:.0f}, {worst[1]:.0f} |")
    lines.append("")

    # long spectra
    lines += ["## Long spectra", "",
              f"64 periods at 50 kHz from {READING_US:.0f} us, AMP {model.AMP_CODE} and OFS {model.OFS_CODE}, in dBc. "
              "Harmonics 31 and 33 are the images of the 1.6 MHz hold.", "",
              "| Corner | HD3 | HD5 | HD7 | HD9 | HD11 | HD31 | HD33 | SFDR 2 to 9 (dB) | THD 2 to 33 (%) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        amplitudes = long_spectrum(pool, corner, params[corner])
        dbc = {h: 20 * np.log10(amplitudes[h] / amplitudes[1]) for h in (3, 5, 7, 9, 11, 31, 33)}
        lines.append(f"| {corner} | " + " | ".join(f"{dbc[h]:.1f}" for h in (3, 5, 7, 9, 11, 31, 33))
                     + f" | {measure.sfdr_db(amplitudes):.2f} | {measure.thd_pct(amplitudes):.4f} |")
    lines.append("")

    # trim over a mismatch draw
    draw = os.path.join(args.out, "draw")
    os.makedirs(draw, exist_ok=True)
    final, moved = trim_draw(pool, params["tt"], draw)
    refused = int(np.sum(final[:, 4]))
    dc = np.abs(final[:, 2])
    amplitude = final[:, 3]
    dc_miss = int(np.sum(dc > 0.5))
    amp_miss = int(np.sum((amplitude < 49) | (amplitude > 51)))
    lines += ["## Trim over a mismatch draw", "",
              f"{SAMPLES} draws (seed {SEED}) of the model's mismatch at tt: every segment of both arrays "
              f"({100 * UNIT_SIGMA:.2f}% a unit), R_S ({100 * RS_SIGMA:.2f}%), each filter section's gain "
              f"({100 * LPF_SIGMA:.3f}%) and the untrimmed DC ({OFFSET_SIGMA_A * 1e6:.2f} uA). The unit and resistor "
              "figures are the kit's mismatch coefficients; the DC is the whole-circuit offset sweep at tt. The trim "
              "procedure of python/stivra/trim.py reads each draw as the main bench does (OFS 8 and 23 at AMP 7, a "
              f"read-back, and the trim point again where the code moves, here {moved} times). It refused "
              f"{refused} draws (a refused draw is read at its nearest end code).", "",
              "| Figure | Mean | Sigma | Worst | Limit | Draws outside |", "|---|---|---|---|---|---|",
              f"| DC after trim (uA) | {np.mean(dc):.4f} | {np.std(dc):.4f} | {np.max(dc):.4f} | at most 0.5 | {dc_miss} |",
              f"| Amplitude at the trim point (uA) | {np.mean(amplitude):.3f} | {np.std(amplitude):.3f} "
              f"| {amplitude[np.argmax(np.abs(amplitude - 50))]:.3f} | 49 to 51 | {amp_miss} |",
              f"| OFS code | {np.mean(final[:, 0]):.2f} | {np.std(final[:, 0]):.2f} | {np.min(final[:, 0]):.0f} to "
              f"{np.max(final[:, 0]):.0f} | 0 to 31 | |",
              f"| AMP code | {np.mean(final[:, 1]):.2f} | {np.std(final[:, 1]):.2f} | {np.min(final[:, 1]):.0f} to "
              f"{np.max(final[:, 1]):.0f} | 0 to 15 | |", ""]
    with open(args.record, "w") as handle:
        handle.write("\n".join(lines))
    print("\n".join(lines))
    return 1 if dc_miss or amp_miss or refused else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, model.BenchError, measure.MeasurementError, trim.TrimError, OSError,
            subprocess.SubprocessError) as error:
        print(f"model records: {error}", file=sys.stderr)
        sys.exit(2)
