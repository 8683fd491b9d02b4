"""Production trim of Stivra's offset and amplitude.

The tester reads the DC output current at two known offset codes and the amplitude at one
amplitude code, all at 27 C and 1.8 V. The offset DAC is linear in its code, so the two
readings give the code of zero DC. The amplitude goes as 1/C_F, and
C_F = C_F0 (0.8 + 0.4 code / 15), so one reading gives the code of 50 uA.
"""
import argparse
import math
import sys

OFS_CODES = 32
AMP_CODES = 16
DAC_STEP_UA = 0.256
TARGET_UA = 50.0


class TrimError(ValueError):
    pass


def feedback_ratio(code):
    """C_F / C_F0 at an amplitude code."""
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

    readings: two (code, dc_ua) pairs, in either order.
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


def amplitude_code(code, amplitude_ua, target_ua=TARGET_UA):
    """AMP code whose C_F brings the amplitude nearest the target."""
    code = _code(code, "amplitude code", AMP_CODES)
    amplitude_ua = _number(amplitude_ua, "amplitude reading")
    if amplitude_ua <= 0:
        raise TrimError(f"amplitude reading must be positive: {amplitude_ua}")
    ratio = feedback_ratio(code) * amplitude_ua / target_ua
    exact = (ratio - 0.8) * (AMP_CODES - 1) / 0.4
    best = min(range(AMP_CODES), key=lambda c: abs(1 / feedback_ratio(c) - 1 / ratio))
    if not -0.5 <= exact <= AMP_CODES - 0.5:
        raise TrimError(f"amplitude needs code {exact:.2f}, beyond 0..{AMP_CODES - 1}")
    return best


def _pair(text, what):
    if text is None or text.count(":") != 1:
        raise TrimError(f"{what} must be CODE:MICROAMPS, got {text!r}")
    return tuple(text.split(":"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="stivra-trim", description="OFS and AMP codes from tester readings")
    parser.add_argument("--offset", action="append", default=[], metavar="CODE:UA",
                        help="DC output current at an OFS code (give two)")
    parser.add_argument("--amplitude", metavar="CODE:UA", help="peak amplitude at an AMP code")
    args = parser.parse_args(argv)
    try:
        ofs = offset_code([_pair(text, "--offset") for text in args.offset])
        amp = amplitude_code(*_pair(args.amplitude, "--amplitude"))
    except TrimError as error:
        print(f"stivra-trim: {error}", file=sys.stderr)
        return 2
    print(f"ofs = {ofs}")
    print(f"amp = {amp}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
