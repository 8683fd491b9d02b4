#!/usr/bin/env python3
"""Stivra model bench: block simulations set the model's parameters, then model against transistors."""
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "python"))
sys.path.insert(0, os.path.join(ROOT, "benches", "signoff"))

from stivra import measure, ngspice, trim  # noqa: E402
import main as whole  # noqa: E402

AMP_CODE = 7
OFS_CODE = 15
# the end of both code ranges where the model once read 3.5 dB below the transistors
END_CORNER = "ss_cold"
END_CODES = (0, 0)
# the codes step in here, before RUN begins at about 23 us
CODES_AT = 20e-6
CLOCK_NS = 625.0
CLOCK_NS_10K = 5 * CLOCK_NS
START_10K = 250e-6
DT_NS = 2.5
ORDER = 7
TRANSFER_SPAN = 0.3
SOURCES = ["rtl/stivra_seq.sv", "model/stivra_model.sv", "model/stivra_model_tb.sv"]
LINES = ([f"actp{j}" for j in range(8)] + [f"idlep{j}" for j in range(8)]
         + [f"actn{j}" for j in range(8)] + [f"idlen{j}" for j in range(8)] + ["rst", "pd"])


class BenchError(RuntimeError):
    pass


def numbers(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise BenchError(f"{what} is missing from the block run")
    return [tuple(float(value) for value in match) if isinstance(match, tuple) else float(match)
            for match in found]


class Blocks:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist

    def run(self, name, body=None, params="", data=()):
        if body is None:
            with open(os.path.join(ROOT, "benches", "model_blocks", f"{name}.sp")) as handle:
                body = handle.read()
        title, rest = body.split("\n", 1)
        deck = os.path.join(self.folder, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(f"{title}\n.include {self.header}\n.include {self.netlist}\n{params}{rest}")
        return ngspice.run(deck, data=data)

    def table(self, name):
        return ngspice.read_table(os.path.join(self.folder, name))

    # capacitor arrays
    def feedback(self):
        output = self.run("feedback")
        values = {}
        for code in range(16):
            values[code] = numbers(rf"^feedback_f{code} (\S+)$", output, f"feedback_f{code}")[0]
        unit = numbers(r"^array_f (\S+)$", output, "array_f")[0] / 64
        return values, unit

    # generator steps, driven by the RTL's own lines
    def generator(self, lines_path):
        events = read_lines(lines_path)
        run_start = next(t for t, state in events if state["rst"] == 0 and t > 0)
        step0 = run_start - CLOCK_NS / 2
        shift = step0 - 2 * CLOCK_NS - 2000.0
        shift = CLOCK_NS * np.floor(shift / CLOCK_NS)
        stop = step0 - shift + 2 * 32 * CLOCK_NS + CLOCK_NS + 50.0
        text = []
        first = events[0][1]
        for t, state in events:
            if t - shift <= 0:
                first = state
        for name in LINES:
            points = [f"0 {{vdd*{first[name]}}}"]
            level = first[name]
            for t, state in events:
                if t - shift <= 0 or t - shift >= stop or state[name] == level:
                    continue
                points.append(f"{(t - shift) * 1e-9:.10g} {{vdd*{level}}}")
                points.append(f"{(t - shift + 0.3) * 1e-9:.10g} {{vdd*{state[name]}}}")
                level = state[name]
            text.append(f"V{name} {name}_drive 0 PWL({' '.join(points)})")
            text.append(f"XB{name} {name}_drive 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2")
        with open(os.path.join(ROOT, "benches", "model_blocks", "generator.sp")) as handle:
            body = handle.read().replace("*LINES*", "\n".join(text))
        clock_delay = (CLOCK_NS / 2 - 1.0 - (shift % CLOCK_NS)) % CLOCK_NS
        params = (f".param amp={AMP_CODE} clock_ns={CLOCK_NS}n clock_delay={clock_delay}n "
                  f"stop={stop * 1e-9:.9g}\n")
        self.run("generator", body, params, data=["generator.dat"])
        wave = self.table("generator.dat")
        return generator_figures(wave, (step0 - shift) * 1e-9)

    # filter sections
    def lpf(self):
        output = self.run("lpf")
        sections = []
        for name in ("first", "second"):
            at_50k = complex(*numbers(rf"^{name}_50k (\S+) (\S+)$", output, f"{name}_50k")[0])
            phase = -np.angle(at_50k)
            sections.append((abs(at_50k) / np.cos(phase), 50e3 / np.tan(phase)))
        return sections

    # driver
    def core(self):
        output = self.run("core_dc", data=["core_transfer.dat"])
        sweep = self.table("core_transfer.dat")
        inside = np.abs(sweep["vdiff"]) <= TRANSFER_SPAN + 1e-9
        fit = np.polynomial.polynomial.polyfit
        transfer = fit(sweep["vdiff"][inside], sweep["idiff"][inside], ORDER)
        gate_p = fit(sweep["vdiff"][inside], sweep["gp"][inside], ORDER)
        gate_n = fit(sweep["vdiff"][inside], sweep["gn"][inside], ORDER)
        codes = numbers(r"^dac_code (\d+) (\S+)$", output, "dac_code")
        if [int(code) for code, _ in codes] != list(range(32)):
            raise BenchError("the DAC run did not print all 32 codes")
        step, zero = np.polyfit([code for code, _ in codes], [value * 1e-6 for _, value in codes], 1)
        admittance = numbers(r"^output_admittance (\S+) (\S+)$", output, "output_admittance")[0]
        ratio = numbers(r"^loop_ratio (\S+) (\S+)$", output, "loop_ratio")[0]
        loop_ns = ratio[1] / (2 * np.pi * 150e3) * 1e9
        # the DAC carries the offset at every code, so the transfer keeps none of its own
        transfer[0] -= zero + step * OFS_CODE
        return {
            "transfer": transfer, "gate_p": gate_p, "gate_n": gate_n, "loop_ns": loop_ns,
            "dac_zero_a": zero, "dac_step_a": step,
            "output_conductance": 2 * admittance[0],
            "output_capacitance": 2 * admittance[1] / (2 * np.pi * 50e3),
        }


def read_lines(path):
    events = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) != 7 or any(c not in "01" for c in "".join(fields[1:])):
                if len(fields) == 7 and "x" in "".join(fields[1:]):
                    continue
                raise BenchError(f"{path}: unreadable line {line.strip()!r}")
            bits = {}
            for group, name in zip(fields[1:5], ("actp", "idlep", "actn", "idlen")):
                for j in range(8):
                    bits[f"{name}{j}"] = int(group[7 - j])
            bits["rst"] = int(fields[5])
            bits["pd"] = int(fields[6])
            events.append((float(fields[0]), bits))
    if not events:
        raise BenchError(f"{path} holds no line changes")
    return events


def generator_figures(wave, step0):
    """Step weights of the second period, and the settling of its first step.

    The settled value of step k is read 5 ns before step k + 1. Segment j turns on at
    step j + 1 and off at step 16 - j on the P side, and 16 steps later on the N side.
    """
    time_s = wave["time"]
    output = wave["v(gen_p)"] - wave["v(gen_n)"]
    period = 32 * CLOCK_NS * 1e-9
    start = step0 + period
    settled = [np.interp(start + (k + 1) * CLOCK_NS * 1e-9 - 5e-9, time_s, output) for k in range(33)]
    before = np.interp(start - 5e-9, time_s, output)
    level = [before] + settled
    weights = {}
    for j in range(8):
        weights[f"weight_on_p{j}"] = level[j + 2] - level[j + 1]
        weights[f"weight_off_p{j}"] = level[16 - j] - level[17 - j]
        weights[f"weight_on_n{j}"] = level[17 + j] - level[18 + j]
        weights[f"weight_off_n{j}"] = level[33 - j] - level[32 - j]

    # first step of the period: linear settling from 50% to 90%, and the fastest slope
    edge = start + CLOCK_NS * 1e-9
    inside = (time_s >= edge) & (time_s <= edge + CLOCK_NS * 0.5e-9)
    t_step = time_s[inside]
    v_step = output[inside]
    low, high = level[1], level[2]
    fraction = (v_step - low) / (high - low)
    half = measure.rising_edges(t_step, fraction, 0.5)
    ninety = measure.rising_edges(t_step, fraction, 0.9)
    if half.size == 0 or ninety.size == 0:
        raise BenchError("the generator's first step never settles to 90% within half a clock")
    settle_ns = (ninety[0] - half[0]) / np.log(5) * 1e9
    slew = np.max(np.abs(np.diff(v_step) / np.diff(t_step))) * 1e-9
    weights["slew_v_per_ns"] = slew
    weights["settle_ns"] = settle_ns
    return weights, np.array(settled[:32])


class Model:
    def __init__(self, folder):
        self.folder = os.path.abspath(folder)
        self.vvp = os.path.join(self.folder, "stivra_model.vvp")
        result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", self.vvp] + SOURCES, cwd=ROOT,
                                capture_output=True, text=True)
        if result.returncode != 0 or result.stderr.strip():
            raise BenchError(f"the model did not compile: {result.stderr.strip()}")

    def run(self, name, clock_ns, start_us, stop_us, params=None, amp=AMP_CODE, ofs=OFS_CODE, lines=None):
        out = os.path.join(self.folder, f"{name}.txt")
        arguments = ["vvp", "-n", self.vvp, f"+out={out}", f"+clock_ns={clock_ns}", f"+dt_ns={DT_NS}",
                     f"+start_us={start_us}", f"+stop_us={stop_us}", f"+amp={amp}", f"+ofs={ofs}"]
        arguments.append(f"+lines={os.path.abspath(lines)}" if lines else f"+params={os.path.abspath(params)}")
        began = time.monotonic()
        result = subprocess.run(arguments, cwd=self.folder, capture_output=True, text=True)
        seconds = time.monotonic() - began
        with open(os.path.join(self.folder, f"{name}.log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0 or "FATAL" in result.stdout or "model:" in result.stdout:
            raise BenchError(f"model run {name} failed: {result.stdout.strip().splitlines()[-1:]}")
        if lines:
            return None, seconds
        data = np.loadtxt(out)
        if data.ndim != 2 or data.shape[1] != 2:
            raise BenchError(f"{out} is not a record of time and current")
        return (data[:, 0] * 1e-9, data[:, 1]), seconds


def write_params(path, weights, feedback, lpf, driver):
    rows = []
    for side in ("on_p", "off_p", "on_n", "off_n"):
        rows += [(f"weight_{side}{j}", weights[f"weight_{side}{j}"]) for j in range(8)]
    rows.append(("characterised_code", AMP_CODE))
    rows += [(f"feedback_f{code}", feedback[code]) for code in range(16)]
    rows += [("slew_v_per_ns", weights["slew_v_per_ns"]), ("settle_ns", weights["settle_ns"])]
    rows += [("lpf1_gain", lpf[0][0]), ("lpf1_pole_hz", lpf[0][1]),
             ("lpf2_gain", lpf[1][0]), ("lpf2_pole_hz", lpf[1][1])]
    for name in ("transfer", "gate_p", "gate_n"):
        rows += [(f"{name}{i}", driver[name][i]) for i in range(ORDER + 1)]
    rows += [(name, driver[name]) for name in ("loop_ns", "dac_zero_a", "dac_step_a",
                                               "output_conductance", "output_capacitance")]
    with open(path, "w") as handle:
        for name, value in rows:
            if not np.isfinite(value):
                raise BenchError(f"model parameter {name} is not finite")
            handle.write(f"{name} {value:.10g}\n")


def spectrum(record, frequency, start, periods, count=33):
    time_s, current = record
    return measure.harmonics(time_s, current, frequency, start, periods, count, points_per_period=512)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stivra model bench")
    parser.add_argument("--blocks-only", action="store_true",
                        help="block runs and the parameter file only, for the model's long records")
    args = parser.parse_args(argv)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this bench through signoff") from None
    blocks = Blocks(folder, header, netlist)
    model = Model(folder)
    start = whole.READING
    lines = os.path.join(folder, "lines.txt")
    model.run("lines", CLOCK_NS, 0, 70, lines=lines)
    if args.blocks_only:
        generator = concurrent.futures.Future()
        generator.set_result(blocks.generator(lines))
        block_runs(blocks, folder, generator)
        return 0

    # The transistors start at once and take the trimmed codes before RUN begins. The
    # model trims itself at 27 C and 1.8 V with the filters, C_F and the driver measured
    # there, and the generator's weights from the corner, which the arrays' capacitor
    # ratios set (doc/notes/model-trim-point.md).
    point = whole.Bench(folder)
    end = END_CODES if point.corner == END_CORNER else None
    codes = concurrent.futures.Future()
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        transistors = pool.submit(transistor_run, header, os.path.join(folder, "transistors"), start, codes, end)
        generator = pool.submit(blocks.generator, lines)
        try:
            if point.same_as_trim_point():
                params = block_runs(blocks, folder, generator)
                codes.set_result(model_trim(model, params, start))
            else:
                point_folder = os.path.join(folder, "trim_point")
                os.makedirs(point_folder, exist_ok=True)
                point_params = block_runs(Blocks(point_folder, point.trim_header, netlist), point_folder, generator,
                                          report=False)
                codes.set_result(model_trim(model, point_params, start))
                params = block_runs(blocks, folder, generator)
        except BaseException as error:
            if not codes.done():
                codes.set_exception(error)
            raise
        waves, transistor_s = transistors.result()
    return compare(model, params, start, codes.result(), waves, end, transistor_s)


def model_trim(model, params, start):
    """OFS and AMP codes from the model's own readings at the trim point, as a tester takes them.

    A part that runs at 10 kHz is trimmed there (CLK at 320 kHz), with the same OFS code,
    because the filters take about 15% less at 10 kHz and its AMP code differs.
    """
    readings = {}
    for code in whole.OFFSET_CODES:
        record, _ = model.run(f"trim_ofs{code}", CLOCK_NS, start * 1e6 - 1, start * 1e6 + 21, params,
                              amp=whole.AMP_PROBE_CODE, ofs=code)
        readings[code] = spectrum(record, whole.F0, start, 1) * 1e6
    ofs = trim.offset_code([(code, readings[code][0]) for code in whole.OFFSET_CODES])
    amp, needed = amplitude_trim(model, params, ofs, CLOCK_NS, start, readings[whole.OFFSET_CODES[0]][1])
    amp_10k, needed_10k = amplitude_trim(model, params, ofs, CLOCK_NS_10K, START_10K)
    print(f"model_ofs_code = {ofs}")
    print(f"model_amp_code = {amp}")
    print(f"model_amp_code_needed = {needed:.3f}")
    print(f"model_amp_code_10k = {amp_10k}")
    print(f"model_amp_code_10k_needed = {needed_10k:.3f}")
    return ofs, amp, amp_10k


def amplitude_trim(model, params, ofs, clock_ns, start, probe=None):
    """The trim procedure's AMP code from a reading at the probe code and a read-back."""
    frequency = 1e9 / (32 * clock_ns)
    span = (start * 1e6 - 1, start * 1e6 + 1e6 / frequency + 1)
    name = f"trim_{frequency / 1e3:.0f}k"
    if probe is None:
        record, _ = model.run(f"{name}_probe", clock_ns, *span, params, amp=whole.AMP_PROBE_CODE, ofs=ofs)
        probe = spectrum(record, frequency, start, 1)[1] * 1e6
    needed = trim.amplitude_needed(whole.AMP_PROBE_CODE, probe)
    first = amplitude_or_end(needed, [(whole.AMP_PROBE_CODE, probe)], name)
    record, _ = model.run(f"{name}_readback", clock_ns, *span, params, amp=first, ofs=ofs)
    readback = spectrum(record, frequency, start, 1)[1] * 1e6
    return amplitude_or_end(needed, [(whole.AMP_PROBE_CODE, probe), (first, readback)], name), needed


def amplitude_or_end(needed, readings, name):
    """The trim procedure's AMP code, or the nearest end code where it refuses the part.

    At ff_hot no code reaches 50 uA at 10 kHz, and the model then runs at code 15.
    """
    try:
        return trim.amplitude_trim(readings).code
    except trim.TrimError as error:
        code = min(max(int(round(needed)), 0), trim.AMP_CODES - 1)
        print(f"model bench: {name}: the trim procedure refuses the model's part ({error}); it runs at code {code}",
              file=sys.stderr)
        return code


def transistor_run(header, folder, start, codes, end):
    """The whole circuit at the trimmed codes, with the window at `start`, then at the `end` codes.

    The codes step while the integrator is still held in reset, where C_F holds no charge.
    The end codes step at a zero of the staircase where AMP changes, as an AMP step must.
    """
    os.makedirs(folder, exist_ok=True)
    bench = whole.Bench(folder)
    began = time.monotonic()
    run = whole.Run(bench, "transistors", header, [(0, OFS_CODE)], AMP_CODE, whole.SAVES)
    try:
        run.advance(CODES_AT)
        ofs, amp = codes.result()[:2]
        run.switch(CODES_AT + whole.SWITCH_DELAY, ofs=ofs, amp=amp)
        wave = run.advance(start + whole.PERIOD, start)
        if measure.run_start(wave["time"], wave["v(xdut.rst)"]) < CODES_AT + 2 * whole.SWITCH_DELAY:
            raise BenchError("RUN began before the trimmed codes stepped in")
        waves = [(wave, start, bench.window(wave, start))]
        if end:
            if end[1] == amp:
                at = wave["time"][-1] + whole.SWITCH_DELAY
                end_start = at + whole.AFTER_SWITCH - whole.PERIOD
            else:
                at = run.next_zero(wave)
                end_start = at + whole.AFTER_AMP_SWITCH - whole.PERIOD
            run.switch(at, ofs=end[0], amp=end[1])
            wave = run.advance(end_start + whole.PERIOD, end_start)
            waves.append((wave, end_start, bench.window(wave, end_start)))
    finally:
        run.close()
    return waves, time.monotonic() - began


def block_runs(blocks, folder, generator, report=True):
    """The block simulations, and the model's parameter file written from them.

    `generator` is the future of the generator's run, which the caller starts beside these.
    """
    feedback, unit = blocks.feedback()
    lpf = blocks.lpf()
    driver = blocks.core()
    weights, settled = generator.result()
    params = os.path.join(folder, "stivra_model.params")
    write_params(params, weights, feedback, lpf, driver)

    if not report:
        return params
    ideal = unit * 0.9 / feedback[AMP_CODE] * 64
    print(f"generator_peak_mv = {1e3 * np.max(settled):.4f}")
    print(f"generator_gain_error_pct = {100 * (np.max(settled) / ideal - 1):.4f}")
    print(f"settle_ns = {weights['settle_ns']:.3f}")
    print(f"slew_v_per_us = {1e3 * weights['slew_v_per_ns']:.4f}")
    print(f"lpf1_pole_khz = {lpf[0][1] * 1e-3:.3f}")
    print(f"lpf2_pole_khz = {lpf[1][1] * 1e-3:.3f}")
    print(f"loop_ns = {driver['loop_ns']:.3f}")
    print(f"dac_step_ua = {driver['dac_step_a'] * 1e6:.5f}")
    return params


def compare(model, params, start, codes, waves, end, transistor_s):
    ofs, amp, amp_10k = codes
    wave, _, circuit = waves[0]
    transistor_amplitudes = spectrum((wave["time"], wave["i(vmp)"]), whole.F0, start, 1)

    # model at 50 kHz and the trimmed codes: the transistors' window, then eight periods for THD
    record, model_s = model.run("model_50k", CLOCK_NS, start * 1e6 - 1, start * 1e6 + 8 * 20 + 1, params, amp=amp,
                                ofs=ofs)
    model_amplitudes = spectrum(record, whole.F0, start, 1)
    model_sfdr = measure.sfdr_db(model_amplitudes)
    thd = measure.thd_pct(spectrum(record, whole.F0, start, 8))

    # model at 10 kHz, CLK at 320 kHz, at the codes trimmed there
    record_10k, _ = model.run("model_10k", CLOCK_NS_10K, START_10K * 1e6 - 1, START_10K * 1e6 + 8 * 100 + 1, params,
                              amp=amp_10k, ofs=ofs)
    at_10k = spectrum(record_10k, 10e3, START_10K, 8)
    sfdr_10k = measure.sfdr_db(at_10k)

    print(f"sfdr_model_db = {model_sfdr:.3f}")
    print(f"sfdr_transistor_db = {circuit['sfdr_db']:.3f}")
    print(f"sfdr_delta_db = {abs(model_sfdr - circuit['sfdr_db']):.3f}")
    print(f"amp_model_ua = {model_amplitudes[1] * 1e6:.4f}")
    print(f"amp_transistor_ua = {circuit['amp_ua']:.4f}")
    print(f"dc_model_ua = {abs(model_amplitudes[0]) * 1e6:.4f}")
    print(f"dc_transistor_ua = {abs(circuit['dc_ua']):.4f}")
    for harmonic in (3, 5, 7, 9):
        for name, amplitudes in (("model", model_amplitudes), ("transistor", transistor_amplitudes)):
            print(f"hd{harmonic}_{name}_dbc = {-20 * np.log10(amplitudes[harmonic] / amplitudes[1]):.2f}")
    print(f"thd_2_33_model_1p_pct = {measure.thd_pct(model_amplitudes):.4f}")
    print(f"thd_2_33_transistor_pct = {measure.thd_pct(transistor_amplitudes):.4f}")
    print(f"amp_10k_ua = {at_10k[1] * 1e6:.4f}")
    print(f"sfdr_10k_db = {sfdr_10k:.3f}")
    print(f"thd_2_33_pct = {thd:.5f}")

    # one end of both code ranges, on its own window of the same transistor run
    if end:
        wave, end_start, circuit = waves[1]
        record, _ = model.run("model_end", CLOCK_NS, end_start * 1e6 - 1, end_start * 1e6 + 21, params, amp=end[1],
                              ofs=end[0])
        at_end = spectrum(record, whole.F0, end_start, 1)
        print(f"sfdr_model_end_db = {measure.sfdr_db(at_end):.3f}")
        print(f"sfdr_transistor_end_db = {circuit['sfdr_db']:.3f}")
        print(f"sfdr_delta_end_db = {abs(measure.sfdr_db(at_end) - circuit['sfdr_db']):.3f}")
        print(f"amp_model_end_ua = {at_end[1] * 1e6:.4f}")
        print(f"amp_transistor_end_ua = {circuit['amp_ua']:.4f}")
    span_us = start * 1e6 + 8 * 20 + 1
    transistor_us = (waves[-1][1] + whole.PERIOD) * 1e6
    print(f"model_run_s = {model_s:.2f}")
    print(f"transistor_run_s = {transistor_s:.1f}")
    print(f"model_speedup = {(transistor_s / transistor_us) / (model_s / span_us):.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, whole.BenchError, ngspice.SpiceError, measure.MeasurementError, trim.TrimError, OSError,
            ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
