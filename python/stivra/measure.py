"""Measurements on simulated or tested waveforms."""
import numpy as np


class MeasurementError(ValueError):
    pass


def _check(time, value, kind=float):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=kind)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal 1-D records of two points or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasurementError("record holds a NaN or an infinity")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not monotonic")
    return time, value


def resample(time, value, start, stop, points):
    """Uniform samples on [start, stop), linearly interpolated."""
    time, value = _check(time, value)
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise MeasurementError(f"window {start:g}..{stop:g} s is not inside the record {time[0]:g}..{time[-1]:g} s")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, value)


def average(time, value, start, stop):
    """Time average over [start, stop] by the trapezoid rule on the raw record."""
    time, value = _check(time, value)
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise MeasurementError(f"window {start:g}..{stop:g} s is not inside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def harmonics(time, value, frequency, start, periods, count, points_per_period=256):
    """Peak amplitudes of harmonics 0..count over `periods` whole periods from `start`.

    Index 0 is the DC value; index n is the peak amplitude of n times `frequency`. The
    window must hold whole periods, because a fraction of a period would leak into every bin.
    """
    if periods < 1 or int(periods) != periods:
        raise MeasurementError("periods must be a whole number of at least 1")
    if count >= points_per_period // 2:
        raise MeasurementError("too few points a period for that many harmonics")
    stop = start + periods / frequency
    _, samples = resample(time, value, start, stop, int(periods * points_per_period))
    spectrum = np.fft.rfft(samples) / samples.size
    bins = np.arange(count + 1) * int(periods)
    amplitude = 2 * np.abs(spectrum[bins])
    amplitude[0] = np.real(spectrum[0])
    return amplitude


def sfdr_db(amplitudes, first=2, last=9):
    """Fundamental over the largest of harmonics first..last, in dB."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.size <= last:
        raise MeasurementError(f"need harmonics up to {last}")
    spur = np.max(amplitudes[first:last + 1])
    if amplitudes[1] <= 0:
        raise MeasurementError("no fundamental")
    if spur <= 0:
        raise MeasurementError("no spur above zero: the record is too clean to be real")
    return float(20 * np.log10(amplitudes[1] / spur))


def thd_pct(amplitudes, first=2, last=33):
    """Root-sum-square of harmonics first..last over the fundamental, in percent."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.size <= last:
        raise MeasurementError(f"need harmonics up to {last}")
    if amplitudes[1] <= 0:
        raise MeasurementError("no fundamental")
    return float(100 * np.sqrt(np.sum(amplitudes[first:last + 1] ** 2)) / amplitudes[1])


def rising_edges(time, value, threshold):
    """Interpolated times where value rises through threshold."""
    time, value = _check(time, value)
    above = value > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, value, threshold):
    """Interpolated times where value falls through threshold."""
    time, value = _check(time, value)
    return rising_edges(time, -value, -threshold)


def _half_swing(value, what):
    top = np.max(value)
    bottom = np.min(value)
    if not top - bottom > 0:
        raise MeasurementError(f"{what} never switches")
    return 0.5 * (top + bottom)


def run_start(time, rst):
    """Time at which the sequencer enters RUN: the first fall of rst through half its swing."""
    time, rst = _check(time, rst)
    falls = falling_edges(time, rst, _half_swing(rst, "rst"))
    if falls.size == 0:
        raise MeasurementError("rst never falls: the sequencer never left reset")
    return float(falls[0])


def burst_end(time, pd, after):
    """First rise of pd through half its swing after `after`: the macro powers down."""
    time, pd = _check(time, pd)
    rises = rising_edges(time, pd, _half_swing(pd, "pd"))
    rises = rises[rises > after]
    if rises.size == 0:
        raise MeasurementError("pd never rises after the burst: the burst did not end")
    return float(rises[0])


def charge(time, value, start, stop):
    """Integral of value over [start, stop], keeping its sign."""
    return average(time, value, start, stop) * (stop - start)


def burst_average(time, current, rst, pd):
    """Net charge of the whole record and its average current over the burst.

    The burst runs from the start of RUN to the power-down that ends it. The charge is
    taken over the whole record, so any current before RUN or after power-down counts.
    """
    time, current = _check(time, current)
    start = run_start(time, rst)
    stop = burst_end(time, pd, start)
    net = charge(time, current, time[0], time[-1])
    return net, net / (stop - start)


def common_mode(time, outp, outn, reference, start, stop):
    """Mean over [start, stop] of the outputs' average minus the reference, signed."""
    time, outp = _check(time, outp)
    _, outn = _check(time, outn)
    _, reference = _check(time, reference)
    return average(time, 0.5 * (outp + outn) - reference, start, stop)


def window_change(time, value, frequency, start):
    """Change from the period before `start` to the period after it.

    Returns the relative change of the fundamental and the change of the DC value. A
    window that reads the same as the one before it shows that the run has settled.
    """
    before = harmonics(time, value, frequency, start - 1 / frequency, 1, 1)
    after = harmonics(time, value, frequency, start, 1, 1)
    if before[1] <= 0 or after[1] <= 0:
        raise MeasurementError("no fundamental in a window")
    return float(after[1] / before[1] - 1), float(after[0] - before[0])


def enable_time(time, value, frequency, enable_at, step, final_after=150e-6, band=0.02, agree=0.005):
    """Time from `enable_at` to the end of the first one-period window within `band` for good.

    The final amplitude is read from the one-period window that starts `final_after`
    past the enable, and the next window must agree with it within `agree`, or the
    record is refused as unsettled. Windows end every `step` from one period after the
    enable, so the figure carries the lag of one window.
    """
    period = 1 / frequency
    final_start = enable_at + final_after
    change, _ = window_change(time, value, frequency, final_start + period)
    if abs(change) > agree:
        raise MeasurementError(f"the amplitude moves by {100 * change:.2f}% between the windows at "
                               f"{final_start * 1e6:.1f} and {(final_start + period) * 1e6:.1f} us: not settled")
    final = harmonics(time, value, frequency, final_start, 1, 1)[1]
    ends, amplitude = envelope(time, value, frequency, enable_at, final_start + period, step)
    outside = np.nonzero(np.abs(amplitude - final) > band * final)[0]
    if outside.size == 0:
        raise MeasurementError("the envelope never leaves the band: the record does not start at rest")
    if outside[-1] + 1 >= ends.size:
        raise MeasurementError("the amplitude does not stay within the band")
    return float(ends[outside[-1] + 1] - enable_at), float(final)


def lowest(figures):
    """Name and value of the lowest of named figures."""
    if not figures:
        raise MeasurementError("no figures to compare")
    values = {}
    for name, value in dict(figures).items():
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise MeasurementError(f"{name} is not a number: {value!r}") from None
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        values[name] = value
    name = min(values, key=values.get)
    return name, values[name]


def period_clocks(time, value, clock_time, clock_value, clock_threshold, start, stop):
    """Output period in clock cycles between start and stop.

    The output's rising crossings of the middle of its range give its period; the
    clock's rising edges give the clock period. At least one whole output period is
    needed. The window need not hold whole periods, because the level is taken halfway
    between the extremes rather than as the mean.
    """
    time, value = _check(time, value)
    window = (time >= start) & (time <= stop)
    level = 0.5 * (np.max(value[window]) + np.min(value[window]))
    crossings = rising_edges(time[window], value[window], level)
    if crossings.size < 2:
        raise MeasurementError("no whole output period in the window")
    clock = rising_edges(clock_time, clock_value, clock_threshold)
    clock = clock[(clock >= start) & (clock <= stop)]
    if clock.size < 3:
        raise MeasurementError("fewer than two clock periods in the window")
    output_period = (crossings[-1] - crossings[0]) / (crossings.size - 1)
    clock_period = (clock[-1] - clock[0]) / (clock.size - 1)
    return float(output_period / clock_period)


def settling_time(time, value, final, band, reference):
    """Time from `reference` to the last exit of value from final +/- band*|final|.

    Never negative: a record already inside the band at the reference gives 0.
    """
    time, value = _check(time, value)
    if final == 0:
        raise MeasurementError("a relative band needs a non-zero final value")
    outside = np.abs(value - final) > band * abs(final)
    if outside[-1]:
        raise MeasurementError("the record ends outside the band")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return max(0.0, float(time[last + 1] - reference))


def envelope(time, value, frequency, start, stop, step):
    """Fundamental amplitude over one-period windows ending every `step` seconds."""
    ends = np.arange(start + 1 / frequency, stop + step / 2, step)
    amplitude = np.array([harmonics(time, value, frequency, end - 1 / frequency, 1, 1)[1] for end in ends])
    return ends, amplitude


def return_ratio(v1, i1, v2, i2):
    """Loop gain at a break from both injections (Tian's method).

    v1 and i1 are the load-side voltage and the probe current into the load in the run with
    the series voltage injected, v2 and i2 the same in the run with the current injected into
    the load side. A negative-feedback loop reads positive at low frequency.
    """
    arrays = [np.asarray(value, dtype=complex) for value in (v1, i1, v2, i2)]
    if len({a.shape for a in arrays}) != 1 or arrays[0].ndim != 1 or arrays[0].size < 2:
        raise MeasurementError("the four injection records must be equal 1-D records")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise MeasurementError("injection record holds a NaN or an infinity")
    v1, i1, v2, i2 = arrays
    return -v1 * (i2 + v1) / (v2 * i1 + v1 * v1)


def phase_margin(frequency, gain):
    """Phase margin and crossover frequency of a loop gain at its first fall through 1.

    Magnitude and phase are interpolated against log frequency. The loop must read more than
    1 and within 90 deg of zero phase at the first point, or its sign or range is wrong.
    """
    frequency, gain = _check(frequency, gain, complex)
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must rise from above zero")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise MeasurementError(f"loop gain is {magnitude[0]:.3g} at the first point, not above 1")
    if abs(phase[0]) >= 90:
        raise MeasurementError(f"loop gain starts at {phase[0]:.1f} deg: a positive loop or a swapped probe")
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if falls.size == 0:
        raise MeasurementError("loop gain never falls through 1")
    k = falls[0]
    share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    crossover = float(np.exp(np.log(frequency[k]) + share * np.log(frequency[k + 1] / frequency[k])))
    return float(180 + phase[k] + share * (phase[k + 1] - phase[k])), crossover
