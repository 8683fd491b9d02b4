import numpy as np
import pytest

from stivra import measure

F0 = 50e3


def tone(amplitudes, phases=None, dc=0.0, periods=3, points=4001, start=0.0):
    time = start + np.linspace(0, periods / F0, points)
    value = np.full_like(time, dc)
    for n, amplitude in enumerate(amplitudes, start=1):
        phase = 0.0 if phases is None else phases[n - 1]
        value += amplitude * np.sin(2 * np.pi * n * F0 * time + phase)
    return time, value


def test_harmonics_of_a_known_signal():
    time, value = tone([50e-6, 0, 1e-7, 0, 3e-8], dc=0.3e-6)
    amplitude = measure.harmonics(time, value, F0, 0.0, 2, 9)
    assert amplitude[0] == pytest.approx(0.3e-6, rel=1e-3)
    assert amplitude[1] == pytest.approx(50e-6, rel=1e-4)
    assert amplitude[3] == pytest.approx(1e-7, rel=1e-2)
    assert amplitude[5] == pytest.approx(3e-8, rel=2e-2)
    assert amplitude[2] < 1e-9


def test_sfdr_picks_the_largest_spur_in_either_order():
    first = np.array([0, 1.0, 1e-3, 1e-2, 0, 0, 0, 0, 0, 0])
    second = np.array([0, 1.0, 1e-2, 1e-3, 0, 0, 0, 0, 0, 0])
    assert measure.sfdr_db(first) == pytest.approx(40.0)
    assert measure.sfdr_db(second) == pytest.approx(40.0)


def test_sfdr_ignores_harmonics_outside_its_range():
    amplitude = np.zeros(12)
    amplitude[1] = 1.0
    amplitude[9] = 1e-3
    amplitude[10] = 0.5
    assert measure.sfdr_db(amplitude) == pytest.approx(60.0)


def test_thd_of_a_known_signal():
    amplitude = np.zeros(34)
    amplitude[1] = 1.0
    amplitude[3] = 3e-4
    amplitude[33] = 4e-4
    assert measure.thd_pct(amplitude) == pytest.approx(0.05)


def test_dc_average_keeps_its_sign():
    time, value = tone([50e-6], dc=-0.4e-6, periods=2)
    assert measure.average(time, value, 0.0, 2 / F0) == pytest.approx(-0.4e-6, abs=1e-10)
    time, value = tone([50e-6], dc=0.4e-6, periods=2)
    assert measure.average(time, value, 0.0, 2 / F0) == pytest.approx(0.4e-6, abs=1e-10)


def test_period_in_clocks():
    clock_time = np.arange(0, 4 / F0, 1 / (64 * F0))
    clock_value = (np.arange(clock_time.size) % 2).astype(float) * 1.8
    time, value = tone([1.0], periods=4, points=20001)
    assert measure.period_clocks(time, value, clock_time, clock_value, 0.9, 0.0, 4 / F0) == pytest.approx(32.0, rel=1e-4)


def test_period_counts_rising_edges_not_falling():
    time = np.linspace(0, 10, 10001)
    value = np.where((time % 2) < 0.5, 1.0, 0.0)
    clock_time = np.linspace(0, 10, 10001)
    clock_value = np.where((clock_time % 0.25) < 0.05, 1.0, 0.0)
    assert measure.period_clocks(time, value, clock_time, clock_value, 0.5, 0.1, 9.9) == pytest.approx(8.0, rel=1e-3)


def test_settling_time_of_a_known_step():
    time = np.linspace(0, 10e-6, 10001)
    value = 1 - np.exp(-time / 1e-6)
    # leaves the 2% band for the last time at 1 us * ln(50)
    assert measure.settling_time(time, value, 1.0, 0.02, 0.0) == pytest.approx(np.log(50) * 1e-6, rel=1e-3)
    assert measure.settling_time(time, value, 1.0, 0.02, 1e-6) == pytest.approx((np.log(50) - 1) * 1e-6, rel=1e-3)


def test_settling_time_is_never_negative():
    time = np.linspace(0, 10e-6, 101)
    assert measure.settling_time(time, np.ones_like(time), 1.0, 0.02, 5e-6) == 0.0


def test_envelope_tracks_a_rising_amplitude():
    time = np.linspace(0, 6 / F0, 30001)
    value = np.minimum(time * F0 / 3, 1.0) * np.sin(2 * np.pi * F0 * time)
    ends, amplitude = measure.envelope(time, value, F0, 0.0, 6 / F0, 1 / F0)
    assert amplitude[-1] == pytest.approx(1.0, rel=1e-3)
    assert amplitude[0] < 0.3


@pytest.mark.parametrize("time, value", [
    ([0.0], [1.0]),
    ([0.0, 1.0, 0.5], [1.0, 2.0, 3.0]),
    ([0.0, 1.0], [1.0, float("nan")]),
    ([0.0, 1.0], [1.0]),
])
def test_garbled_records_fail(time, value):
    with pytest.raises(measure.MeasurementError):
        measure.average(time, value, 0.0, 1.0)


def test_window_outside_the_record_fails():
    time, value = tone([1.0], periods=2)
    with pytest.raises(measure.MeasurementError):
        measure.harmonics(time, value, F0, 0.0, 3, 9)
    with pytest.raises(measure.MeasurementError):
        measure.harmonics(time, value, F0, 0.0, 1.5, 9)
