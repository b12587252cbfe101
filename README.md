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

`gistral_core` groups the reference core, the trim network and the mirror, which are matched to each other and will be drawn together. The cascode bias and the start-up stay schematic blocks with estimated wire loads. The gate of MN2 has its own net, NG2, which the top cell ties to NG, so that the core's positive loop can be opened at MN2 alone.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.6 to 1.98 V |
| VSS | ground | substrate and every NMOS bulk |
| IOUT1 to IOUT4 | output | 250 nA sourced, node from 0 V to VDD minus 0.4 V |
| TRIM4 to TRIM0 | input | trim code, VDD-domain CMOS levels, must be driven; a 1 shorts its segment |

The default code is 16 (TRIM4 high), and a higher code gives more current. The trim routine `gistral.trim.trim_code` takes the mean of the four outputs at code 16, 1.8 V and 27 C, measured with all four outputs tied together and divided by four, and returns the code.

## Results

Every figure below comes from one `signoff run signoff/gistral.toml` of 2026-12-25 on the schematic netlists (no block is drawn yet), with the worst corner that the run reports. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 70 C, low).

| Row | Limit | Value | Corner | Netlist |
|---|---|---|---|---|
| function_typical, output mean at code 16 | 242.5 to 257.5 nA | 252.96 nA | tt | schematic |
| function_corners, smallest output at code 16 | at least 175 nA | 208.18 nA | ss_cold | schematic |
| trimmed_mean, after one trim at 1.8 V, 27 C | 242.5 to 257.5 nA | 247.33 nA (range 247.33 to 251.90) | ff_hot | schematic |
| gm_tracking, I·R/T from 0 to 70 C | at most 5% | 0.447% | ff_hot | schematic |
| gm_tracking_2pct (stretch) | at most 2% | 0.447% | ff_hot | schematic |
| supply_sensitivity, 1.6 to 1.98 V | at most 2% | 0.071% | ff_hot, 0 C | schematic |
| compliance, 0 V to VDD − 0.4 V | at most 1% | 0.046% | ff_hot | schematic |
| matching, 3σ of (IOUT1 − IOUT2)/mean, 50 samples | within ±6% | 3.28% | tt | schematic |
| startup, t95 after the supply reaches 1.6 V | at most 50 µs | 6.71 µs | ss_cold, 1 µs ramp | schematic |
| quiescent, supply current less the outputs | at most 2.0 µA | 0.697 µA | tt | schematic |
| stability, peak gain of the core loop | at most −3 dB | −9.47 dB | ss_cold | schematic |
| model_agreement | at most 2% | not measured, model not built | | |
| noise (stretch) | under 0.1% | not measured, model not built | | |

The project adds two rows of its own. trimmed_mean_mismatch trims ten mismatch samples at tt from their tied-output mean and holds each trimmed mean in the same window (249.23 to 251.76 nA). loop_gain_dc holds the DC gain of the opened loop between 0.2 and 0.5 (0.336 at tt), so a testbench that failed to open the loop would fail.

What is not met or not built yet is listed in `signoff/pending`, which CI prints.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45 and the sky130A PDK under `$PDK_ROOT`. `signoff run` ends with its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the open-items list in `signoff/pending`.

Two commands do all the set-up:

| Command | What it does |
|---|---|
| `make sim` | runs the macro at typical and prints its four output currents and the quiescent current |
| `make test` | what CI runs: runs `signoff run signoff/gistral.toml`, prints `signoff/pending` and runs the pytest tests, which also check that the committed trim netlist is what its generator writes |

A whole `signoff run` took 87 s of wall time on 8 cores, measured in a CI run of `.ci/run` in a clean clone on 2026-12-25, well inside the 20 minutes allowed.

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, the top `gistral.spice`, and `gen_trim.py`, which writes `gistral_trim.spice` |
| `benches/` | one ngspice testbench a bench of the sign-off configuration, and the trim command bench `trim.py` |
| `python/gistral/` | the trim routine |
| `signoff/` | the locked limits, the configuration and the open-items list |
| `tests/` | pytest tests |
| `doc/` | the design review table and the design notes |
