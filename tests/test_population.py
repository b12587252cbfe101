"""Trimmed population tests."""

import math

import numpy
import pytest

from gistral import model, population
from gistral.constants import CORNERS
from gistral.trim import WINDOW_NA, trim


@pytest.fixture(scope="module")
def parts():
    print(f"drawing {population.PARTS} parts, seed {population.SEED}")
    return population.draw()


# Check the population itself
def test_share_inside_the_window_is_printed(parts):
    inside = sum(part.inside for part in parts)
    low, high = WINDOW_NA
    print(f"{inside} of {len(parts)} parts inside {low:g} to {high:g} nA")
    assert len(parts) >= 1000
    for part in parts:
        assert part.inside is (low <= part.trimmed_na <= high)


def test_every_part_is_trimmed_by_the_routine(parts):
    for part in parts:
        chosen = trim(part.default_na)
        assert (part.code, part.predicted_na) == (chosen.code, chosen.predicted_na)


def test_draw_repeats_with_its_seed(parts):
    again = population.draw(50)
    assert again == parts[:50]
    assert population.draw(50, seed=population.SEED + 1) != again


def test_committed_misses_are_what_the_draw_gives(parts):
    written = population.misses_csv(parts, population.PARTS, population.SEED)
    print(f"doc/trim_misses.csv against a fresh draw, {written.count(chr(10)) - 2} misses")
    assert population.MISSES.read_text() == written


# Check the process spread
def test_zero_draw_is_the_typical_corner():
    assert population.process(0.0, 0.0) == CORNERS["tt"]


@pytest.mark.parametrize("sigmas, corner", [(-3.0, "ss_cold"), (3.0, "ff_hot")], ids=["slow", "fast"])
def test_three_sigma_mos_reaches_its_corner(sigmas, corner):
    drawn = population.process(sigmas, 0.0)
    assert drawn.k_eff0 == pytest.approx(CORNERS[corner].k_eff0)
    assert drawn.k_slope == pytest.approx(CORNERS[corner].k_slope)


@pytest.mark.parametrize("sigmas, corner", [(3.0, "ss_cold"), (-3.0, "ff_hot")], ids=["high", "low"])
def test_three_sigma_resistor_reaches_its_corner(sigmas, corner):
    assert population.process(0.0, sigmas).r_unit_ohm == pytest.approx(CORNERS[corner].r_unit_ohm)


def test_network_of_equal_strips_is_the_model_network():
    tt = CORNERS["tt"]
    for code in (0, 16, 31):
        ohm = population.network_ohm(code, numpy.ones(53 + 31), tt.r_unit_ohm, tt.r_switch_ohm)
        assert ohm == pytest.approx(model.resistance(model.NOMINAL_TEMP, code, tt))


def test_longer_segment_strip_raises_only_codes_that_keep_it():
    tt = CORNERS["tt"]
    units = numpy.ones(53 + 31)
    units[53 + 1 + 2 + 4 + 8] = 2.0
    print("one strip of the TRIM4 segment doubled")
    assert population.network_ohm(0, units, tt.r_unit_ohm, 0.0) == pytest.approx(85 * tt.r_unit_ohm)
    assert population.network_ohm(16, units, tt.r_unit_ohm, 0.0) == pytest.approx(68 * tt.r_unit_ohm)


def test_core_mismatch_is_a_percent_of_current():
    sigma = population.core_sigma()
    share = sigma / math.log(CORNERS["tt"].k_eff0)
    print(f"sigma of ln K_eff {sigma:.4f}, about {share * 100:.2f}% of the current")
    assert 0.01 < sigma < 0.04
