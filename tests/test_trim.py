"""Trim routine and trim network tests."""

import math
import pathlib
import re
import subprocess
import sys

import pytest

from gistral.network import DEFAULT_CODE, FIXED_UNITS, SEGMENT_UNITS, resistor_units
from gistral.trim import predicted_na, trim, trim_code

ROOT = pathlib.Path(__file__).resolve().parent.parent


def midpoint(code_a, code_b):
    """The default-code current at which two codes predict equally far from 250 nA, by bisection."""
    low, high = 150.0, 350.0
    for _ in range(100):
        middle = (low + high) / 2
        nearer_a = abs(predicted_na(middle, code_a) - 250.0) < abs(predicted_na(middle, code_b) - 250.0)
        # A higher default current moves the answer to a lower code
        if nearer_a == (code_a < code_b):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def range_edges():
    """The lowest and highest default-code currents that some code brings into the window."""
    low, high = 150.0, 250.0
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if predicted_na(middle, 31) < 242.5 else (low, middle)
    bottom = high
    low, high = 250.0, 350.0
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if predicted_na(middle, 0) <= 257.5 else (low, middle)
    return bottom, low


# Check the count scheme
def test_counts_follow_the_code():
    print("R(code) = 53 + (31 - code) units, R(16) = 68")
    assert [resistor_units(code) for code in (0, 15, 16, 17, 31)] == [84, 69, 68, 67, 53]
    for code in range(32):
        assert resistor_units(code) == FIXED_UNITS + 31 - code


def test_default_code_predicts_itself():
    for current in (200.0, 250.0, 300.0):
        assert predicted_na(current, DEFAULT_CODE) == pytest.approx(current, rel=1e-12)


# Check the K_eff correction against the transistors
# Model bench at tt on the extracted core: 253.002 nA tied at code 16, and the mean of the four
# separate outputs 203.489 nA at code 0 and 327.104 nA at code 31.
@pytest.mark.parametrize("code, transistors_na", [(0, 203.489), (31, 327.104)], ids=["code0", "code31"])
def test_correction_matches_the_transistors(code, transistors_na):
    corrected = predicted_na(253.002, code)
    count_ratio = 253.002 * resistor_units(DEFAULT_CODE) / resistor_units(code)
    print(f"code {code}: transistors {transistors_na} nA, corrected {corrected:.3f} nA, "
          f"count ratio {count_ratio:.3f} nA")
    assert corrected == pytest.approx(transistors_na, rel=0.0015)
    assert abs(count_ratio / transistors_na - 1) > 0.005


def test_correction_raises_the_current_with_the_current():
    print("K_eff grows with the core current, so code 31 sits above its count ratio and code 0 below")
    assert predicted_na(250.0, 31) > 250.0 * 68 / 53
    assert predicted_na(250.0, 0) < 250.0 * 68 / 84


# Check known answers
def test_centre_of_the_window_keeps_the_default_code():
    result = trim(250.0)
    print(f"250 nA at code 16 gives {result}")
    assert result.code == 16 and result.predicted_na == pytest.approx(250.0) and result.inside


@pytest.mark.parametrize("low, high", [(15, 16), (16, 17), (0, 1), (30, 31)],
                         ids=["edge_15_16", "edge_16_17", "edge_0_1", "edge_30_31"])
def test_decision_edges(low, high):
    edge = midpoint(low, high)
    print(f"codes {low} and {high} split at {edge:.4f} nA")
    assert trim_code(edge * 1.0001) == low
    assert trim_code(edge * 0.9999) == high

    # Exactly between the two, the lower code wins, whichever side is tried first
    errors = [abs(predicted_na(edge, code) - 250.0) for code in (low, high)]
    assert errors[0] == pytest.approx(errors[1], abs=1e-6)
    assert trim_code(edge) in (low, high)


def test_range_edges_follow_the_correction():
    bottom, top = range_edges()
    print(f"some code centres {bottom:.2f} to {top:.2f} nA; count ratios alone gave 189.0 to 318.1 nA")
    assert 187.5 < bottom < 188.0
    assert 320.0 < top < 320.5


# Count ratios alone could centre only 189.0 to 318.1 nA, so 188 and 319 nA were misses before the
# K_eff correction. The transistors bring both inside (253.00 nA at code 16 gives 327.10 nA at code 31).
@pytest.mark.parametrize("current, code, inside", [
    (319.0, 0, True),
    (320.0, 0, True),
    (320.5, 0, False),
    (188.0, 31, True),
    (187.5, 31, False),
], ids=["code0_319", "code0_inside", "code0_miss", "code31_188", "code31_miss"])
def test_window_edges_at_the_ends_of_the_range(current, code, inside):
    result = trim(current)
    print(f"{current} nA gives {result}")
    assert result.code == code and result.inside is inside
    low, high = 242.5, 257.5
    assert (low <= result.predicted_na <= high) is inside


def test_high_current_needs_code_0():
    result = trim(309.4)
    print(f"309.4 nA gives {result}")
    assert result.code == 0 and result.inside
    assert result.predicted_na == pytest.approx(predicted_na(309.4, 0))


def test_low_current_needs_code_31():
    result = trim(195.0)
    print(f"195 nA gives {result}")
    assert result.code == 31 and result.inside
    assert result.predicted_na == pytest.approx(predicted_na(195.0, 31))


@pytest.mark.parametrize("current", [150.0, 450.0], ids=["below_range", "above_range"])
def test_plausible_current_beyond_the_range_is_a_miss(current):
    result = trim(current)
    print(f"{current} nA gives {result}")
    assert result.code == (31 if current < 250 else 0)
    assert not result.inside
    assert trim_code(current) == result.code


def test_every_code_is_reachable():
    codes = {trim_code(current / 10) for current in range(1880, 3200)}
    print(f"188 to 320 nA reach {len(codes)} codes")
    assert codes == set(range(32))


def test_result_is_nearest_to_250_over_all_codes():
    for current in (201.3, 233.3, 250.1, 266.7, 287.9):
        result = trim(current)
        errors = [abs(predicted_na(current, code) - 250.0) for code in range(32)]
        assert abs(result.predicted_na - 250.0) == min(errors)


# Check garbled input
@pytest.mark.parametrize("value", [0.25, 2.5e-7, 250000, 250000.0],
                         ids=["microamps", "amps", "picoamps_int", "picoamps_float"])
def test_unit_slips_raise(value):
    with pytest.raises(ValueError, match="unit slip") as error:
        trim_code(value)
    print(f"{value!r}: {error.value}")


@pytest.mark.parametrize("value", [True, False, "250", 250 + 0j, [250.0], b"250"],
                         ids=["true", "false", "str", "complex", "list", "bytes"])
def test_wrong_types_raise(value):
    with pytest.raises(TypeError) as error:
        trim_code(value)
    print(f"{value!r}: {error.value}")


@pytest.mark.parametrize("value", [None, math.nan, math.inf, -math.inf, 0, 0.0, -250.0, 99.9, 600.1],
                         ids=["none", "nan", "inf", "minus_inf", "zero_int", "zero", "negative", "under_100",
                              "over_600"])
def test_bad_values_raise(value):
    with pytest.raises(ValueError) as error:
        trim_code(value)
    print(f"{value!r}: {error.value}")


def test_range_ends_are_accepted():
    print("100 and 600 nA are parts, not unit slips")
    assert trim_code(100) == 31 and trim_code(600) == 0


def test_numpy_scalar_is_accepted():
    import numpy

    assert trim_code(numpy.float64(250.0)) == 16


# Check the generated network and its replica
@pytest.mark.parametrize("name", ["gistral_trim", "gistral_trim_replica"])
def test_netlist_is_what_the_generator_writes(name):
    written = subprocess.run([sys.executable, str(ROOT / "cells" / "gen_trim.py"), name], capture_output=True,
                             text=True, check=True).stdout
    print(f"cells/{name}.spice against cells/gen_trim.py {name}")
    assert (ROOT / "cells" / f"{name}.spice").read_text() == written


def test_netlist_counts_match_the_routine():
    text = (ROOT / "cells" / "gistral_trim.spice").read_text()
    fixed = re.findall(r"(?m)^xrf\d+ .*res_high_po", text)
    segments = [len(re.findall(rf"(?m)^xrs{bit}_\d+ .*res_high_po", text)) for bit in range(len(SEGMENT_UNITS))]
    switches = re.findall(r"(?m)^xmsw(\d) \S+ TRIM(\d) .*nfet_01v8", text)
    print(f"{len(fixed)} fixed units, segments {segments}, switches {switches}")
    assert len(fixed) == FIXED_UNITS
    assert segments == list(SEGMENT_UNITS)
    assert switches == [(str(bit), str(bit)) for bit in range(len(SEGMENT_UNITS))]
    assert text.splitlines()[1].startswith("* Generated by cells/gen_trim.py")
