#!/usr/bin/env python3
"""Gistral population plot.

Writes doc/plot_population.png, which is generated, never edited by hand.
"""

import numpy

import common
from gistral import population
from gistral.network import DEFAULT_CODE
from gistral.trim import WINDOW_NA

NAME = "population"
BIN_NA = 1.0


def main():
    # Draw the model population and trim it
    print(f"{NAME}: drawing the model population, {population.PARTS} parts, seed {population.SEED}", flush=True)
    parts = population.draw()
    defaults = numpy.array([part.default_na for part in parts])
    trimmed = numpy.array([part.trimmed_na for part in parts])
    inside = sum(bool(part.inside) for part in parts)
    common.require_running([defaults.mean()], "the model population")

    # Draw both histograms over the trim window
    low, high = WINDOW_NA
    edges = numpy.arange(numpy.floor(min(defaults.min(), trimmed.min())),
                         numpy.ceil(max(defaults.max(), trimmed.max())) + BIN_NA, BIN_NA)
    title = f"Model population, tt with process spread, 27 C, 1.8 V, {len(parts)} parts"
    figure, axis = common.axes(title, "Mean output current (nA)", f"Parts per {BIN_NA:g} nA")
    axis.axvspan(low, high, color="C2", alpha=0.15, label=f"trim window, {low:g} to {high:g} nA")
    axis.hist(defaults, bins=edges, color="C0", alpha=0.7, label=f"code {DEFAULT_CODE}, before trim")
    axis.hist(trimmed, bins=edges, color="C1", alpha=0.8, label=f"trimmed, {inside} of {len(parts)} inside")
    axis.legend()
    source = ("gistral.population.draw() in python/gistral/population.py, the model with the fitted constants "
              f"of tt, ss_cold and ff_hot, {len(parts)} parts, seed {population.SEED}")
    common.save(figure, NAME, "population.py", source)

    # Report
    for label, values in ((f"code {DEFAULT_CODE}", defaults), ("trimmed", trimmed)):
        print(f"{NAME}: {label} {values.mean():.2f} nA mean, {values.std() / values.mean() * 100:.2f} % sigma, "
              f"{values.min():.2f} to {values.max():.2f} nA")
    print(f"{NAME}: {inside} of {len(parts)} parts inside {low:g} to {high:g} nA after trim")


if __name__ == "__main__":
    common.main_guard(NAME, main, "no plot")
