import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from stivra import measure

sys.path.insert(0, os.path.join(ROOT, "benches", "signoff"))
import model  # noqa: E402

UNITS = [12, 13, 10, 10, 8, 6, 3, 2]
VOLTS_PER_UNIT = 4.5e-3
POLE_HZ = 125e3
GM = -2e-4


def ideal_parameters():
    weights = {}
    for side in ("on_p", "off_p", "on_n", "off_n"):
        for j, units in enumerate(UNITS):
            weights[f"weight_{side}{j}"] = units * VOLTS_PER_UNIT
    weights["slew_v_per_ns"] = 1e3
    weights["settle_ns"] = 0.01
    feedback = {code: 3e-12 * (0.8 + 0.4 * code / 15) for code in range(16)}
    lpf = [(1.0, POLE_HZ), (1.0, POLE_HZ)]
    zero = np.zeros(model.ORDER + 1)
    transfer = zero.copy()
    transfer[1] = GM
    driver = {"transfer": transfer, "gate_p": zero, "gate_n": zero, "loop_ns": 0.0,
              "dac_zero_a": 0.0, "dac_step_a": 0.0, "output_conductance": 0.0, "output_capacitance": 0.0}
    return weights, feedback, lpf, driver


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("model"))
    return model.Model(folder)


def write_ideal(path):
    model.write_params(path, *ideal_parameters())


def expected_spectrum():
    """The sine table held from each rising edge, through two poles, into a linear driver."""
    counts = np.concatenate([[0], np.cumsum(UNITS)])
    table = []
    for k in range(32):
        depth = min(k % 16, 16 - k % 16)
        table.append(counts[depth] if k < 16 else -counts[depth])
    points = 256
    held = np.repeat(np.array(table, float) * VOLTS_PER_UNIT, points)
    spectrum = np.fft.rfft(held) / held.size * 2
    frequency = np.arange(spectrum.size) * 50e3
    spectrum = spectrum / (1 + 1j * frequency / POLE_HZ) ** 2
    return np.abs(spectrum[:34]) * abs(GM)


def test_ideal_chain_is_the_known_answer(compiled, tmp_path):
    params = str(tmp_path / "ideal.params")
    write_ideal(params)
    record, _ = compiled.run("ideal", model.CLOCK_NS, 54, 96, params)
    amplitudes = measure.harmonics(*record, 50e3, 55e-6, 2, 33, points_per_period=512)
    expected = expected_spectrum()
    assert amplitudes[1] == pytest.approx(expected[1], rel=2e-3)
    for harmonic in (3, 5, 7, 9):
        assert 20 * np.log10(amplitudes[harmonic] / expected[harmonic]) == pytest.approx(0, abs=0.5)


def test_feedback_code_scales_the_amplitude(compiled, tmp_path):
    params = str(tmp_path / "ideal.params")
    write_ideal(params)
    low, _ = compiled.run("low", model.CLOCK_NS, 54, 76, params, amp=0)
    high, _ = compiled.run("high", model.CLOCK_NS, 54, 76, params, amp=15)
    ratio = (measure.harmonics(*low, 50e3, 55e-6, 1, 9)[1]
             / measure.harmonics(*high, 50e3, 55e-6, 1, 9)[1])
    # C_F at code 7 over C_F at 0, against code 7 over code 15
    assert ratio == pytest.approx(1.2 / 0.8, rel=1e-3)


def test_offset_code_moves_the_dc(compiled, tmp_path):
    weights, feedback, lpf, driver = ideal_parameters()
    driver["dac_zero_a"] = -4e-6
    driver["dac_step_a"] = 0.25e-6
    params = str(tmp_path / "dac.params")
    model.write_params(params, weights, feedback, lpf, driver)
    record, _ = compiled.run("dac", model.CLOCK_NS, 54, 76, params, ofs=20)
    assert measure.harmonics(*record, 50e3, 55e-6, 1, 9)[0] == pytest.approx(1e-6, rel=1e-3)


def test_model_trim_finds_the_known_codes(compiled, tmp_path):
    weights, feedback, lpf, driver = ideal_parameters()
    driver["dac_zero_a"] = -4e-6
    driver["dac_step_a"] = 0.25e-6
    probe = str(tmp_path / "probe.params")
    model.write_params(probe, weights, feedback, lpf, driver)
    record, _ = compiled.run("probe", model.CLOCK_NS, 54, 76, probe)
    at_7 = measure.harmonics(*record, 50e3, 55e-6, 1, 9)[1]

    # gain set so that code 5 gives 50 uA at 50 kHz; the DAC cancels the offset at code 16. At
    # 10 kHz the two 125 kHz poles take 13.2% less, so code 5 gives 57.6 uA there and 10.34 is needed
    target_at_7 = 50e-6 * (0.8 + 0.4 * 5 / 15) / (0.8 + 0.4 * 7 / 15)
    driver["transfer"] = driver["transfer"] * target_at_7 / at_7
    params = str(tmp_path / "trim.params")
    model.write_params(params, weights, feedback, lpf, driver)
    assert model.model_trim(compiled, params, 55e-6) == (16, 5, 10)


def run_vvp(compiled, tmp_path, params):
    out = str(tmp_path / "out.txt")
    return subprocess.run(["vvp", "-n", compiled.vvp, f"+params={params}", f"+out={out}", "+stop_us=1"],
                          capture_output=True, text=True)


def test_missing_parameter_file_fails(compiled, tmp_path):
    result = run_vvp(compiled, tmp_path, str(tmp_path / "none.params"))
    assert result.returncode != 0
    assert "cannot open the parameter file" in result.stdout


@pytest.mark.parametrize("damage", ["rename", "not_a_number", "nan", "truncate", "extra"])
def test_garbled_parameter_file_fails(compiled, tmp_path, damage):
    params = str(tmp_path / "ideal.params")
    write_ideal(params)
    with open(params) as handle:
        lines = handle.read().splitlines()
    if damage == "rename":
        lines[3] = lines[3].replace("weight_on_p3", "weight_on_p8")
    elif damage == "not_a_number":
        lines[40] = lines[40].split()[0] + " fast"
    elif damage == "nan":
        lines[40] = lines[40].split()[0] + " nan"
    elif damage == "truncate":
        lines = lines[:-3]
    else:
        lines.append("spare 1.0")
    with open(params, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    result = run_vvp(compiled, tmp_path, params)
    assert result.returncode != 0
    assert "model:" in result.stdout


def test_parameter_writer_refuses_a_nan(tmp_path):
    weights, feedback, lpf, driver = ideal_parameters()
    weights["settle_ns"] = float("nan")
    with pytest.raises(model.BenchError):
        model.write_params(str(tmp_path / "nan.params"), weights, feedback, lpf, driver)


def staircase(levels, step0, tau):
    """Differential generator output stepping to levels[k] at step0 + k clocks, settling with tau."""
    clock = model.CLOCK_NS * 1e-9
    time_s = np.arange(0, step0 + (len(levels) + 1) * clock, 1e-9)
    value = np.zeros_like(time_s)
    previous = 0.0
    for k, level in enumerate(levels):
        edge = step0 + k * clock
        after = time_s >= edge
        value[after] += (level - previous) * (1 - np.exp(-(time_s[after] - edge) / tau))
        previous = level
    half = 0.5 * value
    return {"time": time_s, "v(gen_p)": half, "v(gen_n)": -half}


def test_generator_weights_and_settling_are_the_known_answer():
    counts = np.concatenate([[0], np.cumsum(UNITS)])
    period = []
    for k in range(32):
        depth = min(k % 16, 16 - k % 16)
        period.append((counts[depth] if k < 16 else -counts[depth]) * VOLTS_PER_UNIT)
    # the falling half of the P side lands 1 mV higher on each segment: unequal on and off
    for k in range(9, 16):
        period[k] += 1e-3 * (k - 8)
    tau = 10e-9
    wave = staircase(period * 3, 1e-6, tau)
    weights, settled = model.generator_figures(wave, 1e-6)
    assert settled[8] == pytest.approx(64 * VOLTS_PER_UNIT, rel=1e-6)
    assert weights["weight_on_p0"] == pytest.approx(12 * VOLTS_PER_UNIT, rel=1e-6)
    assert weights["weight_on_p7"] == pytest.approx(2 * VOLTS_PER_UNIT, rel=1e-6)
    assert weights["weight_off_p7"] == pytest.approx(2 * VOLTS_PER_UNIT - 1e-3, rel=1e-6)
    assert weights["weight_on_n1"] == pytest.approx(13 * VOLTS_PER_UNIT, rel=1e-6)
    assert weights["weight_off_n1"] == pytest.approx(13 * VOLTS_PER_UNIT, rel=1e-6)
    assert weights["settle_ns"] == pytest.approx(10, rel=0.02)
    # the fastest slope is a difference over the record's own 1 ns steps, so it reads low
    assert weights["slew_v_per_ns"] == pytest.approx(12 * VOLTS_PER_UNIT / 10, rel=0.2)


def test_generator_that_never_settles_fails():
    counts = np.concatenate([[0], np.cumsum(UNITS)])
    period = [(counts[min(k % 16, 16 - k % 16)] if k < 16 else 0) * VOLTS_PER_UNIT for k in range(32)]
    wave = staircase(period * 3, 1e-6, 400e-9)
    with pytest.raises(model.BenchError):
        model.generator_figures(wave, 1e-6)


def test_line_record_with_a_garbled_line_fails(tmp_path):
    path = tmp_path / "lines.txt"
    path.write_text("312.5 00000000 11111111 00000000 11111111 1 1\n625.0 0000000 11111111 00000000 1 1\n")
    with pytest.raises(model.BenchError):
        model.read_lines(str(path))


def test_line_record_reads_bits_in_segment_order(tmp_path):
    path = tmp_path / "lines.txt"
    path.write_text("312.5 00000001 11111110 10000000 01111111 0 0\n")
    (time_ns, bits), = model.read_lines(str(path))
    assert time_ns == 312.5
    assert bits["actp0"] == 1 and bits["idlep0"] == 0 and bits["actp1"] == 0
    assert bits["actn7"] == 1 and bits["idlen7"] == 0 and bits["idlen0"] == 1
