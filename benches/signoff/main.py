#!/usr/bin/env python3
"""Stivra main bench: production trim at 27 C and 1.8 V, a check there, then the corner."""
import argparse
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "python"))

from stivra import measure, ngspice, trim  # noqa: E402

CLOCK_HZ = 1.6e6
F0 = CLOCK_HZ / 32
PERIOD = 1 / F0
T_EN = 2e-6
OFFSET_CODES = (8, 23)
AMP_PROBE_CODE = 7

# reading windows, each after one period that proves it settled
READING = 55e-6
SECOND_READING = READING + 2 * PERIOD + 3e-6
# a sample's corner run at ss_cold read within 0.002% and 0.0002 uA from 45 us on
SAMPLE_READING = READING
FINAL_AFTER = 100e-6
# EN of a short burst falls this long after it rose, just after RUN begins
SHORT_BURST = 25e-6
# the application circuit gives back a burst's charge with 470 kOhm / 2 and 2 x 110 nF, 52 ms
RETURN_TIME = 0.26
RETURN_STEP = 200e-6
# the guard trips at the third period end in RUN, about 82 us after EN
GUARD_WAIT = 95e-6
AFTER_GUARD = 5e-6
AGREE = 0.005
DC_AGREE_UA = 0.05

# a code change is read after one period that proves it, once the step has settled: an OFS
# step within 3 us, an AMP step from seven codes away within 13 us at ss_cold
SWITCH_DELAY = 0.1e-6
AFTER_SWITCH = 2 * PERIOD + 3e-6
AFTER_AMP_SWITCH = 2 * PERIOD + 15e-6

# a run pauses at its last reading and never reaches this
TSTOP = 1e-3

# solver settings from the solver study (make solver-study): KLU gives the same waveforms as
# the default solver, and a 15 ns step moves no figure by more than 0.17 dB, 0.0015% or
# 0.0002 uA while it saves about a third of the time. A looser reltol moved SFDR at ff_hot
# by 0.33 dB. ngspice holds the truncation tolerance at 1 while the sequencer's d_cosim is in
# the deck; setting it back to 3 (xtrtol) and raising the charge floor (chgtol) saves about
# half of what is left and reads amplitude and DC within 0.011% and 0.0008 uA, but moved
# SFDR by up to 0.29 dB. So a run steps coarse, and fine (trtol 1, chgtol 1e-14, as KLU
# alone) from half a period before each window that gives SFDR to its end: at tt that window
# then reads the same to 0.001 dB as a run that is fine all through (doc/notes/main-solver-tolerance.md).
XTRTOL = 3
COARSE_CHGTOL = 1e-13
SOLVER = f".options klu xtrtol={XTRTOL} chgtol={COARSE_CHGTOL:g}"
FINE = "option trtol=1 chgtol=1e-14"
# hazard: with XSPICE devices ngspice replaces any trtol above 1 by xtrtol when the run
# resumes, so the way back to coarse is the deck's own trtol of 7, not xtrtol itself
COARSE = f"option trtol=7 chgtol={COARSE_CHGTOL:g}"
FINE_BEFORE = PERIOD / 2
TMAX = 15e-9

# vectors that every whole-circuit run keeps
SAVES = ["i(vmp)", "i(vdd)", "v(clk)", "v(xdut.rst)", "v(xdut.pd)", "v(outp)", "v(outn)", "v(vref)"]

# MIM capacitors outside the drawn core whose value carries a mismatch draw
DRAW_PROBES = [
    "@c.xdut.xanalog.xlpf1.xrc.xc2p.c1[capacitance]",
    "@c.xdut.xanalog.xlpf1.xrc.xc2n.c1[capacitance]",
    "@c.xdut.xanalog.xlpf2.xrc.xc2p.c1[capacitance]",
    "@c.xdut.xanalog.xlpf2.xrc.xc2n.c1[capacitance]",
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
{coupling}
{load}
{body}
"""

LOAD = """* bench load
RSP load_p mid_p 200
RBP mid_p body 1k
CBP mid_p body 10n
RSN load_n mid_n 200
RBN mid_n body 1k
CBN mid_n body 10n"""

# outputs straight onto the electrodes
DIRECT = """
VMP outp load_p 0
VMN outn load_n 0
"""

# The datasheet's application circuit for a body that may be tied: two 220 nF in series
# with each electrode, each with the 2.2 GOhm insulation of an X7R part, and 470 kOhm from
# each output back to VREF for the trimmed offset. VMP and VMN read the electrode current.
APPLICATION = """
RDCP outp vref 470k
CAP1 outp cbp 220n
RAP1 outp cbp 2.2G
CAP2 cbp elp 220n
RAP2 cbp elp 2.2G
VMP elp load_p 0
RDCN outn vref 470k
CAN1 outn cbn 220n
RAN1 outn cbn 2.2G
CAN2 cbn eln 220n
RAN2 cbn eln 2.2G
VMN eln load_n 0
"""

FLOATING = "RBODY body 0 1G"


class BenchError(RuntimeError):
    pass


def code_points(schedule, bit, high):
    levels = [high if code >> bit & 1 else "0" for _, code in schedule]
    points = [f"0 {levels[0]}"]
    for (time, _), before, after in zip(schedule[1:], levels, levels[1:]):
        points.append(f"{time:.9g} {before}")
        points.append(f"{time + 2e-9:.9g} {after}")
    return " ".join(points)


def code_sources(name, width, schedule):
    lines = []
    for bit in range(width):
        lines.append(f"V{name}{bit} {name}{bit}_source 0 PWL({code_points(schedule, bit, '{vdd}')})")
        lines.append(f"R{name}{bit} {name}{bit}_source {name}{bit} 1k")
    return "\n".join(lines)


def enable_pwl(stop_at=None):
    points = [f"0 0 {T_EN:.9g} 0 {T_EN + 2e-9:.9g} {{vdd}}"]
    if stop_at is not None:
        points.append(f"{stop_at:.9g} {{vdd}} {stop_at + 2e-9:.9g} 0")
    return " ".join(points)


class Bench:
    def __init__(self, folder=None):
        """The corner that signoff gives; the runs write into `folder`, by default its run folder."""
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = folder or os.environ["SIGNOFF_DIR"]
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
        self.readings = []
        self.changes = []

    def _write_trim_header(self):
        with open(self.header) as handle:
            text = handle.read()
        text, temps = re.subn(r"(?m)^\.temp\s+\S+", ".temp 27", text)
        text, vdds = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", ".param vdd=1.8", text)
        if temps != 1 or vdds != 1:
            raise BenchError("the header's .temp or vdd line was not found exactly once")
        with open(self.trim_header, "w") as handle:
            handle.write(text)

    def same_as_trim_point(self):
        with open(self.header) as corner, open(self.trim_header) as point:
            return corner.read() == point.read()

    def vdd(self, header):
        with open(header) as handle:
            found = re.findall(r"(?m)^\.param\s+vdd\s*=\s*(\S+)", handle.read())
        if len(found) != 1:
            raise BenchError(f"{header} does not set vdd exactly once")
        return float(found[0])

    def run(self, name, header, stop, ofs_schedule, amp_code, saves, body=FLOATING, en_stop=None, fine=None,
            coupling=DIRECT):
        """A whole run to `stop`, with no pause but for the fine steps."""
        run = Run(self, name, header, ofs_schedule, amp_code, saves, body, en_stop, coupling=coupling)
        try:
            return run.advance(stop, fine)
        finally:
            run.close()

    def window(self, wave, start):
        """Figures over the one period from start, which must read as the period before it."""
        time = wave["time"]
        run_start = measure.run_start(time, wave["v(xdut.rst)"])
        if start - PERIOD < run_start:
            raise BenchError(f"{wave['name']}: RUN began at {run_start * 1e6:.2f} us, after the period "
                             f"before the window at {start * 1e6:.1f} us")
        change, dc_change = measure.window_change(time, wave["i(vmp)"], F0, start)
        if abs(change) > AGREE or abs(dc_change) * 1e6 > DC_AGREE_UA:
            raise BenchError(f"{wave['name']}: the window at {start * 1e6:.1f} us is not settled: the amplitude "
                             f"moved {100 * change:.3f}% and the DC {dc_change * 1e6:.4f} uA from the period before")
        self.changes.append((abs(change), abs(dc_change)))
        self.readings.append((wave["name"], start))
        amplitude = measure.harmonics(time, wave["i(vmp)"], F0, start, 1, 33)
        supply = -measure.average(time, wave["i(vdd)"], start, start + PERIOD)
        return {
            "dc_ua": amplitude[0] * 1e6,
            "amp_ua": amplitude[1] * 1e6,
            "sfdr_db": measure.sfdr_db(amplitude),
            "thd_pct": measure.thd_pct(amplitude),
            "idd_ua": supply * 1e6,
        }

    def common_mode_mv(self, wave, start):
        return 1e3 * measure.common_mode(wave["time"], wave["v(outp)"], wave["v(outn)"], wave["v(vref)"],
                                         start, start + PERIOD)

    def period(self, wave, start, stop):
        """Output period in clocks; two whole periods make sure of two rising crossings."""
        if stop - start < 2 * PERIOD * (1 - 1e-9):
            raise BenchError("the period needs a window of two periods")
        clock = wave["v(clk)"]
        return measure.period_clocks(wave["time"], wave["i(vmp)"], wave["time"], clock, 0.5 * np.max(clock),
                                     start, stop)


class Run:
    """One whole-circuit transient in ngspice's pipe mode, paused at each reading.

    The trim codes are chosen from the readings while the run waits, then the code
    pins step and the run goes on, so that only the first reading pays for the start.
    """

    def __init__(self, bench, name, header, ofs_schedule, amp_code, saves, body=FLOATING, en_stop=None,
                 solver=SOLVER, tmax=TMAX, coupling=DIRECT):
        self.bench = bench
        self.name = name
        self.saves = saves
        self.high = bench.vdd(header)
        self.schedule = {"ofs": list(ofs_schedule), "amp": [(0, amp_code)]}
        self.started = False
        self.time = 0.0
        self.deck = os.path.join(bench.folder, f"{name}.sp")
        self.data = os.path.join(bench.folder, f"{name}.dat")
        self.log = os.path.join(bench.folder, f"{name}.log")
        pins = "\n".join([code_sources("ofs", 5, self.schedule["ofs"]), code_sources("amp", 4, self.schedule["amp"])])
        sources = SOURCES.format(vref=bench.vref, en_pwl=enable_pwl(en_stop), pins=pins, body=body,
                                 coupling=coupling, load=LOAD)
        # the deck's own .tran, started with run, so that an option set while paused holds
        # when the run resumes (a tran command runs a copy of the options)
        text = f"""* stivra main bench, {name}
.include {header}
.include {bench.netlist}
.include {os.path.join(ROOT, 'spice', 'stivra.spice')}
.model stivra_seq_model d_cosim simulation="ivlng" sim_args=["{bench.vvp}"]
{solver}
.tran 10n {TSTOP:.9g} 0 {tmax:.9g}
{sources}
.end
"""
        with open(self.deck, "w") as handle:
            handle.write(text)
        self.session = ngspice.Session(self.deck, self.log)
        self.session.command(f"save {' '.join(saves)}", "set wr_singlescale", "set wr_vecnames")

    def advance(self, until, fine=None):
        """Run on to `until` and return the whole record so far.

        `fine` is the start of a window that gives SFDR, read up to `until`: the run steps
        fine from half a period before it, then coarse again once paused.
        """
        if fine is not None:
            self._go(fine - FINE_BEFORE)
            self.session.command(FINE)
        self._go(until)
        if fine is not None:
            self.session.command(COARSE)
        if os.path.exists(self.data):
            os.remove(self.data)
        self.session.command(f"wrdata {self.data} {' '.join(self.saves)}")
        wave = ngspice.read_table(self.data)
        if wave["time"][-1] < until:
            raise BenchError(f"{self.name} paused at {wave['time'][-1] * 1e6:.3f} us, before {until * 1e6:.3f} us")
        wave["name"] = self.name
        return wave

    def _go(self, until):
        if self.started and until < self.time:
            raise BenchError(f"{self.name}: asked to run to {until * 1e6:.3f} us, but it is at {self.time * 1e6:.3f} us")
        self.session.command("delete all", f"stop when time > {until:.9g}", "resume" if self.started else "run")
        if not self.started:
            self.started = True
            self.check_draws()
        self.time = until

    def check_draws(self):
        output = self.session.command(*[f"let draw{index} = {probe}\necho \"draw{index} $&draw{index}\""
                                        for index, probe in enumerate(DRAW_PROBES)])
        draws = tuple(re.findall(r"(?m)^draw\d+ (\S+)$", output))
        if len(draws) != len(DRAW_PROBES):
            raise BenchError(f"{self.name} did not report its mismatch probes; see {self.log}")
        if self.bench.draws and draws != self.bench.draws:
            raise BenchError(f"the mismatch draw in {self.name} differs from the first run of this sample")
        self.bench.draws = draws

    def next_zero(self, wave):
        """The middle of the next step 0 or 16, where the staircase holds no charge on C_F.

        An AMP code stepped anywhere else leaves the integrator's charge on the new C_F, and
        the output takes more than two periods to lose the error (doc/notes/amp-step-while-running.md).
        """
        after = wave["time"][-1] + SWITCH_DELAY
        start = measure.run_start(wave["time"], wave["v(xdut.rst)"])
        return start + np.ceil((after - start) / (PERIOD / 2)) * PERIOD / 2

    def switch(self, at, ofs=None, amp=None):
        """Step the code pins at `at`, which must lie after the pause."""
        for group, width, code in (("ofs", 5, ofs), ("amp", 4, amp)):
            if code is None:
                continue
            self.schedule[group].append((at, code))
            for bit in range(width):
                points = code_points(self.schedule[group], bit, f"{self.high:.9g}")
                self.session.command(f"alter @v{group}{bit}[pwl] = [ {points} ]")

    def close(self):
        self.session.close()


def corner_figures(bench, wave, start):
    figures = bench.window(wave, start)
    figures["period_clocks"] = bench.period(wave, start - PERIOD, start + PERIOD)
    figures["cm_mv"] = bench.common_mode_mv(wave, start)
    return figures


def corner_window(bench, name, ofs, amp, saves):
    """A corner run that records one settling period and one reading period, as a sample's does."""
    wave = bench.run(name, bench.header, SAMPLE_READING + PERIOD, [(0, ofs)], amp, saves, fine=SAMPLE_READING)
    return corner_figures(bench, wave, SAMPLE_READING)


def application_burst(bench, name, level, ofs, amp, saves, read):
    """A whole burst through the application circuit with the body tied to `level`, then its return.

    With `read`, EN falls after one period read from READING, and the window figures of the
    electrode current come back too. Otherwise EN falls soon after RUN begins, and the
    burst is one period and the drain. The return run starts from the burst's last state
    and lasts long enough for the coupling capacitors to give back what the burst put on
    them.
    """
    en_stop = READING + PERIOD + 0.3e-6 if read else T_EN + SHORT_BURST
    body = f"VBODY body 0 {level:g}"
    # the capacitors start as a long time off leaves them: outputs at VREF, electrodes at the body
    held = {"outp": bench.vref, "outn": bench.vref, "cbp": (bench.vref + level) / 2, "cbn": (bench.vref + level) / 2,
            "elp": level, "eln": level, "mid_p": level, "mid_n": level}
    probes = [f"v({node})" for node in held if f"v({node})" not in saves]
    run = Run(bench, name, bench.header, [(0, ofs)], amp, saves + ["i(vbody)", "i(vmn)"] + probes, body=body,
              en_stop=en_stop, coupling=APPLICATION + initial(held))
    try:
        window = None
        if read:
            wave = run.advance(READING + PERIOD, READING)
            window = bench.window(wave, READING)
            # a tied body lets the common mode flow, so each electrode carries even harmonics
            # that the difference of the two does not
            difference = measure.harmonics(wave["time"], (wave["i(vmp)"] - wave["i(vmn)"]) / 2, F0, READING, 1, 9)
            window["sfdr_difference_db"] = measure.sfdr_db(difference)
        wave = run.advance(en_stop + 2.2 * PERIOD)
    finally:
        run.close()
    # ngspice counts VBODY's current from the body through the source, so into the body
    burst_charge, burst = measure.burst_average(wave["time"], wave["i(vbody)"], wave["v(xdut.rst)"],
                                                wave["v(xdut.pd)"])

    # After power-down the outputs carry at most the disabled current (the off bench reads
    # about 1 nA), so the return runs on the application circuit alone. A whole-circuit deck
    # here started its operating point with the macro enabled and, at ss_cold, lost the
    # burst's last state (doc/notes/main-body-return.md).
    last = {node: wave[f"v({node})"][-1] for node in held}
    deck = os.path.join(bench.folder, f"{name}_return.sp")
    data = f"{name}_return.dat"
    with open(deck, "w") as handle:
        handle.write(RETURN_DECK.format(name=name, vref=bench.vref, application=APPLICATION, load=LOAD, body=body,
                                        initial=initial(last), stop=RETURN_TIME, step=RETURN_STEP, data=data))
    ngspice.run(deck, data=[data])
    tail = ngspice.read_table(os.path.join(bench.folder, data))
    if tail["time"][-1] < RETURN_TIME * (1 - 1e-9):
        raise BenchError(f"{name}_return stopped at {tail['time'][-1]:.4g} s")
    returned = measure.charge(tail["time"], tail["i(vbody)"], 0, RETURN_TIME)
    cycle = (burst_charge + returned) / (wave["time"][-1] + RETURN_TIME)
    return {"burst_charge": burst_charge, "burst": burst, "returned": returned, "cycle": cycle}, window


def guard_trip(bench, ofs, amp, saves):
    """EN held high with the body tied straight to VSS, until the output guard powers down.

    Returns the time from EN to power-down, the charge into the body up to then, and the
    body current after it.
    """
    wave = bench.run("body_vss_direct", bench.header, T_EN + GUARD_WAIT, [(0, ofs)], amp, saves + ["i(vbody)"],
                     body="VBODY body 0 0")
    time = wave["time"]
    stop = measure.burst_end(time, wave["v(xdut.pd)"], measure.run_start(time, wave["v(xdut.rst)"]))
    if time[-1] < stop + AFTER_GUARD:
        raise BenchError(f"body_vss_direct: the guard powered down at {stop * 1e6:.2f} us, too late to read after it")
    charge = measure.charge(time, wave["i(vbody)"], 0, stop)
    after = measure.average(time, wave["i(vbody)"], time[-1] - AFTER_GUARD, time[-1])
    return stop - T_EN, charge, after


RETURN_DECK = """* stivra main bench, {name}: the application circuit once the macro is off
VVREF vref_source 0 {vref}
RVREF vref_source vref 1k
{application}
{load}
{body}
{initial}
* hazard: the trapezoidal rule rings on the loads' 10 us poles at this step
.options method=gear
.control
set wr_singlescale
set wr_vecnames
tran {step:.9g} {stop:.9g} 0 {step:.9g}
wrdata {data} i(vbody)
.endc
.end
"""


def initial(voltages):
    return ".ic " + " ".join(f"v({node})={value:.9g}" for node, value in voltages.items()) + "\n"


def amplitude_or_end(needed, readings):
    """The trim procedure's AMP code, or the nearest end code of a part that it refuses.

    A tester would reject such a part. The bench reads it at the end code all the same, so
    that the rows show how far it lands, and says so.
    """
    try:
        return trim.amplitude_trim(readings)
    except trim.TrimError as error:
        code = min(max(int(round(needed)), 0), trim.AMP_CODES - 1)
        print(f"main bench: the trim procedure refuses this part ({error}); it is read at code {code}",
              file=sys.stderr)
        print("trim_refused = 1")
        return trim.AmplitudeTrim(code, needed, float("nan"), None, True)


def trim_chain(bench, saves, corner_too):
    """Production trim at 27 C and 1.8 V in one paused run.

    Two offset readings and one amplitude reading, then the read-back at the chosen codes,
    and the trim point again where the read-back moves the AMP code. With `corner_too` the
    trim point is also the corner's reading, and steps fine for its SFDR.
    """
    run = Run(bench, "trim", bench.trim_header, [(0, OFFSET_CODES[0]), (READING + PERIOD, OFFSET_CODES[1])],
              AMP_PROBE_CODE, saves)
    try:
        wave = run.advance(SECOND_READING + PERIOD)
        reading_a = bench.window(wave, READING)
        reading_b = bench.window(wave, SECOND_READING)
        ofs = trim.offset_code([(OFFSET_CODES[0], reading_a["dc_ua"]), (OFFSET_CODES[1], reading_b["dc_ua"])])
        needed = trim.amplitude_needed(AMP_PROBE_CODE, reading_a["amp_ua"])
        print(f"amp_code_needed = {needed:.3f}")
        first = amplitude_or_end(needed, [(AMP_PROBE_CODE, reading_a["amp_ua"])])

        # read-back
        at = run.next_zero(wave)
        run.switch(at, ofs=ofs, amp=first.code)
        start = at + AFTER_AMP_SWITCH - PERIOD
        wave = run.advance(start + PERIOD, start if corner_too else None)
        point = bench.window(wave, start)
        amp = amplitude_or_end(needed, [(AMP_PROBE_CODE, reading_a["amp_ua"]), (first.code, point["amp_ua"])])
        readback_ua = point["amp_ua"]
        if amp.code != first.code:
            at = run.next_zero(wave)
            run.switch(at, amp=amp.code)
            start = at + AFTER_AMP_SWITCH - PERIOD
            wave = run.advance(start + PERIOD, start if corner_too else None)
            point = bench.window(wave, start)
    finally:
        run.close()

    print(f"ofs_code = {ofs}")
    print(f"amp_code = {amp.code}")
    print(f"amp_code_first = {first.code}")
    print(f"trim_dc_a_ua = {reading_a['dc_ua']:.4f}")
    print(f"trim_dc_b_ua = {reading_b['dc_ua']:.4f}")
    print(f"trim_amp_ua = {reading_a['amp_ua']:.4f}")
    print(f"amp_readback_ua = {readback_ua:.4f}")
    print(f"amp_trim_point_ua = {point['amp_ua']:.4f}")
    print(f"dc_trim_point_ua = {abs(point['dc_ua']):.4f}")
    return ofs, amp, wave, start


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stivra main bench")
    parser.add_argument("--short", action="store_true",
                        help="trim, read-back, trim point and one corner window only")
    parser.add_argument("--ofs-ends", action="store_true",
                        help="after the trim, the corner at OFS 0 and 31 with the trimmed AMP code")
    args = parser.parse_args(argv)
    bench = Bench()
    saves = SAVES
    corner_in_trim = (args.short or bench.sample) and bench.same_as_trim_point()
    ofs, amp, trim_wave, trim_start = trim_chain(bench, saves, corner_in_trim)

    # OFS at both ends in one run, for the crossing runs
    if args.ofs_ends:
        sfdr = {}
        run = Run(bench, "corner_ofs", bench.header, [(0, 0)], amp.code, saves)
        try:
            start = SAMPLE_READING
            for code in (0, 31):
                if code:
                    at = wave["time"][-1] + SWITCH_DELAY
                    run.switch(at, ofs=code)
                    start = at + AFTER_SWITCH - PERIOD
                wave = run.advance(start + PERIOD, start)
                ends = corner_figures(bench, wave, start)
                sfdr[f"sfdr_ofs{code}_db"] = ends["sfdr_db"]
                print(f"sfdr_ofs{code}_db = {ends['sfdr_db']:.3f}")
                print(f"amp_ofs{code}_ua = {ends['amp_ua']:.4f}")
                print(f"cm_mean_mv = {abs(ends['cm_mv']):.3f}")
        finally:
            run.close()
        print(f"sfdr_ofs_ends_db = {measure.lowest(sfdr)[1]:.3f}")
        print_changes(bench)
        return 0

    # the corner: a sample's run records one period to settle and one to read. Where the
    # corner is the trim point itself (27 C and 1.8 V, as at tt), the trim run's last
    # window is that reading already.
    if args.short or bench.sample:
        if corner_in_trim:
            corner = corner_figures(bench, trim_wave, trim_start)
        else:
            corner = corner_window(bench, "corner", ofs, amp.code, saves)
        print_corner(corner)
        print_changes(bench)
        return 0

    # nominal corner: enable time, then a whole burst
    final_start = T_EN + FINAL_AFTER
    start = final_start + PERIOD
    stop_en = start + PERIOD + 0.3e-6
    run = Run(bench, "corner", bench.header, [(0, ofs)], amp.code, saves, en_stop=stop_en)
    try:
        run.advance(start + PERIOD, start)
        wave = run.advance(stop_en + 2.2 * PERIOD)
    finally:
        run.close()
    time = wave["time"]
    current = wave["i(vmp)"]
    corner = corner_figures(bench, wave, start)
    print_corner(corner)

    enabled, _ = measure.enable_time(time, current, F0, T_EN, 1 / CLOCK_HZ, FINAL_AFTER, 0.02, AGREE)
    print(f"t_enable_us = {enabled * 1e6:.3f}")

    charge, burst = measure.burst_average(time, current, wave["v(xdut.rst)"], wave["v(xdut.pd)"])
    print(f"burst_charge_pc = {charge * 1e12:.3f}")
    print(f"burst_average_ua = {abs(burst) * 1e6:.4f}")

    # body tied through the application circuit: VSS at every corner, with a reading of the
    # electrode current; VREF and VDD at tt in short bursts
    ties = [("vss", 0.0, True)]
    if bench.corner == "tt":
        ties += [("vref", bench.vref, False), ("vdd", bench.vdd(bench.header), False)]
    worst = 0.0
    for tie, level, read in ties:
        body, window = application_burst(bench, f"body_{tie}", level, ofs, amp.code, saves, read)
        print(f"charge_body_{tie}_pc = {body['burst_charge'] * 1e12:.3f}")
        print(f"charge_body_{tie}_return_pc = {body['returned'] * 1e12:.3f}")
        print(f"dc_body_{tie}_burst_ua = {abs(body['burst']) * 1e6:.4f}")
        print(f"dc_body_{tie}_ua = {abs(body['cycle']) * 1e6:.6f}")
        worst = max(worst, abs(body["cycle"]))
        if window:
            print(f"amp_body_tied_ua = {window['amp_ua']:.4f}")
            print(f"sfdr_body_tied_db = {window['sfdr_db']:.3f}")
            print(f"sfdr_body_tied_difference_db = {window['sfdr_difference_db']:.3f}")
            print(f"dc_electrode_body_tied_ua = {abs(window['dc_ua']):.4f}")
    print(f"dc_body_tied_ua = {worst * 1e6:.6f}")

    # body tied straight to VSS: the output guard must power the macro down
    if bench.corner == "tt":
        stopped, charge, after = guard_trip(bench, ofs, amp.code, saves)
        print(f"guard_power_down_us = {stopped * 1e6:.3f}")
        print(f"charge_body_direct_nc = {charge * 1e9:.4f}")
        print(f"dc_body_direct_after_na = {abs(after) * 1e9:.4f}")

    # every reading of this chain must start after the enable time
    for name, reading in bench.readings:
        if reading < T_EN + enabled:
            raise BenchError(f"{name}: the reading at {reading * 1e6:.1f} us starts before the enable time "
                             f"of {enabled * 1e6:.1f} us after EN")
    print_changes(bench)
    return 0


def print_corner(corner):
    print(f"period_clocks = {corner['period_clocks']:.5f}")
    print(f"sfdr_db = {corner['sfdr_db']:.3f}")
    print(f"dc_abs_ua = {abs(corner['dc_ua']):.4f}")
    print(f"amp_ua = {corner['amp_ua']:.4f}")
    print(f"thd_2_33_pct = {corner['thd_pct']:.4f}")
    print(f"idd_ua = {corner['idd_ua']:.2f}")
    print(f"cm_mean_mv = {abs(corner['cm_mv']):.3f}")


def print_changes(bench):
    amplitude, dc = np.max(np.array(bench.changes), axis=0)
    print(f"window_change_max_pct = {100 * amplitude:.4f}")
    print(f"window_dc_change_max_ua = {dc * 1e6:.5f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ngspice.SpiceError, measure.MeasurementError, trim.TrimError) as error:
        print(f"main bench: {error}", file=sys.stderr)
        sys.exit(1)
