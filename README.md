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

Schematic (kit devices, junction areas, estimated wire loads; no layout yet), from
`signoff run signoff/navdet.toml` (the README's test command) unless a row names another command.
Limits are the specification's (signoff/navdet.limits.toml, a byte copy of the locked file).

| figure | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
RESULTS_TABLE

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

## Files

| path | what |
|---|---|
| cells/ | one block a file: navdet_bias, navdet_cmp, navdet_deglitch, navdet_ls; the levels navdet_core and navdet |
| rtl/navdet_seq.sv | the reset counter; scripts/ synthesises it and writes its SPICE (build/, not committed) |
| benches/ | the ngspice decks (one per bench), their fixture, and navmeas.py, the post-processing that turns waveforms into figures |
| signoff/ | navdet.toml (configuration), navdet.limits.toml (locked copy), pending |
| tests/ | pytest of navmeas.py, the counter's Icarus bench; tests/cases/ holds the inputs written here |
| docs/ | design.md (derivation and choices), review.md, failures.md; doc/design_review.rst (second review's cases) |
