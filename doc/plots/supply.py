#!/usr/bin/env python3
"""Gistral supply plot.

Writes doc/plot_supply.png, which is generated, never edited by hand.
"""

import common
from gistral import model
from gistral.constants import CORNERS
from gistral.network import DEFAULT_CODE

NAME = "supply"
SUPPLY = (1.6, 1.98, 0.01)
QUOTED = (1.6, 1.8, 1.98)

# Show 0.5 % either side of the 1.8 V current, so the scale says how flat the output is
SPAN = 0.005


def main():
    run = common.Run(NAME)
    corner = run.corner

    # Sweep the supply at the default code, TRIM4 following it
    body = [*common.supply_lines(corner.vdd, DEFAULT_CODE, tracking=True), *common.loaded_outputs()]
    supplies, means = run.mean_sweep(f"supply sweep at code {DEFAULT_CODE}", body,
                                     f"dc vdd {SUPPLY[0]} {SUPPLY[1]} {SUPPLY[2]}", "v-sweep", "the supply sweep")

    # Draw the model over it
    nearest = {vdd: min(range(len(supplies)), key=lambda position: abs(supplies[position] - vdd)) for vdd in QUOTED}
    parameters = CORNERS["tt"]
    line = [model.current_na(corner.temp, vdd, DEFAULT_CODE, parameters) for vdd in supplies]
    title = f"Extracted leaves against supply, tt, {corner.temp:g} C, code {DEFAULT_CODE}"
    figure, axis = common.axes(title, "Supply VDD (V)", "Mean output current (nA)")
    axis.plot(supplies, means, color="C0", linewidth=2, label="extracted leaves, ngspice")
    axis.plot(supplies, line, color="C1", linestyle="--", label="model, tt constants")
    middle = means[nearest[1.8]]
    axis.set_ylim(middle * (1 - SPAN), middle * (1 + SPAN))
    axis.legend()
    source = common.extracted_source(corner, f", .dc VDD 1.6 to 1.98 V at code {DEFAULT_CODE}")
    common.save(figure, NAME, "supply.py", source)

    # Report
    for vdd, index in nearest.items():
        print(f"{NAME}: {supplies[index]:.2f} V, extracted {means[index]:.2f} nA, model {line[index]:.2f} nA")
    change = (max(means) - min(means)) / middle * 100
    print(f"{NAME}: change over 1.6 to 1.98 V {change:.3f} % of the 1.8 V current")


if __name__ == "__main__":
    common.main_guard(NAME, main, "no plot")
