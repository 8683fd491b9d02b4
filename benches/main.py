#!/usr/bin/env python3
"""Stivra main bench: production trim at 27 C and 1.8 V, a check there, then the corner."""
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from stivra import measure, trim  # noqa: E402

CLOCK_HZ = 1.6e6
F0 = CLOCK_HZ / 32
PERIOD = 1 / F0
T_EN = 2e-6
SETTLE = 15e-6
WINDOW = 45e-6
OFFSET_CODES = (8, 23)
AMP_PROBE_CODE = 7

# MIM capacitors whose value carries a mismatch draw and no temperature term
DRAW_PROBES = [
    "@c.xdut.xlpf1.xrc.xc2p.c1[capacitance]",
    "@c.xdut.xlpf2.xrc.xc2n.c1[capacitance]",
    "@c.xdut.xcore.xcgp.c1[capacitance]",
    "@c.xdut.xcore.xcgn.c1[capacitance]",
]

SOURCES = """\
VDD vdd 0 {{vdd}}
VVREF vref_source 0 {vref}
RVREF vref_source vref 1k
VCLK clk_source 0 PULSE(0 {{vdd}} 0 2n 2n 310.5n 625n)
RCLK clk_source clk 100
VEN en_source 0 PWL({en_pwl})
REN en_source en 100
{pins}
XDUT vdd 0 clk en vref ofs0 ofs1 ofs2 ofs3 ofs4 amp0 amp1 amp2 amp3 outp outn stivra

* bench load
VMP outp load_p 0
RSP load_p mid_p 200
RBP mid_p body 1k
CBP mid_p body 10n
VMN outn load_n 0
RSN load_n mid_n 200
RBN mid_n body 1k
CBN mid_n body 10n
{body}
"""


class BenchError(RuntimeError):
    pass


def code_sources(name, width, schedule):
    lines = []
    for bit in range(width):
        levels = ["{vdd}" if code >> bit & 1 else "0" for _, code in schedule]
        points = [f"0 {levels[0]}"]
        for (time, _), before, after in zip(schedule[1:], levels, levels[1:]):
            points.append(f"{time:.9g} {before}")
            points.append(f"{time + 2e-9:.9g} {after}")
        lines.append(f"V{name}{bit} {name}{bit}_source 0 PWL({' '.join(points)})")
        lines.append(f"R{name}{bit} {name}{bit}_source {name}{bit} 1k")
    return "\n".join(lines)


def enable_pwl(stop_at=None):
    points = [f"0 0 {T_EN:.9g} 0 {T_EN + 2e-9:.9g} {{vdd}}"]
    if stop_at is not None:
        points.append(f"{stop_at:.9g} {{vdd}} {stop_at + 2e-9:.9g} 0")
    return " ".join(points)


class Bench:
    def __init__(self):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = os.environ["SIGNOFF_DIR"]
            self.corner = os.environ["SIGNOFF_CORNER"]
        except KeyError as missing:
            raise BenchError(f"{missing} is not set: run this bench through signoff") from None
        self.vref = float(os.environ.get("SIGNOFF_VREF", "0.9"))
        self.sample = os.environ.get("SIGNOFF_SEED", "") != ""
        self.nominal = not self.sample
        self.vvp = os.path.join(ROOT, "build", "rtl", "stivra_seq.vvp")
        if not os.path.exists(self.vvp):
            raise BenchError(f"{self.vvp} is missing: run make first")
        self.trim_header = os.path.join(self.folder, "header_27c_1v8.spice")
        self._write_trim_header()
        self.draws = ()

    def _write_trim_header(self):
        with open(self.header) as handle:
            text = handle.read()
        text, temps = re.subn(r"(?m)^\.temp\s+\S+", ".temp 27", text)
        text, vdds = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", ".param vdd=1.8", text)
        if temps != 1 or vdds != 1:
            raise BenchError("the header's .temp or vdd line was not found exactly once")
        with open(self.trim_header, "w") as handle:
            handle.write(text)

    def run(self, name, header, stop, ofs_schedule, amp_code, saves, body="RBODY body 0 1G", en_stop=None):
        deck = os.path.join(self.folder, f"{name}.sp")
        data = os.path.join(self.folder, f"{name}.dat")
        pins = "\n".join([code_sources("ofs", 5, ofs_schedule), code_sources("amp", 4, [(0, amp_code)])])
        sources = SOURCES.format(vref=self.vref, en_pwl=enable_pwl(en_stop), pins=pins, body=body)
        probes = "\n".join(f"let draw{index} = {probe}\necho \"draw{index} $&draw{index}\""
                           for index, probe in enumerate(DRAW_PROBES))
        text = f"""* stivra main bench, {name}
.include {header}
.include {self.netlist}
.include {os.path.join(ROOT, 'spice', 'stivra.spice')}
.model stivra_seq_model d_cosim simulation="ivlng" sim_args=["{self.vvp}"]
{sources}
.control
save {' '.join(saves)}
tran 10n {stop:.9g} 0 10n
set wr_singlescale
set wr_vecnames
wrdata {data} {' '.join(saves)}
{probes}
.endc
.end
"""
        with open(deck, "w") as handle:
            handle.write(text)
        log = os.path.join(self.folder, f"{name}.log")
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, stdout=handle, stderr=subprocess.STDOUT)
        with open(log) as handle:
            output = handle.read()
        if result.returncode != 0 or not os.path.exists(data):
            raise BenchError(f"ngspice failed in {name} (exit {result.returncode}); see {log}")
        for pattern in (r"(?m)^Error", r"(?i)timestep too small", r"(?i)singular matrix"):
            if re.search(pattern, output):
                raise BenchError(f"ngspice reported {pattern.strip('(?im)^')} in {name}; see {log}")
        draws = tuple(re.findall(r"(?m)^draw\d+ (\S+)$", output))
        if len(draws) != len(DRAW_PROBES):
            raise BenchError(f"{name} did not report its mismatch probes; see {log}")
        if self.draws and draws != self.draws:
            raise BenchError(f"the mismatch draw in {name} differs from the first run of this sample")
        self.draws = draws
        table = np.loadtxt(data, skiprows=1)
        with open(data) as handle:
            names = handle.readline().split()
        if table.ndim != 2 or table.shape[1] != len(names):
            raise BenchError(f"{data} is not a table of {len(names)} columns")
        return {key: table[:, index] for index, key in enumerate(names)}

    def settled_start(self, wave, window_start):
        """The run must have entered RUN and settled before the window."""
        time = wave["time"]
        rst = wave["v(xdut.rst)"]
        threshold = 0.5 * np.max(rst)
        falls = time[1:][(rst[:-1] > threshold) & (rst[1:] <= threshold)]
        if falls.size == 0:
            raise BenchError("the sequencer never left reset: no RUN in the record")
        run_start = falls[0]
        if run_start + SETTLE > window_start:
            raise BenchError(f"RUN began at {run_start * 1e6:.2f} us, too late to settle before the window")
        return run_start

    def window(self, wave, start):
        """Figures over the one period from start."""
        time = wave["time"]
        amplitude = measure.harmonics(time, wave["i(vmp)"], F0, start, 1, 9)
        supply = -measure.average(time, wave["i(vdd)"], start, start + PERIOD)
        return {
            "dc_ua": amplitude[0] * 1e6,
            "amp_ua": amplitude[1] * 1e6,
            "sfdr_db": measure.sfdr_db(amplitude),
            "idd_ua": supply * 1e6,
        }

    def period(self, wave, start, stop):
        """Output period in clocks; two whole periods make sure of two rising crossings."""
        if stop - start < 2 * PERIOD * (1 - 1e-9):
            raise BenchError("the period needs a window of two periods")
        clock = wave["v(clk)"]
        return measure.period_clocks(wave["time"], wave["i(vmp)"], wave["time"], clock, 0.5 * np.max(clock),
                                     start, stop)


def main():
    bench = Bench()
    saves = ["i(vmp)", "i(vdd)", "v(clk)", "v(xdut.rst)", "v(xdut.pd)"]

    # production trim at 27 C and 1.8 V: two offset readings and one amplitude reading
    first = WINDOW
    second = WINDOW + PERIOD + 3e-6
    wave = bench.run("trim", bench.trim_header, second + PERIOD,
                     [(0, OFFSET_CODES[0]), (first + PERIOD, OFFSET_CODES[1])], AMP_PROBE_CODE, saves)
    bench.settled_start(wave, first)
    reading_a = bench.window(wave, first)
    reading_b = bench.window(wave, second)
    ofs = trim.offset_code([(OFFSET_CODES[0], reading_a["dc_ua"]), (OFFSET_CODES[1], reading_b["dc_ua"])])
    amp = trim.amplitude_code(AMP_PROBE_CODE, reading_a["amp_ua"])

    # check at the trim point
    wave = bench.run("trim_point", bench.trim_header, WINDOW + PERIOD, [(0, ofs)], amp, saves)
    bench.settled_start(wave, WINDOW)
    point = bench.window(wave, WINDOW)

    # the corner; nominal runs also record the enable time and a whole burst
    if bench.nominal:
        stop_en = 3 * WINDOW
        wave = bench.run("corner", bench.header, stop_en + 2.2 * PERIOD, [(0, ofs)], amp,
                         saves, en_stop=stop_en + 0.3e-6)
        start = stop_en - PERIOD
    else:
        wave = bench.run("corner", bench.header, WINDOW + 2 * PERIOD, [(0, ofs)], amp, saves)
        start = WINDOW + PERIOD
    run_start = bench.settled_start(wave, start - PERIOD)
    corner = bench.window(wave, start)
    corner["period_clocks"] = bench.period(wave, start - PERIOD, start + PERIOD)

    print(f"ofs_code = {ofs}")
    print(f"amp_code = {amp}")
    print(f"trim_dc_a_ua = {reading_a['dc_ua']:.4f}")
    print(f"trim_dc_b_ua = {reading_b['dc_ua']:.4f}")
    print(f"trim_amp_ua = {reading_a['amp_ua']:.4f}")
    print(f"amp_trim_point_ua = {point['amp_ua']:.4f}")
    print(f"dc_trim_point_ua = {abs(point['dc_ua']):.4f}")
    print(f"period_clocks = {corner['period_clocks']:.5f}")
    print(f"sfdr_db = {corner['sfdr_db']:.3f}")
    print(f"dc_abs_ua = {abs(corner['dc_ua']):.4f}")
    print(f"amp_ua = {corner['amp_ua']:.4f}")
    print(f"idd_ua = {corner['idd_ua']:.2f}")

    if bench.nominal:
        time = wave["time"]
        current = wave["i(vmp)"]
        ends, envelope = measure.envelope(time, current, F0, T_EN, start + PERIOD, 1 / CLOCK_HZ)
        outside = np.abs(envelope - corner["amp_ua"] * 1e-6) > 0.02 * corner["amp_ua"] * 1e-6
        if not np.any(outside):
            raise BenchError("the envelope never left the 2% band: the record does not start at rest")
        enabled = ends[np.nonzero(outside)[0][-1] + 1] if np.nonzero(outside)[0][-1] + 1 < ends.size else None
        if enabled is None:
            raise BenchError("the amplitude never settled within 2%")
        print(f"t_enable_us = {(enabled - T_EN) * 1e6:.3f}")

        pd = wave["v(xdut.pd)"]
        high = 0.5 * np.max(pd)
        rises = time[1:][(pd[:-1] < high) & (pd[1:] >= high) & (time[1:] > run_start)]
        if rises.size == 0:
            raise BenchError("the burst never ended: pd did not rise after EN fell")
        burst_end = rises[0]
        charge = measure.average(time, current, 0.0, time[-1]) * time[-1]
        burst_ua = charge / (burst_end - run_start) * 1e6
        print(f"burst_charge_pc = {charge * 1e12:.3f}")
        print(f"burst_average_ua = {abs(burst_ua):.4f}")

        for name, body in (("body_vref", f"VBODY body 0 {bench.vref}"), ("body_vss", "VBODY body 0 0")):
            tied = bench.run(name, bench.header, WINDOW + PERIOD, [(0, ofs)], amp, saves + ["i(vbody)"], body=body)
            bench.settled_start(tied, WINDOW)
            # ngspice counts a source's current from its + node, here the body, through it
            into_body = measure.average(tied["time"], tied["i(vbody)"], WINDOW, WINDOW + PERIOD)
            print(f"dc_{name}_ua = {into_body * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasurementError, trim.TrimError) as error:
        print(f"main bench: {error}", file=sys.stderr)
        sys.exit(1)
