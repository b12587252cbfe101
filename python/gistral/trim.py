"""Gistral trim routine."""

import dataclasses
import math
import numbers
import sys

from . import model
from .constants import CORNERS
from .network import CODES, DEFAULT_CODE, resistor_units

TYPICAL = CORNERS["tt"]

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


def predicted_na(default_na, code, parameters=TYPICAL):
    """Current at a code, from the current at the default code.

    The core holds I R at (kT/q) ln K_eff(I), so the part's own resistance
    scale drops out and I(code) R(code) = I(16) R(16) ln K_eff(I(code))/ln K_eff(I(16)),
    with K_eff(I) from the fitted typical constants. The count ratio alone
    would put code 0 about 0.65% high and code 31 about 0.76% low.
    """
    switch_units = parameters.r_switch_ohm / parameters.r_unit_ohm
    count_ratio = (resistor_units(DEFAULT_CODE) + switch_units) / (resistor_units(code) + switch_units)
    reference = math.log(model.k_eff(default_na, parameters))
    current = default_na * count_ratio
    for _ in range(50):
        updated = default_na * count_ratio * math.log(model.k_eff(current, parameters)) / reference
        if abs(updated - current) < 1e-12 * current:
            return updated
        current = updated
    raise ArithmeticError(f"the prediction did not converge at code {code}")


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


if __name__ == "__main__":
    from gistral.tester import main

    sys.exit(main())
