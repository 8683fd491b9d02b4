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
    # rising edges every 2 s, high times that vary, and a clock whose duty drifts
    time = np.linspace(0, 10, 100001)
    widths = np.array([0.3, 1.2, 0.5, 0.9, 1.5])
    value = ((time % 2) < widths[np.minimum(time // 2, 4).astype(int)]).astype(float)
    clock_index = time // 0.25
    clock_value = ((time % 0.25) < 0.02 + 0.005 * clock_index).astype(float)
    assert measure.period_clocks(time, value, time, clock_value, 0.5, 0.1, 9.9) == pytest.approx(8.0, rel=1e-3)

    # the same record read on falling edges gives another answer, so the test can fail
    falling_output = measure.period_clocks(time, 1 - value, time, clock_value, 0.5, 0.1, 9.9)
    falling_clock = measure.period_clocks(time, value, time, 1 - clock_value, 0.5, 0.1, 9.9)
    assert falling_output == pytest.approx(9.2, rel=1e-3)
    assert abs(falling_clock - 8.0) > 0.05


def test_falling_edges_of_a_known_pulse():
    time = np.linspace(0, 10, 10001)
    value = np.where((time > 2) & (time < 3.5), 1.0, 0.0)
    assert measure.falling_edges(time, value, 0.5) == pytest.approx([3.5], abs=2e-3)
    assert measure.rising_edges(time, value, 0.5) == pytest.approx([2.0], abs=2e-3)


def test_dc_of_the_spectrum_keeps_its_sign():
    for dc in (-0.3e-6, 0.3e-6):
        time, value = tone([50e-6], dc=dc, periods=2)
        assert measure.harmonics(time, value, F0, 0.0, 1, 9)[0] == pytest.approx(dc, rel=1e-3)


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


def sequencer_lines(time):
    """rst high until 20 us, then high for 0.3 us every half period; pd falls at 2.2 us, rises at 180 us."""
    rst = np.where(time < 20e-6, 1.8, 0.0)
    rst = np.where((time > 20e-6) & ((time - 20e-6) % 10e-6 > 9.7e-6), 1.8, rst)
    pd = np.where((time < 2.2e-6) | (time > 180e-6), 1.8, 0.0)
    return rst, pd


def test_run_start_is_the_first_fall_of_rst():
    time = np.linspace(0, 200e-6, 200001)
    rst, _ = sequencer_lines(time)
    assert measure.run_start(time, rst) == pytest.approx(20e-6, abs=2e-9)


def test_burst_end_is_the_rise_of_pd_after_the_run():
    time = np.linspace(0, 200e-6, 200001)
    _, pd = sequencer_lines(time)
    assert measure.burst_end(time, pd, 20e-6) == pytest.approx(180e-6, abs=2e-9)


@pytest.mark.parametrize("dc", [0.3e-6, -0.3e-6])
def test_burst_charge_and_average(dc):
    # eight whole periods of 50 uA and a known DC between RUN and power-down
    time = np.linspace(0, 200e-6, 200001)
    rst, pd = sequencer_lines(time)
    running = (time > 20e-6) & (time < 180e-6)
    current = np.where(running, 50e-6 * np.sin(2 * np.pi * F0 * (time - 20e-6)) + dc, 0.0)
    net, mean = measure.burst_average(time, current, rst, pd)
    assert net == pytest.approx(dc * 160e-6, rel=1e-3)
    assert mean == pytest.approx(dc, rel=1e-3)


def test_burst_that_never_ends_fails():
    time = np.linspace(0, 200e-6, 20001)
    rst, _ = sequencer_lines(time)
    pd = np.where(time < 2.2e-6, 1.8, 0.0)
    with pytest.raises(measure.MeasurementError, match="burst"):
        measure.burst_average(time, np.zeros_like(time), rst, pd)


@pytest.mark.parametrize("rst", [np.zeros(101), np.full(101, 1.8), np.linspace(0, 1.8, 101)])
def test_run_that_never_leaves_reset_fails(rst):
    with pytest.raises(measure.MeasurementError):
        measure.run_start(np.linspace(0, 1e-4, 101), rst)


def test_charge_keeps_its_sign():
    time = np.linspace(0, 10e-6, 1001)
    assert measure.charge(time, np.full_like(time, 2e-6), 0.0, 10e-6) == pytest.approx(20e-12)
    assert measure.charge(time, np.full_like(time, -2e-6), 0.0, 10e-6) == pytest.approx(-20e-12)


@pytest.mark.parametrize("offset", [0.02, -0.02])
def test_common_mode_is_the_mean_of_the_outputs(offset):
    time, swing = tone([0.021], periods=2)
    reference = np.full_like(time, 0.9)
    outp = 0.9 + offset + swing
    outn = 0.9 + offset - swing
    assert measure.common_mode(time, outp, outn, reference, 0.0, 2 / F0) == pytest.approx(offset, rel=1e-3)


def test_common_mode_of_garbled_records_fails():
    time, swing = tone([0.021], periods=2)
    with pytest.raises(measure.MeasurementError):
        measure.common_mode(time, swing, swing[:-1], swing, 0.0, 2 / F0)


def stepped_tone(first, second, step_at, periods=4, dc_first=0.0, dc_second=0.0):
    time = np.linspace(0, periods / F0, 40001)
    amplitude = np.where(time < step_at, first, second)
    dc = np.where(time < step_at, dc_first, dc_second)
    return time, amplitude * np.sin(2 * np.pi * F0 * time) + dc


def test_window_change_in_both_orders():
    time, value = stepped_tone(1.0, 1.003, 2 / F0)
    change, _ = measure.window_change(time, value, F0, 2 / F0)
    assert change == pytest.approx(0.003, rel=1e-2)
    time, value = stepped_tone(1.003, 1.0, 2 / F0)
    change, _ = measure.window_change(time, value, F0, 2 / F0)
    assert change == pytest.approx(1 / 1.003 - 1, rel=1e-2)


@pytest.mark.parametrize("dc", [0.1, -0.1])
def test_window_change_of_the_dc_keeps_its_sign(dc):
    time, value = stepped_tone(1.0, 1.0, 2 / F0, dc_second=dc)
    change, dc_change = measure.window_change(time, value, F0, 2 / F0)
    assert change == pytest.approx(0.0, abs=1e-6)
    assert dc_change == pytest.approx(dc, rel=1e-3)


def test_window_change_needs_the_period_before():
    time, value = stepped_tone(1.0, 1.0, 2 / F0)
    with pytest.raises(measure.MeasurementError):
        measure.window_change(time, value, F0, 0.5 / F0)


def enabled_tone(amplitude, stop=260e-6):
    """A cosine of 50 uA that starts 20 us after an enable at 2 us."""
    time = np.linspace(0, stop, int(stop / 10e-9) + 1)
    running = time >= 22e-6
    value = np.where(running, amplitude(time) * np.cos(2 * np.pi * F0 * (time - 22e-6)), 0.0)
    return time, value


def test_enable_time_of_a_known_start():
    # the first window wholly after the start ends at 42 us, 40 us after the enable
    time, value = enabled_tone(lambda t: np.full_like(t, 50e-6))
    enabled, final = measure.enable_time(time, value, F0, 2e-6, 0.625e-6)
    assert enabled == pytest.approx(40e-6, abs=1e-9)
    assert final == pytest.approx(50e-6, rel=1e-4)


def test_enable_time_takes_its_final_value_late():
    # a step of 5% at 100 us is found, though the amplitude held still before it
    time, value = enabled_tone(lambda t: np.where(t < 100e-6, 50e-6, 52.5e-6))
    enabled, final = measure.enable_time(time, value, F0, 2e-6, 20e-6)
    assert enabled == pytest.approx(120e-6, abs=1e-9)
    assert final == pytest.approx(52.5e-6, rel=1e-4)


def test_enable_time_refuses_a_drifting_amplitude():
    # 1% a period is still moving at 150 us
    time, value = enabled_tone(lambda t: 50e-6 * 1.01 ** (t * F0))
    with pytest.raises(measure.MeasurementError, match="not settled"):
        measure.enable_time(time, value, F0, 2e-6, 0.625e-6)


def test_enable_time_needs_two_windows_after_150_us():
    time, value = enabled_tone(lambda t: np.full_like(t, 50e-6), stop=180e-6)
    with pytest.raises(measure.MeasurementError, match="not inside the record"):
        measure.enable_time(time, value, F0, 2e-6, 0.625e-6)


def test_enable_time_of_a_record_already_settled_fails():
    time = np.linspace(0, 260e-6, 26001)
    value = 50e-6 * np.sin(2 * np.pi * F0 * time)
    with pytest.raises(measure.MeasurementError, match="at rest"):
        measure.enable_time(time, value, F0, 2e-6, 0.625e-6)


def test_lowest_in_both_orders():
    assert measure.lowest({"ofs0": 61.0, "ofs31": 58.5}) == ("ofs31", 58.5)
    assert measure.lowest({"ofs31": 58.5, "ofs0": 61.0}) == ("ofs31", 58.5)
    assert measure.lowest([("a", -1.0), ("b", 2.0)]) == ("a", -1.0)
    assert measure.lowest([("b", 2.0), ("a", -1.0)]) == ("a", -1.0)


@pytest.mark.parametrize("figures", [{}, {"a": None}, {"a": "x"}, {"a": float("nan"), "b": 1.0}])
def test_lowest_of_missing_or_garbled_figures_fails(figures):
    with pytest.raises(measure.MeasurementError):
        measure.lowest(figures)


# loop of known gain: a driver E = -A v_load behind Z_out into a load Z_load, probed at the
# load; the injections give v1, i1, v2, i2 as a circuit would
def injections(gain, z_out, z_load):
    ratio = z_out / z_load
    v1 = 1 / (1 + gain + ratio)
    i1 = v1 / z_load
    v2 = z_load * ratio / (ratio + 1 + gain)
    i2 = -(1 + gain) / (ratio + 1 + gain)
    return v1, i1, v2, i2


def two_pole(frequency, dc_gain, first, second):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def known_margin(dc_gain, first, second):
    grid = np.logspace(0, 10, 200001)
    magnitude = np.abs(two_pole(grid, dc_gain, first, second))
    crossover = grid[np.nonzero(magnitude <= 1)[0][0]]
    return 180 - np.degrees(np.arctan(crossover / first) + np.arctan(crossover / second)), crossover


def test_return_ratio_recovers_a_loaded_loop():
    frequency = np.logspace(3, 8, 101)
    gain = two_pole(frequency, 2000, 2e3, 2e6)
    z_load = 1 / (1j * 2 * np.pi * frequency * 1e-12)
    z_out = 50e3 + 0 * frequency
    loop = measure.return_ratio(*injections(gain, z_out, z_load))
    assert np.allclose(loop, gain * z_load / (z_load + z_out))


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(2, 9, 141)
    margin, crossover = measure.phase_margin(frequency, two_pole(frequency, 1000, 1e3, 1e6))
    expected, expected_crossover = known_margin(1000, 1e3, 1e6)
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert 50 < margin < 60


def test_phase_margin_of_loops_both_sides_of_each_other():
    frequency = np.logspace(2, 9, 141)
    low, _ = measure.phase_margin(frequency, two_pole(frequency, 1000, 1e3, 0.5e6))
    high, _ = measure.phase_margin(frequency, two_pole(frequency, 1000, 1e3, 2e6))
    assert low < high
    assert low == pytest.approx(known_margin(1000, 1e3, 0.5e6)[0], abs=0.3)
    assert high == pytest.approx(known_margin(1000, 1e3, 2e6)[0], abs=0.3)


def test_swapped_injection_runs_fail_the_phase_margin():
    frequency = np.logspace(3, 8, 101)
    gain = two_pole(frequency, 2000, 2e3, 2e6)
    z_load = 1 / (1j * 2 * np.pi * frequency * 1e-12)
    v1, i1, v2, i2 = injections(gain, 50e3 + 0 * frequency, z_load)
    with pytest.raises(measure.MeasurementError):
        measure.phase_margin(frequency, measure.return_ratio(v2, i2, v1, i1))


def test_positive_loop_fails_the_phase_margin():
    frequency = np.logspace(2, 9, 141)
    with pytest.raises(measure.MeasurementError, match="positive loop"):
        measure.phase_margin(frequency, -two_pole(frequency, 1000, 1e3, 1e6))


@pytest.mark.parametrize("gain", [np.full(50, 0.5 + 0j), np.full(50, 10 + 0j),
                                  np.r_[np.full(49, 10 + 0j), np.nan]])
def test_loop_without_a_crossover_or_garbled_fails(gain):
    with pytest.raises(measure.MeasurementError):
        measure.phase_margin(np.logspace(3, 8, 50), gain)


def test_unequal_injection_records_fail():
    with pytest.raises(measure.MeasurementError):
        measure.return_ratio(np.ones(5), np.ones(5), np.ones(4), np.ones(5))
