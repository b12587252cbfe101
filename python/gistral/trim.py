"""Gistral trim routine."""

import dataclasses
import math
import numbers

# Resistor unit, res_high_po
UNIT_WIDTH_UM = 0.69
UNIT_LENGTH_UM = 6.8

# Trim network counts, segments in pin order TRIM0 to TRIM4
FIXED_UNITS = 53
SEGMENT_UNITS = (1, 2, 4, 8, 16)

# Segment switch, nfet_01v8
SWITCH_WIDTH_UM = 40.0
SWITCH_LENGTH_UM = 0.15

CODES = range(2 ** len(SEGMENT_UNITS))
DEFAULT_CODE = 16
TARGET_NA = 250.0
WINDOW_PCT = 3.0
WINDOW_NA = (TARGET_NA * (1 - WINDOW_PCT / 100), TARGET_NA * (1 + WINDOW_PCT / 100))
PLAUSIBLE_NA = (100.0, 600.0)


@dataclasses.dataclass(frozen=True)
class Trim:
    """A chosen code, the current that it is predicted to give, and whether that lands in the window."""

    code: int
    predicted_na: float
    inside: bool


def resistor_units(code):
    """Resistance of the trim network at a code, in resistor units.

    A 1 on a pin shorts its segment, so R(code) = FIXED_UNITS + (31 - code) units.
    """
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise TypeError(f"trim code must be an integer from 0 to {CODES[-1]}, got {code!r}")
    if code not in CODES:
        raise ValueError(f"trim code must be from 0 to {CODES[-1]}, got {code}")
    return FIXED_UNITS + sum(count for bit, count in enumerate(SEGMENT_UNITS) if not code >> bit & 1)


def predicted_na(default_na, code):
    """Current at a code, from the current at the default code and the resistor counts.

    The core holds I*R fixed, so I(code) = I(16) R(16)/R(code). The shift of
    K_eff with the core's own current is not included, so the prediction runs
    off by the small inversion term of the core pair.
    """
    return default_na * resistor_units(DEFAULT_CODE) / resistor_units(code)


def checked_current(current_na):
    """The current as a float in nA, or an error that names what is wrong with it."""
    if current_na is None:
        raise ValueError("no current given: trim needs the mean output current at code 16, in nA")
    if isinstance(current_na, bool) or not isinstance(current_na, numbers.Real):
        raise TypeError(f"current must be a real number of nA, got {type(current_na).__name__} {current_na!r}")
    value = float(current_na)
    if not math.isfinite(value):
        raise ValueError(f"current must be finite, got {value!r}")
    if value <= 0:
        raise ValueError(f"current must be positive, got {value!r} nA")
    low, high = PLAUSIBLE_NA
    if not low <= value <= high:
        raise ValueError(f"{value!r} nA is outside {low:g} to {high:g} nA, so it is a unit slip rather than a part "
                         "(give the current in nA: 0.25 uA, 2.5e-7 A and 250000 pA are all 250 nA)")
    return value


def trim(current_na):
    """Choose the trim code for one part, and say whether it lands in the window.

    current_na is the mean of the four outputs at the default code 16, 1.8 V
    and 27 C, measured with all four outputs tied together and divided by four.
    A single output is not the mean: output mismatch can move one pin by
    several percent, and a code chosen from it can put the mean outside the
    window. The code whose predicted current is nearest to 250 nA is returned
    even when no code reaches the 242.5 to 257.5 nA window, and inside is then
    False, so a part like that is listed as a miss.
    """
    value = checked_current(current_na)
    code = min(CODES, key=lambda each: abs(predicted_na(value, each) - TARGET_NA))
    current = predicted_na(value, code)
    low, high = WINDOW_NA
    return Trim(code, current, low <= current <= high)


def trim_code(current_na):
    """The trim code, 0 to 31, for a mean output current in nA measured at code 16.

    The current is the mean of the four outputs at the default code 16, 1.8 V
    and 27 C, measured with all four outputs tied together and divided by
    four. Raises TypeError for a value that is not a real number (None aside,
    which raises ValueError as a missing value), and ValueError for a value
    that is not finite, not positive, or outside 100 to 600 nA, which is a
    unit slip rather than a part. Use trim() to learn whether the code lands
    in the 3% window.
    """
    return trim(current_na).code
