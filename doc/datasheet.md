# NAVDET: brown-out and power-on reset for a 3.3 V rail (SKY130)

NAVDET watches the 3.3 V I/O rail of a transceiver chip and drives an active-low reset into its
1.8 V logic domain. It needs no bandgap and no trim. A 1:8 pair of substrate PNPs supplies both
the reference and the decision: the pair's ΔVBE, scaled by a resistor string, is added to the
output of a VBE multiplier, so that the trip is flat in temperature to first order. A comparator
with switched hysteresis, a deglitch filter and a level shifter follow, and a counter on the
1.8 V clock releases reset 64 clocks after the rail has crossed its rising trip.

Reset asserts asynchronously when the rail falls below the falling trip, and it stays asserted
for any rail below release while VDD18 is present. It ignores 100 MHz switching ripple of
200 mV peak to peak.

```
 VDD33 ─┬─ navdet_core + navdet_bias ── EP, EN ── navdet_cmp ── OKR ── navdet_deglitch ──┐
        │   (1:8 PNP pair, string,                 (hysteresis       (RC + Schmitt)       │
        │    multiplier, reference, BV)             switches)                             │
        │                                                               navdet_ls ◄───────┘
 VDD18 ─┴───────────────────────────────────── OK18 ──► navdet_seq (64 clocks) ──► RST_N
 CLK   ─────────────────────────────────────────────────────┘
```

## Pins

| pin | domain | direction | function |
|---|---|---|---|
| VDD33 | 3.3 V | supply, monitored | the rail under watch, also the supply of the analog blocks |
| VDD18 | 1.8 V | supply | logic domain of the counter and of the level shifter's output |
| VSS | | ground | common ground, substrate |
| CLK | 1.8 V | input | 10 MHz counter clock |
| RST_N | 1.8 V | output | reset, active low; low whenever VDD33 is below release |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD33, monitored range | 0 | 3.3 | 3.6 | V |
| VDD33, normal operation (3.3 V ± 5 %) | 3.135 | 3.3 | 3.465 | V |
| VDD18 | 1.62 | 1.8 | 1.98 | V |
| CLK frequency | | 10 | | MHz |
| junction temperature | -40 | 27 | 105 | C |
| rail rise from 0 V, as simulated | 1 us | | 100 us | |

## Electrical characteristics

Unless noted, the figures are the worst over the corners tt (3.3 V, 27 C), ss_cold (ss, 3.135 V,
-40 C, resistors and capacitors high) and ff_hot (ff, 3.465 V, 105 C, low), with the trip rows
also at -40, 27 and 105 C at each corner. "Extracted" means the whole monitor on transistors
with Magic's extraction of the drawn core and comparator and the other blocks from their
schematics (kit devices, junction areas, estimated wire loads), from the clean-clone sign-off run
of commit 87c3c22. "Model" figures come from model/navdet_model.py with coefficients from block
simulations of the extracted blocks (the model bench of the same sign-off run, and `make
model-record`, doc/design.md sections 11 and 12). `make model-record` was last run on the cells
of 1fd116d, before the rail-rise detector, which takes no current from the string or the
multiplier; it was not run again.

| parameter | condition | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| falling trip | every corner, -40 to 105 C | 2.928 | 2.968 | 2.975 | V | extracted |
| falling trip, 30 mismatch samples at each corner | tt / ss_cold / ff_hot, own temperature | 2.950 / 2.904 / 2.944 | | 3.002 / 2.963 / 3.002 | V | extracted |
| falling trip, σ over mismatch | tt / ss_cold / ff_hot | | 12.6 / 13.9 / 13.4 | | mV | extracted (30 samples each) |
| falling trip, 1,000 mismatch draws | tt / ss_cold / ff_hot | 2.876 / 2.825 / 2.877 | σ 19.0 / 20.4 / 19.6 mV | 3.027 / 2.991 / 3.027 | V | model |
| rising trip | every corner, -40 to 105 C | 2.980 | 3.023 | 3.030 | V | extracted |
| hysteresis | every corner, -40 to 105 C | 52.7 | 54.9 | 57.8 | mV | extracted |
| trip drift, -40 to 105 C | tt, seven temperatures | | 40.8 | | mV | extracted |
| trip drift, -40 to 105 C | 15 temperatures, tt / ss_cold / ff_hot | | 40.4 / 34.8 / 46.6 | | mV | model |
| trip jitter, rms | estimate from .noise | 2.4 | 3.0 | 3.2 | mV | extracted (.noise) |
| reset assert delay | rail 3.3 V to 2.7 V in 1 us | 1.40 | 1.57 | 2.19 | us | extracted |
| reset release after the rising trip | 0 to 3.6 V in 100 us, worst clock phase | 6.86 | 6.92 | 7.30 | us | extracted (ramp bench) |
| release jitter, rms | 100 us ramp, the trip jitter over the ramp's 36 mV/us | 66 | 84 | 89 | ns | estimate from .noise |
| RST_N before release | 0 to 3.6 V in 100 us | | | 0.003 | % of VDD18 | extracted (ramp bench) |
| lowest RST_N after release | rest of the ramp, then 3 us at 3.6 V | 99.98 | | | % of VDD18 | extracted (ramp bench) |
| current, VDD33 | 3.6 V after release, ss_cold / tt / ff_hot | 12.3 | 15.8 | 20.8 | uA | extracted (ramp bench) |
| lowest OK18 of a released part, fast rail rises | five rises inside 3.135 to 3.465 V, 0.15 to 0.33 V in 0.1 to 2 us | 99.9999 | | | % of VDD18 | extracted (rise bench) |
| highest OK18 after a short brown-out, rail back in the hysteresis band | 1 us fall to 1.5 or 2.0 V, 0 to 2 us at the bottom, 1 us return to midway between the part's own trips | | | 0.0002 | % of VDD18 | extracted (func_short bench) |
| lowest RST_N under ripple | 200 mVpp, 100 MHz, 0.5 ns edges, 1 ohm, 3.15 V | 99.98 | | | % of VDD18 | extracted |
| bias core settled | 1 us step from 0 V | | 4.30 | 4.98 | us | extracted |
| quiescent current, VDD33 | 3.3 V, 27 C, tt, after release | | 14.7 | | uA | extracted |
| quiescent current, VDD18 | 1.8 V, 27 C, tt, after release, CLK at 10 MHz: clock running; a lower bound | | 0.97 | | uA | schematic cells (the kit's plain hd netlists, no cell or routing parasitics) |
| comparator input offset, σ | 30 samples, tt, navdet.toml / navdet_cmp.toml draw | | 0.64 / 0.64 | | mV | extracted |
| comparator input offset, σ | 1,000 draws, tt / ss_cold / ff_hot | | 0.64 / 0.63 / 0.67 | | mV | model |
| model against transistors, falling trip | no mismatch, each corner; the transistor deck's 1 us steps resolve about 1 mV (README) | 0.29 | 0.29 | 1.52 | mV | model and extracted |
| core area | navdet_core | | 20,273 | | um² | layout |
| comparator area | navdet_cmp | | 31,313 | | um² | layout |
| counter, worst setup / hold slack | routed, 10 MHz, ss and ff Liberty, 5 % derate | 77.57 / 0.189 | | | ns | flow (one run) |

The release after the rising trip misses its 6.3 to 6.5 us window at every corner (6.86 to
7.30 us). The counter's share is 6.3 to 6.4 us, depending on the clock's phase. The rest is the
lag from the rail crossing the static rising trip to OK18 (464 to 894 ns), most of it the
comparator's, while the emitters' own RC takes 59 to 201 ns (doc/failures.md, items 47, 59 and
64).

BV is held low while the rail rises at about 0.15 V/us or faster, and for about 1 us after the
rise ends (0.7 to 1.2 us in the rise bench on 6333a68, before the arming gate), only in a part
that is not released (OKF or BV low); a released part ignores every rise. The blank is there
because the comparator's first stage follows the rail and errs towards OK for about 0.5 us after
a fast rise, so a rise that stops inside the hysteresis band must not be decided during it. A
clamp keeps the fall before it from blinding the detector. The blank covers 1 us returns into
the band after 1 us falls to 1.5 and 2.0 V with every bottom that was run: 0 (a V-shaped dip),
0.6, 1.0, 1.5 and 2.0 us in the short brown-out bench, and 5 us in the return bench, which also
dips to 2.5 V and also returns to 15 mV under the rising trip. OK18 stays below 10 % of VDD18
from the return on in every case at tt, ss_cold and ff_hot (extracted, the clean-clone sign-off
run of commit 87c3c22), and in the short brown-out bench at ff_hot_low, ss_res_low and
ff_res_high as well (`signoff sim benches/crossings.toml func_short`). A 20 us power-up
(0.15 V/us, the ramp bench's static rising pass) is blanked as well, the 100 us ramp (36 mV/us)
is not (same run). The rise bench raises a released part's rail five times inside 3.135 to
3.465 V, from 3.2 -> 3.4 V in 0.5 us to 3.3 -> 3.465 V in 0.1 us, and OK18 stays at 100 / 100 /
99.9999 % of VDD18 at tt, ss_cold and ff_hot (same run). After a 1 us recovery from a 2.5 V brown-out to the
full rail, OK18 rises 1.86 to 2.25 us after the rail arrives (func); from midway between the
trips, OK18 rises on the recovery's edge once the rail is past the rising trip, 0.15 to 0.53 us
before the rail arrives (func_midway), and reset releases 64 clocks after OK18 (extracted, same
run).

The rows marked "ramp bench" come from `signoff sim signoff/navdet.toml ramp --corner C
--samples 0` at each corner, with the core extracted as above. The rail rises from 0 to 3.6 V in
100 us and holds at 3.6 V until 103 us, and reset releases at 89.9 to 90.8 us. The current is
the rail source's average over the last 2 us (20 clock periods). For comparison, the quiescent
row at 3.3 V and 27 C reads 14.7 uA.

### VDD18 detector

The level shifter (navdet_ls) keeps OK18 low until VDD18 is high enough for its 1.8 V stages.
A long NMOS with its gate on VDD18 works against a 0.3 uA PMOS chain from VDD33, and a Schmitt
trigger turns the result into PG. Because the pull-up runs from VDD33, the threshold moves with
the rail, by 0.22 to 0.25 V per volt of VDD33. The thresholds below are VDD18 where PG rises
(VDD18 rising) and where it falls again (VDD18 falling), with the level shifter alone, VDD33
held, and VDD18 swept 0 to 2 V and back at 10 mV/us, each supply through 1 ohm. They come from
`signoff sim benches/design.toml vdd18det --corner C --samples 0 --schematic` (schematic, time
steps of at most 0.1 us).

| VDD33 | tt, 27 C: rising / falling (V) | ss, -40 C | ff, 105 C |
|---|---|---|---|
| 3.135 V | 1.384 / 1.327 | 1.429 / 1.384 | 1.335 / 1.264 |
| 3.3 V | 1.424 / 1.362 | 1.466 / 1.417 | 1.376 / 1.302 |
| 3.465 V | 1.462 / 1.396 | 1.503 / 1.449 | 1.418 / 1.339 |
| 3.6 V | 1.493 / 1.425 | 1.532 / 1.475 | 1.452 / 1.369 |

The highest rising threshold, 1.532 V, leaves 88 mV to the lowest VDD18 of 1.62 V. At tt with
VDD33 at 3.135 V, PG also pulsed high for 0.33 us while VDD33 came up through about 1.6 V (the
bench's 10 us rise) with VDD18 still at 0 V, when the 1.8 V stages that PG enables have no
supply. The bench counts such pulses (pg_pulses_*) and measures the thresholds from the sweep.

## Curves

Trip against temperature. Lines are the model over 15 temperatures, markers the extracted
circuit at -40, 27 and 105 C (filled falling, open rising). The shaded band is the 2.85 to 3.05 V
limit of the falling trip.

![trip against temperature](datasheet_trip_temperature.png)

Spread of the falling trip at tt, 27 C: the 30-sample transistor run against 1,000 draws of the
model from the kit's device mismatch coefficients. The locked row runs the same 30 seeds at
ss_cold and ff_hot too (table above).

![trip spread](datasheet_trip_spread.png)

Release on the ramp from 0 to 3.6 V in 100 us at tt, held at 3.6 V. OK18 follows the comparator
when the rail crosses the rising trip, and RST_N rises on the 64th clock after it. CLK runs from
69 us. The small OK18 step near 1 us (about 0.28 V) comes while VDD18 rises with VDD33 still
near 0 V, and RST_N stays at 0 V through it.

![release on the ramp](datasheet_release_ramp.png)

Ripple: 200 mV peak to peak at 100 MHz with 0.5 ns edges through 1 ohm onto 3.15 V, at tt. RST_N
stays high.

![ripple](datasheet_ripple.png)

The drawn core, from build/gds/navdet_core.gds: the 5 × 5 PNP array with the 1x device in the
centre, the resistor string, and below it the emitter sources and the comparator's input pair.

![core layout](navdet_core_layout.png)

![comparator layout](navdet_cmp_layout.png)

The curves are made by `make datasheet-plots` (scripts/datasheet_plots.py) from the clean-clone
sign-off run of commit 1fd116d (its spec/values.csv and the ramp and ripple benches' waveforms
at tt, core and comparator extracted) and from the model record of `make model-record` (commit
280ec08's cells, the comparator from its schematic). The layout pictures are made by `make
layout-picture`.

## Timing

Power-up. RST_N stays low while the rail ramps, until 64 clocks after the rail crosses the rising
trip.

```
 VDD33   ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
               ^ rising trip (2.98 to 3.03 V)
 OK18    ______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
 CLK     _|‾|_|‾|_|‾|_|‾|_|‾|_ ... _|‾|_|‾|_|‾|_|‾|_
 RST_N   __________________________ ... ____/‾‾‾‾‾‾
                       |<- 64 clocks (6.4 us) ->|
```

Brown-out. RST_N falls asynchronously once the rail drops below the falling trip (within 2.2 us
for a 1 us fall), and the count restarts when the rail is back above the rising trip.

```
 VDD33   ‾‾‾‾‾‾‾‾‾\______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
                   ^ falling trip   ^ rising trip
 RST_N   ‾‾‾‾‾‾‾‾‾‾‾\______________________ ... __/‾‾
                   |<- < 2.2 us              |<- 64 clocks ->|
```

Release. The count starts again from zero on every low of OK18. A low that the deglitch passes
(about 200 ns or longer) restarts the 64 clocks, and RST_N never rises before the count ends.

```
 OK18    ____/‾‾‾‾‾‾‾‾‾‾‾‾\_/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
 edges       0 1 2 ... 40   0 1 2 ...                 63 64
 RST_N   ____________________________________________/‾‾‾‾‾‾
                          |<------ 64 clocks -------->|
```

## Changes from the bipolar original

The technique is that of "A Design of Bias Circuit in Temperature-Independent Voltage Detect
Circuit" (in Korean; 1998), Section II.1. Its circuit was built in a bipolar process with free
collectors. SKY130's only bipolar device here is pnp_05v5, whose collector is the substrate, so
the circuit was reworked.

| original | NAVDET | why |
|---|---|---|
| NPN pair, collectors loaded, decision at the collectors | PNP pair with bases on string taps (8x on TA, 1x on VM), emitters fed by matched PMOS sources, the comparator on the emitters | only base and emitter of pnp_05v5 are free |
| two-transistor VBE multiplier | one multiplier of four W3p40 units with R2 across its emitter-base junction and R1 from base to VSS | VM = VEB1·(1 + R1/R2) + I_B·R1 |
| compensation constants of the diffused resistors (1.65 /V and 0.77 /V) | re-derived from the kit's own coefficients (k2 = 1.66 /V, k1 = 0.80 /V), then closed by simulation | res_high_po drifts +500 ppm/K and the multiplier's current is PTAT |
| no base-current terms | the multiplier's and the pair's base currents kept in the design and in the model | β of pnp_05v5 is only 10 to 18 here and moves with the corners |
| hysteresis from a resistor tap | two switched slices (R_hys at the top, dR1 in R1), one PTAT and one CTAT | a flat hysteresis over temperature |
| no validity flag | BV: a replica of the pair with a headroom detector, a reference-alive test, a power-on delay, a preset of the comparator and a lift on EN while BV is low | a starved pair reads EP = EN, and its offset would decide |
| one supply | a level shifter into the 1.8 V domain, and a 64-clock counter | the reset drives 1.8 V logic |

The paper's Section III reports the measured drift of four samples from -30 to 85 C. Those
figures are not repeated here.

## What was not verified

- The release window (6.3 to 6.5 us after the rising trip) is missed at every corner, by
  0.36 to 0.80 us. It stays listed as unmet in signoff/pending with its four recorded attempts
  (doc/records/; doc/failures.md 64 and 66 for the larger input pair's and the drawn comparator's shares).
- The drift stretch target (30 mV) is missed: 40.8 mV at tt.
- Mismatch on transistors was run as 30 fixed seeds at each corner, at its own temperature
  only. At ss_cold one of the model's 1,000 draws falls below the 2.85 V limit (2.825 V), none
  at tt and ff_hot. The margins are the model's and not this draw's.
- The rise bench watches OK18 with CLK held low, not RST_N with the clock running: the counter
  clears RST_N only when OK18 falls (rtl/navdet_seq.sv), so OK18 stands in for it. Its five
  rises span 0.15 to 0.33 V in 0.1 to 2 us, not every rise inside the range.
- The short brown-out and return benches also watch OK18 with CLK low. Their falls and returns
  take 1 us and their bottoms are 1.5, 2.0 and 2.5 V; a dip that stays above about 2.5 V, or
  that falls or returns at other rates, was not run with a short bottom.
- The core and the comparator are drawn. The bias, deglitch, level shifter and counter are
  simulated from their schematics with estimated wire loads. The counter went through the stock
  OpenROAD flow for timing only, and its GDS is not part of this IP.
- The comparator's own noise is left out of the jitter estimate, which comes from .noise and not
  from a transient noise run.
- The counter's gate netlist mishandles a low on OK18 shorter than about 1 ns that ends within
  1 ns before a clock edge. The deglitch keeps the comparator's lows longer than that. Lows
  driven by BV reach the level shifter without the deglitch; the bvlow bench pulls BV low for
  5, 20, 100 and 300 ns and finds no runt on OK18 or RST_N at any corner, but shorter or
  partial lows were not simulated.
- A part at the lowest legal trip (2.85 V) was not simulated on the ramp.
