# NAVDET

NAVDET is a brown-out and power-on-reset monitor for the 3.3 V ± 5 % I/O rail of a transceiver
chip, in SKY130, untrimmed and without a bandgap: the ΔVBE of a 1:8 pair of substrate PNPs
(pnp_05v5) is both its reference and its decision. A VBE multiplier and a resistor string set a
falling trip of about 2.95 V that holds over temperature, two switched slices of the string give
a flat hysteresis, and a bias-valid flag keeps a starved or unsettled core from reading OK. A
deglitch filter, a level shifter into the 1.62 to 1.98 V domain and a 64-clock counter on kit
cells give an active-low reset, RST_N, that asserts asynchronously and releases 64 clocks after
the rail crosses the rising trip. The circuits are hand-written SPICE on g5v0d10v5 MOS, pnp_05v5
and res_high_po. The counter is SystemVerilog synthesised to sky130_fd_sc_hd. The matched core is
drawn by a klayout.db script. A Python model of the trip, built from the design's equations with
coefficients from block simulations, runs beside the transistors. The datasheet is
doc/datasheet.md and the design notes are doc/design.md.

```
 VDD33 ─┬──────────────────────────┬───────────────────┬────────────────┬───────────────┐
        │ navdet_core (drawn)      │ navdet_cmp        │ navdet_deglitch │ navdet_ls     │ VDD18
        │ 25 PNPs: 1:8 pair, mult. │ tail, mirror,     │ RC + Schmitt    │ 3.3 → 1.8 V,  │ navdet_seq (hd cells)
        │ string R_hys, R3, R4     │ gain, latch ──OKR─► ──OKF───────────► VDD18 clear ──OK18─► sync + 64 ─► RST_N
        │ emitter sources, pair ───┼─► hyst. switches  │                 │ ◄──BV         │  ▲ CLK 10 MHz
        │ navdet_bias: reference, R1, R2, assist, BV ──┼──BV──────────────────────────────┘
 VSS ───┴──────────────────────────────────────────────────────────────────────────────────┘
```

## Results

All figures below come from one `make test` run on a clean clone of commit 2e61ebe (`bash
.ci/run` with an empty HOME: `signoff run signoff/navdet.toml` with `signoff run
signoff/navdet_core.toml` beside it). Every bench simulates Magic's extraction of the drawn
navdet_core (build/gds/navdet_core.gds from layout/navdet_core.py) inside the other blocks on the
schematic (kit devices, junction areas, estimated wire loads). signoff's table calls such figures
"on the schematic" because the other blocks are. Corners: tt 3.3 V 27 C; ss_cold ss 3.135 V
-40 C res/cap high; ff_hot ff 3.465 V 105 C res/cap low, with the trip rows also at -40, 27 and
105 C at each. Limits are the specification's (signoff/navdet.limits.toml and
signoff/navdet_core.limits.toml, byte copies of the locked files).

| figure | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| falling trip at -40 / 27 / 105 C | 2.85 to 3.05 V | 2.921 / 2.958 / 2.944 | 2.920 / 2.952 / 2.935 | 2.923 / 2.965 / 2.954 | met |
| falling trip, 30 fixed-seed mismatch samples (tt, 27 C) | 2.85 to 3.05 V | 2.893 to 3.006 (σ 28.0 mV) | | | met |
| falling trip in the drawn core's own configuration (navdet_core.toml, DRC and LVS clean), -40 / 27 / 105 C | 2.85 to 3.05 V | 2.921 / 2.958 / 2.944 | 2.920 / 2.952 / 2.935 | 2.923 / 2.965 / 2.954 | met (extracted) |
| hysteresis at -40 / 27 / 105 C | 40 to 80 mV | 52.9 / 55.6 / 58.0 | 52.9 / 55.4 / 57.9 | 53.0 / 55.8 / 58.6 | met |
| trip drift, -40 to 105 C (seven temperatures) | ≤ 60 mV (stretch ≤ 30) | 37.8 | | | met; stretch missed |
| comparator offset, σ of 30 samples | ≤ 1.0 mV | 0.87 | | | met |
| ripple 200 mVpp 100 MHz on 3.15 V: lowest RST_N | ≥ 90 % | 99.99 | 99.99 | 99.98 | met |
| the same with the troughs on the part's own trip (own row, F10) | ≥ 90 % | 99.99 | 99.99 | 99.98 | met |
| fall 3.3 → 2.7 V in 1 us: reset asserted (below 10 %) | ≤ 5 us | 1.43 | 1.97 | 1.27 | met |
| 100 us ramp: release after the rising trip, worst clock phase | 6.3 to 6.5 us | 6.75 | 7.02 | 6.73 | **missed** (pending, four attempts) |
| 100 us ramp: lag, rail at the static rising trip → OK18 (design data) | ≤ 85 ns budget | 349 ns | 620 ns | 326 ns | over budget |
| of which the emitters (EP - EN at its static value) | ≤ 30 ns budget | 48 ns | 134 ns | 45 ns | |
| BV high before the rising trip on the ramp | ≥ 1 us budget | 20.1 us | 4.1 us | 36.5 us | |
| 100 us ramp: highest RST_N before release | ≤ 10 % | 0.002 | 0.002 | 0.003 | met |
| quiescent current at 3.3 V, 27 C | ≤ 20 uA | 14.4 (VDD18: 0.97) | | | met |
| bias core settled after a 1 us step | ≤ 5 us | 4.20 | 4.32 | 4.28 | met |
| whole circuit with the counter (func.sequence_ok) | 1 | 1 | 1 | 1 | met (function_typical and function) |
| review cases: deep falls, dip widths, midway plateaus, VDD18 order, BV lows (own rows) | 1 | 1 | 1 | 1 | met |
| cold headroom, rail - V(EP) at the falling trip, -40 C (own row, F4) | ≥ 0.15 V | 0.172 | 0.173 | 0.171 | met |
| OKR chatter at the trips, -40 / 27 / 105 C (own row, F7) | 0 | 0 | 0 | 0 | met |
| trip jitter, an estimate from .noise (no limit) | — | 3.0 mV rms | 2.5 | 3.2 | estimate |
| release jitter on the 100 us ramp, the trip jitter over the ramp's slope (no limit) | — | ~90 ns rms | ~80 | ~95 | estimate |
| model against transistors, falling trip without mismatch (model bench) | ≤ 15 mV | 0.91 | 0.37 | 1.47 | met |
| model's falling trip / transistors' on the same bench | — | 2.9571 / 2.9580 V | 2.9188 / 2.9192 | 2.9532 / 2.9546 | model |
| logic bench: RTL and gate netlist against the reference model | 0 failures | 0 | | | met (one run, no analog corner) |
| reset test from unknown flops in Icarus | 0 unknown | 0 | | | met (one run) |
| routed counter, worst setup / hold slack at ss and ff, 5 % derate | ≥ 0 ns | 77.57 / 0.189 | | | met (one run, four Liberty corners) |
| detailed router violations | 0 | 0 | | | met (one run) |
| routed counter proved equal to the simulated netlist; logic benches on it (own rows) | 1; 0 failures; 0 unknown | 1; 0; 0 | | | met (one run) |

The mismatch run's σ moved from 21.6 to 28.0 mV since the last release of this table because
the bias gained two devices (the sources' flag in BV's power-on delay, failure 61), which
shifts every later device's draw. The model's σ is 26.0 mV at tt.

The model bench (model/bench.py) takes its coefficients from block simulations of the extracted
core at each corner and runs its own transistor trip (doc/design.md, section 11). The records
too long for CI come from `make model-record` (doc/design.md, sections 11 and 12): over 15
temperatures the model's drift is 37.4 / 32.0 / 43.5 mV, and over 1,000 mismatch draws from the
kit's device sigmas its falling trip has a sigma of 26.0 / 27.6 / 27.0 mV (tt / ss_cold /
ff_hot). Drawn term by term, the input pair (17.5 mV at tt) and the comparator's PMOS mirror
(16.2 mV) dominate. Mean error plus 3σ stays inside 2.85 to 3.05 V at tt and ff_hot and misses
the low edge at ss_cold by 14.5 mV, which the transistor mismatch run, at tt only, does not
cover (review rows M1 and R3-3).

The release misses its window because the lag from the rising trip to OK18 is 300 to 700 ns
against the 100 ns that 64 edges leave. `make release-record` gives the same lag on 30 and
300 us ramps (doc/design.md, section 13). A fourth attempt, with more comparator current while
reset is asserted and with source followers ahead of the input pair, was simulated and not
adopted (doc/failures.md 59).

Apart from logic.failures, the logic bench also runs 204 lows on ok, each shorter than the
cells' 1 ns clear delay and ending less than 1 ns before a clock edge. The gate netlist missed
153 of them (narrow_low_misses = 7956 differing samples, none from the RTL). We keep them as a
listed miss because OKR's lows reach OK18 only through the deglitch, which rejects lows of about
200 ns, and BV lows of 5 to 100 ns left OK18 high at every corner (bvlow bench, review rows B1
and L1).

### CI time

Clean-clone CI runs (`bash .ci/run` with an empty HOME, nothing else running); the first three
gave the same figures for every row of the table above:

| run | cores | wall time | CPU-min, the runs' times summed |
|---|---|---|---|
| 2e61ebe | 8 | 24.5 min | 153.6 CPU-min of user time for the whole of .ci/run (its build folder was not kept, so the sum below was not made for it) |
| 5fa9ffd | 8 | 28.7 min | 167.6 |
| fbe256f | 2 (taskset -c 0,1, so `make` picks the two-core order) | 93.5 min | 175.9 |
| 91bf6f2 | 8 | 25.7 min | 149.0 (last run; every row passed but ramp_release, whose figures, like the stretch and estimate rows', were the same; the others were not compared one by one) |

A run's time is taken from its folder under build/signoff/*/spec/*/*/ (from run.sp written to
the last file written; where signoff starts a corner's runs together, each from the end of the
one before). 2e61ebe and 5fa9ffd differ in no deck or circuit, yet the second took 17 % more wall time,
so the machine's own speed moves these figures by that much; 175.9 CPU-min leaves 2 % to the
180 CPU-min budget, and 93.5 min on 2 cores leaves 22 % to CI's 120 min. On 8 cores the Makefile runs navdet_core.toml with
`-j 1` beside navdet.toml with `-j 7`; on fewer than 4 cores it runs them one after the other with
`-j` the number of cores.

By bench, in CPU-min for 5fa9ffd on 8 cores / fbe256f on 2 cores, against the budget in the
architecture's table: the five function benches 74.5 / 74.6 (budget 75, at most 5 a run; their
longest runs took 6.3 and 6.1 min, so that per-run budget is missed), ramp 25.8 / 25.6 (21, missed),
ripple and ripple_trip 18.6 / 21.8 (24), trip 15.0 / 20.6 (26), fall 5.0 / 6.9 (9), iq, drift,
offset, noise, startup and model 5.6 / 5.8 (9), logic and flow 1.4 / 1.2 (2), navdet_core 7.9 / 3.4
(10). The bvlow bench (review row B1), not in that table, costs 14.0 / 16.0. In the clocked benches
the cost follows the simulated time: with CLK at 10 MHz and 1 ns edges ngspice takes 68 to 83 time
points a clock period (5fa9ffd at tt: func_deep 44,294 points over 58 us, ramp 70,635 over 104 us),
and each sequence is as long as its events and the 64 edges after each recovery need. In both runs
every bench's `minutes` is at least twice its longest run (the closest: bvlow, 5.73 of 12 min, and
the drawn core's trip, 1.35 of 3 min).

Open items, each with its reason, are in signoff/pending (printed by CI). The review table is
doc/design_review.rst, design failures and their fixes are in doc/failures.md.

## Commands

On a fresh machine of this project's kind, from the project's root:

    make run     # set-up, then the main job: the five function benches at tt on transistors
                 # (power-up, plateaus, brown-outs, deep falls, dips, VDD18 order, release, power-down)
    make test    # set-up, then every test: the measurement code (pytest), the counter's RTL
                 # (Icarus), the core's layout, and `signoff run` of both configurations

Both install what they need (`pip install -r requirements.txt`), build the counter's netlist from
source (`make seq`: Yosys with read_slang to sky130_fd_sc_hd, then build/navdet_seq.spice) and
the core's GDS from its script (`make layout`, klayout.db under $PYTHON_EXE). The project needs,
on PATH: ngspice, yosys (read_slang built in), iverilog/vvp, python3, Magic and KLayout as signoff
uses them, OpenROAD with the stock ORFS flow in $FLOW_HOME (default /opt/orfs/flow), and
`signoff`, the project's sign-off tool. `signoff` prints a verdict on its last line; only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list (signoff/pending). CI (`.ci/run`) is green on OPEN or PASS and red on FAIL or
ERROR.

While designing, one bench at one corner, and the design data outside CI:

    make seq layout && signoff sim signoff/navdet.toml trip --corner tt --samples 0
    signoff extract signoff/navdet_core.toml navdet_core   # the core's LVS match alone, in seconds
    make op          # saturation margins at a 2.85 V rail, -40 C, every corner (schematic)
    make coeffs      # kit coefficients for the derivation (schematic)
    make crossings   # each block's shortest bench at the crossing corners, build/crossings.md
    make model-record     # the model at 15 temperatures, 1,000 mismatch draws and the jitter
                          # estimate at each corner (build/model/record.md; doc/design.md, section 11)
    make release-record   # the release on 30 and 300 us ramps at each corner (build/release.md;
                          # doc/design.md, section 13)
    make datasheet-plots  # the datasheet's curves from the last sign-off run and the model record

The counter's own benches run once, without analog corners (both are signoff benches as well):

    make seq logic   # Icarus: RTL and gate netlist against the reference model, reset test, narrow lows
    make flow        # the stock ORFS flow on one core into build/flow (it routes build/navdet_seq.v),
                     # STA at each corner, the routed netlist proved equal and run in the logic benches

## Files

| path | what |
|---|---|
| cells/ | one block a file: navdet_core (the drawn leaf of matched devices), navdet_bias, navdet_cmp, navdet_deglitch, navdet_ls; the top level navdet |
| rtl/navdet_seq.sv | the reset counter; scripts/ synthesises it and writes its SPICE (build/, not committed) |
| benches/ | the ngspice decks (one per bench), their fixture, navmeas.py (the post-processing that turns waveforms into figures), design.toml and crossings.toml (design-data configurations outside CI) |
| tb/ | the counter's testbenches: logic_tb.sv, logic_reset_tb.sv, logic_narrow_tb.sv, the reference model navdet_seq_ref.sv, their runner logic.py, and the RTL-only bench seq_rtl_tb.sv |
| model/ | navdet_model.py (the trip model, one function a term), bench.py (its command bench: block decks in model/decks/, the transistor trip, the record), record_table.py |
| flow/ | the counter's ORFS configuration (it places and routes build/navdet_seq.v) and SDC, navflow.py (flow, STA per corner, the routed netlist's proof and logic benches, figures), sta.tcl and equiv.tcl |
| layout/ | navdet_core.py draws the core's GDS (`make layout`, into build/); plot_core.py plots it into doc/navdet_core_layout.png |
| signoff/ | navdet.toml and navdet_core.toml (configurations), their locked limits files, pending |
| scripts/ | the counter's synthesis and SPICE writer, the crossings table, the release record's table, datasheet_plots.py (doc/datasheet_*.png) |
| tests/ | pytest of navmeas.py, the model and its bench, the datasheet plots, the release table, logic.py and navflow.py; tests/cases/ holds the inputs written here; tests/faults/ the planted faults |
| doc/ | datasheet.md and its curves (generated by scripts/datasheet_plots.py), design.md (derivation and choices), design_review.rst (review table), failures.md, the layout picture (layout/plot_core.py) |
