#!/usr/bin/env python3
"""Gistral trim code plot.

Writes doc/plot_trim_codes.png, which is generated, never edited by hand.
"""

import concurrent.futures

import common
from gistral import model
from gistral.constants import CORNERS
from gistral.network import CODES, DEFAULT_CODE, SEGMENT_UNITS
from gistral.trim import WINDOW_NA

NAME = "trim_codes"
DECKS = 3


def main():
    run = common.Run(NAME)
    corner = run.corner

    # Step through the codes in three decks at once, one operating point a code
    body = [*common.supply_lines(corner.vdd, 0), *common.loaded_outputs()]
    decks = {}
    for part in range(DECKS):
        control = []
        for code in CODES[part::DECKS]:
            for bit in reversed(range(len(SEGMENT_UNITS))):
                level = corner.vdd if code >> bit & 1 else 0
                control.append(f"alter vt{bit} dc = {level:g}")
            control += ["op", f"let mean_code{code} = {common.MEAN}*1e9", f"print mean_code{code}"]
        decks[f"codes{part}"] = run.deck(f"trim codes {part} modulo {DECKS}", body, control)
    values = {}
    with concurrent.futures.ThreadPoolExecutor(DECKS) as pool:
        for found in pool.map(lambda item: run.simulate(*item), decks.items()):
            values.update(found)
    missing = [code for code in CODES if f"mean_code{code}" not in values]
    if missing:
        raise common.Refused(f"the code runs printed no mean at codes {', '.join(map(str, missing))}")
    means = [values[f"mean_code{code}"] for code in CODES]
    common.require_running(means, "the code runs")

    # Draw the model's points and the trim window
    parameters = CORNERS["tt"]
    points = [model.current_na(corner.temp, corner.vdd, code, parameters) for code in CODES]
    low, high = WINDOW_NA
    title = f"Extracted leaves at every trim code, tt, {corner.temp:g} C, {corner.vdd:g} V"
    figure, axis = common.axes(title, "Trim code (TRIM4..TRIM0)", "Mean output current (nA)")
    axis.axhspan(low, high, color="C2", alpha=0.15, label=f"trim window, {low:g} to {high:g} nA")
    axis.plot(CODES, means, "o", color="C0", markersize=5, label="extracted leaves, ngspice")
    axis.plot(CODES, points, "x", color="C1", markersize=6, label="model, tt constants")
    axis.set_xticks([*range(0, 32, 4), CODES[-1]])
    axis.legend()
    common.save(figure, NAME, "trim_codes.py", common.extracted_source(corner, ", one operating point a code"))

    # Report
    for code in (0, DEFAULT_CODE, CODES[-1]):
        print(f"{NAME}: code {code}, extracted {means[code]:.2f} nA, model {points[code]:.2f} nA")
    steps = [later / earlier - 1 for earlier, later in zip(means, means[1:])]
    worst = max(abs(point / mean - 1) for point, mean in zip(points, means)) * 100
    inside = [code for code in CODES if low <= means[code] <= high]
    print(f"{NAME}: step between codes {min(steps) * 100:.2f} to {max(steps) * 100:.2f} %")
    print(f"{NAME}: largest model departure {worst:.2f} %")
    print(f"{NAME}: codes inside the window {', '.join(map(str, inside))}")


if __name__ == "__main__":
    common.main_guard(NAME, main, "no plot")
