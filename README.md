# Gistral

Gistral is a trimmed 250 nA bias-distribution hard macro for SKY130. A weak-inversion beta-multiplier core sets a current proportional to absolute temperature over a res_high_po resistance, so the front ends that it biases keep a constant transconductance. A 5-bit trim network sets that resistance once in production, and a weak-inversion PMOS mirror, whose cascodes force the same drain-source voltage on every leg, copies the current to four sourcing outputs from 1.6 to 1.98 V and 0 to 70 C.

## Block diagram

```
 VDD ─────┬────────────────┬───────────────────────────┬─────────────┐
          │                │ PG                        │ PG, PC      │
    ┌─────┴────┐ NG  ┌─────┴────────────────┐    ┌─────┴──────────┐  │
    │ startup  ├────►│ refcore              ├PG─►│ mirror, 4 legs ├──► IOUT1..IOUT4
    │          ├─PG─►│ MN1 1x, MN2 8x (NG2) │    └────────────────┘  │
    │          ├─PC─►│ NMOS cascodes on NC  │◄PC,NC─┐                │
    └──────────┘     │ PMOS legs A and B    │       │ ┌──────────┐   │
                     └──┬───────────────────┘       └─┤ casbias  ├◄──┘
                        │ RT                          └────┬─────┘
    TRIM4..TRIM0 ─► trim network ─► VSS                    NG, PG
```

`gistral_core` groups the reference core, the trim network and the mirror, which are matched to each other and drawn together. The cascode bias `gistral_casbias` and the start-up `gistral_startup` are drawn as leaves of their own, and `cells/gistral.spice` joins the three with instances only (see Drawn macro below). The gate of MN2 has its own net, NG2, which the top cell ties to NG, so that the core's positive loop can be opened at MN2 alone.

The start-up leaves the core's zero-current state from any state: power-up, a supply dip, or PG and PC held at either rail. A replica leg, a twentieth of an output leg, feeds a small diode whose copies pull two nodes down against long PMOS pull-ups. While the replica is dark, `enable` pulls PC to VSS and the PG node pulls PG down through a pull whose source sits on a 200 µm res_high_po strip, so that its current follows the core's own PTAT-over-R current at 1.6 to 2.9 times the final leg current at every corner (DC runs of the schematic start-up alone, design notes). The leg-B diode then clamps PG where its leg carries that pull, which bounds every output. A detector lets the PG pull act only once PC is low enough for the cascodes to conduct, the copies return through a device on NG so that the start-up lets go only once the core's NMOS side conducts, and the PG pull fades before PC's. A high level on the start-up's input HOLD clamps both nodes and cuts both pull-ups, for a power-down to restart the core through it later. The macro ties HOLD to VSS. The leaf holds 142 extracted devices (97 nfet and 25 pfet fingers, and 20 strips of the resistor, `make extract` of 2026-12-26), and its two pull-ups raised the quiescent current at tt from 0.699 to 0.816 µA (sign-off runs of 2026-12-25 and 2026-12-26).

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.6 to 1.98 V |
| VSS | ground | substrate and every NMOS bulk |
| IOUT1 to IOUT4 | output | 250 nA sourced, node from 0 V to VDD minus 0.4 V |
| TRIM4 to TRIM0 | input | trim code, VDD-domain CMOS levels, must be driven; a 1 shorts its segment |

The default code is 16 (TRIM4 high), and a higher code gives more current. The trim routine `gistral.trim.trim_code` takes the mean of the four outputs at code 16, 1.8 V and 27 C, measured with all four outputs tied together and divided by four, and returns the code. On the tester the same routine runs as `gistral-trim IN.csv OUT.csv`. The datasheet, `doc/datasheet.md`, is the integrator's guide: pin use, the trim procedure, the electrical table and the curves.

## Results

Every figure below comes from one `signoff run signoff/gistral.toml` of 2026-12-26 (the tree of commit 5d0bb8b), in which `gistral_core`, `gistral_casbias` and `gistral_startup` are their extracted layouts (capacitance only) under the schematic top level. Each figure is the worst that the run reports over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 70 C, low).

| Row | Limit | Value | Corner | Netlist |
|---|---|---|---|---|
| function_typical, output mean at code 16 | 242.5 to 257.5 nA | 253.03 nA | tt | extracted leaves |
| function_corners, smallest output at code 16 | at least 175 nA | 208.25 nA | ss_cold | extracted leaves |
| trimmed_mean, after one trim at 1.8 V, 27 C | 242.5 to 257.5 nA | 251.99 nA (range 249.19 to 251.99) | ss_cold | extracted leaves |
| gm_tracking, I·R/T from 0 to 70 C | at most 5% | 0.452% | ff_hot | extracted leaves |
| gm_tracking_2pct (stretch) | at most 2% | 0.452% | ff_hot | extracted leaves |
| supply_sensitivity, 1.6 to 1.98 V | at most 2% | 0.075% | ff_hot, 0 C | extracted leaves |
| compliance, 0 V to VDD − 0.4 V | at most 1% | 0.051% | ff_hot | extracted leaves |
| matching, 3σ of (IOUT1 − IOUT2)/mean, 50 samples | within ±6% | −3.31% | tt | extracted leaves |
| startup, t95 after the supply reaches 1.6 V | at most 50 µs | 25.35 µs | ss_cold, 1 µs ramp | extracted leaves |
| quiescent, supply current less the outputs | at most 2.0 µA | 0.816 µA | tt | extracted leaves |
| stability, peak gain of the core loop | at most −3 dB | −9.46 dB | ff_hot | extracted leaves |
| model_agreement, trimmed current, model against transistors | at most 2% | 0.180% | ff_hot | model and extracted leaves |
| noise (stretch), 0.1 Hz to 10 kHz, from .noise | under 0.1% of 250 nA | 0.0314% | ff_hot | extracted leaves |

The project adds rows of its own, all met in the same run.

| Row | What it holds | Limit | Value |
|---|---|---|---|
| trimmed_mean_mismatch | ten mismatch samples at tt, each trimmed from its tied-output mean | 242.5 to 257.5 nA | 247.87 to 251.84 nA |
| loop_gain_dc | DC gain of the opened loop, so that a testbench that failed to open it would fail | 0.2 to 0.5 | 0.336 (every corner) |
| startup_from_low | t95 with PG and PC released from 0 V, supply up | at most 50 µs | 10.69 µs (ff_hot) |
| startup_from_high | t95 with PG and PC released from VDD, supply up | at most 50 µs | 23.04 µs (ss_cold) |
| startup_from_high_peak | largest single output over its final current after that release | at most 4 | 1.67 (ss_cold) |
| startup_mismatch | t95 of 20 fixed-seed mismatch samples at tt, both ramps | at most 50 µs | 19.85 µs (sample 10, 1 µs ramp) |
| startup_overshoot | largest single output over its final current at power-up, both ramps | at most 4 | 1.78 (ss_cold, 1 µs ramp) |
| brownout_recovery | time from the supply's return until the output mean stays within 5% of its level before a dip to 0, 0.6, 1.0 or 1.3 V held 10 µs or 300 µs, 1 µs edges | at most 50 µs | 26.20 µs (ss_cold, 0 V for 300 µs) |
| brownout_peak | largest single output after the dip begins over the mean before it, the same dips | at most 4 | 2.10 (tt, 1.0 V for 10 µs) |
| brownout_shift | settled mean after the dip against the mean before it | within ±0.5% | 0.000% (every dip) |
| restart | t95 after the fall of a power-down emulated by testbench transistors, through the start-up's restart input | at most 50 µs | 22.95 µs (ss_cold) |
| restart_peak | largest single output after that fall over its final current | at most 4 | 1.74 (ss_cold) |
| trim_constants | largest change of a fitted model constant from the committed `python/gistral/constants.py` | at most 0.01% | 0.0004% (ss_cold) |

Part of each brown-out peak is the outputs' own capacitance to VDD during the 1 µs return, as at power-up, rather than the start-up: in the runs of the brown-out plot (extracted leaves, tt, `make plots` of 2026-12-26) the dip to 0 V peaks at 1.85 times the mean within the return edge itself, while the dip to 0.6 V peaks at 1.30 times 11 µs after it, as the core restarts. The brown-out shift reads 0.000% because `meas` keeps about seven digits.

The extended range, −40 to 125 C, is judged by `signoff run signoff/gistral_extended.toml` on the same extracted leaves at four corners of its own: ss at 1.6 V and ff at 1.98 V, each at −40 C with resistors high and at 125 C with resistors low. Its run of 2026-12-26 (the same tree) met every row.

| Row | Limit | Value |
|---|---|---|
| ext_function, smallest output at code 16 | at least 150 nA | 176.21 nA (ff, −40 C) |
| ext_tracking, I·R/T from −40 to 125 C | at most 5% | 1.53% (ss, 125 C) |
| ext_supply, 1.6 to 1.98 V at −40, 27 and 125 C | at most 2% | 0.102% (ff, −40 C) |
| ext_compliance | at most 1% | 0.076% (ff, −40 C) |
| ext_quiescent, each corner's own supply and temperature | at most 2.0 µA | 1.203 µA (ff, 125 C) |
| ext_startup, both ramps | at most 50 µs | 28.35 µs (ss, −40 C, 1 µs ramp) |
| ext_startup_peak, both ramps | at most 4 | 2.44 (ff, −40 C, 1 µs ramp) |
| ext_startup_from_high_peak | at most 4 | 2.18 (ff, −40 C) |
| ext_brownout_recovery, every dip and length | at most 50 µs | 29.13 µs (ss, −40 C, 0 V for 300 µs) |
| ext_brownout_peak, every dip and length | at most 4 | 2.74 (ff, −40 C, 1.0 V for 300 µs) |
| ext_restart | at most 50 µs | 26.06 µs (ss, −40 C) |
| ext_restart_peak | at most 4 | 2.48 (ff, −40 C) |
| ext_model_agreement | at most 2% | 0.345% (ss, 125 C) |

The crossings of the specification's ranges beyond the three corners (for example ss at 1.6 V, 70 C, resistors low), and the two ends of the extended range where the start-up is hardest, are run by `make crossings`, outside CI, and their figures are in `doc/crossings.md`. In its run of 2026-12-26 on the three extracted leaves every row that applies at every corner is met at all ten. The largest figures there are a t95 of 32.39 µs at power-up, 30.92 µs from PG and PC at VDD, 32.24 µs after a dip and 30.68 µs after a restart, all at sf, 1.6 V, 0 C, resistors high, and a peak of 2.74 times the level before a dip at ff, 1.98 V, −40 C, resistors high. The same crossings with every leaf as a schematic (`make crossings CROSSING_NETLIST=--schematic`, same day) meet every row that runs there except one: the 1 ms ramp at ss, 1.6 V, 125 C, resistors low peaks at 14.1 times the final current, against 1.004 on the extracted leaves (13.8 against 1.004 at ff, 1.98 V, 125 C in the extended configuration's schematic run). PG winds down through MN2's leakage while PC still holds the cascodes off; the design notes give the cause and the fix that was not tried, and `signoff/pending` lists it.

What is not met or not built yet is listed in `signoff/pending`, which CI prints.

## Schematic against extracted

The schematic figures of the function, start-up, brown-out, restart and model rows come from `signoff sim signoff/gistral.toml startup startup_states brownout restart --schematic` and `signoff sim signoff/gistral.toml function model --schematic` of 2026-12-26, with the present circuits. The trim, tracking, compliance and matching rows, whose circuits did not change, keep the schematic figures of the runs of 2026-12-25: both trim rows were run before the trim routine got its K_eff correction, so they show the count-ratio routine on either netlist, and their extracted figures come from the sign-off run of commit 86c3e57, in which only the core was extracted. The supply and loop testbenches probe MN1's and MN2's drains by their extracted names, so they no longer run on the schematic, and their schematic figures are those of the first macro's schematic sign-off run of 2026-12-25, whose core blocks are unchanged. The other extracted figures are those of the Results table, with all three leaves extracted. A row is explained below when it moved by more than a tenth of its schematic margin to the nearest limit.

| Row | Schematic | Extracted | Moved | A tenth of the margin |
|---|---|---|---|---|
| function_typical | 252.97 nA | 253.03 nA | +0.06 nA | 0.45 nA |
| function_corners | 208.18 nA | 208.25 nA | +0.07 nA | 3.3 nA |
| trimmed_mean | 247.33 nA | 247.34 nA (commit 86c3e57) | +0.01 nA | 0.48 nA |
| gm_tracking | 0.447% | 0.452% | +0.005% | 0.46% |
| supply_sensitivity | 0.071% (first macro) | 0.075% | +0.004% | 0.19% |
| compliance | 0.046% | 0.051% | +0.005% | 0.095% |
| matching, largest magnitude of 3σ | 3.28% | 3.31% | +0.03% | 0.27% |
| startup | 18.92 µs | 25.35 µs | +6.43 µs | 3.1 µs |
| quiescent | 0.815 µA | 0.816 µA | +0.001 µA | 0.12 µA |
| stability | −9.47 dB (first macro) | −9.46 dB | +0.01 dB | 0.65 dB |
| trimmed_mean_mismatch, lowest sample | 249.23 nA | 247.61 nA (commit 86c3e57) | −1.62 nA | 0.67 nA |
| loop_gain_dc | 0.336 (first macro) | 0.336 | 0 | 0.014 |
| startup_from_low | 9.05 µs | 10.69 µs | +1.64 µs | 4.1 µs |
| startup_from_high | 17.69 µs | 23.04 µs | +5.35 µs | 3.2 µs |
| startup_from_high_peak | 1.77 | 1.67 | −0.10 | 0.22 |
| startup_mismatch | 17.42 µs | 19.85 µs | +2.43 µs | 3.3 µs |
| startup_overshoot | 1.83 | 1.78 | −0.05 | 0.22 |
| brownout_recovery | 25.67 µs | 26.20 µs | +0.53 µs | 2.4 µs |
| brownout_peak | 2.09 | 2.10 | +0.01 | 0.19 |
| brownout_shift | 0.000% | 0.000% | 0 | 0.05% |
| restart | 15.52 µs | 22.95 µs | +7.43 µs | 3.4 µs |
| restart_peak | 1.86 | 1.74 | −0.12 | 0.21 |
| model_agreement | 0.561% | 0.180% | −0.381% | 0.14% |
| noise | 0.03137% | 0.03139% | +0.00002% | 0.0069% |
| trim_constants | 63.2% (misses) | 0.0004% | −63.2% | none, the schematic misses |

- startup, startup_from_high and restart: all three wait on the same phase, in which the PG pull, limited to 1.6 to 2.9 times the final leg current, brings PG down from VDD before any leg conducts. The extracted core holds about 0.5 pF more on PG and PC than the schematic (see Budgets), which the limited pulls take longer to move. Scratch decks with the core and casbias extracted and the start-up still a schematic gave 24.82 µs for startup and 22.13 µs for startup_from_high at ss_cold, so the core's extraction accounts for most of each move and the start-up's own layout for the last 0.5 to 0.9 µs. The restart testbench was not run that way.
- model_agreement: each run fits the model afresh at its corner, and K_eff's temperature term, fitted at −40 and 125 C, is read at 70 C at ff_hot, where its fit on the two netlists differs. Both stay far inside 2%. No run separated the terms.
- trim_constants: the committed constants are fitted on the extracted leaves, so the schematic is held against another netlist's fit. K_eff's temperature coefficients describe a residual of about 2% over the extended range, and they differ by 38 to 63% between the netlists (at ss_cold b is −289 against −464 ppm/K and c 6.77 against 4.15 ppm/K²); the supply slope s differs by about 7%, as before. The row guards the netlist that sign-off simulates, which is the extracted one.
The extended configuration's rows, on the schematic from `signoff sim signoff/gistral_extended.toml function tracking compliance startup startup_states brownout restart model --schematic` of 2026-12-26 and extracted from its sign-off run of the same day. The supply testbench probes extracted names, so ext_supply has no schematic figure.

| Row | Schematic | Extracted | Moved | A tenth of the margin |
|---|---|---|---|---|
| ext_function | 176.17 nA | 176.21 nA | +0.04 nA | 2.6 nA |
| ext_tracking | 2.57% (ff, −40 C) | 1.53% (ss, 125 C) | −1.04% | 0.24% |
| ext_compliance | 0.067% | 0.076% | +0.009% | 0.093% |
| ext_quiescent | 1.213 µA | 1.203 µA | −0.010 µA | 0.079 µA |
| ext_startup | 24.00 µs | 28.35 µs | +4.35 µs | 2.6 µs |
| ext_startup_peak | 14.15 (misses) | 2.44 | −11.71 | none, the schematic misses |
| ext_startup_from_high_peak | 2.16 | 2.18 | +0.02 | 0.18 |
| ext_brownout_recovery | 27.34 µs | 29.13 µs | +1.79 µs | 2.3 µs |
| ext_brownout_peak | 2.73 | 2.74 | +0.01 | 0.13 |
| ext_restart | 18.57 µs | 26.06 µs | +7.49 µs | 3.1 µs |
| ext_restart_peak | 2.67 | 2.48 | −0.19 | 0.13 |
| ext_model_agreement | 0.672% | 0.345% | −0.327% | 0.13% |

- ext_tracking: at ff, 1.98 V, −40 C, resistors high the schematic core and casbias carry 281.4 nA at 125 C against 276.5 nA extracted, 1.8% more, while the two agree within 0.02% at −40 and 27 C. The extracted deck rerun with the start-up replaced by its schematic gave 276.5 nA again, so the move comes from the core's and casbias's netlists at 125 C, not from the start-up. No run separated it further.
- ext_startup_peak: with every leaf a schematic, the 1 ms ramp at 125 C winds PG down before the start-up acts and peaks at 14.15 (ss, 1.6 V) and 13.80 (ff, 1.98 V) times the final current. The extracted leaves give 1.0045 and 1.0040 there. This case is open in `signoff/pending` (design notes, "Start-up: PG wound down on a slow ramp at 125 C, schematic leaves only").
- ext_startup and ext_restart: the same limited PG pull as in startup and restart above, against the extracted core's larger PG and PC capacitance.
- ext_restart_peak: lower on the extracted leaves at ff, 1.98 V, −40 C, where PG is also slewed more slowly. No run separated the causes.
- ext_model_agreement: as for model_agreement above, K_eff's temperature term is fitted afresh on each netlist, and the worst case is at 125 C on both.

- trimmed_mean_mismatch: the extracted core of commit 86c3e57 held 402 device instances against 40 in the schematic, so the same fixed seeds draw mismatch for other devices, and the samples are other parts. Every trimmed mismatch sample stays within 1% of 250 nA, on either netlist.

## Model and trim routine

The Python package `python/gistral/` holds the model, the trim routine and its tester command. The model (`model.py`) computes

I(T, VDD, code) = (kT/q)·ln(K_eff(I)·θ(T))/R(T, code)·(1 + s·(VDD − 1.8 V))

with R(T, code) = R_unit(T)·(53 + 31 − code) + R_switch, K_eff(I) = K_eff,0·(1 + a·(I − 250 nA)/250 nA) and θ(T) = 1 + b·(T − 27 C) + c·(T − 27 C)². R_unit(T) is a quadratic about 27 C. The model testbench `benches/model.py` runs at each corner of the sign-off runs and fits every parameter from block runs: the trim network replica alone from −43 to 127 C, the macro at codes 0, 16 and 31 at 27 C and 1.8 V, the macro at 1.6 and 1.98 V, and the macro at code 16 and 1.8 V at −40 and 125 C for b and c. θ(T) is 1 at 27 C, so the trim routine, which works at 27 C, does not see it. It then trims the transistor macro as a tester does, from the tied outputs at code 16, 27 C and 1.8 V, takes the trimmed part to the corner's own supply and temperature, and prints the largest magnitude of the model's error against the mean of the four outputs as `trim_error_pct`, together with its sign. Nothing is kept between runs.

| Corner | Code | Transistors | Model | Error |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 15 | 249.191 nA | 249.133 nA | −0.023% |
| ss_cold, 1.6 V, 0 C | 23 | 232.888 nA | 232.724 nA | −0.071% |
| ff_hot, 1.98 V, 70 C | 5 | 279.344 nA | 279.847 nA | +0.180% |
| ss, 1.6 V, −40 C, resistors high | 23 | 203.694 nA | 203.539 nA | −0.076% |
| ss, 1.6 V, 125 C, resistors low | 2 | 315.272 nA | 314.184 nA | −0.345% |
| ff, 1.98 V, −40 C, resistors high | 24 | 200.564 nA | 200.302 nA | −0.131% |
| ff, 1.98 V, 125 C, resistors low | 5 | 317.368 nA | 316.361 nA | −0.317% |

The first three rows are from the sign-off run, the last four from `signoff run signoff/gistral_extended.toml` of the same day (row ext_model_agreement). Without θ(T) the model was about 2.1% low at −40 C (model testbench on the schematic leaves), because the transistors' I·R/T departs slightly from a constant over the wider range (row ext_tracking, 1.53% at most); with it the largest error is 0.35%.

The trim routine's prediction from code 16 to another code scales the count ratio R(16)/R(code) by ln K_eff(I(code))/ln K_eff(I(16)), with K_eff,0 and a taken from the constants that `python/gen_constants.py` fits from model testbench runs at tt, ss_cold and ff_hot and writes to `python/gistral/constants.py` (`make constants`). Only the tt constants enter the routine. At every corner the model testbench also compares the constants that it fits with the committed ones, and the own row trim_constants fails when any has moved by more than 0.01%, so a change of the circuit cannot leave them stale. In the sign-off run the model testbench prints the prediction error at codes 0, 16 and 31 against the mean of the four separate outputs at 27 C and 1.8 V, from the tied mean at code 16, with and without the correction (extracted leaves).

| Code | tt, count ratio | tt, corrected | ss_cold, count ratio | ss_cold, corrected | ff_hot, count ratio | ff_hot, corrected |
|---|---|---|---|---|---|---|
| 0 | +0.649% | +0.079% | +0.630% | +0.119% | +0.672% | +0.019% |
| 16 | 0.000% | 0.000% | 0.000% | 0.000% | 0.000% | 0.000% |
| 31 | −0.762% | +0.069% | −0.743% | +0.003% | −0.785% | +0.165% |

At code 16 the prediction is the tied mean itself, which agrees with the separate outputs to 2·10⁻⁶ %. At the chosen code the trim testbench now predicts within 0.026% at every corner, where the count ratio alone was off by 0.52% at ff_hot and 0.31% at ss_cold (sign-off run of commit 86c3e57). The correction also widens the currents that some code can centre, from 189.0 to 318.1 nA at code 16 to 187.8 to 320.3 nA.

The model's output mismatch is (gm/ID)·A_VT/sqrt(W·L) for one leg, with A_VT 5.86 mV·µm, W·L 360 µm² and gm/ID from a run of one leg at its own current, and sqrt(2) times that for a pair of outputs. At tt it gives gm/ID 24.45 and a 3σ pair mismatch of 3.20%, against 3.31% from the matching testbench's 50 samples on the extracted leaves. The noise estimate holds IOUT1 at its load's DC voltage through a 0 V source read by a current-controlled source and integrates the `.noise` output from 0.1 Hz to 10 kHz with the default SPARSE solver: 71.7 pA rms at tt (0.029% of 250 nA), of whose power 13% comes from the res_high_po network and 32% is flicker noise. With IOUT1 on its load instead the figure is the same to 0.0001%, since the mirror's output resistance keeps the load's noise out of the output current. The model's density S(f) = white + flicker/f^γ is fitted to the held spectrum, which gives 0.598 pA/√Hz white, 9.99 pA/√Hz at 1 Hz and γ = 0.917 at tt, and its integral over the band is 0.24% above the `.noise` total.

On the tester, `gistral-trim IN.csv OUT.csv` (or `python -m gistral.trim IN.csv OUT.csv`) reads the columns `part,current_na`, writes `part,code,predicted_na,inside`, and prints every part outside the window with their count. A garbled file stops it with the line named, exit code 2 and no output file. Its cases are in `tests/cases/trim_cli/`.

`python -m gistral.population` (`make population`) draws 1000 parts with a fixed seed. The kit's ss and ff corners are taken as 3σ of a process spread, MOS and resistor apart, and each part adds the core pair's and core mirror's threshold mismatch, each resistor strip's mismatch and each output leg's. Every part is trimmed from the mean of its four outputs tied together. All 1000 parts land inside 242.5 to 257.5 nA, at 247.69 to 252.26 nA, from 219.46 to 301.14 nA at code 16 (`make population` of 2026-12-26, constants of the sign-off run). The misses file `doc/trim_misses.csv`, generated by the same command, lists none. CI runs the population and checks the committed file against it.

## Planted faults

Each planted fault is a patch under `tests/faults/` that `signoff run` applies to a copy of the project, and each must turn a passing item into a failing one.

| Fault | Slip | Caught by | In the sign-off runs |
|---|---|---|---|
| fault_circuit | the start-up's replica leg a tenth of its width, in its layout script and netlist together, rebuilt with `make layout` | row startup_from_low | no t95 from the low state at tt and ff_hot, where `enable` stays at 433 and 440 mV at the end, so the start-up never lets go (sign-off run of 2026-12-26) |
| fault_circuit_model | TRIM2 and TRIM3 crossed between the top level and the core | row model_agreement | 6.83% at ss_cold (sign-off run of 2026-12-26) |
| fault_trim_routine | the trim routine's K_eff correction turned upside down | `python3 -m pytest -q tests/test_trim.py` | test_correction_matches_the_transistors fails (2026-12-26) |
| fault_layout (core configuration) | segment 2 drawn with three strips | LVS | segment 2's strip in the layout L 20.4 µm against 27.2 µm in the schematic (2026-12-26) |
| fault_macro_layout (macro configuration) | PC left unconnected between casbias and the core in `layout/gistral.py` | LVS of the macro | 58 nets in the layout against 57, with PC split (2026-12-26) |

## Budgets

The plan sets a budget for each figure, inside its limit. The figures are from the same run unless a row says otherwise.

| Figure | Limit | Budget | Extracted |
|---|---|---|---|
| quiescent at tt | 2.0 µA | 1.0 µA | 0.82 µA |
| trimmed mean | ±3% | ±2.0% | +0.79% (ss_cold) |
| constant-gm tracking | 5% | 2% | 0.452% |
| supply, 1.6 to 1.98 V | 2% | 0.7% | 0.075% |
| compliance, to VDD − 0.4 V | 1% | 0.5% | 0.05% |
| 3σ pair mismatch | 6% | 4.5% | 3.31% |
| start-up | 50 µs | 25 µs | 25.4 µs (ss_cold, 1 µs ramp), 28.4 µs at ss, 1.6 V, −40 C (extended configuration) |
| peak over the final current, power-up and every restart | 4 | 3, goal 2 | 2.10 (tt, brown-out to 1.0 V), 2.74 at ff, 1.98 V, −40 C (extended configuration, brown-out to 1.0 V) |
| start-up residue into any core node | none stated | 0.5 nA | under 0.5 nA up to 70 C (the start-up benches require `enable`, the node released last, under 100 mV at the end, where its pull carries at most 0.48 nA) |
| loop gain peak | −3 dB | −9 dB | −9.46 dB |
| extracted capacitance on PG, PC, NG, NC, RT | none stated | 0.3 pF a net | whole macro: PG 538 fF, PC 464 fF, NG with NG2 283 fF, NC 77 fF, RT 103 fF |

PG and PC are over their 0.3 pF budget, and the start-up time at ss_cold is 0.4 µs over its budget. The capacitance figures are sums over the extracted netlist of the whole macro that `signoff run signoff/gistral_macro.toml` writes (`build/signoff/gistral_macro/netlists/gistral.spice`). The core alone holds PG 494 fF, PC 415 fF, NG 152 fF, NG2 123 fF, NC 44 fF and RT 101 fF (sums over `build/extracted/gistral_core.spice` from `make extract`), and casbias, the start-up (PG 9 fF, PC 14 fF, NG 19 fF with the gate of its NG device, sums over `build/extracted/gistral_startup.spice` from `make extract` of 2026-12-26) and the top-level wiring add the rest. Of the core's 494 fF on PG, 412 fF couples to the sources and drains beside its own gate fingers (VDD and the six leg drains), which is the fringe of 2880 µm of gate width rather than wire, beside the 2160 µm² of gate area that PG drives. The capacitance budget was set for the start-up time. The start-up's PG pull is limited to 1.6 to 2.9 times the final leg current, so it bounds every peak but slews the extracted PG and PC more slowly than the schematic's (see Schematic against extracted), and t95 at ss_cold is 25.4 µs against a 25 µs budget and a 50 µs limit. Every peak, at power-up, after a dip and after a restart, stays under the budget of 3 on the extracted leaves at the three corners, the ten crossings and the extended corners (2.74 at most). The slowest start at the crossings, 32.39 µs at sf, 1.6 V, 0 C, resistors high, is over the 25 µs budget and under the 50 µs limit.

## Drawn macro

`layout/gistral.py` places the three drawn leaves and wires them, and `make layout` writes every leaf's GDS and `build/layout/gistral.gds`. Each leaf has its own klayout.db script in `layout/`, and the scripts share the drawing helpers of `layout/draw.py`. The macro is 174.17 by 170.36 µm (29,672 µm², figure `gistral.area_um2` of `signoff run signoff/gistral_macro.toml`), 749 µm² over the core's earlier 28,923 µm², because the PMOS rows grew by 4.3 µm in height, mostly for the VDD shield tracks between and above the output trunks. No bound is set on the area, since the sinks of the next step add to it. Casbias (20.41 by 59.87 µm) and the start-up (93.70 by 33.52 µm) sit inside the core's outline.

![gistral layout](doc/gistral_layout.png)

The picture is generated from the layout by `doc/layout_picture.py` (`make picture`).

- The PMOS rows sit at the top in one n-well. The unit halves run in the order dummy 1 2 A B 3 4 4 3 B A 2 1 dummy, with the cascode halves in a second row in the same order. Every half is six fingers of W 40 µm, and n-taps sit between all columns, since every p-diffusion must lie within 15 µm of a tap. Above the cascodes the output trunks IOUT1 to IOUT4 each run between two VDD shield tracks to the right edge, and NG and PG follow under a last shield.
- The NMOS array sits at the bottom right. MN1 is the centre of a 3 by 3 array of units with the eight units of MN2 around it and a ring of sixteen dummy units, and the two cascodes sit in a sixth column against their left tap. Each unit is four fingers of W 10 µm, L 2 µm.
- The trim array sits at the bottom left: 84 res_high_po strips with a dummy strip at each side, the fixed string and every segment split about the array's centre with segment 0 in the middle, and the five switches below the strips beside their pins, each with an n-diode against antenna charge.
- NG, PG and PC leave the left end of the PMOS rows on metal 3 risers. One channel between the arrays carries RT, NG2, NG, NC, PG and PC, and the top level ties NG2 to NG at the channel's left end.
- Casbias sits left of the PMOS rows, its PMOS devices with the mirror's finger width and lengths and dummy fingers at both ends, and joins PG and PC at the risers and NG and NC in the channel.
- The start-up sits above the trim array. Its replica leg has vertical gates like the mirror's units, and the sense diode sits in the middle of one row of its 64 copies, each W 0.42 µm, with a dummy at each end. The two pull-up stacks are folded three devices to a row, and the degeneration strip is 20 strips of 10 µm. It joins NG, PG and PC in the channel, and its HOLD pin is tied to its VSS strip in the macro.
- VDD and VSS are metal 3 straps 1.9 µm wide along the top and bottom edges, each reaching both sides, and metal 3 rails down the left edge feed the two small leaves.

| Pin | Edge | Layer | Width (µm) |
|---|---|---|---|
| VDD | top, both sides | met3 | 1.9 |
| VSS | bottom, both sides | met3 | 1.9 |
| IOUT1 to IOUT4 | right, at y 161.57, 162.97, 164.37 and 165.77 µm, each between VDD shields | met2 | 0.5 |
| TRIM4 to TRIM0 | bottom, at x 3.60, 11.01, 18.42, 25.83 and 37.80 µm | met2 | 0.5 |

The views for a chip team are built from the same sources:

| View | File | Built by |
|---|---|---|
| GDS | `build/layout/gistral.gds` | `make layout` |
| LEF abstract | `build/layout/gistral.lef` | `make lef`: Magic reads the GDS, gives each pin of the top cell's labels its direction and use, and writes the pins and one obstruction a layer over the rest |
| Verilog blackbox | `cells/gistral.v` | written by hand, ports in the subcircuit's order |
| xschem symbol | `cells/gistral.sym` | written by hand, pins in the subcircuit's order |
| SPICE | `cells/gistral.spice` | written by hand, the three leaves joined by instances |

`tests/test_views.py` places the symbol in a small schematic, netlists it with xschem and compares the pin order with the subcircuit's ports, and reads the Verilog ports the same way. `tests/test_macro_layout.py` traces every net of the macro's GDS from its labels and fails when a shape of NG, NG2, PG, PC, NC or RT lies within 2 µm of the boundary, when a pin is off the outline, under 0.5 µm or not a port, or when VDD or VSS does not reach two opposite sides. The LEF gives every pin its direction and use: VDD and VSS are INOUT with USE POWER and USE GROUND, the outputs OUTPUT with USE ANALOG and the trim pins INPUT with USE SIGNAL, set by `layout/gistral_lef.tcl` before Magic writes the file, which stops when a pin has no label in the GDS.

`signoff run signoff/gistral_core.toml` judges the three leaves on their own: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match for each, and its row core_function (smallest output 208.25 nA at ss_cold against at least 175 nA, on the three extracted leaves; `signoff run signoff/gistral_core.toml` of 2026-12-26). `signoff run signoff/gistral_macro.toml` judges the assembled macro as one cell: DRC, LVS, the LEF check, `macro_function` at every corner, and the rows below on the whole extracted macro. Its LVS catches `fault_macro_layout`. The test `tests/test_layout.py` counts the strips of the extracted trim network against `python/gistral/network.py`. The extracted core holds 407 devices (168 pfet and 148 nfet fingers, dummies included, 86 res_high_po strips and 5 diodes), casbias 16 and the start-up 142.

The macro configuration's rows, from `signoff run signoff/gistral_macro.toml` of 2026-12-26 (the tree of commit 5d0bb8b), on the whole macro extracted as one cell (capacitance only), worst over tt, ss_cold and ff_hot:

| Row | What it holds | Limit | Value | Status |
|---|---|---|---|---|
| macro_function | smallest output at code 16, each corner's own supply and temperature | at least 175 nA | 208.25 nA (ss_cold) | met |
| macro_startup | t95 after the supply ramp, 1 µs and 1 ms ramps | at most 50 µs | 25.56 µs (ss_cold, 1 µs ramp) | met |
| macro_startup_overshoot | largest single output at power-up over its final current | at most 4 | 1.78 (ss_cold, 1 µs ramp) | met |
| supply_ripple_1k | largest output ripple for 10 mV on VDD at 1 kHz, in percent of 250 nA | at most 0.1% | 0.0133% (ss_cold) | met |
| supply_ripple_100k (stretch) | the same at 100 kHz | goal 0.5% | 0.966% (ff_hot) | missed, a stretch goal |
| supply_ripple_1meg (stretch) | the same at 1 MHz | goal 2% | 4.84% (ss_cold) | missed, a stretch goal |
| output_crosstalk (stretch) | largest move of another output from 1 µs after IOUT1, then IOUT3, steps from 0.6 V to VDD − 0.4 V in 100 ns | goal 1% | 0.158% (ff_hot) | met |

Beside the ripple rows the ripple bench prints V(VDD) − V(PG), 0.18 to 0.26 mV, and V(VDD) − V(PC), 0.58 to 0.79 mV, per 10 mV at 100 kHz and 1 MHz. Beside the crosstalk row the bench prints the move 0.1 µs after the edge (4.30 to 4.67%), the time back within 0.1% (6.26 to 8.04 µs) and the net charge coupled into a victim (0.36 to 0.56 fC). The ripple at high frequency comes through each output's own capacitance to VDD, which no decoupling of PG and PC removes (design review, third review, finding T9). The configuration also runs DRC, LVS and the LEF check on the whole macro, and its area goal records 29,672 µm².

## Tools

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45, Magic (for the LEF), xschem (for the symbol test) and the sky130A PDK under `$PDK_ROOT`. `signoff run` ends with its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the open-items list in `signoff/pending`.

The main commands:

| Command | What it does |
|---|---|
| `make sim` | draws the leaves, runs the macro at typical on their extracted layouts and prints its four output currents and the quiescent current, or the log with the reason when the run fails |
| `make layout` | draws every leaf into `build/layout/` and the whole macro into `build/layout/gistral.gds` |
| `make lef` | writes the macro's LEF abstract `build/layout/gistral.lef` with Magic from its GDS |
| `make test` | what CI runs: draws the macro and writes its LEF, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, trims the model population, extracts the leaves and runs the pytest tests, which also check the macro's edges, pins and views, the trim netlist's generator, the extracted strip counts, the tester command on its cases and the committed misses file |
| `make constants` | runs the model testbench at tt, ss_cold and ff_hot and writes `python/gistral/constants.py` |
| `make population` | trims the model population and writes `doc/trim_misses.csv` |
| `make plots` | draws the datasheet's plots from the extracted leaves and the model at tt (needs matplotlib, which CI does not install) |
| `make crossings` | runs every bench once at the crossings of the specification's ranges and at the two hardest ends of the extended range, and writes `doc/crossings.md` (outside CI) |
| `make picture` | draws `doc/gistral_core_layout.png` and `doc/gistral_layout.png` from the layouts |

A whole run of `.ci/run` took 15 min 15 s of wall time on 8 cores, in a clean clone of commit c7f7a72 with an empty HOME and CI=true on 2026-12-26, inside the 30 minutes allowed. `make sim` printed the four output currents (253.03 nA each). Of the rest, `signoff run signoff/gistral.toml` spent 371 s on its rows and 94 s on its three planted faults, `signoff run signoff/gistral_extended.toml` 334 s on its rows, the leaf configuration under a minute and the macro configuration about 1.5 minutes, and the 127 pytest tests 4.9 s.

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, the drawn grouping `gistral_core.spice`, the top `gistral.spice`, its Verilog blackbox `gistral.v` and xschem symbol `gistral.sym`, and `gen_trim.py`, which writes `gistral_trim.spice` and the testbenches' copy `gistral_trim_replica.spice` |
| `benches/` | one ngspice testbench a bench of the sign-off configurations (among them the brown-out `brownout.sp` and the restart through the start-up's input `restart.sp`), the command testbenches `trim.py` and `model.py`, and their shared `macro.py` |
| `python/gistral/` | the trim network's counts, the model, its fitted constants, the trim routine, the tester command and the population; `python/gen_constants.py` writes the constants |
| `layout/` | the klayout.db scripts of the core, casbias, the start-up and the macro, their shared helpers `draw.py`, and the Magic script of the LEF |
| `crossings/` | the crossings configuration and its report generator |
| `signoff/` | the locked limits, the configurations of the rows (`gistral.toml`), the extended range (`gistral_extended.toml`), the leaves (`gistral_core.toml`) and the whole drawn macro (`gistral_macro.toml`), and the open-items list |
| `tests/` | pytest tests, the tester command's cases in `cases/`, and in `faults/` the patches of the planted faults |
| `doc/` | the datasheet with its plots and their scripts in `plots/`, the design review table, the design notes, the crossings report, the population's misses file, and the layout picture with its script |
