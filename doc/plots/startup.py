#!/usr/bin/env python3
"""Gistral start-up plot.

Writes doc/plot_startup.png, which is generated, never edited by hand.
"""

import numpy

import common
from gistral.network import DEFAULT_CODE

NAME = "startup"
RAMP = 1e-6
STEP = 50e-9
SETTLE = 250e-6
AVERAGE = 20e-6
SHOWN = 30e-6


def main():
    run = common.Run(NAME)
    corner = run.corner
    start = RAMP * 1.6 / corner.vdd
    stop = start + SETTLE

    # Ramp the supply and TRIM4 together as the startup testbench does, from rest, without a nodeset
    ramp = f"pwl(0 0 {RAMP:g} {corner.vdd:g})"
    drive = common.supply_lines(corner.vdd, DEFAULT_CODE, supply=f"vdd vdd 0 {ramp}", high=ramp)
    body = [".option method=gear", "", *drive, *common.loaded_outputs()]
    control = ["save v(vdd) i(vs1) i(vs2) i(vs3) i(vs4)", f"tran {STEP:g} {stop:g}",
               *(f"let iout{index}_na = i(vs{index})*1e9" for index in range(1, 5)),
               *common.WRDATA,
               "wrdata ramp.txt v(vdd) iout1_na iout2_na iout3_na iout4_na"]
    run.simulate("ramp", run.deck(f"{RAMP * 1e6:g} us supply ramp at code {DEFAULT_CODE}", body, control,
                                  nodeset=False))
    table = run.table("ramp.txt")
    time = numpy.array(table["time"])
    outputs = numpy.array([table[f"iout{index}_na"] for index in range(1, 5)])
    mean = outputs.mean(axis=0)
    if time[-1] < 0.999 * stop:
        raise common.Refused(f"the ramp run stopped at {time[-1] * 1e6:.1f} us of {stop * 1e6:.1f} us")

    # Read the final level, the peak and the settling time
    tail = time >= stop - AVERAGE
    final = numpy.trapezoid(mean[tail], time[tail]) / (time[tail][-1] - time[tail][0])
    common.require_running([final], "the ramp run's last 20 us")
    largest = outputs.max(axis=0)
    peak_index = int(largest.argmax())
    outside = numpy.nonzero(numpy.abs(mean - final) > 0.05 * final)[0]
    settled = max(time[outside[-1] + 1] - start, 0) if len(outside) else 0.0

    # Read the overshoot once the ramp has ended and the core runs
    running = time > RAMP
    after_index = int(numpy.nonzero(running)[0][largest[running].argmax()])

    # Draw the first microseconds, where the peaks are, with the final level marked
    shown = time <= SHOWN
    title = f"Extracted leaves at power-up, tt, {corner.temp:g} C, {RAMP * 1e6:g} us ramp to {corner.vdd:g} V"
    figure, axis = common.axes(title, "Time (us)", "Output current (nA)")
    for index, output in enumerate(outputs, start=1):
        axis.plot(time[shown] * 1e6, output[shown], linewidth=1.2, label=f"IOUT{index}")
    axis.axhline(final, color="black", linestyle="--", linewidth=1, label=f"final mean, {final:.1f} nA")
    for point in (peak_index, after_index):
        axis.annotate(f"{largest[point]:.0f} nA", (time[point] * 1e6, largest[point]), xytext=(8, 2),
                      textcoords="offset points", fontsize=9)
    supply = axis.twinx()
    supply.plot(time[shown] * 1e6, numpy.array(table["v(vdd)"])[shown], color="grey", linewidth=1, linestyle=":",
                label="VDD")
    supply.set_ylabel("VDD (V)")
    supply.set_ylim(0, 2.0)
    lines, labels = axis.get_legend_handles_labels()
    more_lines, more_labels = supply.get_legend_handles_labels()
    axis.legend(lines + more_lines, labels + more_labels, loc="lower right", fontsize=9)
    source = common.extracted_source(corner, f", {RAMP * 1e6:g} us supply ramp, code {DEFAULT_CODE}, "
                                             f"transient to {stop * 1e6:.0f} us")
    common.save(figure, NAME, "startup.py", source)

    # Report
    print(f"{NAME}: peak single output {largest[peak_index]:.1f} nA at {time[peak_index] * 1e9:.1f} ns, "
          f"{largest[peak_index] / final:.2f} times the final mean")
    print(f"{NAME}: largest single output after the ramp {largest[after_index]:.1f} nA at "
          f"{time[after_index] * 1e6:.2f} us")
    print(f"{NAME}: final mean {final:.2f} nA, averaged over the last {AVERAGE * 1e6:g} us")
    print(f"{NAME}: mean within 5 % of its final level {settled * 1e6:.2f} us after VDD reaches 1.6 V")


if __name__ == "__main__":
    common.main_guard(NAME, main, "no plot")
