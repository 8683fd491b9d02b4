import pytest

from conftest import load_case
from stivra import trim

CASES = load_case("trim_readings.json")


@pytest.mark.parametrize("case", CASES["offset"], ids=lambda case: case["name"])
def test_offset_code(case):
    assert trim.offset_code(case["readings"]) == case["code"]


@pytest.mark.parametrize("case", CASES["offset"], ids=lambda case: case["name"])
def test_offset_readings_in_either_order(case):
    assert trim.offset_code(case["readings"][::-1]) == trim.offset_code(case["readings"])


def test_offset_of_both_signs():
    # +1.0 uA and -1.0 uA at mid-scale are 3.9 steps either side of 15.5; a tie rounds up
    step = trim.DAC_STEP_UA
    plus = [(15, 1.0 - 0.5 * step), (16, 1.0 + 0.5 * step)]
    minus = [(15, -1.0 - 0.5 * step), (16, -1.0 + 0.5 * step)]
    assert trim.offset_code(plus) == 12
    assert trim.offset_code(minus) == 19


def test_dac_step_is_the_known_answer():
    # one code moves the load by 0.256 uA: a reading off by a factor of 2 is refused
    assert trim.DAC_STEP_UA == pytest.approx(0.256)
    with pytest.raises(trim.TrimError, match="DAC step"):
        trim.offset_code([(8, 0.0), (23, 2 * 15 * 0.256)])
    with pytest.raises(trim.TrimError, match="DAC step"):
        trim.offset_code([(8, 0.0), (23, 0.5 * 15 * 0.256 * 0.9)])


def test_swapped_sign_is_refused():
    with pytest.raises(trim.TrimError, match="swapped"):
        trim.offset_code([(8, 1.92), (23, -1.92)])


def test_offset_beyond_range_is_refused():
    with pytest.raises(trim.TrimError, match="beyond"):
        trim.offset_code([(0, 1.0), (31, 1.0 + 31 * 0.256)])


@pytest.mark.parametrize("readings", [
    [(8, -0.048)],
    [(8, -0.048), (23, 3.792), (16, 1.0)],
    [(8, "abc"), (23, 3.792)],
    [(8, None), (23, 3.792)],
    [(8, float("nan")), (23, 3.792)],
    [(8.5, -0.048), (23, 3.792)],
    [(32, -0.048), (23, 3.792)],
    [(8, -0.048), (8, 3.792)],
])
def test_missing_or_garbled_offset_fails(readings):
    with pytest.raises(trim.TrimError):
        trim.offset_code(readings)


@pytest.mark.parametrize("case", CASES["amplitude"], ids=lambda case: case["name"])
def test_amplitude_code(case):
    assert trim.amplitude_code(case["code"], case["amplitude_ua"]) == case["expected"]


def test_feedback_ratio_ends():
    assert trim.feedback_ratio(0) == pytest.approx(0.8)
    assert trim.feedback_ratio(15) == pytest.approx(1.2)


def test_amplitude_beyond_range_is_refused():
    with pytest.raises(trim.TrimError, match="beyond"):
        trim.amplitude_code(7, 70.0)
    with pytest.raises(trim.TrimError, match="beyond"):
        trim.amplitude_code(7, 35.0)


@pytest.mark.parametrize("code, amplitude", [(7, None), (7, "x"), (7, -50.0), (7, 0.0), (16, 50.0), (None, 50.0)])
def test_missing_or_garbled_amplitude_fails(code, amplitude):
    with pytest.raises(trim.TrimError):
        trim.amplitude_code(code, amplitude)


def test_command_line(capsys):
    assert trim.main(["--offset", "23:3.792", "--offset", "8:-0.048", "--amplitude", "7:50.4"]) == 0
    assert capsys.readouterr().out.split("\n")[:2] == ["ofs = 8", "amp = 7"]


@pytest.mark.parametrize("argv", [
    ["--offset", "8:-0.048", "--amplitude", "7:50.4"],
    ["--offset", "8:-0.048", "--offset", "23:3.792"],
    ["--offset", "8=-0.048", "--offset", "23:3.792", "--amplitude", "7:50.4"],
    ["--offset", "8:-0.048", "--offset", "23:3.792", "--amplitude", "7:fifty"],
])
def test_command_line_refuses_bad_input(argv, capsys):
    assert trim.main(argv) == 2
    assert "stivra-trim:" in capsys.readouterr().err


@pytest.mark.parametrize("case", CASES["readback"], ids=lambda case: case["name"])
def test_amplitude_read_back(case):
    assert trim.amplitude_trim(case["readings"]).code == case["code"]


@pytest.mark.parametrize("case", CASES["readback"], ids=lambda case: case["name"])
def test_amplitude_readings_in_either_order(case):
    forward = trim.amplitude_trim(case["readings"])
    backward = trim.amplitude_trim(case["readings"][::-1])
    assert (backward.code, backward.needed, backward.predicted_ua) == (forward.code, forward.needed,
                                                                       forward.predicted_ua)


@pytest.mark.parametrize("case", CASES["refused"], ids=lambda case: case["name"])
def test_amplitude_refused(case):
    with pytest.raises(trim.TrimError, match=case["match"]):
        trim.amplitude_trim(case["readings"])


def test_amplitude_step_is_the_known_answer():
    # one code moves C_F by 0.4/15 of C_F0, so 50 uA at code 7 reads 48.68 uA at code 8
    assert trim.feedback_ratio(8) - trim.feedback_ratio(7) == pytest.approx(0.4 / 15)
    assert trim.predicted_ua(7, 50.0, 8) == pytest.approx(48.684, abs=1e-3)
    assert trim.predicted_ua(8, 48.684, 7) == pytest.approx(50.0, abs=1e-3)


def test_code_needed_is_not_clipped():
    # 61.555 uA at code 7 asks for code 15.55; code 15 is predicted at 50.61 uA and is taken
    result = trim.amplitude_trim([(7, 61.555)])
    assert result.needed == pytest.approx(15.55, abs=1e-3)
    assert result.code == 15
    assert result.end
    assert result.predicted_ua == pytest.approx(50.61, abs=1e-2)
    assert trim.amplitude_needed(7, 39.5) == pytest.approx(-0.77, abs=1e-2)


def test_first_reading_within_range_is_not_an_end():
    result = trim.amplitude_trim([(7, 50.4)])
    assert (result.code, result.end, result.readback) == (7, False, None)


@pytest.mark.parametrize("readings", [
    [],
    [(7, 50.4), (7, 50.5), (8, 50.0)],
    [(7, "x"), (8, 50.0)],
    [(7, 50.4), (None, 50.0)],
    [(7, 50.4), (8, float("nan"))],
    [(7, 50.4), (8, -50.0)],
    [(7.5, 50.4)],
])
def test_missing_or_garbled_amplitude_readings_fail(readings):
    with pytest.raises(trim.TrimError):
        trim.amplitude_trim(readings)


@pytest.mark.parametrize("order", [0, 1])
def test_command_line_with_read_back(order, capsys):
    amplitudes = [["--amplitude", "7:51.6"], ["--amplitude", "8:51.2"]]
    if order:
        amplitudes.reverse()
    argv = ["--offset", "8:-0.048", "--offset", "23:3.792"] + amplitudes[0] + amplitudes[1]
    assert trim.main(argv) == 0
    out = capsys.readouterr().out.split("\n")
    assert out[:3] == ["ofs = 8", "amp = 9", "amp_code_needed = 8.184"]
    assert any("moves the code to 9" in line for line in out)


def test_command_line_says_when_an_end_code_is_taken(capsys):
    assert trim.main(["--offset", "8:-0.048", "--offset", "23:3.792", "--amplitude", "7:61.555",
                      "--amplitude", "15:50.8"]) == 0
    out = capsys.readouterr().out
    assert "amp = 15" in out
    assert "end code 15 is taken" in out


def test_command_line_refuses_a_part_out_of_reach(capsys):
    assert trim.main(["--offset", "8:-0.048", "--offset", "23:3.792", "--amplitude", "7:61.555",
                      "--amplitude", "15:51.3"]) == 2
    assert "no amplitude code" in capsys.readouterr().err
