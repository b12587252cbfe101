# Gistral bias macro datasheet

Gistral sources four currents of 250 nA from one SKY130 hard macro. A weak-inversion beta-multiplier core sets a current proportional to absolute temperature over the resistance of a res_high_po network, so a front end that you bias from it keeps its transconductance over temperature. You trim the network once on the tester with a 5-bit code, and a weak-inversion PMOS mirror with cascodes copies the current to the four outputs, whose drain-source voltages are held equal to the core's own. The macro runs from 1.6 to 1.98 V and 0 to 70 C.

Every figure below names its source. "Sign-off run" is `signoff run signoff/gistral.toml` of 2026-12-25, in which the core (reference, trim network and mirror), the cascode bias and the start-up are their extracted layouts with capacitance. "Macro sign-off run" is `signoff run signoff/gistral_macro.toml` of the same day, which extracts the whole drawn macro as one cell. "Plots" is `make plots` of 2026-12-25 at tt on the three extracted leaves. "Model" is the Python model with the constants fitted from the model testbench. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 70 C, low).

## Pins

| Pin | Direction | Use |
|---|---|---|
| VDD | supply | 1.6 to 1.98 V |
| VSS | ground | substrate and every NMOS bulk |
| IOUT1 to IOUT4 | output | sourcing, 250 nA after trim into a node from 0 V to VDD − 0.4 V |
| TRIM4 to TRIM0 | input | trim code, CMOS levels of the VDD domain, 1 shorts a segment of the network |

Drive the trim pins from a register or a fuse bank in the VDD domain. They are gate inputs with no pull of their own, and each carries an n-diode to VSS against antenna charge. Code 16 (TRIM4 high, the rest low) is the default, and a higher code gives more current. Every testbench set the code from power-up, with the high pins rising with the supply.

Pins left undriven settle at code 0, which gives 203.5 nA at tt, 19.6% under the target, so drive them. A change of code while the macro runs disturbs the outputs briefly: a step from code 15 to 16 dips one output by up to 4.0% for about 20 ns, and the outputs settle within 0.5% in 2.7 to 4.6 µs. Both figures come from the runs of the design review's third review on the extracted core (Design review, third review, finding T7) and were not rerun on the drawn macro.

Every output was simulated into the next stage that the macro is meant for, an nfet_01v8 diode of W = L = 2 µm with 1 pF, which sits near 0.57 V at 250 nA. Moving an output node anywhere from 0 V to VDD − 0.4 V changes its current by at most 0.051%. Tie an unused output to VSS. A floating output was not simulated.

## Operation

At power-up the start-up circuit pulls the mirror gates PG and PC down until the core's replica leg carries current, then releases them. The outputs reach 95% of their final current within 11.6 µs of the supply reaching 1.6 V at every corner (sign-off run, worst at ss_cold with a 1 µs ramp), within 11.5 µs at tt, within 11.4 µs with the whole macro extracted (macro sign-off run), and within 19.8 µs at the slowest crossing of the ranges, ss at 1.6 V, 70 C, resistors low (`make crossings`). The core has a second, zero-current state, and the start-up must leave it from every state. It does so from PG and PC forced to 0 V and to VDD, and in all 20 mismatch samples at tt with both ramps.

With a 1 µs ramp each output first carries a surge while the supply rises, capacitive current from the rising supply that ends with the ramp. The outputs then stay near zero until the core starts, about 8 µs later at tt, and overshoot once as the start-up releases (plot below). The largest single output reaches 2.90 times its final current at tt, 1.78 times at ss_cold and 1.94 times at ff_hot (sign-off run), 2.84 times at tt with the whole macro extracted (macro sign-off run), 3.38 times in the slowest of 20 mismatch samples at tt, and at most 3.92 times at the crossing ff, 1.98 V, 0 C, resistors high (`make crossings`). At tt the mean output stays above twice its final current for 0.86 µs. A front end biased from the outputs sees up to 4 times its bias current for about 2 µs at power-up. With a 1 ms ramp the peak is within 9.0% of the final current.

The current is close to (kT/q)·ln(K_eff)/R. It rises by 19% from 0 to 70 C at a fixed code (233.9 nA to 281.9 nA at code 16, tt, plots), while I·R/T stays within 0.462% of its 27 C value over the same range (sign-off run).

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

The command prints every part whose predicted current lies outside 242.5 to 257.5 nA, and their count, also when the count is zero. Only parts that give 187.8 to 320.3 nA at code 16 can be centred. The rest get the nearest code (31 or 0) with `inside` false, and you should bin them as rejects. A garbled file stops the command with a message that names the line, a non-zero exit and no OUT.csv, so that no partial result can be burned. It refuses an empty file, a missing column, a field that is not a plain number, a current that is not finite, not positive or outside 100 to 600 nA (a unit slip, such as a current in µA), and a repeated part.

The routine picks the code whose predicted current is nearest 250 nA. The prediction scales the code-16 current by the ratio of resistor counts, R(16)/R(code) with R(code) = 53 + 31 − code units, and corrects it for the core's K_eff, which grows with the current. On the extracted leaves the correction brings the prediction error from code 16 to code 0 from 0.65% to 0.08%, and to code 31 from −0.76% to 0.07% (model testbench at tt).

A population of 1000 parts, drawn from the process spread and the mismatch statistics and trimmed in the model as above, lands entirely inside the window: 247.68 to 252.25 nA after trim, from 219.46 to 301.12 nA at code 16 (`python -m gistral.population`, seed 20261225). Its misses file `doc/trim_misses.csv` lists none.

## Electrical characteristics

VDD 1.6 to 1.98 V and 0 to 70 C unless a row says otherwise. "Extracted" is the sign-off run, and "macro" the macro sign-off run.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Mean output after trim | 27 C, 1.8 V, one trim from the tied mean | 249.18 (tt) | 249.18 (tt) | 251.98 (ss_cold) | nA | extracted, row trimmed_mean |
| Mean output after trim, with mismatch | tt, 27 C, 1.8 V, 10 samples | 247.86 | | 251.84 | nA | extracted, row trimmed_mean_mismatch |
| Output at code 16, untrimmed | each corner's own supply and temperature, smallest output | 208.24 (ss_cold) | 253.02 (tt, mean) | 326.04 (ff_hot) | nA | extracted, rows function_typical and function_corners; macro, row macro_function, the same |
| Change of I·R/T, 0 to 70 C | every corner | | 0.457 (tt) | 0.462 (ff_hot) | % | extracted, row gm_tracking |
| Supply sensitivity, 1.6 to 1.98 V | 0, 27 and 70 C | | 0.064 (tt, 27 C) | 0.075 (ff_hot, 0 C) | % | extracted, row supply_sensitivity |
| Output change, node 0 V to VDD − 0.4 V | every corner | | 0.048 (tt) | 0.051 (ff_hot) | % | extracted, row compliance |
| Output mismatch, (IOUT1 − IOUT2) over the mean, 3σ | tt, 50 samples, untrimmed | −3.31 | | 3.20 | % | extracted, row matching |
| Output mismatch, pair, 3σ | tt | | 3.20 | | % | model, sqrt(2)·(gm/ID)·A_VT/sqrt(W·L) |
| Start-up, t95 after VDD reaches 1.6 V | 1 µs ramp | | 11.46 (tt) | 11.58 (ss_cold) | µs | extracted, row startup |
| Start-up, t95, whole macro extracted | 1 µs ramp | | 11.38 (tt) | 11.38 (tt) | µs | macro, row macro_startup |
| Power-up peak over final current | 1 µs ramp | 1.78 (ss_cold) | 2.90 (tt) | 2.90 (tt) | | extracted, row startup_overshoot |
| Power-up peak, whole macro extracted | 1 µs ramp | 1.78 (ss_cold) | 2.84 (tt) | 2.84 (tt) | | macro, row macro_startup_overshoot |
| Quiescent current, outputs excluded | tt, 1.8 V, 27 C | | 0.699 | | µA | extracted, row quiescent |
| Integrated output noise, 0.1 Hz to 10 kHz | each corner, trimmed | 0.027 (ss_cold) | 0.029 (tt) | 0.031 (ff_hot) | % of 250 nA | extracted, row noise, from .noise |
| Output noise density | tt, 1 Hz / 1 kHz | | 10.1 / 0.74 | | pA/√Hz | plots, from .noise |
| Trim step | tt, between adjacent codes | 1.24 | | 1.94 | % | plots |
| Code-16 current that can be centred | 27 C, 1.8 V | 187.8 | | 320.3 | nA | trim routine with the tt constants |
| Peak gain of the core's loop | every corner | | −9.46 (tt) | −9.46 (ff_hot) | dB | extracted, row stability |
| Output ripple for 10 mV on VDD, 1 kHz | every corner | 0.0115 (ff_hot) | 0.0120 (tt) | 0.0126 (ss_cold) | % of 250 nA | macro, row supply_ripple_1k |
| Output ripple for 10 mV on VDD, 100 kHz | every corner | 0.927 (ss_cold) | 0.933 (tt) | 0.945 (ff_hot) | % of 250 nA | macro, stretch row supply_ripple_100k |
| Output ripple for 10 mV on VDD, 1 MHz | every corner | 4.38 (ff_hot) | 4.61 (tt) | 4.86 (ss_cold) | % of 250 nA | macro, stretch row supply_ripple_1meg |
| Move of another output from 1 µs after one output's 100 ns step | 0.6 V to VDD − 0.4 V | 0.105 (ss_cold) | 0.134 (tt) | 0.179 (ff_hot) | % | macro, stretch row output_crosstalk |

About 13% of the integrated noise power comes from the res_high_po network and the rest from the transistors, and flicker noise makes up 32% of the total (model testbench, tt).

## Curves

![Current against temperature, extracted leaves and model](plot_temperature.png)

![Current against supply](plot_supply.png)

![Current against trim code, with the window](plot_trim_codes.png)

![Output current against its node voltage](plot_compliance.png)

![Outputs at power-up with a 1 µs ramp](plot_startup.png)

![Output noise density](plot_noise.png)

![Population before and after trim](plot_population.png)

Every plot is generated by its script in `doc/plots/` (`make plots`), and the population plot from the model.

## Model

For system simulation, `gistral.model.current_na(temp_c, vdd, code, parameters)` gives

I(T, VDD, code) = (kT/q)·ln(K_eff(I))/R(T, code)·(1 + s·(VDD − 1.8 V))

with R(T, code) = R_unit(T)·(53 + 31 − code) + R_switch and K_eff(I) = K_eff,0·(1 + a·(I − 250 nA)/250 nA). The model testbench fits these parameters at every corner from runs of the network alone over temperature, the macro at codes 0, 16 and 31, and the macro at both supply ends, all at 27 C and 1.8 V. `python/gen_constants.py` writes the fitted constants of the three corners to `python/gistral/constants.py`.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| R_unit at 27 C (Ω) | 3728.35 | 4173.77 | 3237.61 |
| R_unit first-order coefficient (ppm/K) | 451.6 | 452.0 | 450.4 |
| R_switch (Ω) | 56.4 | 61.1 | 51.0 |
| K_eff,0 | 11.925 | 11.937 | 11.923 |
| a | 0.0712 | 0.0769 | 0.0644 |
| s (%/V) | 0.167 | 0.160 | 0.174 |

The output noise density is S(f) = white + flicker/f^γ, fitted to the `.noise` spectrum of IOUT1 (`gistral.model.noise_density`). At tt the white floor is 0.598 pA/√Hz, the flicker term 9.99 pA/√Hz at 1 Hz and γ 0.917, and its integral from 0.1 Hz to 10 kHz is within 0.24% of the `.noise` total (model testbench).

A part trimmed at 27 C and 1.8 V and then taken to the corner's own supply and temperature is predicted within 0.02% at tt, 0.71% at ss_cold (0 C) and 0.79% at ff_hot (70 C), against at most 2% (sign-off run, row model_agreement). The errors come from temperature rather than process: at tt the same model is 0.72% low at 0 C and 0.77% high at 70 C (plots), because it holds K_eff constant while the transistors' I·R/T departs slightly from a constant.

## Supply ripple and crosstalk

A 10 mV ripple on VDD moves every output by 0.0126% of 250 nA at 1 kHz at worst, against the macro's own limit of 0.1%. The ripple rises with frequency to 0.95% at 100 kHz and 4.9% at 1 MHz, over the stretch goals of 0.5% and 2% (macro sign-off run, worst corners ff_hot and ss_cold). PG and PC follow the supply closely, V(VDD) − V(PG) moving by only 0.17 to 0.22 mV and V(VDD) − V(PC) by 0.56 to 0.77 mV per 10 mV at 100 kHz and 1 MHz. The rise comes through each output's own capacitance to VDD, about 190 fF of cascode drain junction in the VDD well, overlap and wire (including the VDD shields beside every output trunk), into the next stage's 1 pF. Decoupling PG and PC cannot remove it. If your front end needs better rejection above 10 kHz, filter VDD or add capacitance at the front end's own bias node.

![Output ripple against frequency for 10 mV on VDD](plot_ripple.png)

The ripple plot is an AC run at tt on the three extracted leaves under the schematic top level (plots).

When one output steps from 0.6 V to VDD − 0.4 V in 100 ns with the others held at 0.6 V, the others move by up to 4.7% 0.1 µs after the edge and by at most 0.18% from 1 µs after it, against a stretch goal of 1%. They are back within 0.1% after 6.8 to 8.1 µs, and the net charge coupled into each is under 0.6 fC (macro sign-off run, IOUT1 and then IOUT3 stepped). VDD shield tracks between the output trunks keep the outputs off each other and off the bias trunks; what remains is PC lifted through the stepped output's cascode.

## Placement

The macro is one hard block of 174.17 by 170.36 µm (29,672 µm², figure `gistral.area_um2` of the macro sign-off run). `make lef` writes its LEF abstract with Magic from the GDS, which `signoff` checks. In it VDD and VSS carry USE POWER and USE GROUND, the outputs DIRECTION OUTPUT and USE ANALOG, and the trim pins DIRECTION INPUT. Metal 1 and 2 inside the outline are obstructed, and metal 3 is obstructed except for the supply straps, so route over the macro on metal 4 and above. Every pin lies on the outline:

| Pin | Edge | Layer | Position (µm) | Width (µm) |
|---|---|---|---|---|
| VDD | top, reaching left and right | met3 | y 168.46 to 170.36, full width | 1.9 |
| VSS | bottom, reaching left and right | met3 | y 0 to 1.9, full width | 1.9 |
| IOUT1 | right | met2 | y 161.32 to 161.82 | 0.5 |
| IOUT2 | right | met2 | y 162.72 to 163.22 | 0.5 |
| IOUT3 | right | met2 | y 164.12 to 164.62 | 0.5 |
| IOUT4 | right | met2 | y 165.52 to 166.02 | 0.5 |
| TRIM4 | bottom | met2 | x 3.35 to 3.85 | 0.5 |
| TRIM3 | bottom | met2 | x 10.76 to 11.26 | 0.5 |
| TRIM2 | bottom | met2 | x 18.17 to 18.67 | 0.5 |
| TRIM1 | bottom | met2 | x 25.58 to 26.08 | 0.5 |
| TRIM0 | bottom | met2 | x 37.55 to 38.05 | 0.5 |

Each output trunk runs between two VDD shield tracks up to the right edge. Keep other signals off the right edge beside the outputs, and take each output away on its own track. The macro's internal bias nets keep at least 2 µm inside the outline. `cells/gistral.v` is a blackbox module and `cells/gistral.sym` an xschem symbol, both with the ports in the order of `cells/gistral.spice`.

![gistral layout](gistral_layout.png)

## Limits and open items

Every row of the specification is met in the sign-off run at every corner, including both stretch rows (I·R/T within 2%, and noise under 0.1% of 250 nA), and every row of the macro sign-off run is met except two stretch goals, the supply ripple at 100 kHz (0.95% against 0.5%) and at 1 MHz (4.9% against 2%), which gate nothing. The open items, which `signoff/pending` lists:

- The sign-off command's check that a testbench uses each parameter does not read a brace expression with spaces, so the testbenches write none. This is a fault of the command, not of the macro.
- The sign-off runs no antenna rules. Each trim pin carries an n-diode, and every other pin reaches diffusion (the output cascodes' drains and the supply taps).

The macro sources only. Sinking outputs, a second current range and a wider temperature range are not built.
