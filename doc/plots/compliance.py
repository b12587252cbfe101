#!/usr/bin/env python3
"""Gistral output compliance plot.

Writes doc/plot_compliance.png, which is generated, never edited by hand.
"""

import concurrent.futures

import common
from gistral.network import DEFAULT_CODE

NAME = "compliance"
CORNERS = (common.TYPICAL, common.SLOW)
HEADROOM = 0.4
POINTS = 140


def sweep(corner):
    """IOUT1 forced from 0 V to VDD - 0.4 V, the other outputs on their loads."""
    run = common.Run(NAME, corner)
    top = corner.vdd - HEADROOM
    body = [*common.supply_lines(corner.vdd, DEFAULT_CODE), "vs1 iout1 f1 0", "vf1 f1 0 0",
            *common.loaded_outputs(skip=(1,))]
    control = [f"dc vf1 0 {top:.4f} {top / POINTS:.6f}", f"let imean_na = {common.MEAN}*1e9",
               "let iout1_na = i(vs1)*1e9", *common.WRDATA,
               "wrdata sweep.txt iout1_na imean_na"]
    run.simulate("sweep", run.deck(f"IOUT1 forced, code {DEFAULT_CODE}", body, control))
    table = run.table("sweep.txt")
    if len(table["v-sweep"]) != POINTS + 1:
        raise common.Refused(f"the {corner.name} sweep holds {len(table['v-sweep'])} points, expected {POINTS + 1}")
    common.require_running(table["imean_na"], f"the {corner.name} sweep")
    return table


def main():
    # Sweep both corners at once
    with concurrent.futures.ThreadPoolExecutor(len(CORNERS)) as pool:
        tables = dict(zip(CORNERS, pool.map(sweep, CORNERS)))

    # Draw IOUT1 against its own voltage, from 0 nA so the scale shows how flat it is
    title = f"Extracted leaves, IOUT1 against its voltage, tt and ss_cold, code {DEFAULT_CODE}"
    figure, axis = common.axes(title, "IOUT1 voltage (V)", "IOUT1 current (nA)")
    for colour, (corner, table) in zip(("C0", "C3"), tables.items()):
        label = f"{corner.process}, res and cap {corner.res}, {corner.temp:g} C, {corner.vdd:g} V"
        axis.plot(table["v-sweep"], table["iout1_na"], color=colour, linewidth=2, label=label)
        axis.axvline(corner.vdd - HEADROOM, color=colour, linestyle=":", linewidth=1)
    axis.set_ylim(0, 320)
    axis.legend(loc="lower center")
    source = "; ".join(common.extracted_source(corner, f", IOUT1 swept 0 V to {corner.vdd - HEADROOM:g} V")
                       for corner in CORNERS)
    common.save(figure, NAME, "compliance.py", source)

    # Report
    for corner, table in tables.items():
        voltages, currents = table["v-sweep"], table["iout1_na"]
        middle = len(currents) // 2
        change = (max(currents) - min(currents)) / currents[middle] * 100
        print(f"{NAME}: {corner.name}, IOUT1 {currents[0]:.2f} nA at 0 V, {currents[middle]:.2f} nA at "
              f"{voltages[middle]:.2f} V, {currents[-1]:.2f} nA at {voltages[-1]:.2f} V")
        print(f"{NAME}: {corner.name}, IOUT1 change over 0 to {voltages[-1]:.2f} V {change:.3f} %")

if __name__ == "__main__":
    common.main_guard(NAME, main, "no plot")
