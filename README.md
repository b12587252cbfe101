# Gistral

Gistral is a trimmed 250 nA bias-distribution hard macro for SKY130. A weak-inversion beta-multiplier core sets a current proportional to absolute temperature over a res_high_po resistance, so the front ends that it biases keep a constant transconductance. A 5-bit trim network sets that resistance once in production, and a weak-inversion PMOS mirror, whose cascodes force the same drain-source voltage on every leg, copies the current to four sourcing outputs. A cascoded NMOS mirror, fed by one more copy of a sourcing leg, gives four sinking outputs. All eight work from 1.6 to 1.98 V and 0 to 70 C.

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
    TRIM4..TRIM0 ─► trim network ─► VSS                    │ NC
                                       PG, PC ┌────────────┴─────────────┐
                                       ──────►│ sink: PMOS leg, NMOS     ├──► ISNK1..ISNK4
                                              │ diode NGS, 4 cascoded    │
                                              │ composites               │
                                              └──────────────────────────┘
```

`gistral_core` groups the reference core, the trim network and the mirror, which are matched to each other and drawn together. The cascode bias `gistral_casbias`, the start-up `gistral_startup` and the sinks `gistral_sink` are drawn as leaves of their own, and `cells/gistral.spice` joins the four with instances only ([layout](doc/layout.md)). The gate of MN2 has its own net, NG2, which the top cell ties to NG, so that the core's positive loop can be opened at MN2 alone.

The start-up leaves the core's zero-current state from any state: power-up, a supply dip, or PG and PC held at either rail. A replica leg, a twentieth of an output leg, feeds a small diode whose copies pull two nodes down against long PMOS pull-ups. While the replica is dark, `enable` pulls PC to VSS and a pull whose source sits on a 200 µm res_high_po strip pulls PG down, so that its current follows the core's own PTAT-over-R current at 1.6 to 2.9 times the final leg current at every corner (design notes). The leg-B diode then clamps PG where its leg carries that pull, which bounds every output. The start-up lets go only once PC is low enough for the cascodes and the core's NMOS side conducts. A high level on its input HOLD clamps both nodes and cuts both pull-ups, for a power-down to restart the core through it later, and the macro ties HOLD to VSS.

The sink copies the sourcing current once more in a reference leg, a PMOS unit and cascode like an output leg, into an NMOS diode (net NGS) of four MN1-sized units, two chains of two in series, each chain under its own small cascode on NC. Every sink is the same composite on NGS under its own cascodes, so the sinks hold the sources' current to 0.08% at code 16 (sink ratio 1.00069 to 1.00084 at the three corners), and the one trim of the sources centres the sinks too.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.6 to 1.98 V |
| VSS | ground | substrate and every NMOS bulk |
| IOUT1 to IOUT4 | output | 250 nA sourced, node from 0 V to VDD minus 0.4 V |
| TRIM4 to TRIM0 | input | trim code, VDD-domain CMOS levels, must be driven; a 1 shorts its segment |
| ISNK1 to ISNK4 | output | 250 nA sunk, node from 0.4 V to VDD |

The macro is 178.94 by 220.32 µm (389 sites by 81 rows of the sky130hd library). Every pin lies on the outline, on its edge's preferred routing layer, centred on a routing track counted from the macro's origin (met2 0.46 µm pitch from 0.23 µm, met3 0.68 µm from 0.34 µm, met4 0.92 µm from 0.46 µm):

| Pin | Edge | Layer | Track | Width (µm) |
|---|---|---|---|---|
| VDD | three straps over the whole height, and the top edge | met4, met3 | met4 tracks 33, 96, 159 | 2.0, 3.91 |
| VSS | three straps over the whole height, and the bottom edge | met4, met3 | met4 tracks 37, 100, 163 | 2.0, 1.9 |
| IOUT1 to IOUT4 | right | met3 | 231, 235, 239, 243 | 0.5 |
| ISNK1 to ISNK4 | right | met3 | 289, 293, 297, 301 | 0.5 |
| TRIM4 to TRIM0 | bottom | met2 | 7, 23, 40, 56, 82 | 0.5 |

The default code is 16 (TRIM4 high), and a higher code gives more current. The trim routine `gistral.trim.trim_code` takes the mean of the four sourcing outputs at code 16, 1.8 V and 27 C, measured with all four tied together and divided by four, and returns the code. On the tester the same routine runs as `gistral-trim IN.csv OUT.csv`. The datasheet, [doc/datasheet.md](doc/datasheet.md), is the integrator's guide: pin use, the trim procedure, the electrical table, the curves, the outline and how to bring the macro into a digital flow.

| View | File |
|---|---|
| GDS | `build/layout/gistral.gds` (`make layout`) |
| LEF abstract | `build/layout/gistral.lef` (`make lef`) |
| Liberty stub | `cells/gistral.lib` |
| OpenROAD snippet, output nets untouched and their routing rule | `doc/integration.tcl` |
| Verilog blackbox | `cells/gistral.v` |
| xschem symbol | `cells/gistral.sym` |
| SPICE | `cells/gistral.spice` |

## Results

Every figure below comes from one `signoff run signoff/gistral.toml` of 2026-12-26 on commit 916b85b, which adds the sink, run by `.ci/run` in a clean clone (a `make signoff` of the same circuits just before that commit gave the same figures to the last digit, and the CI run of commit 9775aac, with the macro repaired for a chip's flow, gave every figure below to the digits shown), in which `gistral_core`, `gistral_casbias`, `gistral_startup` and `gistral_sink` are their extracted layouts (capacitance only) under the schematic top level, and every testbench loads the four sinks with their next stage. Each figure is the worst that the run reports over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 70 C, low).

| Row | Limit | Value | Corner |
|---|---|---|---|
| function_typical, output mean at code 16 | 242.5 to 257.5 nA | 253.03 nA | tt |
| function_corners, smallest output at code 16 | at least 175 nA | 208.25 nA | ss_cold |
| trimmed_mean, after one trim at 1.8 V, 27 C | 242.5 to 257.5 nA | 251.99 nA (range 249.19 to 251.99) | ss_cold |
| gm_tracking, I·R/T from 0 to 70 C | at most 5% | 0.452% | ff_hot |
| gm_tracking_2pct (stretch) | at most 2% | 0.452% | ff_hot |
| supply_sensitivity, 1.6 to 1.98 V | at most 2% | 0.075% | ff_hot, 0 C |
| compliance, 0 V to VDD − 0.4 V | at most 1% | 0.051% | ff_hot |
| matching, 3σ of (IOUT1 − IOUT2)/mean, 50 samples | within ±6% | −3.31% | tt |
| startup, t95 after the supply reaches 1.6 V | at most 50 µs | 28.48 µs | ss_cold, 1 µs ramp |
| quiescent, supply current less the outputs and sinks | at most 2.0 µA | 1.069 µA | tt |
| stability, peak gain of the core loop | at most −3 dB | −9.46 dB | ff_hot |
| model_agreement, trimmed current, model against transistors | at most 2% | 0.180% | ff_hot |
| noise (stretch), 0.1 Hz to 10 kHz, from .noise | under 0.1% of 250 nA | 0.0314% | ff_hot |

The sinks have rows of their own, all met in the same run.

| Row | What it holds | Limit | Value |
|---|---|---|---|
| sink_function | smallest sink at code 16, each corner's own supply and temperature | at least 175 nA | 208.28 nA (ss_cold) |
| sink_trimmed_mean | mean of the four sinks after the one trim of the sources, 27 C, 1.8 V | 242.5 to 257.5 nA | 249.38 to 252.15 nA |
| sink_compliance | change of each sink as its node moves from 0.4 V to VDD | at most 1% | 0.313% (ff_hot) |
| sink_supply | change of each sink from 1.6 to 1.98 V at 0, 27 and 70 C | at most 2% | 0.166% (ff_hot, 0 C) |
| sink_matching | 3σ of (ISNK1 − ISNK2)/mean, 50 samples at tt | within ±6% | 2.32% |
| sink_model_agreement | trimmed sink mean, model against transistors | at most 2% | 0.129% (ff_hot) |
| sink_startup | t95 of the sink mean after the supply reaches 1.6 V, both ramps | at most 50 µs | 33.22 µs (ss_cold, 1 µs ramp) |
| sink_startup_overshoot | largest single sink over its final mean at power-up, both ramps | at most 4 | 1.004 (ss_cold, 1 ms ramp) |

The project adds rows of its own for the start-up and the trim, also met in the same run.

| Row | What it holds | Limit | Value |
|---|---|---|---|
| trimmed_mean_mismatch | ten mismatch samples at tt, each trimmed from its tied-output mean | 242.5 to 257.5 nA | 247.87 to 251.84 nA |
| loop_gain_dc | DC gain of the opened loop, so that a testbench that failed to open it would fail | 0.2 to 0.5 | 0.336 (every corner) |
| startup_from_low | t95 with PG and PC released from 0 V, supply up | at most 50 µs | 11.46 µs (ff_hot) |
| startup_from_high | t95 with PG and PC released from VDD, supply up | at most 50 µs | 26.17 µs (ss_cold) |
| startup_from_high_peak | largest single output over its final current after that release | at most 4 | 1.61 (ss_cold) |
| startup_mismatch | t95 of 20 fixed-seed mismatch samples at tt, both ramps | at most 50 µs | 22.27 µs (sample 10, 1 µs ramp) |
| startup_overshoot | largest single output over its final current at power-up, both ramps | at most 4 | 1.78 (ss_cold, 1 µs ramp) |
| brownout_recovery | time from the supply's return until the output mean stays within 5% of its level before a dip to 0, 0.6, 1.0 or 1.3 V held 10 µs or 300 µs, 1 µs edges | at most 50 µs | 29.40 µs (ss_cold, 0 V for 300 µs) |
| brownout_peak | largest single output after the dip begins over the mean before it, the same dips | at most 4 | 2.16 (tt, 0 V for 300 µs) |
| brownout_shift | settled mean after the dip against the mean before it | within ±0.5% | 0.000% (every dip) |
| restart | t95 after the fall of a power-down emulated by testbench transistors, through the start-up's restart input | at most 50 µs | 24.41 µs (ss_cold) |
| restart_peak | largest single output after that fall over its final current | at most 4 | 1.71 (ss_cold) |
| trim_constants | largest change of a fitted model constant from the committed `python/gistral/constants.py` | at most 0.01% | 0.0004% (ff_hot) |

The sink's reference leg is a seventh PMOS leg on PG and PC, which the start-up's limited PG pull must also move, so every start-up time is 1.5 to 3.2 µs longer than before the sink (startup 25.35 µs and restart 22.95 µs in the sign-off run of the tree of commit 5d0bb8b, design notes). The brown-out shift reads 0.000% because `meas` keeps about seven digits.

The extended range, −40 to 125 C, is judged by `signoff run signoff/gistral_extended.toml` on the same extracted leaves at four corners of its own: ss at 1.6 V and ff at 1.98 V, each at −40 C with resistors high and at 125 C with resistors low. Its run in the same CI run met every row.

| Row | Limit | Value |
|---|---|---|
| ext_function, smallest output at code 16 | at least 150 nA | 176.21 nA (ff, −40 C) |
| ext_sink_function, smallest sink at code 16 | at least 150 nA | 176.44 nA (ff, −40 C) |
| ext_tracking, I·R/T from −40 to 125 C | at most 5% | 1.53% (ss, 125 C) |
| ext_supply, 1.6 to 1.98 V at −40, 27 and 125 C | at most 2% | 0.102% (ff, −40 C) |
| ext_compliance | at most 1% | 0.076% (ff, −40 C) |
| ext_sink_compliance, 0.4 V to VDD | at most 1% | 0.567% (ff, −40 C) |
| ext_quiescent, each corner's own supply and temperature | at most 2.0 µA | 1.572 µA (ff, 125 C) |
| ext_startup, both ramps | at most 50 µs | 32.25 µs (ss, −40 C, 1 µs ramp) |
| ext_sink_startup, both ramps | at most 50 µs | 38.55 µs (ss, −40 C, 1 µs ramp) |
| ext_startup_peak, both ramps | at most 4 | 2.44 (ff, −40 C, 1 µs ramp) |
| ext_startup_from_high_peak | at most 4 | 2.08 (ff, −40 C) |
| ext_brownout_recovery, every dip and length | at most 50 µs | 32.94 µs (ss, −40 C, 0 V for 300 µs) |
| ext_brownout_peak, every dip and length | at most 4 | 2.70 (ff, −40 C, 0 V for 10 µs) |
| ext_restart | at most 50 µs | 25.17 µs (ss, −40 C) |
| ext_restart_peak | at most 4 | 2.45 (ff, −40 C) |
| ext_model_agreement | at most 2% | 0.345% (ss, 125 C) |

The macro's integration in a digital flow is judged by `signoff run signoff/gistral_integration.toml`, which places and routes it in a small sky130hd wrapper with a 5-bit trim register through the stock OpenROAD flow, with the platform's own power-grid script, the Liberty stub and the snippet. Its run of 2026-12-26 ended SIGNOFF PASS with every figure at 0: detailed-route DRC violations, antenna violations, unconnected macro supply pins (`check_power_grid`) and signal pins, cells inserted on the output nets, pins off their track and MPL-0002 warnings, and 0 µm of two outputs on adjacent tracks ([layout](doc/layout.md)).

The crossings of the specification's ranges beyond the three corners (for example ss at 1.6 V, 70 C, resistors low), and the two ends of the extended range where the start-up is hardest, are run by `make crossings`, outside CI, and their figures are in [doc/crossings.md](doc/crossings.md). In its run of 2026-12-26 on the four extracted leaves, with the sink, every row that applies at every corner is met at all ten. The largest figures there are all at sf, 1.6 V, 0 C, resistors high: a t95 of 36.44 µs at power-up, 34.99 µs from PG and PC at VDD, 36.25 µs after a dip, 34.34 µs after a restart and 41.00 µs for the sink mean at power-up. The largest peak is 2.70 times the level before a dip at ff, 1.98 V, −40 C, resistors high, and the largest sink change from 0.4 V to VDD 0.567% at the same crossing. The start-up rows (startup, startup_states, brownout and restart) were run again at the ten crossings on the leaves of the macro repaired for a chip's flow (`signoff sim crossings/gistral.toml startup startup_states brownout restart`, 2026-12-26) and met every row with the same worst figures. The same crossings with every leaf as a schematic (`make crossings CROSSING_NETLIST=--schematic`, same day) meet every row that runs there except the 1 ms ramp at ss, 1.6 V, 125 C, resistors low, which peaks at 14.57 times the final current and the largest sink at 5.16 times its final mean, against 1.013 on the extracted leaves (14.96 and 5.48 at ff, 1.98 V, 125 C in the extended configuration's schematic run, against 1.034 extracted). PG winds down through MN2's leakage while PC still holds the cascodes off; the design notes give the cause and the fix that was not tried, and `signoff/pending` lists it.

What is not met or not built yet is listed in `signoff/pending`, which CI prints. The longer analyses are in `doc/`: [the schematic against the extracted leaves, the budgets and the planted faults](doc/verification.md), [the model, the trim routine and the population](doc/model.md), [the drawn macro and its views](doc/layout.md), the [design review](doc/design_review.rst), the [design notes](doc/notes.md) and the [crossings](doc/crossings.md).

## Tools and commands

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45, Magic (for the LEF's pin statements), KLayout's Python module, xschem (for the symbol test), OpenROAD, Yosys and the OpenROAD flow scripts under `$FLOW_HOME` (default `/opt/orfs/flow`, for the integration testbench), and the sky130A PDK under `$PDK_ROOT`. `signoff run` ends with its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the open-items list in `signoff/pending`.

The two commands that you run first:

| Command | What it does |
|---|---|
| `make sim` | draws the leaves, runs the macro at typical on their extracted layouts and prints its four output currents, its four sink currents and the quiescent current, or the log with the reason when the run fails |
| `make test` | what CI runs: draws the macro and writes its LEF, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, trims the model population, extracts the leaves and runs the pytest tests, which also check the macro's edges, pins, tracks, LEF abstract and views, the trim netlist's generator, the extracted strip counts, the tester command on its cases and the committed misses file |

The others:

| Command | What it does |
|---|---|
| `make layout` | draws every leaf into `build/layout/` and the whole macro into `build/layout/gistral.gds` |
| `make lef` | writes the macro's LEF abstract `build/layout/gistral.lef` from its GDS, with Magic's pin statements |
| `make integration` | places and routes the macro in its sky130hd wrapper through the stock OpenROAD flow in `build/integration` and prints the integration figures |
| `make constants` | runs the model testbench at tt, ss_cold and ff_hot and writes `python/gistral/constants.py` |
| `make population` | trims the model population and writes `doc/trim_misses.csv` |
| `make plots` | draws the datasheet's plots from the extracted leaves and the model at tt (needs matplotlib, which CI does not install) |
| `make crossings` | runs every bench once at the crossings of the specification's ranges and at the two hardest ends of the extended range, and writes `doc/crossings.md` (outside CI) |
| `make picture` | draws `doc/gistral_core_layout.png` and `doc/gistral_layout.png` from the layouts |

CI runs `.ci/run`, which installs what it uses and calls `make sim` and then `make test`, and must finish within 30 minutes. A whole run took 64 min 50 s of wall time on 8 cores, in a clean clone of commit 9775aac with an empty HOME and CI=true on 2026-12-26, which is over that bound (`signoff/pending`, ci_time). The later clean-clone run of commit 75db6f5, the same circuits on the same day, took 45 min 37 s, still over it. `make sim` printed 253.03 nA for each output and 253.22 nA for each sink. Of the rest, `signoff run signoff/gistral.toml` spent 1596 s on its rows and 237 s on its four planted faults, `signoff run signoff/gistral_extended.toml` 1677 s on its rows, the integration configuration 80 s on its rows (57 s for the flow), the macro configuration 157 s and the leaf configuration 27 s on theirs, and the 152 pytest tests 9.3 s. The same circuits ran through CI in 26 min 29 s in the clean clone of commit 916b85b, with 643 s on the rows of `signoff/gistral.toml`, and every testbench run now takes about 2.5 times as long on this machine: the CI run of commit a3e42d7 on the same day, whose circuits are those of 916b85b, took the same time for each run of the start-up, function and compliance testbenches as the run of 9775aac.

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, the drawn grouping `gistral_core.spice`, the sinks `gistral_sink.spice`, the top `gistral.spice`, its Verilog blackbox `gistral.v`, xschem symbol `gistral.sym` and Liberty stub `gistral.lib`, and `gen_trim.py`, which writes `gistral_trim.spice` and the testbenches' copy `gistral_trim_replica.spice` |
| `benches/` | one ngspice testbench a bench of the sign-off configurations, the next stages of the sources and sinks in `next_stage.spice`, the command testbenches `trim.py` and `model.py`, and their shared `macro.py` |
| `python/gistral/` | the trim network's counts, the model, its fitted constants, the trim routine, the tester command and the population; `python/gen_constants.py` writes the constants |
| `layout/` | the klayout.db scripts of the core, casbias, the start-up, the sink and the macro, their shared helpers `draw.py`, the Magic script of the LEF's pin statements and the LEF writer `gistral_lef.py` |
| `integration/` | the sky130hd wrapper with its trim register, its flow configuration, placement and constraints, and the integration testbench `run.sh` with its figure scripts |
| `crossings/` | the crossings configuration and its report generator |
| `signoff/` | the locked limits, the configurations of the rows (`gistral.toml`), the extended range (`gistral_extended.toml`), the leaves (`gistral_core.toml`), the whole drawn macro (`gistral_macro.toml`) and its integration in a digital flow (`gistral_integration.toml`), and the open-items list |
| `tests/` | pytest tests, the tester command's cases in `cases/`, and in `faults/` the patches of the planted faults |
| `doc/` | the datasheet with its plots and their scripts in `plots/`, the OpenROAD snippet `integration.tcl`, the verification, model and layout pages, the design review table, the design notes, the crossings report, the population's misses file, and the layout pictures with their script |
