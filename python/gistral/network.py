"""Gistral trim network counts."""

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

# Antenna diode on each trim pin, a square of n-diffusion in the substrate
DIODE_SIDE_UM = 0.8

CODES = range(2 ** len(SEGMENT_UNITS))
DEFAULT_CODE = 16


def resistor_units(code):
    """Resistance of the trim network at a code, in resistor units.

    A 1 on a pin shorts its segment, so R(code) = FIXED_UNITS + (31 - code) units.
    """
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise TypeError(f"trim code must be an integer from 0 to {CODES[-1]}, got {code!r}")
    if code not in CODES:
        raise ValueError(f"trim code must be from 0 to {CODES[-1]}, got {code}")
    return FIXED_UNITS + sum(count for bit, count in enumerate(SEGMENT_UNITS) if not code >> bit & 1)
