"""Production trim of Stivra's offset and amplitude, from readings at 27 C and 1.8 V."""
import argparse
import math
import sys
from dataclasses import dataclass
from typing import Optional

OFS_CODES = 32
AMP_CODES = 16
DAC_STEP_UA = 0.256
TARGET_UA = 50.0
TOLERANCE = 0.02


class TrimError(ValueError):
    pass


def feedback_ratio(code):
    """C_F / C_F0 at an amplitude code. The amplitude goes as 1/C_F."""
    return 0.8 + 0.4 * code / (AMP_CODES - 1)


def _number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise TrimError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise TrimError(f"{what} is not finite: {text!r}")
    return value


def _code(text, what, limit):
    value = _number(text, what)
    if value != int(value) or not 0 <= value < limit:
        raise TrimError(f"{what} must be a whole code from 0 to {limit - 1}: {text!r}")
    return int(value)


def offset_code(readings):
    """OFS code that brings the DC current nearest zero.

    readings: two (code, dc_ua) pairs, in either order. The DAC is linear in its code, so
    the two readings give the code of zero DC.
    """
    if len(readings) != 2:
        raise TrimError(f"need exactly two offset readings, got {len(readings)}")
    (code_a, dc_a), (code_b, dc_b) = sorted(
        (_code(code, "offset code", OFS_CODES), _number(dc, "offset reading")) for code, dc in readings)
    if code_a == code_b:
        raise TrimError("the two offset readings are at the same code")
    step = (dc_b - dc_a) / (code_b - code_a)
    if not 0.5 * DAC_STEP_UA <= step <= 1.5 * DAC_STEP_UA:
        raise TrimError(f"offset readings give a DAC step of {step:.4g} uA, "
                        f"not near {DAC_STEP_UA} uA: a reading is wrong or swapped")
    exact = code_a - dc_a / step
    code = math.floor(exact + 0.5)
    if not 0 <= code < OFS_CODES:
        raise TrimError(f"offset needs code {exact:.2f}, beyond 0..{OFS_CODES - 1}")
    return code


def amplitude_needed(code, amplitude_ua, target_ua=TARGET_UA):
    """Fractional AMP code that one reading asks for, not clipped to the DAC's range."""
    code = _code(code, "amplitude code", AMP_CODES)
    amplitude_ua = _number(amplitude_ua, "amplitude reading")
    if amplitude_ua <= 0:
        raise TrimError(f"amplitude reading must be positive: {amplitude_ua}")
    ratio = feedback_ratio(code) * amplitude_ua / target_ua
    return (ratio - 0.8) * (AMP_CODES - 1) / 0.4


def predicted_ua(code, amplitude_ua, other):
    """Amplitude at code `other`, predicted from a reading at `code`."""
    return amplitude_ua * feedback_ratio(code) / feedback_ratio(other)


def _within(amplitude_ua, target_ua):
    return abs(amplitude_ua - target_ua) <= TOLERANCE * target_ua


def _nearest(code, amplitude_ua, target_ua):
    return min(range(AMP_CODES), key=lambda other: abs(predicted_ua(code, amplitude_ua, other) - target_ua))


def amplitude_code(code, amplitude_ua, target_ua=TARGET_UA):
    """AMP code whose C_F brings the amplitude nearest the target, from one reading.

    A need beyond the range takes the end code if that code is predicted within the
    tolerance, and is refused otherwise.
    """
    needed = amplitude_needed(code, amplitude_ua, target_ua)
    code = _code(code, "amplitude code", AMP_CODES)
    amplitude_ua = _number(amplitude_ua, "amplitude reading")
    best = _nearest(code, amplitude_ua, target_ua)
    expected = predicted_ua(code, amplitude_ua, best)
    if not -0.5 <= needed <= AMP_CODES - 0.5 and not _within(expected, target_ua):
        raise TrimError(f"amplitude needs code {needed:.2f}, beyond 0..{AMP_CODES - 1}, and code {best} "
                        f"is predicted at {expected:.2f} uA")
    return best


@dataclass
class AmplitudeTrim:
    code: int
    needed: float
    predicted_ua: float
    readback: Optional[int]
    end: bool


def _readback_order(first, second, target_ua):
    """The pair as (first reading, read-back), whichever order they came in."""
    if first[0] == second[0]:
        # two readings at one code: their mean stands for both
        mean = (first[0], 0.5 * (first[1] + second[1]))
        return mean, mean
    forward = _nearest(*first, target_ua) == second[0]
    backward = _nearest(*second, target_ua) == first[0]
    if forward and backward:
        # each reading sends the code to the other: keep the one measured nearer the target
        forward = abs(second[1] - target_ua) <= abs(first[1] - target_ua)
    elif not forward and not backward:
        raise TrimError(f"neither amplitude reading is at the code that the other gives "
                        f"({first[0]} and {second[0]})")
    return (first, second) if forward else (second, first)


def amplitude_trim(readings, target_ua=TARGET_UA):
    """AMP code from a first reading and, where given, a read-back at the code it chose.

    The gain errors move a little with the code, so the read-back moves the code one step
    where the neighbour is predicted nearer the target. A part is refused only where no code is predicted within the tolerance.
    """
    if not 1 <= len(readings) <= 2:
        raise TrimError(f"need one or two amplitude readings, got {len(readings)}")
    readings = [(_code(code, "amplitude code", AMP_CODES), _number(value, "amplitude reading"))
                for code, value in readings]
    for _, value in readings:
        if value <= 0:
            raise TrimError(f"amplitude reading must be positive: {value}")

    # first reading alone
    if len(readings) == 1:
        first = readings[0]
        code = amplitude_code(*first, target_ua)
        needed = amplitude_needed(*first, target_ua)
        return AmplitudeTrim(code, needed, predicted_ua(*first, code), None, not -0.5 <= needed <= AMP_CODES - 0.5)

    # read-back: one step at most, a code read directly standing on its reading
    first, back = _readback_order(readings[0], readings[1], target_ua)
    needed = amplitude_needed(*first, target_ua)
    measured = {first[0]: first[1], back[0]: back[1]}

    def error(other):
        return abs(measured.get(other, predicted_ua(*back, other)) - target_ua)

    best = min(range(AMP_CODES), key=error)
    if abs(best - back[0]) > 1:
        raise TrimError(f"the read-back of {back[1]:.3f} uA at code {back[0]} asks for code {best}, "
                        f"more than one step away: an amplitude reading is wrong")
    expected = measured.get(best, predicted_ua(*back, best))
    if not _within(expected, target_ua):
        raise TrimError(f"no amplitude code reaches {target_ua:g} uA within {100 * TOLERANCE:g}%: "
                        f"code {best} gives {expected:.2f} uA")
    return AmplitudeTrim(best, needed, expected, back[0], not -0.5 <= needed <= AMP_CODES - 0.5)


def _pair(text, what):
    if text is None or text.count(":") != 1:
        raise TrimError(f"{what} must be CODE:MICROAMPS, got {text!r}")
    return tuple(text.split(":"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="stivra-trim", description="OFS and AMP codes from tester readings")
    parser.add_argument("--offset", action="append", default=[], metavar="CODE:UA",
                        help="DC output current at an OFS code (give two)")
    parser.add_argument("--amplitude", action="append", default=[], metavar="CODE:UA",
                        help="peak amplitude at an AMP code; a second one is the read-back at the code "
                             "that the first gave")
    args = parser.parse_args(argv)
    try:
        ofs = offset_code([_pair(text, "--offset") for text in args.offset])
        amp = amplitude_trim([_pair(text, "--amplitude") for text in args.amplitude])
    except TrimError as error:
        print(f"stivra-trim: {error}", file=sys.stderr)
        return 2
    print(f"ofs = {ofs}")
    print(f"amp = {amp.code}")
    print(f"amp_code_needed = {amp.needed:.3f}")
    print(f"amp_predicted_ua = {amp.predicted_ua:.3f}")
    if amp.readback is None:
        print(f"read back the amplitude at code {amp.code} and give it as a second --amplitude")
    elif amp.code != amp.readback:
        print(f"the read-back at code {amp.readback} moves the code to {amp.code}")
    if amp.end:
        print(f"the need of code {amp.needed:.2f} lies beyond 0..{AMP_CODES - 1}; "
              f"end code {amp.code} is taken because it is predicted within {100 * TOLERANCE:g}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
