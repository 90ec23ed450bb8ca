# NAVDET

NAVDET is a brown-out and power-on-reset monitor for the 3.3 V ± 5 % I/O rail of a transceiver
chip, in SKY130, untrimmed and without a bandgap: the ΔVBE of a 1:8 pair of substrate PNPs
(pnp_05v5) is both its reference and its decision. A VBE multiplier and a resistor string set a
falling trip of 2.95 V that holds over temperature; two switched slices of the string give a
flat hysteresis; a bias-valid flag keeps a starved or unsettled core from reading OK; a deglitch
filter, a level shifter into the 1.62 to 1.98 V domain and a 64-clock counter on kit cells give an
active-low reset, RST_N, that asserts asynchronously and releases 6.4 us after the rail crosses
the rising trip. Everything is hand-written SPICE on g5v0d10v5 MOS, pnp_05v5 and res_high_po,
plus SystemVerilog synthesised to sky130_fd_sc_hd. The design notes are in docs/design.md.

```
 VDD33 ─┬────────────────────┬──────────────────┬────────────────┬───────────────┐
        │ navdet_bias        │ navdet_cmp       │ navdet_deglitch │ navdet_ls     │ VDD18
        │ string, VBE mult., │ 5T core, 3 gain  │ RC + Schmitt    │ 3.3 → 1.8 V,  │ navdet_seq (hd cells)
        │ 1:8 PNP pair ─EP,EN─► stages, hyst. ──OKR─► ──OKF────────► VDD18 clear ──OK18─► sync + 64 ─► RST_N
        │ reference, BV ──BV──►  switches       │                 │ ◄──BV         │  ▲ CLK 10 MHz
        │ ◄── HTAP, MTAP ──────┘ (switched slices of the string and of the multiplier's R1)
 VSS ───┴──────────────────────────────────────────────────────────────────────────┘
 navdet_core = navdet_bias + navdet_cmp (the cell to be drawn)
```

## Results

Schematic (kit devices, junction areas, estimated wire loads; no layout yet), all from one run of
`make test` (`signoff run signoff/navdet.toml`, verdict SIGNOFF OPEN) on a clean clone; that run
took 32 min on 8 cores. Corners: tt 3.3 V 27 C; ss_cold ss 3.135 V -40 C res/cap high; ff_hot ff
3.465 V 105 C res/cap low (the trip rows at -40, 27 and 105 C at each).
Limits are the specification's (signoff/navdet.limits.toml, a byte copy of the locked file).

| figure | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| falling trip at -40 / 27 / 105 C | 2.85 to 3.05 V | 2.927 / 2.958 / 2.940 | 2.926 / 2.952 / 2.931 | 2.927 / 2.964 / 2.949 | met |
| falling trip, 30 fixed-seed mismatch samples (tt) | 2.85 to 3.05 V | 2.876 to 3.030 (σ 33 mV) | | | met |
| hysteresis at -40 / 27 / 105 C | 40 to 80 mV | 53.7 / 55.0 / 55.7 | 53.8 / 55.0 / 55.6 | 53.5 / 55.1 / 55.7 | met |
| trip drift, -40 to 105 C (seven temperatures) | ≤ 60 mV (stretch ≤ 30) | 32.5 | | | met; stretch missed |
| comparator offset, σ of 30 samples | ≤ 1.0 mV | 0.66 | | | met |
| ripple 200 mVpp 100 MHz on 3.15 V: lowest RST_N | ≥ 90 % | 99.99 | 99.99 | 99.98 | met |
| the same with the troughs on the part's own trip (own row, F10) | ≥ 90 % | 99.99 | 99.99 | 99.98 | met |
| fall 3.3 → 2.7 V in 1 us: reset asserted (below 10 %) | ≤ 5 us | 1.83 | 3.19 | 1.56 | met |
| 100 us ramp: release after the rising trip, worst clock phase | 6.3 to 6.5 us | 7.50 | 8.70 | 7.32 | **missed** (lag 1.10 / 2.30 / 0.92 us) |
| 100 us ramp: highest RST_N before release | ≤ 10 % | 0.002 | 0.001 | 0.003 | met |
| quiescent current at 3.3 V, 27 C | ≤ 20 uA | 8.63 (VDD18: 0.97) | | | met |
| bias core settled after a 1 us step | ≤ 5 us | 6.88 | 7.35 | 6.76 | **missed** (BV's deliberate delay) |
| whole circuit with the counter (func.sequence_ok, 29 checks) | 1 | 1 | 1 | 1 | met (function_typical and function) |
| cold headroom, rail - V(EP) at the falling trip, -40 C (own row, F4) | ≥ 0.15 V | 0.220 | 0.221 | 0.219 | met |
| trip jitter, an estimate from .noise (no limit) | — | 4.5 mV rms | 2.5 | 5.2 | estimate |
| model agreement; logic bench; OpenROAD flow | see the lock | | | | not built yet |

Open items, each with its reason: signoff/pending (printed by CI). The review table is
docs/review.md; design failures and their fixes are in docs/failures.md.

## Commands

On a fresh machine of this project's kind, from the project's root:

    make run     # set-up, then the main job: the whole circuit on transistors at tt
                 # (power-up, plateaus, brown-outs, dips, release, power-down), figures printed
    make test    # set-up, then every test: the measurement code (pytest), the counter's RTL
                 # (Icarus), and `signoff run signoff/navdet.toml` whole

Both install what they need (`pip install -r requirements.txt`) and build the counter's netlist
from source (`make seq`: Yosys with read_slang to sky130_fd_sc_hd, then build/navdet_seq.spice).
The project needs, on PATH: ngspice, yosys (read_slang built in), iverilog/vvp, python3 and
`signoff`, the project's sign-off tool. `signoff` prints a verdict on its last line; only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list (signoff/pending), which is this project's state now; CI (`.ci/run`) is green on OPEN or
PASS and red on FAIL or ERROR.

While designing, one bench at one corner:

    make seq && signoff sim signoff/navdet.toml trip --corner tt --samples 0

The drawn core (layout/navdet_core.py, klayout.db under $PYTHON_EXE) has its own configuration:

    make seq layout && signoff run signoff/navdet_core.toml   # DRC, LVS, its trip row, the layout fault
    signoff extract signoff/navdet_core.toml navdet_core     # the match alone, in seconds

## Files

| path | what |
|---|---|
| cells/ | one block a file: navdet_bias, navdet_cmp, navdet_deglitch, navdet_ls; the levels navdet_core and navdet |
| rtl/navdet_seq.sv | the reset counter; scripts/ synthesises it and writes its SPICE (build/, not committed) |
| benches/ | the ngspice decks (one per bench), their fixture, and navmeas.py, the post-processing that turns waveforms into figures |
| layout/ | navdet_core.py draws the core's GDS (`make layout`, into build/); plot_core.py plots it into doc/navdet_core_layout.png |
| signoff/ | navdet.toml and navdet_core.toml (configurations), their locked limits files, pending |
| tests/ | pytest of navmeas.py, the counter's Icarus bench; tests/cases/ holds the inputs written here; tests/faults/ the planted faults |
| docs/ | design.md (derivation and choices), review.md, failures.md; doc/design_review.rst (second review's cases) |
