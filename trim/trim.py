"""Io2 trim code of ARASO from two frequency measurements."""

CODES = 32
MID = 13       # nominal: the internal tuning current equals IO2
STEP = 1 / 40  # the trim adds one 1/40 unit of IO2 a code
OFFSET = 27    # units at code 0


def ideal_ratio(code):
    """Internal tuning current over the IO2 pin current at a code."""
    return (OFFSET + code) * STEP


def second_code(first_code, first_freq, target):
    """Where to take the second measurement: eight codes towards the target."""
    if first_freq <= 0 or target <= 0:
        raise ValueError("frequencies must be positive")
    step = 8 if target > first_freq else -8
    return min(CODES - 1, max(0, first_code + step))


def choose_code(first, second, target):
    """The code nearest the target, from two (code, frequency) measurements.

    Frequency is taken as linear in the code between and beyond the two
    points, which holds because it is linear in the internal tuning current.
    """
    (code_a, freq_a), (code_b, freq_b) = first, second
    if code_a == code_b:
        raise ValueError("the two measurements need two codes")
    if min(freq_a, freq_b, target) <= 0:
        raise ValueError("frequencies must be positive")
    slope = (freq_b - freq_a) / (code_b - code_a)
    if slope <= 0:
        raise ValueError(f"frequency does not rise with the code ({freq_a:g} Hz at {code_a}, {freq_b:g} Hz at {code_b})")
    code = round(code_a + (target - freq_a) / slope)
    return min(CODES - 1, max(0, code))


def error_pct(freq, target):
    return abs(freq - target) / target * 100
