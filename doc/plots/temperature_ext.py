#!/usr/bin/env python3
"""Gistral extended temperature plot, -40 to 125 C.

Writes doc/plot_temperature_ext.png, which is generated, never edited by hand.
"""

import concurrent.futures

import common
from gistral import model
from gistral.constants import CORNERS
from gistral.network import DEFAULT_CODE

NAME = "temperature_ext"
TEMPS = (-40, 125, 1)
QUOTED = (-40, 0, 27, 70, 125)
PLOTTED = (common.TYPICAL, common.SLOW, common.FAST)
REPLICA = common.ROOT / "cells" / "gistral_trim_replica.spice"
REPLICA_NA = 250.0
TRACKING_LIMIT_PCT = 5.0


def sweep(corner):
    """Temperatures, mean output in nA and the core's resistance with its switches in ohms, at code 16."""
    run = common.Run(NAME, corner)
    body = [*common.supply_lines(corner.vdd, DEFAULT_CODE), *common.loaded_outputs(), "",
            "* replica of the trim network on the same pins, read at 250 nA",
            f".include {REPLICA}", f"irep 0 rrep {REPLICA_NA:g}n",
            "xrep rrep vss trim4 trim3 trim2 trim1 trim0 gistral_trim_replica"]
    control = [f"dc temp {TEMPS[0]} {TEMPS[1]} {TEMPS[2]}", f"let imean_na = {common.MEAN}*1e9",
               f"let rcore_ohm = v(rrep)/{REPLICA_NA:g}e-9", *common.WRDATA, "wrdata sweep.txt imean_na rcore_ohm"]
    run.simulate("sweep", run.deck(f"temperature sweep at code {DEFAULT_CODE}", body, control))
    table = run.table("sweep.txt")
    temps = table["temp-sweep"]
    if len(temps) != (TEMPS[1] - TEMPS[0]) // TEMPS[2] + 1 or temps[0] != TEMPS[0] or temps[-1] != TEMPS[1]:
        raise common.Refused(f"the sweep at {corner.name} does not run from {TEMPS[0]} to {TEMPS[1]} C")
    common.require_running(table["imean_na"], f"the temperature sweep at {corner.name}")
    return temps, table["imean_na"], table["rcore_ohm"]


def normalised_pct(temps, values):
    """Each value's departure from its 27 C value, in %."""
    nominal = values[temps.index(model.NOMINAL_TEMP)]
    return [(value / nominal - 1) * 100 for value in values]


def main():
    # The model needs K_eff's temperature term, which constants fitted before it lack
    stale = [corner.name for corner in PLOTTED if not (CORNERS[corner.name].k_tc1 or CORNERS[corner.name].k_tc2)]
    if stale:
        raise common.Refused(f"python/gistral/constants.py holds no K_eff temperature term for {', '.join(stale)}, "
                             "run make constants")

    # Sweep the three corners side by side, one ngspice thread each
    with concurrent.futures.ThreadPoolExecutor(len(PLOTTED)) as pool:
        sweeps = dict(zip(PLOTTED, pool.map(sweep, PLOTTED)))

    # Draw the current and I*R/T, each against its model curve
    kind = "extracted leaves"
    figure, (top, bottom) = common.pyplot.subplots(2, 1, sharex=True, figsize=(6.4, 6.4), dpi=100)
    top.set_title(f"{kind.capitalize()} and model, -40 to 125 C, code {DEFAULT_CODE}", fontsize=11)
    top.set_ylabel("Mean output current (nA)")
    bottom.set_ylabel("I*R/T from its 27 C value (%)")
    bottom.set_xlabel("Temperature (C)")
    for axis in (top, bottom):
        axis.grid(True, color="#dddddd", linewidth=0.6)
    report = []
    for index, corner in enumerate(PLOTTED):
        temps, means, resistances = sweeps[corner]
        parameters = CORNERS[corner.name]
        curve = [model.current_na(temp, corner.vdd, DEFAULT_CODE, parameters) for temp in temps]
        curve_ohm = [model.resistance(temp, DEFAULT_CODE, parameters) for temp in temps]
        tracking = normalised_pct(temps, [i * r / (t + model.KELVIN) for t, i, r in zip(temps, means, resistances)])
        tracking_model = normalised_pct(temps, [i * r / (t + model.KELVIN)
                                                for t, i, r in zip(temps, curve, curve_ohm)])
        label = f"{corner.name}, {corner.vdd:g} V, resistors {corner.res}"
        color = f"C{index}"
        top.plot(temps, means, color=color, linewidth=2, label=f"{label}, {kind}")
        top.plot(temps, curve, color=color, linestyle="--", label=f"{corner.name}, model")
        bottom.plot(temps, tracking, color=color, linewidth=2)
        bottom.plot(temps, tracking_model, color=color, linestyle="--")
        report.append((corner, temps, means, curve, tracking, tracking_model))
    for bound in (-TRACKING_LIMIT_PCT, TRACKING_LIMIT_PCT):
        bottom.axhline(bound, color="#888888", linestyle=":", linewidth=1,
                       label=f"limit, {TRACKING_LIMIT_PCT:g} %" if bound > 0 else None)
    top.legend(fontsize=7)
    bottom.legend(fontsize=7, loc="center left")
    corners = "; ".join(f"{corner.name} ({corner.process}, {corner.vdd:g} V, resistors {corner.res})"
                        for corner in PLOTTED)
    where = f"the extracted leaves ({common.EXTRACTED.parent.relative_to(common.ROOT)})"
    source = (f"ngspice runs of {where} at {corners}, .dc temp {TEMPS[0]} to {TEMPS[1]} C at code {DEFAULT_CODE} "
              f"with the trim network replica fed {REPLICA_NA:g} nA for R, scratch in build/plots, "
              "and the model with each corner's constants from python/gistral/constants.py")
    common.save(figure, NAME, "temperature_ext.py", source)

    # Report
    for corner, temps, means, curve, tracking, tracking_model in report:
        for temp in QUOTED:
            position = temps.index(float(temp))
            print(f"{NAME}: {corner.name} {temp:g} C, {kind} {means[position]:.2f} nA, model {curve[position]:.2f} nA "
                  f"({(curve[position] / means[position] - 1) * 100:+.2f} %)")
        print(f"{NAME}: {corner.name} I*R/T within {max(map(abs, tracking)):.2f} % of its 27 C value, "
              f"model {max(map(abs, tracking_model)):.2f} %")


if __name__ == "__main__":
    common.main_guard(NAME, main, "no plot")
