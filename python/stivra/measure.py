"""Measurements on simulated or tested waveforms.

Every spectral figure is taken over whole periods of a uniformly resampled record, so a
record that is not a whole number of periods is refused rather than leaked.
"""
import numpy as np


class MeasurementError(ValueError):
    pass


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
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

    Index 0 is the DC value; index n is the peak amplitude of n times `frequency`.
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
