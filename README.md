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

`gistral_core` groups the reference core, the trim network and the mirror, which are matched to each other and drawn together (see Drawn core below). The cascode bias and the start-up stay schematic blocks, joined to the core's pins through estimated top-level wire loads in `cells/gistral.spice`. The gate of MN2 has its own net, NG2, which the top cell ties to NG, so that the core's positive loop can be opened at MN2 alone.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.6 to 1.98 V |
| VSS | ground | substrate and every NMOS bulk |
| IOUT1 to IOUT4 | output | 250 nA sourced, node from 0 V to VDD minus 0.4 V |
| TRIM4 to TRIM0 | input | trim code, VDD-domain CMOS levels, must be driven; a 1 shorts its segment |

The default code is 16 (TRIM4 high), and a higher code gives more current. The trim routine `gistral.trim.trim_code` takes the mean of the four outputs at code 16, 1.8 V and 27 C, measured with all four outputs tied together and divided by four, and returns the code.

## Results

Every figure below comes from one `signoff run signoff/gistral.toml` of 2026-12-25 in which `gistral_core` is its extracted layout (capacitance only) and the cascode bias and the start-up are schematic netlists. The sign-off command therefore labels every row "met on the schematic", since two of the three blocks have no layout. Each figure is the worst that the run reports over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 70 C, low).

| Row | Limit | Value | Corner | Netlist |
|---|---|---|---|---|
| function_typical, output mean at code 16 | 242.5 to 257.5 nA | 253.00 nA | tt | extracted core |
| function_corners, smallest output at code 16 | at least 175 nA | 208.23 nA | ss_cold | extracted core |
| trimmed_mean, after one trim at 1.8 V, 27 C | 242.5 to 257.5 nA | 247.34 nA (range 247.34 to 251.97) | ff_hot | extracted core |
| gm_tracking, I·R/T from 0 to 70 C | at most 5% | 0.460% | ff_hot | extracted core |
| gm_tracking_2pct (stretch) | at most 2% | 0.460% | ff_hot | extracted core |
| supply_sensitivity, 1.6 to 1.98 V | at most 2% | 0.076% | ff_hot, 0 C | extracted core |
| compliance, 0 V to VDD − 0.4 V | at most 1% | 0.051% | ff_hot | extracted core |
| matching, 3σ of (IOUT1 − IOUT2)/mean, 50 samples | within ±6% | −2.95% | tt | extracted core |
| startup, t95 after the supply reaches 1.6 V | at most 50 µs | 17.05 µs | ss_cold, 1 µs ramp | extracted core |
| quiescent, supply current less the outputs | at most 2.0 µA | 0.696 µA | tt | extracted core |
| stability, peak gain of the core loop | at most −3 dB | −9.46 dB | ff_hot | extracted core |
| model_agreement | at most 2% | not measured, model not built | | |
| noise (stretch) | under 0.1% | not measured, model not built | | |

The project adds rows of its own, all met in the same run.

| Row | What it holds | Limit | Value |
|---|---|---|---|
| trimmed_mean_mismatch | ten mismatch samples at tt, each trimmed from its tied-output mean | 242.5 to 257.5 nA | 247.61 to 250.97 nA |
| loop_gain_dc | DC gain of the opened loop, so that a testbench that failed to open it would fail | 0.2 to 0.5 | 0.336 (tt) |
| startup_from_low | t95 with PG and PC released from 0 V, supply up | at most 50 µs | 12.70 µs (ff_hot) |
| startup_from_high | t95 with PG and PC released from VDD, supply up | at most 50 µs | 10.55 µs (ff_hot) |
| startup_mismatch | t95 of 20 fixed-seed mismatch samples at tt, both ramps | at most 50 µs | 8.16 µs (1 µs ramp) |
| startup_overshoot | largest single output over its final current at power-up, both ramps | at most 4 | 2.63 (ff_hot, 1 µs ramp) |

At power-up with a 1 µs ramp the largest output peaks at 393 nA at tt, 353 nA at ss_cold and 859 nA at ff_hot, and the mean output spends 0.69 µs above twice its final current at ff_hot and none at the other corners. With the 1 ms ramp the peak is within 2.2% of the final current.

The crossings of the specification's ranges beyond the three corners (for example ss at 1.6 V, 70 C, resistors low) are run by `make crossings`, outside CI, and their figures are in `doc/crossings.md`. On the extracted core every row that applies at every corner is met at all eight crossings. The largest figures there are a t95 of 17.75 µs (ss, 1.6 V, 70 C, low) and a power-up peak of 3.60 times the final current (ff, 1.98 V, 0 C, high).

What is not met or not built yet is listed in `signoff/pending`, which CI prints.

## Schematic against extracted

The schematic figures come from `signoff sim signoff/gistral.toml function trim tracking compliance matching startup startup_states --schematic` of 2026-12-25, with the present design. The supply and loop testbenches probe MN1's and MN2's drains by their extracted names, so they no longer run on the schematic, and their schematic figures are those of the first macro's schematic sign-off run of 2026-12-25, whose core blocks are unchanged. The extracted figures are those of the Results table. A row is explained below when it moved by more than a tenth of its schematic margin to the nearest limit.

| Row | Schematic | Extracted | Moved | A tenth of the margin |
|---|---|---|---|---|
| function_typical | 252.96 nA | 253.00 nA | +0.04 nA | 0.45 nA |
| function_corners | 208.18 nA | 208.23 nA | +0.05 nA | 3.3 nA |
| trimmed_mean | 247.33 nA | 247.34 nA | +0.01 nA | 0.48 nA |
| gm_tracking | 0.447% | 0.460% | +0.013% | 0.46% |
| supply_sensitivity | 0.071% (first macro) | 0.076% | +0.005% | 0.19% |
| compliance | 0.046% | 0.051% | +0.005% | 0.095% |
| matching, largest magnitude of 3σ | 3.28% | 2.95% | −0.33% | 0.27% |
| startup | 12.85 µs | 17.05 µs | +4.20 µs | 3.7 µs |
| quiescent | 0.697 µA | 0.696 µA | −0.001 µA | 0.13 µA |
| stability | −9.47 dB (first macro) | −9.46 dB | +0.01 dB | 0.65 dB |
| trimmed_mean_mismatch, lowest sample | 249.23 nA | 247.61 nA | −1.62 nA | 0.67 nA |
| loop_gain_dc | 0.336 (first macro) | 0.336 | 0 | 0.014 |
| startup_from_low | 12.99 µs | 12.70 µs | −0.29 µs | 3.7 µs |
| startup_from_high | 9.31 µs | 10.55 µs | +1.24 µs | 4.1 µs |
| startup_mismatch | 7.94 µs | 8.16 µs | +0.22 µs | 4.2 µs |
| startup_overshoot | 3.10 | 2.63 | −0.47 | 0.09 |

- matching and trimmed_mean_mismatch: the extracted core has 441 device instances against 40, so the same fixed seeds draw mismatch for other devices, and the samples are other parts. A 3σ taken from 50 samples has a standard error near 10% (1/sqrt(98)), which covers the move of 0.33%. Every trimmed mismatch sample stays within 1% of 250 nA.
- startup and startup_overshoot: most of the extracted capacitance on PG and PC couples to VDD and to the legs' drains (see Budgets), which holds PG and PC up with the supply during the ramp. The surge is smaller, and at ss_cold the start-up has further to pull them. The same capacitance put from PG (478 fF) and PC (412 fF) to VDD in the schematic moved t95 at ss_cold from 12.85 to 16.08 µs and the peak at ff_hot from 3.10 to 2.85, in `signoff sim signoff/gistral.toml startup --schematic --samples 0 --at ramp=1e-6` runs in a scratch clone, which are not kept. Put to VSS instead, the same capacitance gave 8.01 µs and 3.35, so the direction of the coupling, not its size, sets the move.

## Budgets

The plan sets a budget for each figure, inside its limit. The figures are from the same run unless a row says otherwise.

| Figure | Limit | Budget | Extracted core |
|---|---|---|---|
| quiescent at tt | 2.0 µA | 1.0 µA | 0.70 µA |
| trimmed mean | ±3% | ±2.0% | −1.06% (ff_hot) |
| constant-gm tracking | 5% | 2% | 0.46% |
| supply, 1.6 to 1.98 V | 2% | 0.7% | 0.08% |
| compliance, to VDD − 0.4 V | 1% | 0.5% | 0.05% |
| 3σ pair mismatch | 6% | 4.5% | 2.95% |
| start-up | 50 µs | 20 µs | 17.1 µs (ss_cold, 1 µs ramp), 17.8 µs at the crossing ss, 1.6 V, 70 C, low |
| start-up residue into any core node | none stated | 0.5 nA | under 0.5 nA (the bench refuses more) |
| loop gain peak | −3 dB | −9 dB | −9.46 dB |
| extracted capacitance on PG, PC, NG, NC, RT | none stated | 0.3 pF a net | PG 468 fF, PC 402 fF, NG 129 fF, NC 21 fF, RT 97 fF |

PG and PC are over their 0.3 pF budget. The capacitance figures are sums over `build/extracted/gistral_core.spice` as written by `signoff extract signoff/gistral_core.toml gistral_core`. Of PG's 468 fF, 396 fF couples to the sources and drains beside its own gate fingers (VDD and the six leg drains), which is the fringe of 2880 µm of gate width rather than wire, beside the 2160 µm² of gate area that PG drives. The budget was set for the start-up time, which stays at 17.1 µs against its 20 µs budget.

## Drawn core

`layout/gistral_core.py` draws `gistral_core` with klayout.db from the kit's layers, and `make layout` writes `build/layout/gistral_core.gds`. The core is 174.17 by 166.06 µm (28,923 µm², figure `gistral_core.area_um2` of `signoff run signoff/gistral_core.toml`).

![gistral_core layout](doc/gistral_core_layout.png)

The picture is generated from the layout by `doc/layout_picture.py` (`make picture`).

- The PMOS rows sit at the top in one n-well. The unit halves run in the order dummy 1 2 A B 3 4 4 3 B A 2 1 dummy, with the cascode halves in a second row in the same order. Every half is six fingers of W 40 µm, and n-taps sit between all columns, since every p-diffusion must lie within 15 µm of a tap.
- The NMOS array sits at the bottom right. MN1 is the centre of a 3 by 3 array of units with the eight units of MN2 around it and a ring of sixteen dummy units, and the two cascodes sit in a sixth column. Each unit is four fingers of W 10 µm, L 2 µm.
- The trim array sits at the bottom left: 84 res_high_po strips with a dummy strip at each side, the fixed string and every segment split about the array's centre with segment 0 in the middle, and the five switches below the strips beside their pins.
- PG and PC run as straight trunks along the PMOS rows. One channel between the arrays carries RT, NG2, NG and NC.
- Every port is labelled on metal in the top cell. IOUT1 to IOUT4, PC, NG, NG2 and NC end at the right edge, TRIM4 to TRIM0 and VSS at the bottom edge, and VDD along the top.

`signoff run signoff/gistral_core.toml` judges the core alone: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, and its row core_function, which holds the smallest output at 208.23 nA (ss_cold) against at least 175 nA. The command lists core_function as open, because the cascode bias and the start-up have no layout, and `signoff/pending` says so. The test `tests/test_layout.py` counts the strips of the extracted trim network against `python/gistral/trim.py`.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45 and the sky130A PDK under `$PDK_ROOT`. `signoff run` ends with its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the open-items list in `signoff/pending`.

The main commands:

| Command | What it does |
|---|---|
| `make sim` | runs the macro at typical and prints its four output currents and the quiescent current |
| `make layout` | draws the core into `build/layout/gistral_core.gds` |
| `make test` | what CI runs: draws the core, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, extracts the core and runs the pytest tests, which also check the trim netlist's generator and the extracted strip counts |
| `make crossings` | runs every bench once at the crossings of the specification's ranges and writes `doc/crossings.md` (outside CI) |
| `make picture` | draws `doc/gistral_core_layout.png` from the layout |

A whole run of `.ci/run` took 10 min 21 s of wall time on 8 cores, in a clean clone with an empty HOME on 2026-12-25, inside the 30 minutes allowed. Of that, the macro's sign-off spent 508 s on its rows and 64 s on its planted fault, and the core's sign-off under a minute.

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, the drawn grouping `gistral_core.spice`, the top `gistral.spice`, and `gen_trim.py`, which writes `gistral_trim.spice` and the testbenches' copy `gistral_trim_replica.spice` |
| `benches/` | one ngspice testbench a bench of the sign-off configuration, and the trim command bench `trim.py` |
| `python/gistral/` | the trim routine |
| `layout/` | the klayout.db script of the core |
| `crossings/` | the crossings configuration and its report generator |
| `signoff/` | the locked limits, the macro's and the core's configurations, and the open-items list |
| `tests/` | pytest tests, and in `faults/` the patches of the planted faults |
| `doc/` | the design review table, the design notes, the crossings report, and the layout picture with its script |
