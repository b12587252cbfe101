#!/usr/bin/env python3
"""Gistral brown-out plot.

Writes doc/plot_brownout.png, which is generated, never edited by hand.
"""

import numpy

import common
from gistral.network import DEFAULT_CODE

NAME = "brownout"
SETTLE = 150e-6
EDGE = 1e-6
DIPS = (0.0, 0.6)
HOLD = 10e-6
AFTER = 250e-6
STEP = 50e-9
AVERAGE = 20e-6
SHOWN = (-5e-6, 45e-6)


def supply_wave(vdd, dip):
    """Power up, then a dip to dip volts for HOLD with 1 us edges, as the brownout testbench does."""
    points = [(0, 0), (EDGE, vdd), (SETTLE, vdd), (SETTLE + EDGE, dip), (SETTLE + EDGE + HOLD, dip),
              (SETTLE + 2 * EDGE + HOLD, vdd)]
    return "pwl(" + " ".join(f"{time:g} {level:g}" for time, level in points) + ")"


def main():
    run = common.Run(NAME)
    corner = run.corner
    back = SETTLE + 2 * EDGE + HOLD
    stop = back + AFTER
    traces = []

    # Run each dip from rest, the supply and TRIM4 together
    for dip in DIPS:
        wave = supply_wave(corner.vdd, dip)
        drive = common.supply_lines(corner.vdd, DEFAULT_CODE, supply=f"vdd vdd 0 {wave}", high=wave)
        body = [".option method=gear", "", *drive, *common.loaded_outputs()]
        label = f"dip{dip:g}".replace(".", "p")
        control = ["save v(vdd) i(vs1) i(vs2) i(vs3) i(vs4)", f"tran {STEP:g} {stop:g}",
                   *(f"let iout{index}_na = i(vs{index})*1e9" for index in range(1, 5)),
                   *common.WRDATA,
                   f"wrdata {label}.txt v(vdd) iout1_na iout2_na iout3_na iout4_na"]
        run.simulate(label, run.deck(f"supply dip to {dip:g} V for {HOLD * 1e6:g} us at code {DEFAULT_CODE}",
                                     body, control, nodeset=False))
        table = run.table(f"{label}.txt")
        time = numpy.array(table["time"])
        if time[-1] < 0.999 * stop:
            raise common.Refused(f"the {dip:g} V run stopped at {time[-1] * 1e6:.1f} us of {stop * 1e6:.1f} us")
        outputs = numpy.array([table[f"iout{index}_na"] for index in range(1, 5)])
        traces.append((dip, time, outputs, numpy.array(table["v(vdd)"])))

    # Read the level before the dip, the peak and the recovery of each run
    figure, axis = common.axes(f"Extracted leaves through a supply dip, tt, {corner.temp:g} C, {corner.vdd:g} V",
                               "Time from the supply's return (us)", "Largest output current (nA)")
    supply = axis.twinx()
    levels = []
    for dip, time, outputs, vdd in traces:
        mean = outputs.mean(axis=0)
        window = (time >= SETTLE - AVERAGE) & (time < SETTLE)
        before = numpy.trapezoid(mean[window], time[window]) / (time[window][-1] - time[window][0])
        common.require_running([before], f"the {dip:g} V run before its dip")
        levels.append(before)
        largest = outputs.max(axis=0)
        after = time >= SETTLE
        peak = largest[after].max()
        outside = numpy.nonzero((numpy.abs(mean - before) > 0.05 * before) & after)[0]
        recovery = max(time[outside[-1] + 1] - back, 0) if len(outside) else 0.0

        # Draw the largest output and the supply around the return
        shown = (time >= back + SHOWN[0]) & (time <= back + SHOWN[1])
        line, = axis.plot((time[shown] - back) * 1e6, largest[shown], linewidth=1.2,
                          label=f"dip to {dip:g} V, peak {peak / before:.2f} x")
        supply.plot((time[shown] - back) * 1e6, vdd[shown], color=line.get_color(), linewidth=0.8, linestyle=":")
        print(f"{NAME}: dip to {dip:g} V for {HOLD * 1e6:g} us: level before {before:.2f} nA, peak single output "
              f"{peak:.1f} nA ({peak / before:.2f} times), back within 5 % {recovery * 1e6:.2f} us after the return")
    axis.axhline(levels[0], color="black", linestyle="--", linewidth=1, label=f"mean before the dip, {levels[0]:.1f} nA")
    supply.set_ylabel("VDD, dotted (V)")
    supply.set_ylim(0, 2.0)
    axis.legend(loc="upper right", fontsize=9)
    source = common.extracted_source(corner, f", supply dips held {HOLD * 1e6:g} us with {EDGE * 1e6:g} us edges, "
                                             f"code {DEFAULT_CODE}")
    common.save(figure, NAME, "brownout.py", source)


if __name__ == "__main__":
    common.main_guard(NAME, main, "no plot")
