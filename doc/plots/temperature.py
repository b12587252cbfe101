#!/usr/bin/env python3
"""Gistral temperature plot.

Writes doc/plot_temperature.png, which is generated, never edited by hand.
"""

import common
from gistral import model
from gistral.constants import CORNERS
from gistral.network import DEFAULT_CODE

NAME = "temperature"
TEMPS = (0, 70, 1)
QUOTED = (0, 27, 70)


def main():
    run = common.Run(NAME)
    corner = run.corner

    # Sweep the temperature at the default code
    body = [*common.supply_lines(corner.vdd, DEFAULT_CODE), *common.loaded_outputs()]
    temps, means = run.mean_sweep(f"temperature sweep at code {DEFAULT_CODE}", body,
                                  f"dc temp {TEMPS[0]} {TEMPS[1]} {TEMPS[2]}", "temp-sweep", "the temperature sweep")

    # Draw the model over it
    parameters = CORNERS["tt"]
    curve = [model.current_na(temp, corner.vdd, DEFAULT_CODE, parameters) for temp in temps]
    title = f"Extracted leaves against temperature, tt, {corner.vdd:g} V, code {DEFAULT_CODE}"
    figure, axis = common.axes(title, "Temperature (C)", "Mean output current (nA)")
    axis.plot(temps, means, color="C0", linewidth=2, label="extracted leaves, ngspice")
    axis.plot(temps, curve, color="C1", linestyle="--", label="model, tt constants")
    axis.legend()
    source = common.extracted_source(corner, f", .dc temp 0 to 70 C at code {DEFAULT_CODE}")
    common.save(figure, NAME, "temperature.py", source)

    # Report
    for temp in QUOTED:
        index = min(range(len(temps)), key=lambda position: abs(temps[position] - temp))
        print(f"{NAME}: {temps[index]:g} C, extracted {means[index]:.2f} nA, model {curve[index]:.2f} nA")
    spread = (max(means) - min(means)) / means[temps.index(27.0)] * 100
    print(f"{NAME}: change over 0 to 70 C {spread:.2f} % of the 27 C current")


if __name__ == "__main__":
    common.main_guard(NAME, main, "no plot")
