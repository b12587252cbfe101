#!/usr/bin/env python3
"""Gistral output noise plot.

Writes doc/plot_noise.png, which is generated, never edited by hand.
"""

import math

import common
from gistral import model
from gistral.network import DEFAULT_CODE

NAME = "noise"
BAND = (0.1, 10e3)
POINTS_PER_DECADE = 20
QUOTED = (1.0, 10.0, 100.0, 1e3, 10e3)


def main():
    run = common.Run(NAME)
    corner = run.corner
    supply = f"vdd vdd 0 dc {corner.vdd:g} ac 1"

    # Find IOUT1's load voltage at the default code
    body = [*common.supply_lines(corner.vdd, DEFAULT_CODE, supply=supply), *common.loaded_outputs()]
    control = ["op", f"let iout_mean_na = {common.MEAN}*1e9", "let load_v = v(l1)", "print iout_mean_na",
               "print load_v"]
    loaded = run.simulate("loaded", run.deck(f"loads at code {DEFAULT_CODE}", body, control))
    if "load_v" not in loaded or "iout_mean_na" not in loaded:
        raise common.Refused("the loaded run printed no load voltage or output mean")
    common.require_running([loaded["iout_mean_na"]], "the loaded run")
    hold = loaded["load_v"]

    # Hold IOUT1 there and read its current through a 1 Ohm CCVS
    # The default SPARSE solver is kept on purpose, because KLU breaks .noise in this ngspice.
    body = [*common.supply_lines(corner.vdd, DEFAULT_CODE, supply=supply), "vs1 iout1 held 0",
            f"vhold held 0 {hold:.6f}", "hsense sensed 0 vs1 1", *common.loaded_outputs(skip=(1,))]
    low, high = BAND
    control = ["op", f"let iout_mean_na = {common.MEAN}*1e9", "print iout_mean_na",
               f"noise v(sensed) vdd dec {POINTS_PER_DECADE} {low:g} {high:g}",
               "setplot noise1", *common.WRDATA, "wrdata spectrum.txt onoise_spectrum",
               "setplot noise2", "print onoise_total"]
    held = run.simulate("held", run.deck(f"IOUT1 held at {hold:.4f} V", body, control))
    log_text = (run.folder / "held.log").read_text(errors="replace")
    if "Using SPARSE" not in log_text:
        raise common.Refused("the noise run did not use the SPARSE solver, and KLU breaks .noise")
    if "onoise_total" not in held or "iout_mean_na" not in held:
        raise common.Refused("the noise run printed no onoise_total or output mean")
    common.require_running([held["iout_mean_na"]], "the noise run")
    table = run.table("spectrum.txt")
    frequencies, density = table["frequency"], table["onoise_spectrum"]
    total = held["onoise_total"]
    share = total / (held["iout_mean_na"] * 1e-9) * 100

    # Draw the density
    figure, axis = common.axes(f"Extracted leaves, IOUT1 noise, tt, {corner.temp:g} C, {corner.vdd:g} V, "
                               f"code {DEFAULT_CODE}", "Frequency (Hz)", "Current noise density (A/\u221aHz)")
    fitted = model.fit_noise(frequencies, density)
    axis.loglog(frequencies, density, color="C0", linewidth=2, label="extracted leaves, .noise")
    axis.loglog(frequencies, [model.noise_density(frequency, fitted) for frequency in frequencies], color="C1",
                linestyle="--", label=f"model, white + flicker/f^{fitted.exponent:.3f}")
    axis.legend(loc="lower left", fontsize=9)
    axis.grid(True, which="minor", color="#eeeeee", linewidth=0.4)
    note = (f"{total * 1e12:.1f} pA rms from {low:g} Hz to {high / 1e3:g} kHz\n"
            f"{share:.3f} % of the {held['iout_mean_na']:.1f} nA output mean")
    axis.text(0.97, 0.95, note, transform=axis.transAxes, ha="right", va="top", fontsize=9)
    source = common.extracted_source(corner, f", .noise of IOUT1 held at {hold:.4f} V, code {DEFAULT_CODE}, "
                                             f"integrated {total * 1e12:.1f} pA rms from {low:g} Hz to {high:g} Hz")
    common.save(figure, NAME, "noise.py", source)

    # Report
    print(f"{NAME}: IOUT1 held at {hold:.4f} V, output mean {held['iout_mean_na']:.2f} nA")
    for frequency in QUOTED:
        index = min(range(len(frequencies)), key=lambda position: abs(math.log(frequencies[position] / frequency)))
        print(f"{NAME}: density at {frequencies[index]:g} Hz {density[index]:.3e} A/rtHz")
    print(f"{NAME}: model fit white {math.sqrt(fitted.white_a2_hz) * 1e12:.3f} pA/rtHz, flicker "
          f"{math.sqrt(fitted.flicker_a2) * 1e12:.3f} pA/rtHz at 1 Hz, exponent {fitted.exponent:.3f}")
    print(f"{NAME}: integrated {total * 1e12:.2f} pA rms from {low:g} Hz to {high:g} Hz, {share:.4f} % "
          "of the output mean")


if __name__ == "__main__":
    common.main_guard(NAME, main, "no plot")
