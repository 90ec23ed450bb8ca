# NAVDET

NAVDET is a brown-out and power-on-reset monitor for the 3.3 V ± 5 % I/O rail of a transceiver
chip, in SKY130, untrimmed and without a bandgap: the ΔVBE of a 1:8 pair of substrate PNPs
(pnp_05v5) is both its reference and its decision. A VBE multiplier and a resistor string set a
falling trip of about 2.95 V that holds over temperature, two switched slices of the string give
a flat hysteresis, and a bias-valid flag keeps a starved or unsettled core from reading OK. A
deglitch filter, a level shifter into the 1.62 to 1.98 V domain and a 64-clock counter on kit
cells give an active-low reset, RST_N, that asserts asynchronously and releases 64 clocks after
the rail crosses the rising trip. The circuits are hand-written SPICE on g5v0d10v5 MOS, pnp_05v5
and res_high_po. The counter is SystemVerilog synthesised to sky130_fd_sc_hd. The matched core and
the comparator are drawn by klayout.db scripts. A Python model of the trip, built from the design's equations with
coefficients from block simulations, runs beside the transistors. The datasheet is
doc/datasheet.md and the design notes are doc/design.md.

```
 VDD33 ─┬──────────────────────────┬───────────────────┬────────────────┬───────────────┐
        │ navdet_core (drawn)      │ navdet_cmp (drawn)│ navdet_deglitch │ navdet_ls     │ VDD18
        │ 25 PNPs: 1:8 pair, mult. │ tail, mirror,     │ RC + Schmitt    │ 3.3 → 1.8 V,  │ navdet_seq (hd cells)
        │ string R_hys, R3, R4     │ gain, latch ──OKR─► ──OKF───────────► VDD18 clear ──OK18─► sync + 64 ─► RST_N
        │ emitter sources, pair ───┼─► hyst. switches  │                 │ ◄──BV         │  ▲ CLK 10 MHz
        │ navdet_bias: reference, R1, R2, assist, BV ──┼──BV──────────────────────────────┘
        │   rail-rise blank with fall clamp, armed unless released ◄──OKF (from navdet_deglitch)
 VSS ───┴──────────────────────────────────────────────────────────────────────────────────┘
```

## Results

All figures below come from one `make test` run on a clean clone of commit 87c3c22 (`bash
.ci/run` with an empty HOME: `signoff run` of signoff/navdet.toml, with signoff/navdet_core.toml
and signoff/navdet_cmp.toml beside it). Every bench simulates Magic's extraction of the two drawn
blocks, navdet_core (the 1:8 pair, the multiplier units, the string, the emitter sources and the
comparator's input pair) and navdet_cmp (the comparator), inside the other blocks, which are
schematic (navdet_bias, navdet_deglitch, navdet_ls with kit devices, junction areas and estimated
wire loads) and the counter's synthesised netlist on kit cells. signoff's table calls such figures
"on the schematic" because the other blocks are. Corners: tt 3.3 V 27 C; ss_cold ss 3.135 V -40 C
res/cap high; ff_hot ff 3.465 V 105 C res/cap low, with the trip rows also at -40, 27 and 105 C
at each. Limits are the specification's (signoff/*.limits.toml, byte copies of the locked files).

| figure | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| falling trip at -40 / 27 / 105 C | 2.85 to 3.05 V | 2.929 / 2.968 / 2.957 | 2.928 / 2.961 / 2.948 | 2.931 / 2.975 / 2.967 | met |
| falling trip, 30 fixed-seed mismatch samples at each corner | 2.85 to 3.05 V | 2.950 to 3.002 (σ 12.6 mV) | 2.904 to 2.963 (σ 13.9 mV) | 2.944 to 3.002 (σ 13.4 mV) | met |
| falling trip in the drawn core's own configuration (navdet_core.toml, DRC and LVS clean) | 2.85 to 3.05 V | | | | met (SIGNOFF PASS) |
| comparator offset, σ of 30 samples, drawn comparator (navdet_cmp.toml, DRC and LVS clean) | ≤ 1.0 mV | 0.64 | | | met (SIGNOFF PASS) |
| comparator offset, σ of 30 samples in the whole monitor's configuration | ≤ 1.0 mV | 0.64 | | | met |
| hysteresis at -40 / 27 / 105 C | 40 to 80 mV | 52.7 / 54.9 / 57.8 | 52.8 / 54.7 / 57.3 | 52.9 / 55.6 / 57.8 | met |
| trip drift, -40 to 105 C (seven temperatures) | ≤ 60 mV (stretch ≤ 30) | 40.8 | | | met; stretch missed |
| ripple 200 mVpp 100 MHz on 3.15 V: lowest RST_N | ≥ 90 % | 99.99 | 99.99 | 99.98 | met |
| the same with the troughs on the part's own trip (own row, F10) | ≥ 90 % | 99.99 | 99.99 | 99.98 | met |
| fall 3.3 → 2.7 V in 1 us: reset asserted (below 10 %) | ≤ 5 us | 1.57 | 2.19 | 1.40 | met |
| ramp 0 → 3.6 V in 100 us: release after the rising trip, worst clock phase | 6.3 to 6.5 us | 6.92 | 7.30 | 6.86 | **missed** (pending, out of reach with four recorded attempts) |
| the same ramp: lag, rail at the static rising trip → OK18 (design data) | ≤ 85 ns budget | 515 ns | 894 ns | 464 ns | over budget |
| of which the emitters (EP - EN at its static value) | ≤ 30 ns budget | 63 ns | 201 ns | 59 ns | |
| the same ramp: highest RST_N before release | ≤ 10 % | 0.002 | 0.001 | 0.003 | met |
| the same ramp: lowest RST_N after release, up to and held at 3.6 V (own row) | ≥ 90 % | 99.99 | 99.99 | 99.98 | met |
| quiescent current at 3.3 V, 27 C | ≤ 20 uA | 14.7 (VDD18: 0.97, schematic cells (the kit's plain hd netlists, no cell or routing parasitics), clock running; a lower bound) | | | met |
| bias core settled after a 1 us step | ≤ 5 us | 4.30 | 4.98 | 4.36 | met |
| whole circuit with the counter (func.sequence_ok) | 1 | 1 | 1 | 1 | met (function_typical and function) |
| review cases: deep falls, dip widths, midway plateaus, VDD18 order, BV lows (own rows) | 1 | 1 | 1 | 1 | met |
| 1 us returns into the hysteresis band after 5 us dips to 1.5, 2.0 and 2.5 V: highest OK18 (own row) | ≤ 10 % | 0.0003 | 0.00001 | 0.0002 | met |
| 1 us returns to midway between the part's own trips after 1 us falls to 1.5 and 2.0 V with 0 to 2 us at the bottom: highest OK18 (own row) | ≤ 10 % | 0.00002 | 0.00002 | 0.0002 | met |
| released part, five fast rises inside 3.135 to 3.465 V (0.15 to 0.33 V in 0.1 to 2 us): lowest OK18 (own row) | ≥ 90 % | 100 | 100 | 99.9999 | met |
| cold headroom, rail - V(EP) at the falling trip, -40 C (own row, F4) | ≥ 0.15 V | 0.179 | 0.180 | 0.178 | met |
| OKR chatter at the trips, -40 / 27 / 105 C (own row, F7) | 0 | 0 | 0 | 0 | met |
| trip jitter, an estimate from .noise (no limit) | — | 3.0 mV rms | 2.4 | 3.2 | estimate |
| model against transistors, falling trip without mismatch (model bench) | ≤ 15 mV | 0.29 | 0.44 | 1.52 | met |
| logic bench: RTL and gate netlist against the reference model | 0 failures | 0 | | | met (one run, no analog corner) |
| reset test from unknown flops in Icarus | 0 unknown | 0 | | | met (one run) |
| routed counter, worst setup / hold slack at ss and ff, 5 % derate | ≥ 0 ns | 77.57 / 0.189 | | | met (one run, four Liberty corners) |
| detailed router violations | 0 | 0 | | | met (one run) |
| routed counter proved equal to the simulated netlist; logic benches on it (own rows) | 1; 0 failures; 0 unknown | 1; 0; 0 | | | met (one run) |

The fall clamp that 87c3c22 added to navdet_bias (four devices) re-drew the fixed seeds, as
each device added before it did, so the 30 mismatch samples differ from those of the earlier
runs (fb5ea14: 2.936 to 2.998, 2.892 to 2.957 and 2.938 to 2.998 V); the margins stand on the
model's 1,000 draws. The model agreement at ff_hot, 1.52 mV (0.26 mV in the run of 93a167c),
is the resolution of the model bench's transistor trip: its deck falls at 1 mV/us with time
steps of up to 1 us. With steps of at most 0.05 us, that deck gave 2.9658 V at ff_hot both
before and after fb5ea14's change (scratch copies of model/decks/trip.sp on 6333a68 and
fb5ea14).

### What drawing the comparator moved

The left column is the comparator on its schematic (its resistors already in the unit segments
that the layout draws), with the extracted core, run as `signoff sim` of a copy of
signoff/navdet.toml without the comparator's layout key on commit 6fb8cc6's cells; the right
column is the clean-clone run of 1fd116d, before the rail-rise blank. The 30 seeds are a new draw with the extraction, because
the extracted devices are renamed (R4-4), so their spread moves by more than the circuit does.

| figure | comparator schematic | comparator extracted |
|---|---|---|
| falling trip at 27 C, tt / ss_cold / ff_hot (V) | 2.9679 / 2.9617 / 2.9752 | 2.9678 / 2.9614 / 2.9749 |
| 30 seeds, lowest to highest, tt / ss_cold / ff_hot (V) | 2.936-3.000 / 2.897-2.960 / 2.933-3.000 | 2.937-2.988 / 2.892-2.948 / 2.930-2.992 |
| offset σ, 30 samples at tt (mV), offset bench in navdet.toml | 0.58 | 0.64 (0.50 in navdet_cmp.toml's draw) |
| comparator lag on its own bench, tt / ss_cold / ff_hot (ns) | 325 / 418 / 317 | 413 / 493 / 427 |
| fall to reset, tt / ss_cold / ff_hot (us) | 1.45 / 2.04 / 1.29 | 1.59 / 2.19 / 1.40 |
| ripple, lowest RST_N (%) | 99.99 / 99.99 / 99.98 | 99.99 / 99.99 / 99.98 |
| lag on the ramp, tt / ss_cold / ff_hot (ns) | 408 / 791 / 373 | 515 / 895 / 465 |
| release, worst phase (us) | 6.81 / 7.19 / 6.77 | 6.92 / 7.30 / 6.87 |

The trips hardly move, because they are static. The comparator's wiring slows its decision by
75 to 110 ns on its own bench and about 100 ns on the ramp, which moves the fall to reset and the
release by as much; doc/design.md, section 14, and doc/failures.md 66 and 67 say where it comes
from and what the layout does about it.

The model bench (model/bench.py) takes its coefficients from block simulations of the extracted
blocks at each corner and runs its own transistor trip (doc/design.md, section 11). `make
model-record` gives the longer records on the schematic comparator (its referral runs move
devices by name): over 1,000 mismatch draws the falling trip's sigma is 19.0 / 20.4 / 19.6 mV
(tt / ss_cold / ff_hot), the comparator's input offset sigma 0.64 / 0.63 / 0.67 mV, and the mean
error plus 3 sigma stays inside 2.85 to 3.05 V at -40, 27 and 105 C at every corner, 13.9 mV from
the edge at worst (doc/design.md, section 12).

The release misses its window because the lag from the rising trip to OK18 is 464 to 894 ns
against the 100 ns that 64 edges leave. Four recorded attempts (doc/records/) did not bring it
under 100 ns; signoff reads the records and notes the row as unmet and recorded as out of reach,
and the pending row keeps its figures.

Apart from logic.failures, the logic bench also runs 204 lows on ok, each shorter than the
cells' 1 ns clear delay and ending less than 1 ns before a clock edge. The gate netlist missed
153 of them (narrow_low_misses = 7956 differing samples, none from the RTL). We keep them as a
listed miss because OKR's lows reach OK18 only through the deglitch, which rejects lows of about
200 ns, and BV lows of 5 to 100 ns left OK18 high at every corner (bvlow bench, review rows B1
and L1).

### CI time

| commit | cores | wall time | CPU-min, the runs' times summed |
|---|---|---|---|
| e1d4634 | 8, this machine | 42.0 min | 273.4 (navdet.toml 261.5, navdet_core.toml 7.6, navdet_cmp.toml 4.3; the fault runs not counted) |
| 87c3c22 | 8, this machine | 41.4 min | 270.8 (navdet.toml 257.1, navdet_core.toml 8.9, navdet_cmp.toml 4.8; the fault runs not counted) |
| aaba552 | 8, this machine | 37.6 min | 242.8 (navdet.toml 229.8, navdet_core.toml 8.4, navdet_cmp.toml 4.6; the fault runs not counted) |
| fb5ea14 | 8, this machine | 56.2 min | 389.2 (navdet.toml 371.3, navdet_core.toml 12.4, navdet_cmp.toml 5.4; the fault runs not counted) |
| dec7394 | 8, this machine | 45.9 min | 292.6 (navdet.toml 278.5, navdet_core.toml 9.0, navdet_cmp.toml 5.2; the fault runs not counted) |
| 93a167c | 8, this machine | 65.2 min | 434.7 (navdet.toml 411.2, navdet_core.toml 17.1, navdet_cmp.toml 6.4; the fault runs not counted) |
| 1fd116d | 8, this machine | 37.3 min | 233.7 (navdet.toml 221.0, navdet_core.toml 7.5, navdet_cmp.toml 5.2; the fault runs not counted) |
| 65ac0da | 8, a faster machine | 22.5 min | 143.9 |

A run's time is taken from its folder under build/signoff/*/spec/*/*/, from run.sp to the last
file written. The run of 87c3c22 added the short brown-out bench (func_short, 7.5 CPU-min for
its three runs, the longest 2.6 min). e1d4634 differs from 87c3c22 only in comments, documents
and tests, and its clean-clone run printed the same figures (ramp release 6.91601 / 7.29547 /
6.86445 us, start-up 4.29683 / 4.97682 / 4.36305 us, short brown-out 1.56e-5 / 2.03e-5 /
1.75e-4 %), so the results above stand for both. This machine's speed varies from day to day: the 99 trip
runs took 44, 86, 50, 75, 44.3 and 49.7 CPU-min in the runs of 1fd116d, 93a167c, dec7394,
fb5ea14, aaba552 and 87c3c22, and the landed CI of 4aa86c7 took 5007 s, 1.28 times the 65.2 min
of 93a167c, with no per-bench times on record. **The 180 CPU-min budget is missed** (270.8
CPU-min in the run of 87c3c22, 273.4 in that of e1d4634, 389.2 in that of fb5ea14), and a two-core CI of this machine
would run past CI's 120 min limit. The function benches take most of it (func_deep, func,
func_midway, func_dips, bvlow, ramp, ripple_trip and ripple 13 to 26 CPU-min each over their
three corners in the run of 87c3c22) and making them cheaper is the open lever. Every bench's
`minutes` is at least 3 × 1.28 times its longest run of 93a167c or of fb5ea14, for the slowest
CI on record (closest: bvlow 10.7 of 42, func_dips 11.0 of 43, func_deep 15.6 of 63,
ripple_trip 8.2 of 32, all in the run of fb5ea14); func_short's 20 is 7.7 times its 2.6 min in
the run of 87c3c22, and more than 3 × 1.28 times 3.7 min, that time scaled by the ratio of the
fb5ea14 and 87c3c22 runs' totals (389.2 / 270.8 = 1.44). On 8 cores
the Makefile runs navdet_core.toml and then navdet_cmp.toml with `-j 1` beside navdet.toml with
`-j 7`; on fewer than 4 cores it runs them one after the other with `-j` the number of cores.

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
    signoff extract signoff/navdet_cmp.toml navdet_cmp     # the comparator's, likewise
    make coupling    # the switching nets' coupling onto N1 and D1 in the comparator's extraction
    make op          # saturation margins at a 2.85 V rail, -40 C, every corner (schematic)
    make coeffs      # kit coefficients for the derivation (schematic)
    make crossings   # each block's shortest bench at the crossing corners, build/crossings.md
    make model-record     # the model at 15 temperatures, 1,000 mismatch draws and the jitter
                          # estimate at each corner (build/model/record.md; doc/design.md, section 11)
    make release-record   # the release on 30 and 300 us ramps at each corner (build/release.md;
                          # doc/design.md, section 13)
    make datasheet-plots  # the datasheet's curves from the last sign-off run and the model record
    signoff sim benches/design.toml vdd18det --corner tt --samples 0 --schematic
                          # the VDD18 detector's thresholds against VDD33 (datasheet)

The counter's own benches run once, without analog corners (both are signoff benches as well):

    make seq logic   # Icarus: RTL and gate netlist against the reference model, reset test, narrow lows
    make flow        # the stock ORFS flow on one core into build/flow (it routes build/navdet_seq.v),
                     # STA at each corner, the routed netlist proved equal and run in the logic benches

## Files

| path | what |
|---|---|
| cells/ | one block a file: navdet_core (the drawn leaf of matched devices), navdet_bias, navdet_cmp, navdet_deglitch, navdet_ls; the top level navdet |
| rtl/navdet_seq.sv | the reset counter; scripts/ synthesises it and writes its SPICE (build/, not committed) |
| benches/ | the ngspice decks (one per bench), their fixture, navmeas.py (the post-processing that turns waveforms into figures), design.toml, model.toml and crossings.toml (design-data configurations outside CI) |
| tb/ | the counter's testbenches: logic_tb.sv, logic_reset_tb.sv, logic_narrow_tb.sv, the reference model navdet_seq_ref.sv, their runner logic.py, and the RTL-only bench seq_rtl_tb.sv |
| model/ | navdet_model.py (the trip model, one function a term), bench.py (its command bench: block decks in model/decks/, the transistor trip, the record), record_table.py |
| flow/ | the counter's ORFS configuration (it places and routes build/navdet_seq.v) and SDC, navflow.py (flow, STA per corner, the routed netlist's proof and logic benches, figures), sta.tcl and equiv.tcl |
| layout/ | navdet_core.py and navdet_cmp.py draw the core's and the comparator's GDS (`make layout`, into build/) from the shared primitives in draw.py; plot_layout.py plots them into doc/navdet_core_layout.png and doc/navdet_cmp_layout.png |
| signoff/ | navdet.toml, navdet_core.toml and navdet_cmp.toml (configurations), the locked limits files (navdet_bias.limits.toml waits for the drawn bias), pending |
| scripts/ | the counter's synthesis and SPICE writer, the crossings table, the release record's table, coupling.py (switching nets onto N1 and D1 in the comparator's extraction), datasheet_plots.py (doc/datasheet_*.png) |
| tests/ | pytest of navmeas.py, the model and its bench, the datasheet plots, the release table, the coupling table, logic.py and navflow.py; tests/cases/ holds the inputs written here; tests/faults/ the planted faults |
| doc/ | datasheet.md and its curves (generated by scripts/datasheet_plots.py), design.md (derivation and choices), design_review.rst (review table), failures.md, records/ (one file a recorded attempt at the release row), the layout pictures (layout/plot_layout.py) |
