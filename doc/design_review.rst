Design review
=============

The plan was reviewed before design, and again before the core was drawn, by reading the specification, the plan and the first macro, with hand calculations and no simulation. The tables below list each finding with its failing case, the fix that is now in the design, and the run or test that covers it. Results of the first two tables are from the schematic netlists on 2026-12-25. Results of the second review are from ``signoff run signoff/gistral.toml`` and ``signoff run signoff/gistral_core.toml`` of 2026-12-25 with the core extracted, unless a row names another run. Commands are given from the repository root.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 20 20 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Run or test
     - Result now
   * - R1
     - Without NMOS cascodes, MN2's drain is PG and moves 0.38 V with the supply while MN1's stays at VGS. DIBL alone moves the output 1.2 to 3.2% at tt, 0 and 27 C, code 16, against the 2% row.
     - high
     - NMOS cascodes on MN1 and MN2 from NC, with MN1's diode closed at its cascode's drain.
     - ``signoff sim signoff/gistral.toml supply --corner C --at temp=T`` for every corner at 0, 27 and 70 C, printing MN1's and MN2's drain voltages at 1.6 and 1.98 V; row supply_sensitivity.
     - Largest change 0.071% (ff_hot, 0 C). MN1's drain moves 1.3 to 1.6 mV and MN2's 3.2 to 3.5 mV over the sweep, and MN2 keeps at least 124 mV above RT.
   * - R2
     - A start-up that only injects into NG cannot slew PG, because R degenerates MN2. At ss_cold with a 1 µs ramp t95 comes to 63 to 86 µs.
     - high
     - The start-up senses a replica leg (PMOS on PG under a cascode on PC) and pulls PG down directly, at least 2.5 µA at ss, 0 C, 1.6 V during a fast ramp. It also pulls PC down directly and injects into NG, and releases at 36% of the final current at tt (15 to 75% across the specification's ranges).
     - ``signoff sim signoff/gistral.toml startup --corner C --at ramp=R`` at every corner with both ramps, printing when PG and PC settle within 50 mV; ``startup_states`` from PG and PC at 0 V and at VDD.
     - On the first start-up, t95 at most 6.71 µs (ss_cold, 1 µs ramp); 0 with the 1 ms ramp, since the outputs are within 5% as the supply passes 1.6 V. From forced initial states, t95 was 1.2 to 14.3 µs (worst ff_hot from 0 V). The pull sizes and the release level were changed later for finding S5, and the start-up was rebuilt for finding U6, which gives the present figures.
   * - R3
     - The ideal law UT·ln 8 sizes R(16) near 215 kΩ, which gives about 300 nA at tt, and count ratios alone mispredict the trimmed current by 0.6 to 1.3%.
     - medium
     - R(16) set from a tt operating point of the first-cut core (68 units of 3.73 kΩ), MN1 near inversion coefficient 0.02.
     - ``signoff sim signoff/gistral.toml function --corner tt`` prints V(RT) against UT·ln 8; the trim bench prints I(code)/I(16) against the count ratio at codes 0 and 31 at every corner.
     - V(RT) is 64.1 mV against 53.8 mV (ratio 1.19) at tt. The ratio error is −0.65% at code 0 and +0.77% at code 31 at tt, the same within 0.02% at the other corners. The routine now corrects the count ratio by the fitted K_eff(I), and the model testbench puts the prediction error at codes 0 and 31 at 0.003% to 0.165% over the three corners (``doc/model.md``).
   * - R4
     - A startup bench that takes t95 against its own last sample, accepts a 125 nA floor or ignores a start-up that never releases passes a stuck or slow start.
     - medium
     - The 1.6 V instant is computed as ramp·1.6/vdd, the run goes to 250 µs past it, and the final level is the mean of the last 20 µs, flat within 0.5% of the 20 µs before and at least 175 nA. t95 is the last exit from ±5%. No value is printed while any start-up pull-down or injection carries 0.5 nA or more.
     - ``signoff sim signoff/gistral.toml startup --corner tt --at ramp=R,extra_time=1e-4`` for both ramps. The planted fault fault_circuit, a replica leg a tenth of its size, must fail the row startup_from_low.
     - t95 was 5.2374 µs (1 µs ramp) and 0 (1 ms ramp) both with and without 100 µs more run, on the first start-up. fault_circuit is caught by the faults check of the sign-off run of 2026-12-26 with the rebuilt start-up: at tt and ff_hot ``enable`` stays at 433 and 440 mV, where the bench now requires under 100 mV, so it prints no t95.
   * - R5
     - ``trim_code(0.25)``, ``trim_code(2.5e-7)``, ``trim_code(250000)`` and ``trim_code(True)`` return code 0 or 31, which a tester could burn into a part.
     - medium
     - The routine raises on bool, non-real, non-finite and non-positive values and on any current outside 100 to 600 nA. A plausible current that no code centres returns the nearest code and is reported as a miss.
     - ``tests/test_trim.py``.
     - Every test passes, the four unit slips among them.
   * - R6
     - The noise deck with the output on its nfet diode load would measure the load's flicker noise (about 0.09% of 250 nA) rather than the macro's (about 0.04%).
     - medium
     - The noise deck must hold the output at the load's DC voltage through a 0 V sense source.
     - The model testbench runs ``.noise`` at every corner with IOUT1 held and with IOUT1 on its load, and prints both.
     - 0.028682% held and 0.028681% on the load at tt. The mirror's output resistance is so high that the load's noise current cannot flow through the output, so the two agree. The held figure is the one that the noise row reads.
   * - R7
     - A PMOS unit of W/L 15 reads gm/ID near 18 to 19 /V at 250 nA, well out of weak inversion.
     - medium
     - The unit is W 480 µm, L 0.75 µm (W/L 640, W·L 360 µm²), drawn as two halves.
     - ``signoff sim signoff/gistral.toml function --corner tt`` prints gm/ID of a unit copy at the leg current and at a hundredth of it.
     - 24.4 /V against 29.6 /V, a ratio of 0.83 at tt (0.78 at ss_cold, 0.87 at ff_hot).

Findings on the first macro
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 20 20 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Run or test
     - Result now
   * - C1
     - The trim routine's input was not defined. A part whose IOUT1 sits 2.7% above the mean of four, trimmed from IOUT1 alone, can leave the mean at 241.2 nA, while the trimmed_mean row runs without mismatch and passes either way.
     - medium
     - The routine's argument is the mean of the four outputs at code 16, 1.8 V and 27 C, measured with the four tied together and divided by four. The trim bench measures it so.
     - Row trimmed_mean_mismatch: ``signoff sim signoff/gistral.toml trim --corner tt --samples 10``.
     - All ten trimmed means between 247.61 and 251.62 nA on the extracted core. The population trims each of its 1000 parts from the mean of its four outputs, and all land inside the window.
   * - C2
     - MN1's diode, MN2's gate and leg A's output all join at NG inside the core, so a loop opened at NG only separates casbias and start-up, and the stability row would pass whatever the core's loop gain.
     - medium
     - MN2's gate has its own port NG2 on the core, tied to NG in the top cell. The loop bench opens only NG2 and loads NG with a copy of MN2's gates biased as MN2 is.
     - ``signoff sim signoff/gistral.toml loop --corner C``; rows stability and loop_gain_dc.
     - Peak −9.47 dB at every corner, DC gain 0.336 against 1/(1 + ln 8) = 0.325.
   * - C3
     - Six whole PMOS units in one row cannot share a centroid, so a gradient of 0.15 mV per pitch puts about 2% between the outer outputs, which no DRC, LVS, extraction or mismatch run shows.
     - medium
     - Every PMOS unit and cascode is two half-width instances in the schematic now. The layout will place them in mirrored order 1 2 A B 3 4 4 3 B A 2 1.
     - The layout of ``gistral_core``.
     - The layout places every unit half and cascode half in the mirrored order, with a dummy at each end of both rows. The matching testbench reads 2.95% at 3σ on the extracted core.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 20 20 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Run or test
     - Result now
   * - S1
     - The extracted core is flat, so benches that instantiate ``gistral_trim`` stop on an unknown subcircuit, and the loop bench's probe of ``xcore.xref.n2`` no longer exists.
     - high
     - ``cells/gen_trim.py`` also writes the network as ``gistral_trim_replica``, which the tracking, loop and trim benches use. The loop and supply benches probe MN1's and MN2's drains by their extracted names (``xref_n1``, ``xref_n2``).
     - ``signoff run signoff/gistral.toml`` with the layout key on ``gistral_core``; pytest checks both generated netlists.
     - Tracking 0.460% (ff_hot), loop peak −9.46 dB, trim rows measured at every corner on the extracted core. The model testbench reads R_unit(T) from the replica at every corner (3728, 4174 and 3238 Ω at 27 C for tt, ss_cold and ff_hot).
   * - S2
     - A core configuration that lists ``gistral_core`` alone cannot run its function bench, because casbias and start-up are then undefined.
     - medium
     - ``signoff/gistral_core.toml`` lists the three leaf cells, with the layout key on the core only and ``layout = ""`` on the other two.
     - ``signoff run signoff/gistral_core.toml``, row core_function at every corner.
     - Zero DRC errors in both decks, LVS match, core_function 208.23 nA at worst (ss_cold). The command keeps the row open because casbias and start-up have no layout, which ``signoff/pending`` records.
   * - S3
     - A segment drawn with one strip too few was expected to pass LVS, since LVS merges series resistors.
     - high
     - ``tests/test_layout.py`` walks the extracted trim network and counts the strips of the fixed string and of each segment against ``python/gistral/trim.py``. It fails when the extracted netlist is missing.
     - The strip-count test, and the planted fault fault_layout (segment 2 drawn with three strips) in ``signoff/gistral_core.toml``.
     - 53, 1, 2, 4, 8 and 16 strips, each w 0.69 µm, l 6.8 µm, plus two dummies. fault_layout is caught by LVS, which here compares the merged length of series strips (27.2 µm in the schematic against 20.4 µm drawn).
   * - S4
     - ``model_agreement`` has only an upper bound, so a model that predicts 5% too little passes.
     - medium
     - The model testbench prints the largest magnitude of the error as ``trim_error_pct``, and its sign as ``trim_error_signed_pct``.
     - Row model_agreement at every corner, and the planted fault fault_circuit_model (TRIM2 and TRIM3 crossed between the top level and the core).
     - −0.023% at tt, −0.711% at ss_cold and +0.788% at ff_hot, printed as 0.023, 0.711 and 0.788. The planted fault reads −7.42% at ss_cold and −4.47% at ff_hot, where the model predicts too little, and is caught because the row reads the magnitude. TRIM0 and TRIM1 crossed, the first choice, would not be caught, because two of the three chosen codes set those pins alike and the third moves only one unit of 79 (``doc/notes.md``).
   * - S5
     - At power-up with a 1 µs ramp every output peaked at 25 to 35 times its final current, for 1.1 to 1.4 µs above twice that current.
     - medium
     - The start-up senses with smaller devices (W/L 0.5/2, twelve copies onto enable), so it releases before PG runs past its final level, and pulls PG more gently (W/L 0.42/9) than PC (0.7/8). The startup bench prints peak_na, peak_ratio and over2x_us.
     - Row startup_overshoot, at most 4 at every corner and both ramps.
     - With the start-up rebuilt for finding U6 and the sink in place (sign-off run of 2026-12-26 with the sink, four leaves extracted): peak 1.63, 1.78 and 1.43 times the final current at tt, ss_cold and ff_hot with the 1 µs ramp, at most 1.004 with the 1 ms ramp, and t95 at most 28.48 µs (ss_cold), 25.35 µs before the sink. The sizes named in the fix were those of the first start-up, whose peak on the extracted leaves was 2.90 (tt).
   * - S6
     - No row read ``startup_states``, so a core that stayed off from PG and PC at VDD would have passed.
     - medium
     - Own rows hold t95 from either forced state to at most 50 µs at every corner, and 20 fixed-seed mismatch samples at tt must each start with both ramps.
     - Rows startup_from_low, startup_from_high and startup_mismatch.
     - With the rebuilt start-up and the sink (sign-off run of 2026-12-26 with the sink): 11.46 µs from 0 V (ff_hot) and 26.17 µs from VDD (ss_cold). All 40 mismatch runs start, worst 22.27 µs.
   * - S7
     - The trim routine takes currents that no code can centre, and only a flag says so.
     - low
     - ``gistral-trim IN.csv OUT.csv`` prints every part outside the window and their count, also when none is, and refuses a garbled file with the line named and no output file. The population lists its misses in a generated file.
     - ``tests/test_trim.py`` known answers at the ends of the range, and ``tests/test_tester.py`` on the cases in ``tests/cases/trim_cli/``.
     - With the K_eff correction some code centres 187.8 to 320.3 nA, so the known answers just beyond the range are now 187.5 and 320.5 nA, which return ``inside`` false, while 188 and 319 nA now land inside at codes 31 and 0, as the transistors do (``doc/notes.md``). The command lists both misses of its good case file and counts 2 of 10. The population of 1000 parts has no miss.
   * - S8
     - The model's mismatch formula is for one device and would understate the pair spread by sqrt(2).
     - low
     - The model multiplies by sqrt(2) for a pair (``gistral.model.pair_sigma``).
     - Model testbench at tt beside the matching testbench, and a pytest known answer.
     - At tt gm/ID is 24.75, one leg's σ 0.76% and the pair's 3σ 3.24%, against 2.95% from the matching testbench's 50 samples on the extracted core.

Third review
------------

The third review measured the landed macro (core extracted, casbias and start-up as schematics) at tt, ss_cold and ff_hot with scratch testbenches that are not part of the project. Results below are from ``signoff run signoff/gistral_macro.toml``, ``signoff run signoff/gistral_core.toml`` and ``signoff run signoff/gistral.toml`` of 2026-12-25 with all three leaves drawn and extracted, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 20 20 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Run or test
     - Result now
   * - T1
     - NG left the core on a metal 3 strap along the right boundary, over the pins of NC, PC, IOUT1 and IOUT2, so anything abutted or routed there coupled into MN1's gate.
     - medium
     - NG, PG and PC leave the left end of the PMOS rows on metal 3 risers into the channel, whose tracks end inside the macro. The NMOS cascodes hug their left tap and a VDD shield tops the PMOS trunks, so no bias net comes within 2 µm of the boundary. Only the macro's ports are pins.
     - ``tests/test_macro_layout.py`` traces every net of ``build/layout/gistral.gds`` from its labels and fails on a shape of NG, NG2, PG, PC, NC or RT within 2 µm of the boundary, or on a missing GDS; the macro's DRC and LEF check.
     - No such shape (the test found 15 on the core as first drawn for the macro, ``doc/notes.md``). DRC 0 errors in both decks, LEF check passed.
   * - T2
     - One output stepped from 0.6 to 1.4 V moved the others by 6.2% at 0.1 µs and 1.8% at 1 µs after the edge, through 10.5 fF between neighbouring outputs, outputs beside NG and PG, and the aggressor's cascode coupling onto PC.
     - medium
     - VDD shield tracks between every pair of outputs and between the outputs and the bias trunks, tied to the ring and to every tap column.
     - Stretch row output_crosstalk (``benches/crosstalk.sp``, aggressors IOUT1 then IOUT3, victims held at 0.6 V, 10 ns step).
     - Met: the other outputs move by at most 0.179% (ff_hot) from 1 µs after the edge, against the goal of 1%, and by 4.32 to 4.69% 0.1 µs after it.
   * - T3
     - A 10 mV supply ripple moved the outputs by 0.011% at 1 kHz, 0.83% at 100 kHz and 4.3% at 1 MHz.
     - low
     - The in-band rejection is held by a row, and the rest is printed and stated in the datasheet.
     - Own row supply_ripple_1k and stretch rows supply_ripple_100k and supply_ripple_1meg (``benches/ripple.sp``).
     - supply_ripple_1k met at 0.0126% (ss_cold) against 0.1%. The stretch rows miss: 0.945% at 100 kHz (ff_hot) against 0.5% and 4.86% at 1 MHz (ss_cold) against 2%. The datasheet states all three.
   * - T4
     - VSS was one small metal 2 patch, VDD a metal 1 ring, PG stopped short of the right edge, and there was no LEF.
     - medium
     - VDD and VSS are metal 3 straps 1.9 µm wide along the top and bottom edges, each reaching the left and right edges. Every pin is on the boundary, on metal 2 or 3, at least 0.5 µm wide. ``make lef`` writes the LEF with Magic from the GDS.
     - LEF check of the macro configuration; ``tests/test_macro_layout.py`` (pins on the outline, widths, straps to opposite sides).
     - LEF check passed (size, pins on their own nets' metal, all metal under a pin or an obstruction); the pin tests pass.
   * - T5
     - A quarter of the core's box was empty, in an L above the trim array and left of the PMOS rows.
     - low
     - Casbias sits in the corner left of the PMOS rows and the start-up in the strip above the trim array, both inside the core's outline.
     - Goal ``gistral.area_um2`` of the macro configuration.
     - Before the sink, 29,672 µm² (174.17 by 170.36 µm), 749 µm² over the core's earlier 28,923 µm², since the PMOS rows grew by 4.3 µm for the shield tracks. Casbias (1,221.9 µm²) and the start-up (3,141.3 µm²) sit inside the core's outline, and that part of the macro keeps its size with the sink (finding T15). The target of at most 28,923 µm² is missed by 749 µm² without the sink's strip, and ``signoff/pending`` lists it.
   * - T6
     - Each trim pin drove 6 µm² of switch gate through metal alone, and the sign-off runs no antenna rules.
     - low
     - An n-diode (``sky130_fd_pr__diode_pw2nd_05v5``, 0.8 by 0.8 µm) from each trim pin to VSS beside its switch, in the netlist and the layout.
     - LVS of the core and of the macro.
     - Both match with the five diodes. The sign-off still runs no antenna rules, which its DRC notes.
   * - T7
     - Undriven trim pins and a code change while running were not described.
     - low
     - The datasheet states both: undriven pins settle at code 0 (203.5 nA at tt), and a change of code while running disturbs the outputs for several microseconds, so the code is set before the outputs are in use.
     - The third review's own run of undriven pins. No testbench of the project runs a change of code.
     - Stated in the datasheet's Pins section. The third review's code-step figures are withdrawn: in an extracted run of the whole macro with buffer-driven trim pins, the outputs overshoot the new level and settle after more than 4.6 µs at tt and ss_cold.
   * - T8
     - The documents gave 441 extracted devices where the core held 402.
     - low
     - The count is corrected. With the five antenna diodes the extracted core now holds 407 devices (168 pfet, 148 nfet, 86 res_high_po, 5 diodes).
     - Counting the netlist of ``signoff extract signoff/gistral_core.toml gistral_core`` by model name.
     - 407, as ``doc/layout.md`` and ``doc/notes.md`` now say.
   * - T9
     - Decoupling PG and PC cannot remove the ripple at high frequency, which comes through each output's own capacitance to VDD.
     - high
     - No decoupling is drawn. The row at 1 kHz gates, and the 100 kHz and 1 MHz rows are stretch rows with V(VDD) − V(PG) and V(VDD) − V(PC) printed beside them.
     - Rows supply_ripple_1k, supply_ripple_100k and supply_ripple_1meg.
     - As T3. V(VDD) − V(PG) moves by 0.17 to 0.22 mV and V(VDD) − V(PC) by 0.56 to 0.77 mV per 10 mV at 100 kHz and 1 MHz, so the bias nets already follow the supply and the ripple comes through the outputs' own capacitance.
   * - T10
     - A crosstalk row read at the edge would measure the edge, and the benches stepped at 200 ns.
     - medium
     - The crosstalk bench keeps the 100 ns edge, simulates with a time step of 10 ns at most, and reads the move from 1 µs after the edge, with the move 0.1 µs after it, the settling time to 0.1% and the coupled charge printed apart.
     - Stretch row output_crosstalk.
     - Settling back within 0.1% takes 6.76 to 8.13 µs, and the net charge into a victim is 0.36 to 0.56 fC, printed beside the row.
   * - T11
     - Extended rows with ``at = {temp = ...}`` keep each corner's resistors and never run the worst start-up cases.
     - high
     - ``signoff/gistral_extended.toml`` includes the locked corners ss at 1.6 V and ff at 1.98 V, each at −40 C with resistors high and at 125 C with resistors low, and holds its own ``ext_*`` rows there on the same extracted leaves. The two hardest of them were added to ``make crossings`` too.
     - ``signoff run signoff/gistral_extended.toml``; ``make crossings``.
     - SIGNOFF PASS (run of 2026-12-26 with the sink): start-up t95 at most 32.25 µs, power-up peak at most 2.44, forced-high peak 2.08, brown-out recovery at most 32.94 µs and peak 2.70, restart 25.17 µs and 2.45, function 176.21 nA, tracking 1.53%, supply 0.102%, compliance 0.076%, quiescent 1.572 µA, model 0.345%, and for the sinks function 176.44 nA, compliance 0.567% and start-up 38.55 µs.
   * - T12
     - Once the start-up is drawn, a fault that patches only its netlist no longer reaches the simulation.
     - high
     - fault_circuit patches ``layout/gistral_startup.py`` and ``cells/gistral_startup.spice`` together and rebuilds with ``make layout``.
     - Faults check of ``signoff/gistral.toml``, caught by startup_from_low.
     - Caught: with the replica leg a tenth of its width in layout and netlist, startup_from_low gives no t95 from the low state at tt and ff_hot, where the start-up stays partly on.
   * - T13
     - The macro's LVS would fail on the estimated wire capacitors in ``cells/gistral.spice``.
     - high
     - ``cells/gistral.spice`` joins the leaves with instances only. The rows that the top-level wiring can move (start-up, ripple, crosstalk) also run on the whole extracted macro.
     - LVS of the macro configuration; ``fault_macro_layout`` (PC left unconnected between casbias and the core in ``layout/gistral.py``) caught by it.
     - The macro's LVS matches. fault_macro_layout is caught by it (52 nets in the layout against 51, PC split).
   * - T14
     - The plan's CI time was low for the added configurations and rows.
     - medium
     - The macro configuration runs only the rows that its wiring can move, and the rest stay on the leaf configuration.
     - ``.ci/run`` on a clean clone with an empty HOME.
     - Green in 26 min 29 s on 8 cores (clean clone of commit 916b85b, empty HOME, CI=true, 2026-12-26), against 30 minutes, with the extended configuration and the sink added: the four configurations end SIGNOFF PASS and the 138 pytest tests pass. It was 15 min 15 s before the sink (commit c7f7a72), and the next steps must save time in mismatch samples and slow ramps to stay inside 30 minutes.
   * - T15
     - The sink does not fit in the area that this step leaves.
     - medium
     - The sink is a leaf of its own, ``layout/gistral_sink.py``, in a strip above the core that spans the macro's width, and the rest of the macro keeps its 174.17 by 170.36 µm. The macro's new area is recorded with the sink's share.
     - Area figures ``gistral.area_um2`` of ``signoff run signoff/gistral_macro.toml`` and ``gistral_sink.area_um2`` of ``signoff run signoff/gistral_core.toml``, 2026-12-26.
     - The macro is 174.17 by 218.31 µm, 38,023 µm², of which the sink's strip with its gap and the top strap takes 8,351 µm² (174.17 by 47.95 µm). The leaf itself is 170.67 by 45.65 µm, 7,791 µm², against the plan's 4,800 µm² before dummies, because it also holds five half-cascode pairs, two-finger dummies at both ends of every row, the reference leg's dummies, the output and shield trunks and tap columns. The rest of the macro is unchanged. The repair for a chip's flow (U9, U10) later added a 4.77 µm strip on the right for the outputs' fan-out and rounded both sides up to whole sites, 178.94 by 220.32 µm, 39,424 µm². ``signoff/pending`` keeps the older area target of 28,923 µm², missed by the rest of the macro alone.

Fourth review
-------------

The fourth review ran the drawn macro as an integrator would, on scratch testbenches that are not part of the project, placed it in a small wrapper through the kit's stock OpenROAD flow, and reviewed the plan's second current range by reading and on scratch copies of the schematic. Results below are from ``signoff run`` of ``signoff/gistral.toml``, ``signoff/gistral_extended.toml`` and ``signoff/gistral_macro.toml`` of 2026-12-26 on the three extracted leaves, unless a row names another run. The integration run is ``signoff run signoff/gistral_integration.toml`` of 2026-12-26, which places and routes the repaired macro in its sky130hd wrapper through the stock OpenROAD flow.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 20 20 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Run or test
     - Result now
   * - U1
     - The range ratio with the halves of the trim network in parallel is 4.200, not 4, and the model's K_eff law mispredicts it.
     - high
     - Open: comes with the second current range (three of one MN2 unit's fingers switched off in range 1, and a fitted range ratio in the model).
     - None yet; listed in ``signoff/pending`` as current_range.
     - Open.
   * - U2
     - The planned range fault (the series link's gate polarity) would not be caught by a floor row.
     - high
     - Open: comes with the second current range (HB's parallel link left unconnected instead).
     - None yet; listed in ``signoff/pending`` as current_range.
     - Open.
   * - U3
     - A plain pull-down on RANGE has no sizing window between holding an undriven pin low and drawing under 10 nA when it is driven high.
     - high
     - Open: comes with the second current range (a keeper and a weak pull-down).
     - None yet; listed in ``signoff/pending`` as current_range.
     - Open.
   * - U4
     - A slow RANGE edge ties RT to VSS through all three links while the inverter sits mid-rail.
     - medium
     - Open: comes with the second current range (a range-switch row with 10 ns and 10 µs edges).
     - None yet; listed in ``signoff/pending`` as current_range.
     - Open.
   * - U5
     - The response to a 100 mV supply step is not characterised.
     - low
     - Open: a stretch row of the macro configuration comes with the second current range.
     - None yet; listed in ``signoff/pending`` as current_range.
     - Open.
   * - U6
     - The start-up has the thinnest margin of the macro: a power-up peak of 3.92 at a crossing, one overshoot after a late release, and a release at a sixteenth of the final current in a 1 µA range.
     - medium
     - The start-up is rebuilt around current-limited pulls (design notes, "Start-up: restarts that the first start-up did not bound" and the entries after it). Its PG pull follows the core's own PTAT-over-R current, 1.6 to 2.9 times the final leg current at every corner, so every peak is bounded whatever the range, and it lets go only once the replica and the core's NMOS side both conduct.
     - Rows startup_overshoot, startup_from_high_peak, brownout_peak and restart_peak; ``ext_*`` start-up rows; ``make crossings``; range-1 start-up rows come with the second current range.
     - Power-up peak at most 1.78 (ss_cold) and 2.44 over the extended corners; the largest peak of any restart 2.16 (tt, brown-out) and 2.70 over the extended corners (sign-off runs of 2026-12-26 with the sink). At the ten crossings of ``make crossings`` (2026-12-26, four extracted leaves) the largest peak is 2.70 and the slowest t95 of the sources 36.44 µs (sf, 1.6 V, 0 C, resistors high). With every leaf as a schematic the 1 ms ramp at 125 C, resistors low peaks at 14.57 (ss, 1.6 V) and 14.96 (ff, 1.98 V), which the extracted leaves do not show (1.013 and 1.034); that case is open in ``signoff/pending``.
   * - U7
     - The macro's supplies are only on met3, which the platform's macro power grid (met4 to met5) never reaches.
     - high
     - VDD and VSS also run as three met4 straps each over the macro's whole height, 2.0 µm wide, tied by via3 arrays to the met3 straps (VDD at the top edge and over the core, VSS at the bottom edge), and are pins on met4 as well as on met3. Over the circuits the straps shield.
     - Row integration_supply of ``signoff/gistral_integration.toml`` (``check_power_grid`` on VDD and VSS after the platform's own power-grid script); ``tests/test_macro_layout.py`` (met4 straps spanning the macro on met4 tracks); LVS of ``signoff/gistral_macro.toml``.
     - 0 unconnected supply pins, SIGNOFF PASS (integration run of 2026-12-26). On copies of the LEF with both supplies on met3 only the flow stopped at the power grid (PDN-0233), and with VSS alone on met3 ``check_power_grid`` reported PSM-0039 for ``u_gistral/VSS`` (design notes).
   * - U8
     - With no Liberty for the macro the resizer buffers the analog outputs.
     - high
     - ``cells/gistral.lib``, a hand-written Liberty stub with the pins' directions, the trim pins' capacitance from the extracted macro, VDD and VSS as power and ground pins and no arcs on the outputs, and ``doc/integration.tcl``, which marks the output nets dont-touch and assigns them the routing rule. The wrapper buffers only its inputs (``BUFFER_PORTS_ARGS = -inputs``). The datasheet's integration section names all three.
     - Row integration_output_cells (cells other than the macro on its output nets).
     - 0 cells on the output nets, SIGNOFF PASS (integration run of 2026-12-26). Without the snippet and with the flow's default port buffering the same testbench counted 8 (scratch run of ``integration/run.sh``).
   * - U9
     - The output pins force side-by-side analog routes.
     - medium
     - The eight outputs are 0.5 µm met3 pins on the right edge, on met3 tracks four apart (2.72 µm), fanned out from their met2 trunks by met3 jogs in a strip of their own. The datasheet gives the routing rule, one free track beside every output on every layer, and the snippet applies it as a non-default rule.
     - Rows integration_drc and integration_output_adjacency (longest stretch of two outputs on adjacent tracks, stretch); ``tests/test_macro_layout.py`` (outputs at least four tracks apart).
     - 0 DRC violations and 0 µm on adjacent tracks, with the rule applied (integration run of 2026-12-26). The global router disabled the rule on three outputs to ease congestion (GRT-0273), and detailed route still kept every output a free track away.
   * - U10
     - Pins sit off the routing grid and the size off the site grid.
     - low
     - Every signal pin is centred on its edge's track (trim pins on met2 tracks 7, 23, 40, 56 and 82, outputs on met3 tracks), the met4 straps on met4 tracks, and the macro is 389 sites by 81 rows, 178.94 by 220.32 µm. The wrapper places the macro with its origin on the grid and keeps ``place_macro`` from moving it silently.
     - Rows integration_pins_on_track and integration_mpl_0002; ``tests/test_macro_layout.py`` (pins on their edge's layer and track, size in whole sites).
     - 0 pins off their track and no MPL-0002 warning (integration run of 2026-12-26). With the trim pins shifted 0.1 µm on a copy of the LEF the testbench counted 5 pins off their track.
   * - U11
     - The LEF abstract leaves 39 small pieces of metal outside its pins and obstructions, and the sign-off's LEF check passes it.
     - low
     - ``layout/gistral_lef.py`` writes the abstract from the GDS: Magic's pin statements are kept, and each metal's obstruction is the whole outline less the pins and their spacing, with every shape of the metal added back, clipped to the outline, with no NOWIREEXTENSIONATPIN line. The sign-off check's miss is a ``tool:`` row, signoff_lef_coverage.
     - ``tests/test_lef.py``: every shape of li1 and met1 to met5 of the GDS under a PIN or OBS of the LEF, every rectangle inside SIZE, SIZE equal to the outline, no obsolete statement, and a failure when either file is missing.
     - Passes on the repaired macro. On Magic's own abstract of the same GDS it fails, with 5 met2 and 16 met3 pieces outside (design notes).
   * - U12
     - ``make sim``, the README's main command, fails in a fresh clone with only make's error, because nothing has drawn the layouts that its rows simulate.
     - medium
     - ``make sim`` draws the layouts first and prints the log with a reason when the run fails or prints no currents, and ``.ci/run`` runs it before ``make test``.
     - ``.ci/run`` on a clean clone.
     - Printed the four output and four sink currents, 253.03 nA and 253.22 nA each, in the clean clone of commit 9775aac (CI run of 2026-12-26).
   * - U13
     - A short outage to 0 V with a 1 µs return peaked at 6.18 times the final current at tt.
     - high
     - The start-up is rebuilt so that every restart is bounded (see U6), and a brown-out testbench judges dips to 0, 0.6, 1.0 and 1.3 V held 10 µs and 300 µs at every corner and at the extended corners.
     - Rows brownout_recovery, brownout_peak and brownout_shift; ext_brownout_recovery and ext_brownout_peak.
     - Recovery at most 29.40 µs (ss_cold, 0 V for 300 µs), peak at most 2.16 (tt, 0 V for 300 µs), shift 0.000% at every dip; over the extended corners 32.94 µs and 2.70 (sign-off runs of 2026-12-26 with the sink).
   * - U14
     - The forced-high start-up reached 486 times its final current at tt, which no row read.
     - medium
     - The startup_states testbench prints the peak after each release, and own rows hold the release from VDD to at most 4.
     - Rows startup_from_high_peak and ext_startup_from_high_peak.
     - 1.67 (ss_cold) and 2.18 over the extended corners.

Fifth review
------------

The fifth review read the plan's power-down and per-output enables and ran scratch copies of the extracted leaves with the power-down switches, the start-up's clamp and an in-leg enable switch added. Only its first finding is answered by this macro, through the start-up's restart input; the others come with the power-down.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 20 20 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Run or test
     - Result now
   * - V1
     - The restart after a power-down peaked at 7 to 9.5 times the final current, because ``enable`` rose slowly through its pull-up stack and its pulls then carried PG past its final level.
     - high
     - The start-up keeps one input, HOLD, that clamps both pull nodes and cuts both pull-ups at the foot of their stacks, so the stacks stay charged and lift their nodes at once on release, and the bounded pulls of U6 restart the core. The pd_release row comes with the power-down.
     - Rows restart and restart_peak (``benches/restart.sp``, the power-down emulated by testbench transistors on PG, PC, NG and NC), and ext_restart and ext_restart_peak.
     - t95 at most 24.41 µs and peak at most 1.71 (ss_cold); 25.17 µs and 2.45 over the extended corners (sign-off runs of 2026-12-26 with the sink).
   * - V2
     - Enabling one output pair moves the others by 5.5% through the unit's gate-drain charge onto PG.
     - high
     - Open: comes with the power-down and enables.
     - None yet; listed in ``signoff/pending`` as power_down.
     - Open.
   * - V3
     - Minimum-length pfets leak nanoamps when off.
     - high
     - Open: comes with the power-down and enables.
     - None yet; listed in ``signoff/pending`` as power_down.
     - Open.
   * - V4
     - The planned power-down fault is caught at one corner only.
     - medium
     - Open: comes with the power-down and enables.
     - None yet; listed in ``signoff/pending`` as power_down.
     - Open.
   * - V5
     - The disabled-output row could read the load's discharge.
     - low
     - Open: comes with the power-down and enables.
     - None yet; listed in ``signoff/pending`` as power_down.
     - Open.
