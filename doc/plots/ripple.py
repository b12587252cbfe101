#!/usr/bin/env python3
"""Gistral supply ripple plot.

Writes doc/plot_ripple.png, which is generated, never edited by hand.
"""

import math

import common
from gistral.network import DEFAULT_CODE

NAME = "ripple"
BAND = (100.0, 10e6)
POINTS_PER_DECADE = 20
RIPPLE_V = 10e-3
NOMINAL_NA = 250.0
QUOTED = (1e3, 100e3, 1e6)


def main():
    run = common.Run(NAME)
    corner = run.corner

    # Put 10 mV on the supply, TRIM4 following it
    supply = f"vdd vdd 0 dc {corner.vdd:g} ac {RIPPLE_V:g}"
    body = [*common.supply_lines(corner.vdd, DEFAULT_CODE, supply=supply, tracking=True),
            *common.loaded_outputs()]
    low, high = BAND
    largest = [f"let ripple = ripple + (mag(i(vs{index})) - ripple)*(mag(i(vs{index})) gt ripple)"
               for index in range(2, 5)]
    control = ["op", f"let iout_mean_na = {common.MEAN}*1e9", "print iout_mean_na",
               f"ac dec {POINTS_PER_DECADE} {low:g} {high:g}", "let ripple = mag(i(vs1))", *largest,
               f"let ripple_pct = ripple/{NOMINAL_NA:g}e-9*100", "let pg_mv = mag(v(vdd) - v(xdut.pg))*1e3",
               "let pc_mv = mag(v(vdd) - v(xdut.pc))*1e3", *common.WRDATA,
               "wrdata ripple.txt ripple_pct pg_mv pc_mv"]
    printed = run.simulate("ac", run.deck(f"{RIPPLE_V * 1e3:g} mV on VDD, code {DEFAULT_CODE}", body, control))
    if "iout_mean_na" not in printed:
        raise common.Refused("the ripple run printed no output mean")
    common.require_running([printed["iout_mean_na"]], "the ripple run")
    table = run.table("ripple.txt")
    frequencies, ripple = table["frequency"], table["ripple_pct"]
    expected = round(math.log10(high / low) * POINTS_PER_DECADE) + 1
    if len(frequencies) != expected:
        raise common.Refused(f"the ripple run holds {len(frequencies)} points, expected {expected}")

    # Draw the largest output's ripple
    title = (f"Extracted leaves, output ripple for {RIPPLE_V * 1e3:g} mV on VDD, tt, {corner.temp:g} C, "
             f"{corner.vdd:g} V, code {DEFAULT_CODE}")
    figure, axis = common.axes(title, "Frequency (Hz)", f"Largest output ripple (% of {NOMINAL_NA:g} nA)")
    axis.loglog(frequencies, ripple, color="C0", linewidth=2, label="extracted leaves, .ac")
    axis.grid(True, which="minor", color="#eeeeee", linewidth=0.4)
    nearest = {frequency: min(range(len(frequencies)),
                              key=lambda position: abs(math.log(frequencies[position] / frequency)))
               for frequency in QUOTED}
    for index in nearest.values():
        axis.plot(frequencies[index], ripple[index], "o", color="C3", markersize=4)
        axis.annotate(f"{ripple[index]:.3g} %", (frequencies[index], ripple[index]), textcoords="offset points",
                      xytext=(-8, 8), ha="right", fontsize=9)
    axis.legend(loc="lower right", fontsize=9)
    source = common.extracted_source(corner, f", .ac with {RIPPLE_V * 1e3:g} mV on VDD from {low:g} Hz to "
                                             f"{high / 1e6:g} MHz at code {DEFAULT_CODE}")
    common.save(figure, NAME, "ripple.py", source)

    # Report
    print(f"{NAME}: output mean {printed['iout_mean_na']:.2f} nA")
    for frequency, index in nearest.items():
        print(f"{NAME}: {frequencies[index]:g} Hz, largest output {ripple[index]:.4f} % of {NOMINAL_NA:g} nA, "
              f"VDD - PG {table['pg_mv'][index]:.4f} mV, VDD - PC {table['pc_mv'][index]:.4f} mV")


if __name__ == "__main__":
    common.main_guard(NAME, main, "no plot")
