# Gistral bias macro datasheet

Gistral sources four currents of 250 nA and sinks four more from one SKY130 hard macro. A weak-inversion beta-multiplier core sets a current proportional to absolute temperature over the resistance of a res_high_po network, so a front end that you bias from it keeps its transconductance over temperature. You trim the network once on the tester with a 5-bit code, and a weak-inversion PMOS mirror with cascodes copies the current to the four sourcing outputs, whose drain-source voltages are held equal to the core's own. One more copy of a sourcing leg feeds a cascoded NMOS mirror with the four sinking outputs. The macro is specified from 1.6 to 1.98 V and 0 to 70 C, and characterised from −40 to 125 C.

Every figure below names its source. "Sign-off run" is `signoff run signoff/gistral.toml` of 2026-12-26 on commit 916b85b, with the sinks in place (the CI run of commit 9775aac, with the macro repaired for a chip's flow, gave the same figures to the digits shown), in which the core (reference, trim network and mirror), the cascode bias, the start-up and the sink are their extracted layouts with capacitance, and every testbench loads the sinks. "Extended sign-off run" is `signoff run signoff/gistral_extended.toml` of the same `make signoff` on the same leaves, at ss, 1.6 V and ff, 1.98 V, each at −40 C with resistors high and at 125 C with resistors low. "Macro sign-off run" is `signoff run signoff/gistral_macro.toml` of 2026-12-26 on the macro with its met4 supply straps and its outputs on met3, which extracts the whole drawn macro as one cell. "Integration run" is `signoff run signoff/gistral_integration.toml` of the same day on the same macro. "Plots" is `make plots` of 2026-12-26 at tt on the four extracted leaves. "Model" is the Python model with the constants fitted from the model testbench. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 70 C, low).

## Pins

| Pin | Direction | Use |
|---|---|---|
| VDD | supply | 1.6 to 1.98 V |
| VSS | ground | substrate and every NMOS bulk |
| IOUT1 to IOUT4 | output | sourcing, 250 nA after trim into a node from 0 V to VDD − 0.4 V |
| TRIM4 to TRIM0 | input | trim code, CMOS levels of the VDD domain, 1 shorts a segment of the network |
| ISNK1 to ISNK4 | output | sinking, 250 nA after trim out of a node from 0.4 V to VDD |

Drive the trim pins from a register or a fuse bank in the VDD domain. They are gate inputs with no pull of their own, and each carries an n-diode to VSS against antenna charge. Code 16 (TRIM4 high, the rest low) is the default, and a higher code gives more current. Every testbench set the code from power-up, with the high pins rising with the supply.

Pins left undriven settle at code 0, which gives 203.5 nA at tt, 19.6% under the target, so drive them. A change of code while the macro runs disturbs the outputs for several microseconds. The third review's figures for a step from code 15 to 16 (a dip of 4.0% for about 20 ns, settling within 0.5% in 2.7 to 4.6 µs; Design review, third review, finding T7) fail on the drawn macro: in an extracted run of the whole macro with the trim pins driven by buffers in the VDD domain, the outputs overshoot the new level and take longer than 4.6 µs to settle at tt and ss_cold. That run is not one of the project's testbenches, and none of them runs a change of code. Set the code before the outputs are in use.

Every output was simulated into the next stage that the macro is meant for, an nfet_01v8 diode of W = L = 2 µm with 1 pF, which sits near 0.57 V at 250 nA. Moving an output node anywhere from 0 V to VDD − 0.4 V changes its current by at most 0.051% at the three corners (sign-off run, ff_hot), 0.061% at the crossings of the specified ranges (extracted crossings run of 2026-12-26, ff, 1.98 V, 0 C, resistors high) and 0.076% from −40 to 125 C (extended sign-off run, ff, 1.98 V, −40 C). Every sink was simulated out of the next stage that it is meant for, a pfet_01v8 diode of W = L = 2 µm from VDD with 1 pF, and moving a sink's node anywhere from 0.4 V to VDD changes its current by at most 0.31% at the three corners (sign-off run, ff_hot), 0.45% at the crossings of the specified ranges (extracted crossings run of 2026-12-26, ff, 1.98 V, 0 C, resistors high) and 0.57% from −40 to 125 C (extended sign-off run, ff, 1.98 V, −40 C). The range is specified from 0.4 V, and the sink holds its current somewhat lower still, 252.87 nA at 0.26 V and 250.00 nA at 0.13 V at tt, before it falls to zero at 0 V (plots, plot below). Tie an unused sourcing output to VSS and an unused sink to VDD, where each still carries its current. A floating output was not simulated.

## Operation

At power-up the start-up circuit pulls PC to VSS and, once PC is low enough for the cascodes, pulls PG down with a current that follows the core's own, 1.6 to 2.9 times the final leg current at every corner. The leg feeding PG clamps it where that leg carries the pull, so no output can run far past its final current. The start-up lets go as its replica leg, a twentieth of an output leg, takes its pull-up current over, and only once the core's NMOS side conducts. The outputs reach 95% of their final current within 28.5 µs of the supply reaching 1.6 V at every corner (sign-off run, worst at ss_cold with a 1 µs ramp), within 28.7 µs with the whole macro extracted (macro sign-off run), and within 32.3 µs from −40 to 125 C (extended sign-off run, ss, 1.6 V, −40 C). The sinks settle after the sources, because their reference leg charges the composites' gates on NGS: their mean is within 5% of its final value within 33.2 µs (sign-off run, ss_cold) and 38.6 µs from −40 to 125 C (extended sign-off run, ss, 1.6 V, −40 C), with no surge above 1.004 times the final mean. The core has a second, zero-current state, and the start-up leaves it from every state: PG and PC forced to 0 V or to VDD, all 20 mismatch samples at tt with both ramps, and every restart below.

With a 1 µs ramp each output first carries a surge while the supply rises, capacitive current through its own capacitance to VDD that ends with the ramp, then the core starts (plot below). The largest single output reaches 1.78 times its final current at worst over the three corners (sign-off run, ss_cold), 2.44 times from −40 to 125 C (extended sign-off run, ff, 1.98 V, −40 C, where the ramp's own surge against the smallest core current sets it), and at most 1.01 times with a 1 ms ramp.

### Restarts

The macro restarts by itself from a supply dip. After a dip from VDD to 0, 0.6, 1.0 or 1.3 V, held for 10 µs or 300 µs, with 1 µs edges, the output mean is back within 5% of its level before the dip within 29.4 µs of the supply's return (sign-off run, ss_cold, dip to 0 V for 300 µs) and within 32.9 µs from −40 to 125 C (extended sign-off run). The largest single output reaches 2.16 times its level before the dip (tt, dip to 0 V for 300 µs) and 2.70 times from −40 to 125 C (ff, 1.98 V, −40 C, dip to 0 V for 10 µs), partly the capacitive surge of the 1 µs return (the dip to 0 V peaks within the return edge at tt, plots), and the settled level is the same as before the dip to the testbench's resolution of about 10⁻⁴ %. A dip to 1.0 or 1.3 V recovers within 3.9 µs (5.3 µs from −40 to 125 C), since the core keeps running through it.

![Outputs through a supply dip](plot_brownout.png)

Released from PG and PC held at VDD with the supply up, the core starts within 26.2 µs with the largest output at 1.61 times its final current (sign-off run, ss_cold), and at 2.08 times from −40 to 125 C. The start-up has a restart input, tied inactive inside the macro, for a later power-down: with the power-down emulated by testbench transistors that hold PG and PC at VDD and NG and NC at VSS, the core restarts within 24.4 µs of its release with the largest output at 1.71 times its final current (sign-off run, ss_cold), and within 25.2 µs and 2.45 times from −40 to 125 C.

The current is close to (kT/q)·ln(K_eff)/R. It rises by 19% from 0 to 70 C at a fixed code (233.9 nA to 281.9 nA at code 16, tt, plots), while I·R/T stays within 0.452% of its 27 C value over the same range (sign-off run) and within 1.53% from −40 to 125 C (extended sign-off run).

## Trim on the tester

1. Power the part at 1.8 V and 27 C with the trim pins at code 16.
2. Tie IOUT1 to IOUT4 together to one source-measure unit held at about 0.57 V (any voltage from 0 V to 1.4 V serves), and wait at least 50 µs after VDD passes 1.6 V.
3. Measure the current and divide it by four. Do not trim from a single output. Output-to-output mismatch reaches 3.3% at 3σ, so a code chosen from one pin can put the mean outside the window.
4. Write each part's current in nA to a CSV file with the columns `part,current_na`, and run

   ```
   gistral-trim IN.csv OUT.csv
   ```

   (or `python -m gistral.trim IN.csv OUT.csv`). OUT.csv gets `part,code,predicted_na,inside` for every part in input order.
5. Burn each part's code into the register or fuses that drive TRIM4 to TRIM0.

The sinks need no trim of their own. They follow the sourcing current through the sink ratio, 1.0007 to 1.0008 at the three corners, so the code that centres the sources centres the sinks too (sign-off run, rows sink_trimmed_mean and sink_model_agreement).

The command prints every part whose predicted current lies outside 242.5 to 257.5 nA, and their count, also when the count is zero. Only parts that give 187.8 to 320.3 nA at code 16 can be centred. The rest get the nearest code (31 or 0) with `inside` false, and you should bin them as rejects. A garbled file stops the command with a message that names the line, a non-zero exit and no OUT.csv, so that no partial result can be burned. It refuses an empty file, a missing column, a field that is not a plain number, a current that is not finite, not positive or outside 100 to 600 nA (a unit slip, such as a current in µA), and a repeated part.

The routine picks the code whose predicted current is nearest 250 nA. The prediction scales the code-16 current by the ratio of resistor counts, R(16)/R(code) with R(code) = 53 + 31 − code units, and corrects it for the core's K_eff, which grows with the current. On the extracted leaves the correction brings the prediction error from code 16 to code 0 from 0.65% to 0.08%, and to code 31 from −0.76% to 0.07% (model testbench at tt).

A population of 1000 parts, drawn from the process spread and the mismatch statistics and trimmed in the model as above, lands entirely inside the window: 247.69 to 252.26 nA after trim, from 219.46 to 301.14 nA at code 16 (`python -m gistral.population` of 2026-12-26, seed 20261225). Its sinks land within 242.12 to 259.26 nA after the same trim, and 995 of the 1000 parts have their sink mean inside the window. The five misses, all of them parts whose sourcing mean is inside, are listed in the misses file `doc/trim_misses.csv`. They come from the sink's single reference leg, whose PMOS mismatch the sinks carry on top of the trim's residue.

## Electrical characteristics

VDD 1.6 to 1.98 V and 0 to 70 C unless a row says otherwise. "Extracted" is the sign-off run, "extended" the extended sign-off run, and "macro" the macro sign-off run.

| Parameter | Conditions | Min | Typ | Max | −40 to 125 C | Unit | Source |
|---|---|---|---|---|---|---|---|
| Mean output after trim | 27 C, 1.8 V, one trim from the tied mean | 249.19 (tt) | 249.19 (tt) | 251.99 (ss_cold) | | nA | extracted, row trimmed_mean |
| Mean output after trim, with mismatch | tt, 27 C, 1.8 V, 10 samples | 247.87 | | 251.84 | | nA | extracted, row trimmed_mean_mismatch |
| Output at code 16, untrimmed | each corner's own supply and temperature, smallest output | 208.25 (ss_cold) | 253.03 (tt, mean) | 326.08 (ff_hot) | 176.21 to 381.33 | nA | extracted, rows function_typical and function_corners; macro, row macro_function, the same; extended, row ext_function |
| Sink at code 16, untrimmed | each corner's own supply and temperature, smallest sink | 208.28 (ss_cold) | 253.22 (tt) | 326.49 (ff_hot) | 176.44 to 381.61 | nA | extracted, row sink_function; extended, row ext_sink_function |
| Sink mean after trim | 27 C, 1.8 V, the sources' one trim | 249.38 (tt) | 249.38 (tt) | 252.15 (ss_cold) | | nA | extracted, row sink_trimmed_mean |
| Change of I·R/T from its 27 C value | every corner, over 0 to 70 C (over −40 to 125 C in the last column) | | 0.450 (tt) | 0.452 (ff_hot) | 1.53 (ss, 125 C) | % | extracted, row gm_tracking; extended, row ext_tracking |
| Supply sensitivity, 1.6 to 1.98 V | 0, 27 and 70 C (−40, 27 and 125 C in the last column) | | 0.065 (tt, 27 C) | 0.075 (ff_hot, 0 C) | 0.102 (ff, −40 C) | % | extracted, row supply_sensitivity; extended, row ext_supply |
| Output change, node 0 V to VDD − 0.4 V | every corner | | 0.048 (tt) | 0.051 (ff_hot) | 0.076 (ff, −40 C) | % | extracted, row compliance; extended, row ext_compliance |
| Sink change, node 0.4 V to VDD | every corner | | 0.277 (tt) | 0.313 (ff_hot) | 0.567 (ff, −40 C) | % | extracted, row sink_compliance; extended, row ext_sink_compliance |
| Sink supply sensitivity, 1.6 to 1.98 V | 0, 27 and 70 C | | 0.139 (tt, 27 C) | 0.166 (ff_hot, 0 C) | | % | extracted, row sink_supply |
| Output mismatch, (IOUT1 − IOUT2) over the mean, 3σ | tt, 50 samples, untrimmed | −3.31 | | 3.20 | | % | extracted, row matching |
| Output mismatch, pair, 3σ | tt | | 3.20 | | | % | model, sqrt(2)·(gm/ID)·A_VT/sqrt(W·L) |
| Sink mismatch, (ISNK1 − ISNK2) over the mean, 3σ | tt, 50 samples, untrimmed | −2.20 | | 2.32 | | % | extracted, row sink_matching |
| Sink mismatch, pair, 3σ | tt | | 1.98 | | | % | model, sqrt(2)·(gm/ID)·A_VT/sqrt(W·L) over a composite of 320 µm² |
| Start-up, t95 after VDD reaches 1.6 V | 1 µs ramp | | 21.87 (tt) | 28.48 (ss_cold) | 32.25 (ss, −40 C) | µs | extracted, row startup; extended, row ext_startup |
| Start-up, t95, whole macro extracted | 1 µs ramp | | 21.95 (tt) | 28.68 (ss_cold) | | µs | macro, row macro_startup |
| Sink start-up, t95 of the sink mean | 1 µs ramp | | 24.41 (tt) | 33.22 (ss_cold) | 38.55 (ss, −40 C) | µs | extracted, row sink_startup; extended, row ext_sink_startup |
| Power-up peak over final current | 1 µs ramp | 1.43 (ff_hot) | 1.63 (tt) | 1.78 (ss_cold) | 2.44 (ff, −40 C) | | extracted, row startup_overshoot; extended, row ext_startup_peak |
| Power-up peak, whole macro extracted | 1 µs ramp | 1.43 (ff_hot) | 1.63 (tt) | 1.78 (ss_cold) | | | macro, row macro_startup_overshoot |
| Sink power-up peak over its final mean | 1 µs and 1 ms ramps | | 1.003 (tt) | 1.004 (ss_cold, 1 ms) | | | extracted, row sink_startup_overshoot |
| Recovery after a supply dip, back within 5% | dips to 0, 0.6, 1.0 and 1.3 V, 10 and 300 µs, 1 µs edges | 2.45 (ff_hot, 1.3 V) | 21.62 (tt, 0 V for 300 µs) | 29.40 (ss_cold, 0 V for 300 µs) | 32.94 (ss, −40 C, 0 V for 300 µs) | µs | extracted, row brownout_recovery; extended, row ext_brownout_recovery |
| Peak after a supply dip over the level before it | the same dips | 1.05 (tt, 0.6 V for 300 µs) | 2.08 (tt, 1.0 V for 10 µs) | 2.16 (tt, 0 V for 300 µs) | 2.70 (ff, −40 C, 0 V for 10 µs) | | extracted, row brownout_peak; extended, row ext_brownout_peak |
| Start from PG and PC held at VDD, t95 / peak over final | supply up | | 20.75 / 1.56 (tt) | 26.17 / 1.61 (ss_cold) | 2.08 peak (ff, −40 C) | µs / | extracted, rows startup_from_high and startup_from_high_peak; extended, row ext_startup_from_high_peak |
| Restart through the restart input, t95 / peak over final | power-down emulated by testbench transistors | | 20.11 / 1.67 (tt) | 24.41 / 1.71 (ss_cold) | 25.17 / 2.45 | µs / | extracted, rows restart and restart_peak; extended, rows ext_restart and ext_restart_peak |
| Quiescent current, outputs and sinks excluded | tt, 1.8 V, 27 C (each extended corner's own in the last column) | | 1.069 | | 0.738 to 1.572 | µA | extracted, row quiescent; extended, row ext_quiescent |
| Integrated output noise, 0.1 Hz to 10 kHz | each corner, trimmed | 0.027 (ss_cold) | 0.029 (tt) | 0.031 (ff_hot) | | % of 250 nA | extracted, row noise, from .noise |
| Output noise density | tt, 1 Hz / 1 kHz | | 10.1 / 0.74 | | | pA/√Hz | plots, from .noise |
| Trim step | tt, between adjacent codes | 1.24 | | 1.94 | | % | plots |
| Code-16 current that can be centred | 27 C, 1.8 V | 187.8 | | 320.3 | | nA | trim routine with the tt constants |
| Model error, trimmed part at the corner's own supply and temperature | every corner | 0.023 (tt) | | 0.180 (ff_hot) | 0.345 (ss, 125 C) | % | extracted, row model_agreement; extended, row ext_model_agreement |
| Model error, trimmed sink mean | every corner | 0.013 (ss_cold) | | 0.129 (ff_hot) | | % | extracted, row sink_model_agreement |
| Peak gain of the core's loop | every corner | | −9.46 (tt) | −9.46 (ff_hot) | | dB | extracted, row stability |
| Output ripple for 10 mV on VDD, 1 kHz | every corner | 0.0127 (ff_hot) | 0.0132 (tt) | 0.0139 (ss_cold) | | % of 250 nA | macro, row supply_ripple_1k |
| Output ripple for 10 mV on VDD, 100 kHz | every corner | 0.941 (ss_cold) | 0.954 (tt) | 0.976 (ff_hot) | | % of 250 nA | macro, stretch row supply_ripple_100k |
| Output ripple for 10 mV on VDD, 1 MHz | every corner | 4.41 (ff_hot) | 4.63 (tt) | 4.88 (ss_cold) | | % of 250 nA | macro, stretch row supply_ripple_1meg |
| Move of another output from 1 µs after one output's 100 ns step | 0.6 V to VDD − 0.4 V | 0.139 (ss_cold) | 0.195 (tt) | 0.237 (ff_hot) | | % | macro, stretch row output_crosstalk |

The last column is the extended sign-off run's range or worst over its four corners. A blank cell there was not characterised over the extended range.

About 13% of the integrated noise power comes from the res_high_po network and the rest from the transistors, and flicker noise makes up 32% of the total (model testbench, tt).

## Curves

![Current against temperature, extracted leaves and model](plot_temperature.png)

![Current and I·R/T against temperature from −40 to 125 C, extracted leaves and model](plot_temperature_ext.png)

![Current against supply](plot_supply.png)

![Current against trim code, with the window](plot_trim_codes.png)

![Output current against its node voltage](plot_compliance.png)

![Sink current against its node voltage](plot_sink_compliance.png)

![Outputs at power-up with a 1 µs ramp](plot_startup.png)

![Output noise density](plot_noise.png)

![Population before and after trim](plot_population.png)

Every plot is generated by its script in `doc/plots/` (`make plots`), and the population plot from the model.

## Model

For system simulation, `gistral.model.current_na(temp_c, vdd, code, parameters)` gives

I(T, VDD, code) = (kT/q)·ln(K_eff(I)·θ(T))/R(T, code)·(1 + s·(VDD − 1.8 V))

with R(T, code) = R_unit(T)·(53 + 31 − code) + R_switch, K_eff(I) = K_eff,0·(1 + a·(I − 250 nA)/250 nA) and θ(T) = 1 + b·(T − 27 C) + c·(T − 27 C)². The model testbench fits these parameters at every corner from runs of the network alone from −43 to 127 C, the macro at codes 0, 16 and 31 at 27 C and 1.8 V, the macro at both supply ends, and the macro at code 16 and 1.8 V at −40 and 125 C for b and c. `python/gen_constants.py` writes the fitted constants of the three corners to `python/gistral/constants.py`.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| R_unit at 27 C (Ω) | 3729.16 | 4174.76 | 3238.24 |
| R_unit first-order coefficient (ppm/K) | 448.7 | 448.9 | 447.9 |
| R_unit second-order coefficient (ppm/K²) | 0.937 | 0.925 | 0.950 |
| R_switch (Ω) | 56.4 | 61.1 | 51.0 |
| K_eff,0 | 11.932 | 11.945 | 11.930 |
| a | 0.0711 | 0.0769 | 0.0644 |
| b (ppm/K) | −489.7 | −463.8 | −522.2 |
| c (ppm/K²) | 4.09 | 4.15 | 4.05 |
| s (%/V) | 0.170 | 0.162 | 0.176 |
| sink_ratio | 1.00077 | 1.00069 | 1.00084 |

The sinks follow `gistral.model.sink_current_na(temp_c, vdd, code, parameters)`, the sourcing current times sink_ratio, which the model testbench fits at code 16, 27 C and 1.8 V as the sink mean over the sourcing mean. A trimmed sink mean at the corner's own supply and temperature is predicted within 0.13% (sign-off run, row sink_model_agreement).

The output noise density is S(f) = white + flicker/f^γ, fitted to the `.noise` spectrum of IOUT1 (`gistral.model.noise_density`). At tt the white floor is 0.598 pA/√Hz, the flicker term 9.99 pA/√Hz at 1 Hz and γ 0.917, and its integral from 0.1 Hz to 10 kHz is within 0.24% of the `.noise` total (model testbench).

A part trimmed at 27 C and 1.8 V and then taken to the corner's own supply and temperature is predicted within 0.02% at tt, 0.07% at ss_cold (0 C) and 0.18% at ff_hot (70 C), against at most 2% (sign-off run, row model_agreement), and within 0.35% at the four extended corners (extended sign-off run, row ext_model_agreement, worst at ss, 1.6 V, 125 C). θ(T) carries the small departure of the transistors' I·R/T from a constant; without it the model was about 2.1% low at −40 C.

## Supply ripple and crosstalk

A 10 mV ripple on VDD moves every sourcing output by 0.0139% of 250 nA at 1 kHz at worst, against the macro's own limit of 0.1%. The ripple rises with frequency to 0.98% at 100 kHz and 4.9% at 1 MHz, over the stretch goals of 0.5% and 2% (macro sign-off run, worst corners ff_hot and ss_cold). PG and PC follow the supply closely, V(VDD) − V(PG) moving by only 0.19 to 0.24 mV and V(VDD) − V(PC) by 0.60 to 0.78 mV per 10 mV at 100 kHz and 1 MHz. The rise comes through each output's own capacitance to VDD, about 190 fF of cascode drain junction in the VDD well, overlap and wire (including the VDD shields beside every output trunk), into the next stage's 1 pF. Decoupling PG and PC cannot remove it. If your front end needs better rejection above 10 kHz, filter VDD or add capacitance at the front end's own bias node.

![Output ripple against frequency for 10 mV on VDD](plot_ripple.png)

The ripple plot is an AC run at tt on the four extracted leaves under the schematic top level (plots). The sinks' ripple was not characterised.

When one output steps from 0.6 V to VDD − 0.4 V in 100 ns with the others held at 0.6 V, the others move by up to 4.1% 0.1 µs after the edge and by at most 0.24% from 1 µs after it, against a stretch goal of 1%. They are back within 0.1% after 1.7 to 8.1 µs, and the net charge coupled into each is under 0.61 fC (macro sign-off run, IOUT1 and then IOUT3 stepped). The crosstalk into and between the sinks was not characterised. VDD shield tracks between the output trunks keep the outputs off each other and off the bias trunks; what remains is PC lifted through the stepped output's cascode.

## Placement

The macro is one hard block of 178.94 by 220.32 µm (39,424 µm², figure `gistral.area_um2` of the macro sign-off run), 389 sites of 0.46 µm by 81 rows of 2.72 µm of the sky130hd library, with its origin at the lower left corner. Place it in orientation R0 with its origin on the routing grid (x a multiple of 0.92 µm and y a multiple of 2.72 µm from the die's origin), so that every pin lands on its track. Every pin lies on the outline, on the preferred routing layer of its edge, and is centred on a routing track counted from the macro's origin (met2 0.46 µm pitch, offset 0.23 µm; met3 0.68 µm, offset 0.34 µm; met4 0.92 µm, offset 0.46 µm):

| Pin | Edge | Layer | Track and centre (µm) | Width (µm) |
|---|---|---|---|---|
| VDD | full height, three straps | met4 | tracks 33, 96 and 159 (x 30.82, 88.78, 146.74) | 2.0 |
| VDD | top, reaching left and right | met3 | y 216.41 to 220.32, full width | 3.91 |
| VSS | full height, three straps | met4 | tracks 37, 100 and 163 (x 34.50, 92.46, 150.42) | 2.0 |
| VSS | bottom, reaching left and right | met3 | y 0 to 1.9, full width | 1.9 |
| IOUT1 to IOUT4 | right | met3 | tracks 231, 235, 239 and 243 (y 157.42, 160.14, 162.86, 165.58) | 0.5 |
| ISNK1 to ISNK4 | right | met3 | tracks 289, 293, 297 and 301 (y 196.86, 199.58, 202.30, 205.02) | 0.5 |
| TRIM4 to TRIM0 | bottom | met2 | tracks 7, 23, 40, 56 and 82 (x 3.45, 10.81, 18.63, 25.99, 37.95) | 0.5 |

Each pin is 1.0 µm deep (0.5 µm for the trim pins). The outputs stand four met3 tracks apart (2.72 µm), so a shield track or a free track fits on each side of every output route. The sourcing outputs leave the PMOS rows between VDD shield tracks and the sinks leave their array between VSS shield tracks, and both fan out on met3 in a 4.77 µm strip along the right edge. The macro's internal bias nets keep at least 2 µm inside the outline.

`make lef` writes the LEF abstract `build/layout/gistral.lef` from the GDS. VDD and VSS carry USE POWER and USE GROUND, the outputs DIRECTION OUTPUT and USE ANALOG with their drains' antenna diffusion area, and the trim pins DIRECTION INPUT with their gate area (6.64 µm²) and diode area (0.64 µm²). The obstructions cover li1, met1, met2, met3 and met4 over the whole outline except the pins, so route over the macro on met5 only. `cells/gistral.v` is a blackbox module and `cells/gistral.sym` an xschem symbol, both with the ports in the order of `cells/gistral.spice`.

![gistral layout](gistral_layout.png)

## Integration in a digital flow

The macro was placed and routed in a small sky130hd wrapper, with a 5-bit trim register driving TRIM4 to TRIM0 and the eight outputs taken to ports, through the stock OpenROAD flow with the platform's own power-grid script (integration run, `signoff run signoff/gistral_integration.toml` of 2026-12-26). What it needs from you:

- **Power grid.** The platform's grid for macros connects met4 to met5, and reaches the macro's six met4 straps through its met5 stripes. No extra power-grid script is needed, and `check_power_grid` finds both supplies connected.
- **Liberty.** Read `cells/gistral.lib` with the library's own (ORFS: `ADDITIONAL_LIBS`). It gives the cell's area, VDD and VSS as power and ground pins, each trim pin's input capacitance (0.065 to 0.066 pF with its switch on, 0.040 pF with it off, from the extracted macro at tt), and the outputs with no timing arcs. Without it the flow warns (ORD-2011) and the resizer buffers every output.
- **Snippet.** Source `doc/integration.tcl` once the netlist is loaded and before placement (ORFS: `POST_FLOORPLAN_TCL`). It marks the nets of every Gistral output as dont-touch, so no buffer is inserted and nothing is resized on them, and it applies the routing rule below. Keep the outputs out of the SDC's output delays, and leave them out of port buffering (ORFS: `BUFFER_PORTS_ARGS = -inputs`).
- **Routing rule.** Route each output with one free track between it and any other wire, on every layer: a non-default rule with spacings of 0.34, 0.46, 0.68, 0.92 and 3.40 µm on met1 to met5, one track pitch each, which the snippet creates as `gistral_output` and assigns to the output nets. Where that cannot be kept, run a VDD shield (sources) or a VSS shield (sinks) on the track between.

| Figure of the integration run | Value |
|---|---|
| detailed-route DRC violations | 0 |
| antenna violations | 0 |
| macro supply pins unconnected (`check_power_grid`, VDD and VSS) | 0 |
| macro signal pins not routed | 0 |
| cells inserted on the output nets | 0 |
| macro pins off their track, and MPL-0002 warnings | 0 and 0 |
| longest stretch of two outputs on adjacent tracks | 0 µm |

The global router may disable the rule on a net to ease congestion (GRT-0273). It did so on three outputs of the wrapper, and detailed route still kept every output a free track away from the others. Check the stretch figure of your own run when that warning appears.

## Limits and open items

Every row of the specification is met in the sign-off run at every corner, including both stretch rows (I·R/T within 2%, and noise under 0.1% of 250 nA), every row of the extended sign-off run is met at its four corners, and every row of the macro sign-off run is met except two stretch goals, the supply ripple at 100 kHz (0.98% against 0.5%) and at 1 MHz (4.9% against 2%), which gate nothing. The open items, which `signoff/pending` lists:

- The sign-off command's check that a testbench uses each parameter does not read a brace expression with spaces, so the testbenches write none. This is a fault of the command, not of the macro.
- With every leaf as a schematic, a 1 ms supply ramp at ss, 1.6 V, 125 C, resistors low gives a power-up peak of 14.6 times the final current, and at ff, 1.98 V, 125 C 15.0 times, with the largest sink at 5.2 and 5.5 times its final mean, where the extracted layout gives 1.013 and 1.034. Treat a slow ramp above 70 C as untested margin until that case is fixed.
- The sign-off runs no antenna rules inside the macro. Each trim pin carries an n-diode, and every other pin reaches diffusion (the output cascodes' drains and the supply taps). The integration run's `check_antennas` found no violation on the wrapper's nets, with the LEF's gate and diffusion areas.

After the sources' one trim, 995 of 1000 parts of the model population have their sink mean inside 242.5 to 257.5 nA, against all 1000 for the sources. No row of the specification holds the sinks' share with mismatch, so it is not on that list.

A second current range, a power-down with per-output enables and the repair of the abstract for a digital flow are not built. The start-up's restart input is kept for the power-down and tied inactive inside the macro.
