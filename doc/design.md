# NAVDET design notes

What was built, why each value is what it is, and which run gave each number. The matched core
(navdet_core) is drawn, and every bench of signoff/navdet.toml simulates Magic's extraction of it
inside the schematic blocks (kit devices, junction areas, estimated wire loads). Design-data
benches that probe devices by name (op, coeffs) run on the schematic from benches/design.toml.
Commands run from the project root after `make seq layout`.

## 1. The technique, reworked for a grounded-collector PNP

The source paper ("A Design of Bias Circuit in Temperature-Independent Voltage Detect Circuit",
Section II.1) builds the detector from a bipolar process: a VBE multiplier sets a voltage that
falls with temperature, a resistor string adds a part that rises with it, and a 1:8 pair compares
the string's ΔVBE with the tap difference, so one pair is both reference and decision. Its two
constants (1.65 /V and 0.77 /V) are k2 and k1 below, for its diffused resistors.

SKY130's only bipolar here is pnp_05v5, a substrate device whose collector is VSS. What changed
from the original, and why:

| original | here | why |
|---|---|---|
| NPN pair with collectors loaded | PNP pair with bases on string taps TA (8x) and VM (1x), emitters fed by matched PMOS sources, the comparator on the emitters | the collector is the substrate: only base and emitter are free |
| Q1 and Q2 in the multiplier | one multiplier (four W3p40 units in parallel) with R2 across its emitter-base junction and R1 from base to VSS | VM = VEB1·(1 + R1/R2) + I_B1·R1, so n + 2 = 1 + R1/R2 |
| no base-current term | I_B1·R1 and the pair's base currents kept in the derivation | β of pnp_05v5 is only ~14 at the multiplier's current and moves ×1.28/×0.81 with the res corners |
| resistor taps only | R_hys at the top and a slice dR1 of R1, each shorted by a switch while OK | two switched slices, one PTAT and one CTAT, give a flat hysteresis (F7) |
| no validity flag | BV: a replica of the pair with a headroom detector, an alive test of the reference, a start-up test, a ~2 us power-on delay, a preset of the comparator to "not OK" and a lift on EN while BV is low | a starved pair reads EP = EN and its offset decides (F2); a collapsing rail must not freeze OK (F3); a start-up error must not latch OK (review case 2) |
| — | R5 = 0 (the 1x base on VM itself) | saves 27 mV of cold headroom (F4) |

## 2. Kit coefficients (benches/coeffs.sp)

`signoff sim benches/design.toml coeffs --corner tt --schematic` (schematic, kit devices, tt;
the pair's figures below are from the first cut's 80 nA, the bench now uses 0.6 uA, where VEB of
the 1x device is 0.666 V and its β 14.0):

| quantity | value |
|---|---|
| VEB1, one W3p40 unit at 375 nA (the multiplier's unit current at the trip), 27 C | 0.654 V |
| dVEB1/dT at constant current, -40 to 105 C | -2.01 mV/K (curved: -1.94 below 27 C, -2.06 above) |
| VEB, W3p40 at 80 nA (the 1x device) | 0.613 V |
| ΔVBE of 1:8 at equal 80 nA: -40 / 27 / 105 C | 42.54 / 54.64 / 68.77 mV (ideal VT·ln 8: 41.78 / 53.79 / 67.77 mV; the excess, 0.5 to 1 mV, comes from the kit's non-ideal base current at 10 nA a unit) |
| β of the multiplier unit at 375 nA: -40 / 27 / 105 C | 8.7 / 13.8 / 21.3 (ss: 10.7 / 16.8 / 26.1; ff: 7.3 / 11.4 / 17.8) |
| res_high_po unit (w = 1.41 um, l = 28.7 um): R at -40 / 27 / 105 C | 6.70 / 6.89 / 7.20 kOhm (+503 ppm/K) |

## 3. First-order derivation

With equal emitter currents the pair's emitters differ by V(EP) - V(EN) = I·R4 - VT·ln 8, so the
comparator flips when I·R4 = VT·ln 8 and the falling trip is

    Vs = (n+2)·VEB1 + I_B1·R1 + (R_A/R4)·VT·ln 8 + ε_B + (R_A/R4)·Vos,   R_A = R3 + R4 (+ R_hys rising)

Zero first-order drift with I = VT·ln 8/R4 (the resistors' own coefficient cancels in R_A/R4):

    k2 = 1/(T0·|dVEB1/dT|) = 1/(300 K · 2.01 mV/K) = 1.66 /V
    k1 = k2/(1 + k2·VEB1) = 1.66/(1 + 1.66·0.654) = 0.796 /V
    n + 2 = k1·Vs = 0.796 · 2.95 V = 2.35
    R_A = (n+2)/(k2·I) = 2.35/(1.66 /V · 3.9 uA) = 363 kOhm

(coeffs bench: k2_per_v = 1.659, k1_per_v = 0.796, n_plus_2 = 2.348.)

## 4. Closing the derivation by simulation

The first-order values tilt the trip strongly upward with temperature. The reason is the
multiplier's own current: the string current at the trip is PTAT (I = ΔVBE/R4), while R2 takes a
CTAT share VEB1/R2, so the multiplier's emitter current I_E1 = I - VEB1/R2 rises about fourfold
from -40 to 105 C (coeffs bench, string at the falling trip: 0.77 / 1.90 / 3.27 uA), and VEB1
falls by less than at constant current. A first split with R2 taking 2.5 of 3.9 uA made I_E1
collapse nearly to zero at -40 C and bowed the trip by ~70 mV (doc/failures.md); R2 was raised to
48 units so that it takes ~2.0 uA. The β rule of the review (I_R2 ≥ 15·I_B1) then holds at 27 C
(16.4) and at -40 C (30.7), not at 105 C (10.9), where β is high and the base-current term is
smallest in its β-corner swing.

The ratio R1/R2 and R3 were then set by sweeping the static trip of the bias core alone over
temperature (a DC sweep of the rail with the switches' taps shorted, seven temperatures). That
deck was a design-time aid and is not in the repository, so its figures are not quoted here.
R1 was raised in steps (R2 going from 38 to 48 units on the way, failure 1) until the tilt was
gone, and R3 was then trimmed with a fine segment to put the 27 C trip near 2.95 V. The committed trip and drift benches give the whole circuit's
figures (README).

Chosen: R2 = 48 units, R1 = 72 + 2 units (the 2-unit slice is dR1), R4 = 2 units, R3 = 44 units +
a 19 um trim segment (32 um in the first cut, 8 um once the emitter current rose to 0.6 uA and
moved the trip up, 19 um when the model's mean error plus 3 sigma was centred, section 12), R_hys = 1 unit, so n + 2 = 1 + 74/48 = 2.54 and
R_A/R4 ≈ 23.3. The
multiplier's base-current term at the falling trip (coeffs bench, tt): I_B1·R1 = 37.6 / 60.3 /
71.4 mV at -40 / 27 / 105 C. Across the β corners it moves by the β factor (×0.78 at ss/res-high,
×1.23 at ff/res-low), about ∓13 to ±14 mV at 27 C: inside the ±20 mV of F5. The whole circuit's
falling trip is in the README's table (trip bench, sign-off run).

A flatter trip was tried with R3 at 43.5 units and R1 at 74.3 (2.937 / 2.964 / 2.939 V at -40 /
27 / 105 C, tt), but the cold headroom fell to 0.143 V, under the 0.15 V project row: the
headroom at the trip is (R_A/R4 - 1)·ΔVBE - VEB of the 1x device, so each R3 unit taken out costs
~21 mV at -40 C (failure 45). The tilt that is left (the trip ~38 mV lower at -40 C than at 27 C)
is the price of that headroom.

The remaining bow (~25 mV, concave) is the curvature of VEB1 with the kit's large xti (5) and the
super-PTAT multiplier current. With the tilt the drift is inside the 60 mV limit and outside the
30 mV stretch row and the 25 mV budget; curvature correction is open work.

## 5. Hysteresis

R_hys (one unit, PTAT part: I·R_hys ≈ 27 mV at the rail) and dR1 (two units of R1, CTAT part:
(2/48)·VEB1 ≈ 27 mV) are both shorted while OK. The comparator's own hysteresis (0.1 to 0.2 mV at
its input, ~3 mV at the rail) adds to them. The whole circuit's hysteresis is 52.7 / 55.3 /
58.0 mV at -40 / 27 / 105 C (trip bench at tt on the extracted core, `signoff sim
signoff/navdet.toml trip --corner tt --samples 0`).

## 6. Bias, start-up, BV

The reference is a PTAT β-multiplier at 200 nA a branch (XMN0, W=4 L=4, is the NB unit every NB
mirror copies; XMN2 is its 8x partner over RS ≈ 400 kOhm), on its own small PMOS gate line PR.
The matched emitter sources have a gate line of their own, PG: a W=50 L=10 diode fed by six NB
units (1.2 uA), so that its ~5 pF of source gates settle in C_PG/gm_PG ≈ 0.3 us (R2-2). The
sources, two W=25 L=20 halves a side, then carry 0.6 uA an emitter. A PMOS gate capacitor ties PG
to VDD33 so that the sources' VSG holds under ripple (F10).

Why 0.6 uA: the emitter nodes see VT/I_E behind ~0.8 pF (mostly the input pair's gates). At the
first cut's 80 nA that was ~280 ns of lag on the ramp, and at 0.54 uA the ramp bench measured
64 ns of emitter lag at tt. More current costs cold headroom: at 0.8 uA the sources sat up to
9 mV in triode at a 2.85 V rail at -40 C even with W = 25 halves, wider halves fail LU.3 in the
layout, and 0.6 uA keeps them 9 to 17 mV in saturation (op bench, section 9). The emitter lag
at 0.6 uA is in the README's table. The comparator's own lag is ten times larger, so the emitter
current is set by headroom, not by speed.

The start-up assist is unchanged in principle. SUA ("reference not running") is pulled up by
eight bias-free L=20 PMOS in series and down by four NB units. SU = NAND(NOT SUA, TD) pulls both
gate lines to VSS until the reference runs and for a ~0.8 us timer after, so the sources charge
EP and EN with their full current.

BV = NOR(J1, W1): the power-on delay has run out and the replica has headroom.

- Power-on delay (J1): once the reference is alive, the emitter sources run and the assist is
  off, a bias-free current charges a W=10 L=10 PMOS gate for ~2 us. Only a dead reference,
  sources that have stopped or a new assist empties it, so a brown-out that starves the pair
  does not restart it. This takes BV's long delay off the release path (R2-4). The ramp bench
  prints BV's lead over the rising trip (bv_lead_us). The sources' flag (AG, a PG copy at 60 nA
  against 25 nA from NB) was added after a rail that sat at 0 V for 4 us came back with NB still
  charged: the reference read alive, no assist ran, and BV rose on a replica that drew no
  current while PG was still coming down (failure 61).
- Headroom (W1): the replica (XQR in navdet_core) is a 1x unit on TA fed at I_E/8, so its
  emitter EB sits where EP does and starves with the pair, not before it. A common-gate PMOS
  pair (XMD1 at 100 nA, XMD2 4x) against a 20 nA sink flags EB within n·VT·ln 20 (~0.1 V at
  27 C, ~0.08 V at -40 C) of the rail. V1, its inverse, rises through ~100 nA into a small gate,
  so the replica must stay valid ~0.4 us before BV follows; it falls at once. The detector's
  drain node is small because the assist starves the replica every time (failure 41).
- While BV is low the comparator's regenerative stage is preset to "not OK", and a PG copy
  (W=25 L=10, switched by BV) adds about I_E to EN, so EP - EN sits ~13 mV negative. Every
  start-up and starved state then errs to not OK, and the comparator leaves it from that side.
  Without the lift, EP - EN was +20 mV during the assist and a 1 us rise from 0 V to a rail
  between the trips set OK (failure 46).

- Rail rising (V1): the comparator's first stage follows the rail through its PMOS mirror. While
  the rail rises, the mirror's gate line D1 lags the rail, and when the rise stops the lag
  unwinds through the mirror into N1. With the pair's gates held at -0.5 mV by ideal sources, a
  0.5 V/us rise from 2.5 to 3.0 V swung stage 1 to +47 mV (about +5 mV at the input) within 0.2
  us of its end, and OKR set (scratch lag deck on the schematic comparator). A rise back into
  the hysteresis band after a dip would therefore be decided during that error. While the part
  is not released, a detector holds BV low while the rail rises fast. RFLT is the rail through a
  20 ns RC, a 0.8 pF gate capacitor couples it into an NMOS diode (RSEN) biased by a PR copy,
  and the diode's mirror works against two such copies, so RISEB falls once C·dV/dt exceeds one
  copy's current, about 100 nA (0.13 V/us on 0.8 pF). The W=1.5 L=6 PR copies carry about half
  of XMP1's 200 nA, not the quarter their width gives (XRI 99 / 86 / 118 nA at tt / ss_cold /
  ff_hot, device probes on a copy of the short brown-out bench); their ratios are what the
  detector uses. A skewed inverter turns that into RISE, which empties V1, and BV returns
  through V1's delay after the rise. The ramp bench's 20 us power-up to 10 mV under the rising
  trip (0.15 V/us) sets it, and OKR stays low there at every corner; its 100 us ramp (36 mV/us)
  does not, and BV leads the rising trip by 18.7 / 3.67 / 34.0 us (bv_lead_us at tt / ss_cold /
  ff_hot, extracted, the clean-clone run of 87c3c22). The 20 ns RC keeps the 100 MHz ripple off
  RSEN. A fast fall couples RSEN down in the same way. On the diode's bias alone RSEN would come
  back at about 0.07 V/us from -0.35 V, and a return within about 2 us of a 1 us fall to 1.5 or
  2.0 V would spend its coupled charge on that and not fire RISE (failure 70). A follower from
  the rail (XCLF, the diode's size) therefore sources the fall's current once RSEN is a little
  under its rest: its gate VCL is a replica of RSEN's rest plus XCLF's VGS, less n·VT·ln 8 from
  an 8x-wide bottom diode, so at rest it carries about 4 % of the diode's current and moves the
  rise threshold by as much. RSEN then stays within about 0.3 V of rest through a 1.8 V/us fall
  (0.5 V at ss_cold, where VCL needs more than the 1.5 V bottom), and every return of the short
  brown-out bench fires RISE. The blank is armed by NREL = NAND(OKF, BV), which drives an NMOS
  in series with RISE's pull-down on V1: a released part (OKF and BV high) sits far above its
  falling trip, where an error towards OK changes nothing, and ignores the rise. Armed always,
  the blank cleared OK18 of a released part for about 1 us (and RST_N for 64 clocks more) on
  rises of 150 mV or more in 0.1 to 2 us inside 3.135 to 3.465 V (failure 69). OKF arms it
  rather than OKR, so that a dip under the falling trip shorter than the deglitch, which leaves
  the part released, leaves the blank unarmed for its return as well. The benches that run the
  bias without the deglitch (startup, noise, coeffs, the model's decks) tie OKF low, which arms
  the blank as at power-up. The rise bench (benches/rise.sp) raises a released part's rail five
  times inside the range, and OK18 stays at 100 / 100 / 99.9999 % of VDD18 at tt / ss_cold / ff_hot (same run),
  and at 99.9999 to 100 % at the crossing corners ff_hot_low, ss_res_low and ff_res_high
  (`signoff sim benches/crossings.toml rise func_short --corner C --at temp=T --samples 0` on
  87c3c22). After a 1 us recovery from a 2.5 V brown-out OK18 rises 1.86 to 2.25 us after the
  rail arrives (func), so reset releases that much later than on a slow ramp. A recovery from
  midway between the trips sets OK on its edge once the rail is past the rising trip, 0.15 to
  0.53 us before the rail arrives (func_midway, same run). The return bench
  (benches/func_return.sp) dips the rail from the released state to 1.5, 2.0 and 2.5 V for 5 us
  and brings it back in 1 us to midway between the part's own trips and to 15 mV under its
  rising trip, and OK18 must stay low on each plateau. The short brown-out bench
  (benches/func_short.sp) falls in 1 us to 1.5 and 2.0 V, holds 0, 0.6, 1.0, 1.5 or 2.0 us and
  returns in 1 us to midway; OK18 stays below 10 % from the return on in all ten cases at tt,
  ss_cold and ff_hot (same run) and at the three crossing corners (same command).

The start-up bench's settling (EP - EN within 0.5 mV, NB and PG within 1 %, BV high) is 4.30 /
4.98 / 4.36 us at tt / ss_cold / ff_hot (the clean-clone sign-off run of 87c3c22, the same as
`signoff sim signoff/navdet.toml startup --corner C --samples 0`, core and comparator extracted;
4.25 / 4.75 / 4.33 us with the comparator schematic on 65ac0da). EP - EN is
the last to settle; it took 4.2 to 4.3 us before the input pair was enlarged (section 7).

## 7. Comparator

The input pair (XM1A/B, XM2A/B in navdet_core, W=15 L=16, two halves a side) is loaded by a PMOS
mirror of four W=32 L=2 units, each with its own 0.45 MOhm source resistor, and its tail is eight
NB units (1.6 uA at tt). A 1.4 MOhm resistor between the mirror drains sets the first stage's
gain (about 9 at tt). The difference current flows through it and the diode side D1 carries only
the common mode, so the mirror's gate capacitance is out of the signal path. Two resistor-loaded
NMOS pairs follow (1 uA and 0.8 uA, gains of about 4 and 3), then a pair with diode and
cross-coupled PMOS loads at a ratio of 1.25, a small 5T to single ended, a current-starved
inverter, the NAND with BV and the output inverter that also drives the hysteresis switches.
Each OKR edge couples a few fC into N1 and the opposite charge into D1 through two W=2 L=2 gate
capacitors. The kick outlasts the wrong-way transient that the switched slices put on EP - EN,
so OKR crosses once at each trip (trip bench, chatter 0).

The mirror's offset share is the units' threshold spread times g_m,p/g_m,n. Its gate area is
held at 64 um² a unit, because with W = L = 20 the gate line lagged a fast rail rise, and when
the rise stopped 20 mV short of the rising trip stage 1 recovered past zero and set OK between
the trips (W = L = 10 still did). At a fixed area the kit draws the same threshold spread for
any W/L, so the lever is the units' gm. A wide, short unit sits in weak inversion with a VSG
about 0.1 V lower than the W = L = 8 unit it replaced, and that headroom goes into source
degeneration: 180 mV across 0.45 MOhm instead of 60 mV across 150 kOhm. The pair's drains still
sit higher than before at a 2.85 V rail and -40 C (saturation margin 59 / 39 / 83 mV at tt /
ss_cold / ff_hot with the larger pair, against 54 / 35 / 72 mV, `make op`). Without the extra degeneration the wide
unit is worse, because weak inversion raises gm/Id (failure 64). The mirror's share of the trip
sigma fell from 16.2 to 7.8 mV at tt, and the pair, at 480 um² a side, from 17.5 to 14.4 mV. In
the model the comparator's input offset sigma is 0.64 / 0.63 / 0.67 mV (tt / ss_cold / ff_hot);
the offset bench reads 0.64 mV over 30 samples at tt with the comparator extracted (clean-clone
sign-off run of 1fd116d, README; 0.58 mV on its schematic).

The lag bench drives the pair from two 43 kOhm sources (VT/I_E at 0.6 uA) loaded to 0.8 pF and
ramps their difference at 1.4 mV/us. On this step's comparator, schematic and extracted:

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| lag, source ramp to OKR (ns), schematic / extracted | 415 / 502 | 683 / 757 | 395 / 505 | cmplag.lag_ns |
| of which input RC (ns) | 90 / 90 | 265 / 265 | 78 / 78 | cmplag.lag_input_ns |
| comparator alone (ns) | 325 / 413 | 418 / 493 | 317 / 427 | cmplag.lag_cmp_ns |
| hysteresis at the input (mV) | 0.13 / 0.17 | 0.19 / 0.22 | 0.35 / 0.39 | cmplag.hyst_mv |
| supply current (uA) | 5.0 | 5.0 | 5.0 | cmplag.iq_ua |

(`signoff sim benches/design.toml cmplag --corner C --samples 0` with the comparator extracted from
commit 1fd116d's layout, and the same with a copy of benches/design.toml without the comparator's
layout key for the schematic; the core is extracted in both.) The drawn comparator's wiring adds
75 to 110 ns (section 14). The lag is far above the 40 ns aim. Stage 1 alone
takes about 140 ns at tt, because its output node carries the drain resistor's own capacitance,
the mirror drains and the 36 um2 gate of stage 2, which must be that large to keep its own offset
under 0.3 mV behind a gain of 9. At ss, -40 C the pair runs close to triode, so its gate-drain
capacitance is large and multiplied by the first stage's gain at EN. A fourth cut with a folded
cascode on the pair's drains cut the input RC at ss_cold to 53 ns and the comparator to 264 to
291 ns, but set OK after fast rises that stop between the trips, and was not adopted (failures
34 to 39).

## 8. Layout of navdet_core (layout/navdet_core.py)

The core is drawn by a klayout.db script (`make layout` writes build/gds/navdet_core.gds) and
signed off by signoff/navdet_core.toml. Its area is 20,273 um². The picture is
doc/navdet_core_layout.png, plotted from the GDS by layout/plot_layout.py.

The top row holds the PNP array and the string, the bottom row the emitter sources and the input
pair, and a channel of horizontal met3 buses runs between them. Every terminal reaches its bus
on a straight met2 stub with a via2 at the crossing, so no wire bends. The top row's stubs land
on the upper half of the channel and the bottom row's on the lower half, so stubs from the two
rows never meet. Nets needed by both halves (VDD33, VSS, EP, EN, EB) are joined by met2 jumpers
past the right end of the buses. Each port is labelled once, on its met3 bus.

| block | contents | arrangement |
|---|---|---|
| PNP array | 25 instances of the kit's sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 | 5 × 5 at 6.44 um, neighbours share the collector ring |
| string | 52 res_high_po w = 1.41 segments at a 2.0 um pitch | XRD1, XRD2, R_hys, R3 with XR4A and XR4B inserted after its 16th and 30th chain positions, XR3T, XRD3, XRD4 |
| emitter sources | XMSP1, XMSN1, XMSN2, XMSP2 (ABBA, W = 25 L = 20 each), then XMSR (W = 6.25) | one row in one NWELL with an n-tap ring on VDD33 |
| input pair | XM1A, XM2A, XM2B, XM1B (ABBA, W = 15 L = 16 each) | one row in a p-tap ring on VSS |

The array places the 1x device (XQN1) in the centre and the eight 8x units around it, so both
sides share one centroid. The outer ring holds the multiplier units at the corners, the VM
dummies at the edge midpoints, the BV replica (XQR) and seven dummies. Each column of the array
carries one met2 track for every net of its units (at most four), and each unit drops a via1 from
its emitter and from a met1 strap on the top side of its base ring onto the right track. The
collector rings are tied to VSS by a met1 strap along the bottom of the array.

The string is a serpentine, strapped on li between neighbours, with chain node j on the top
terminals when j is even. R4's two units sit where a top node falls, so the R3 strap across each
of them is drawn on met1 and passes over the R4 terminal without a contact. R4's top terminals
rise past the poly end on li and are joined (S4) on met2 above the string, while TA and VM leave
from their bottom terminals. The trim segment stands at the right end and grows upwards, so its
length can change without moving anything else. The string sits in a p-tap guard ring on VSS.

Every device size is a named constant at the top of the script. DRC and LVS were also run clean
with SOURCE_WIDTH = 16, RESISTOR_TRIM_LENGTH = 26.5 and PAIR_LENGTH = 12 (the schematic edited
to match), so a resizing needs only the constants and the schematic.

The MOS devices have 0.6 um of diffusion beyond the gate, as in the device recipe, so the
extraction reports ad = as = 0.6·W and pd = ps = 2·W + 1.2, which the schematic lines now use for
the sources and the pair. The first drawn core gave the same falling trip as the schematic within
0.1 mV at tt.

The trip bench runs on the whole monitor with the extracted core. The configuration lists only
navdet_core as a cell and hands the other blocks to ngspice through [spice] include; the deck
itself includes cells/navdet.spice and build/navdet_seq.spice (`make seq`) as before.

The planted layout fault (tests/faults/open_emitter.patch) leaves XQP5's emitter off its EP
track, and signoff must report it caught by LVS.

## 9. Saturation margins at the lowest legal trip (benches/op.sp)

The op bench ramps the rail from 0 V to vdd, then down at 2 mV/us through the part's own falling
trip to 2.80 V, and reads VDS - VDSAT of the four emitter-source halves and the four input-pair
halves (the lowest of each group) just above the part's own trip and at a 2.85 V rail. It probes
devices by name, so it runs on the schematic: `make op` (`signoff sim benches/design.toml op
--corner C --samples 0 --schematic --at temp=-40`).

| at -40 C | tt | ss_cold | ff_hot |
|---|---|---|---|
| sources, at the own trip (mV) | 89 | 92 | 84 |
| sources, rail 2.85 V (mV) | 16 | 19 | 11 |
| input pair, at the own trip (mV) | 162 | 136 | 188 |
| input pair, rail 2.85 V (mV) | 59 | 39 | 83 |

(`make op` on commit 65ac0da, schematic; before the fifth step's mirror, pair and trim changes
the pair read 146 / 124 / 165 and 54 / 35 / 72 mV.)

## 10. Crossings

Each block's shortest bench was run once at the crossings the specification's ranges allow
(`make crossings`, benches/crossings.toml, extracted core, each corner at its own temperature,
commit 65ac0da). Every locked limit these benches carry was met there, and none needed a new
project row. The offset column is one run without mismatch.

| corner | falling trip (V) | hysteresis (mV) | headroom (V) | chatter | start-up (us) | offset, no mismatch (mV) | fall to reset (us) |
|---|---|---|---|---|---|---|---|
| ss_cold: ss, -40 C, 3.135 V, res/cap high | 2.928 | 52.9 | 0.181 | 0 | 4.75 | -0.02 | 2.05 |
| ff_hot_low: ff, 105 C, 3.135 V, res/cap low | 2.967 | 58.1 | 1.073 | 0 | 4.93 | -0.04 | 1.38 |
| ss_res_low: ss, -40 C, 3.135 V, res/cap low | 2.924 | 52.5 | 0.178 | 0 | 4.13 | -0.04 | 1.82 |
| ff_res_high: ff, 105 C, 3.465 V, res/cap high | 2.970 | 58.1 | 1.071 | 0 | 4.69 | -0.03 | 1.50 |

The start-up at ff_hot_low (4.93 us) has the least margin to its 5 us limit, 70 ns. It was
4.83 us before the fifth step's larger input pair. The last quantity to settle there is EP - EN
(to 0.5 mV), after BV has risen at 4.49 us: the pair's larger gates sit behind the emitters'
VT/I_E. The start-up row itself is judged at tt, ss_cold and ff_hot (4.25 / 4.75 / 4.33 us).

## 11. The trip model (model/navdet_model.py)

The model solves the string and the multiplier at the moment the comparator flips. It is the
equation of section 3 with every term kept, one function a term:

    Vs = VEB1·(1 + R1/R2) + I_BM·R1 + (R_A/R4)·(ΔVBE + Vos) + ε_B
    ε_B = -(I_B8 + I_BR)·(R3 + R_top),   R_A = R3 + R4 + R_top
    I_E1 = (ΔVBE + Vos)/R4 + I_B1x - VEB1(I_E1/4)/R2

I_BM is the multiplier's base current, I_B8 and I_BR the base currents that the 8x side and the
BV replica push into TA (they bypass R3 and R_top), and I_B1x the 1x device's base current into
VM. The last line is implicit, because VEB1 depends on the multiplier's own current, so the model
solves it by bisection. At the falling trip OK is high, so R_top = R_hys ‖ R_on,p and
R1 = R1A + R1S ‖ R_on,n, and Vos is the comparator's threshold leaving OK. At the rising trip
both slices are in the string and Vos is the threshold entering OK.

Note that dVs/dVos is not R_A/R4 (23.2) but 27.7 at tt (30.6 at ss_cold, 26.6 at ff_hot). A
change of I4 moves the multiplier's current, and VM follows through VT/I_E1·(n + 2) and through
R1/β. Each millivolt of comparator offset is therefore worth about 28 mV of trip.

### Coefficients from block simulations (model/bench.py, model/decks/)

The model bench simulates each block through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so it sees
the extracted core, at the corner's own temperature:

| deck | block | what it gives |
|---|---|---|
| unit.sp | the four multiplier units, base at the trip's MB voltage | VEB and base current of one W3p40 unit against emitter current (2 mV steps) |
| blocks.sp | the reference and the matched sources, every PNP at VEB = 0, emitters held at the trip's EP voltage | I_EP, I_EN, the replica's current, the sources' gm/Id |
| blocks.sp | the 1:8 pair fed with those currents, bases at TA and VM | VEB of the 8x side and of the 1x device, so ΔVBE |
| blocks.sp | the core's string and the bias's R1A, R1S, R2 at their trip voltages | R_hys, R3, R4, R1A, R1S, R2 |
| blocks.sp | a copy of the reference's NB unit at its gate voltage | the NB unit current, which the comparator block copies |
| comparator.sp, thresholds.sp | navdet_cmp with the core's input pair, inputs ramped at 0.05 mV/us, NB fed with the reference's own unit current | both thresholds (offset and internal hysteresis), R_on of both switches while OK |
| comparator.sp and a referral deck the bench writes (record only) | the same block, each comparator device moved in turn (2 mV of threshold, 2 % of a resistor's body) | the falling threshold's shift per device, for the mismatch terms |
| noise.sp | bias, core and comparator at vdd, guesses from a 20 us power-up, then .noise | rms noise at EP - EN, 10 Hz to 10 MHz |

The first pass takes its node voltages from a guess. Each later pass holds the nodes where the
model last put them, until the trip moves by less than 0.1 mV (one extra pass at every corner).
The bench then runs the transistor falling trip of bias, core and comparator through a ±80 mV
window around the model's trip at 1 mV/us (trip.sp), and prints model.trip_error_mv.

| at the corner's temperature | tt, 27 C | ss_cold, -40 C | ff_hot, 105 C |
|---|---|---|---|
| (n + 2)·VEB1 (V) | 1.6510 | 1.9254 | 1.2943 |
| I_BM·R1 (mV) | 61.4 | 30.0 | 84.9 |
| (R_A/R4)·ΔVBE (V) | 1.2722 | 0.9891 | 1.6040 |
| (R_A/R4)·Vos (mV) | -1.4 | -1.3 | -2.3 |
| ε_B (mV) | -16.1 | -17.0 | -15.1 |
| model falling trip (V) | 2.9670 | 2.9263 | 2.9658 |
| transistor falling trip, same bench (V) | 2.9681 | 2.9266 | 2.9660 |
| model.trip_error_mv | 1.10 | 0.34 | 0.19 |
| model rising trip (V), hysteresis (mV) | 3.0229, 55.9 | 2.9808, 54.6 | 3.0244, 58.6 |
| ΔVBE (mV), I_E (uA), β of a multiplier unit | 54.44, 0.644, 14.1 | 42.34, 0.461, 10.3 | 68.62, 0.881, 18.3 |

(model bench of the clean-clone sign-off run of commit 65ac0da, the same as `signoff sim
signoff/navdet.toml model --corner C --samples 0`, extracted core.)
The transistor trip on this bench is read at 1 mV/us with steps of up to 1 us, and it moved by up
to 1.3 mV between runs whose window moved with the model's trip.

The model's hysteresis is within 1.7 mV of the trip bench's at every corner: 55.9 / 54.6 /
58.6 mV against 55.4 / 52.9 / 58.2 mV (the same sign-off run's trip bench at tt 27 C, ss_cold
-40 C and ff_hot 105 C). It used to read 64.1 mV at
ff_hot. The comparator block fed its NB line from a fixed 200 nA, while the reference gives 290 nA
at ff and 105 C (242 nA at 27 C, 195 nA at -40 C). The stage currents, and with them the gains
ahead of the latch, follow NB, so the block read 0.35 mV of internal hysteresis at its input, and
0.15 mV with the reference's 290 nA: about 5 mV too much at the rail. The block now copies the
reference's own NB unit current (a bench copy of the unit in blocks.sp). The model's falling trip
at ff_hot rose by 1.8 mV with it, and model.trip_error_mv went from 2.07 to 1.47 mV.

### Records from the model (make model-record)

`make model-record` runs benches/model.toml model_record at each corner: the same block passes at
15 temperatures from -40 to 105 C and at 27 C, the referral runs of the comparator, then 1,000
mismatch draws at the corner's own temperature, each term of the budget drawn alone and all of them
together from the same fixed-seed numbers, and the jitter estimate. model/record_table.py writes the
tables below into build/model/record.md (`MODEL_JOBS=2 make model-record`, about 4 minutes on two
cores).

| temperature (C) | tt falling / rising (V) | ss_cold falling / rising (V) | ff_hot falling / rising (V) |
|---|---|---|---|
| -40.0 | 2.9278 / 2.9821 | 2.9262 / 2.9808 | 2.9296 / 2.9837 |
| -29.6 | 2.9391 / 2.9936 | 2.9366 / 2.9913 | 2.9420 / 2.9963 |
| -19.3 | 2.9479 / 3.0026 | 2.9445 / 2.9993 | 2.9518 / 3.0063 |
| -8.9 | 2.9548 / 3.0096 | 2.9505 / 3.0054 | 2.9595 / 3.0143 |
| 1.4 | 2.9599 / 3.0150 | 2.9549 / 3.0100 | 2.9655 / 3.0205 |
| 11.8 | 2.9636 / 3.0190 | 2.9580 / 3.0133 | 2.9699 / 3.0253 |
| 22.1 | 2.9662 / 3.0218 | 2.9600 / 3.0156 | 2.9731 / 3.0288 |
| 32.5 | 2.9677 / 3.0236 | 2.9609 / 3.0169 | 2.9751 / 3.0312 |
| 42.9 | 2.9682 / 3.0245 | 2.9610 / 3.0173 | 2.9762 / 3.0326 |
| 53.2 | 2.9679 / 3.0245 | 2.9604 / 3.0169 | 2.9763 / 3.0331 |
| 63.6 | 2.9669 / 3.0238 | 2.9590 / 3.0158 | 2.9756 / 3.0327 |
| 73.9 | 2.9651 / 3.0223 | 2.9569 / 3.0140 | 2.9742 / 3.0316 |
| 84.3 | 2.9627 / 3.0202 | 2.9543 / 3.0117 | 2.9720 / 3.0298 |
| 94.6 | 2.9597 / 3.0175 | 2.9510 / 3.0088 | 2.9693 / 3.0274 |
| 105.0 | 2.9561 / 3.0142 | 2.9473 / 3.0053 | 2.9659 / 3.0243 |
| drift, falling (mV) | 40.4 | 34.8 | 46.6 |

| corner | draws | mean (V) | sigma (mV) | lowest (V) | highest (V) | jitter, estimate from .noise (mV rms) |
|---|---|---|---|---|---|---|
| tt | 1000 | 2.9669 | 19.0 | 2.8757 | 3.0266 | 2.00 |
| ss_cold | 1000 | 2.9260 | 20.4 | 2.8250 | 2.9907 | 1.89 |
| ff_hot | 1000 | 2.9659 | 19.6 | 2.8770 | 3.0267 | 2.15 |

The tables are those of the record run on commit 280ec08 (extracted core, the comparator from its
schematic with the resistors in their unit segments). The referral runs move each comparator device
by its schematic name, so benches/model.toml keeps the comparator schematic while every sign-off
bench runs its extraction; against the record of 49f43fc, with one resistor per load, the
comparator's terms moved by at most 0.13 mV of trip. The model's drift at tt (40.4 mV over 15 temperatures) agrees with the drift
bench's 40.2 mV over seven (the sign-off run in the README). One draw in 1,000 falls below 2.85 V
at ss_cold (2.825 V, the same row of random numbers that is lowest at every corner), none at tt
and ff_hot, and none above 3.05 V. The jitter estimate is the rms noise at EP - EN times
the model's own dVs/dVos. The noise bench refers the same noise to the rail through .noise's own
transfer, which falls at high frequency, and reads higher (3.0 / 2.5 / 3.2 mV). Both are estimates
from .noise and neither is a transient noise run.

### Mismatch terms

The draws come from the kit's own mismatch coefficients, applied to each device's size in the
schematic, one line of model/bench.py's TERMS table a term:

| kind | kit statistic, a device | how it reaches the trip |
|---|---|---|
| nfet_g5v0d10v5, pfet_g5v0d10v5 | threshold, 8.2 and 12 mV·um over √(W·L·m) | input pair directly; emitter sources through their gm/Id from the block run; comparator devices through their referral run |
| res_high_po body | 2.06 % over √(w·l) | string and multiplier groups, by each body's share of the group's resistance |
| res_high_po head | 6.3 % over √w of 345.83 Ω·um/(w + 0.155 um) | the same groups; about 220 Ω a w = 1.41 unit, whose spread is half the body's |
| pnp_05v5 W3p40 saturation current | 0.13 × 1.662 % a unit | VEB, with the card's xti = 5·(1 + mm_is) at tref = 30 C, so a third of the 27 C effect, of the other sign, at -40 C and twice it at 105 C |
| pnp_05v5 W3p40 current gain | 0.45 × 5.537 % a unit | the base currents (I_BM, I_B8, I_B1x) and VEB at a fixed emitter current |

These were checked against ngspice's own draws over 900 seeds of single devices at tt: an nfet
W = L = 10 gave 0.855 mV, a pfet 1.26 mV, a W3p40 unit's VEB at 0.6 uA 71 uV and a w = 1.41,
l = 28.7 resistor 0.36 %, each within 5 % of these coefficients. The first record drew the nfet
threshold twice (0.89 mV of offset for the input pair instead of 0.65 mV) and left the comparator's
mirror out, and the two errors nearly cancelled in the total.

A device of navdet_cmp is referred to the comparator's input by its own run: the block is built at
the trip, the device is moved by 2 mV of threshold or 2 % of its resistor body, and the falling
threshold's shift is read from the same ramp as the thresholds. A resistor drawn as unit segments
(XRG_1 to XRG_30 and the like) is moved as a whole, every segment by 2 %, because one segment alone
would move the threshold by less than the ramp resolves; its sigma is then the root-sum-square of
its segments' bodies and heads over the bodies' sum. At tt a mirror unit is worth 0.20
mV a volt, a stage 2 input 0.11, a stage 3 input 0.028 and a latch input 0.0085. The devices of
navdet_core are extracted and renumbered, so the input pair is referred by its own definition (half
the threshold of each half-device) and the sources by their gm/Id.

Left out, because they do not move the static trip or are far below the rest: the comparator's
tails, switches, kick capacitors and the resistor between the mirror drains (common mode, no
current at balance, or out of the static trip); stage 5 and the gates behind the latch; the BV
replica's base current (about 5 nA into TA); the reference, whose current the string does not use;
the PNPs' Early voltage, which the kit draws with the current gain. The sources' flag in the bias (XMAG1 and
XMAG2, section 6) only gates BV's power-on delay and sets no current that the trip uses; it moves
the transistor mismatch run's samples only by shifting the order of ngspice's mismatch numbers
(below). The extracted core's wiring
adds no mismatch of its own in ngspice.

A device added later gets its own line by one more entry in TERMS. A pair of source followers
between the emitters and the input pair, drawn in navdet_core, would be

    Term("source followers", "navdet_core", (("vos", r"XMF1[AB]$", r"XMF2[AB]$"),)),

and in navdet_cmp it would take rule="threshold" and be referred by its own run.

| term, drawn alone (mV) | tt (27 C) | ss_cold (-40 C) | ff_hot (105 C) |
|---|---|---|---|
| input pair | 14.40 | 15.92 | 13.86 |
| comparator mirror | 7.66 | 7.71 | 8.20 |
| mirror degeneration | 2.29 | 1.84 | 3.00 |
| comparator stage 2 | 5.08 | 5.87 | 5.42 |
| comparator stage 3 | 1.98 | 2.18 | 2.24 |
| comparator latch | 1.70 | 1.64 | 2.12 |
| emitter sources | 5.50 | 5.95 | 5.30 |
| string resistor bodies | 3.26 | 2.81 | 3.94 |
| string resistor heads | 1.77 | 1.38 | 2.38 |
| multiplier resistor bodies | 0.56 | 0.61 | 0.45 |
| multiplier resistor heads | 0.04 | 0.04 | 0.04 |
| pair saturation currents | 1.55 | 0.44 | 4.18 |
| multiplier saturation currents | 0.06 | 0.02 | 0.18 |
| pair current gain | 1.24 | 1.36 | 1.18 |
| multiplier current gain | 0.76 | 0.37 | 1.05 |
| root-sum-square of the terms | 18.78 | 20.15 | 19.41 |
| every term drawn together | 19.00 | 20.43 | 19.61 |

The terms add in quadrature to within 1.2 % of the full draw, so the trip is linear in them over
these spreads. The comparator is 17.4 mV of the 19.0 at tt, that is 0.64 mV of offset at about
27.3 mV of trip a millivolt, against the offset bench's 0.64 mV over 30 samples (mirror and later
stages included). Before this step's changes the same record read 26.0 / 27.6 / 27.0 mV, with
the input pair at 17.5 mV and the mirror at 16.2 mV at tt (failure 64). A sigma from 30 samples
is uncertain by about 13 % (one sigma), and the 30 fixed seeds follow the netlist's devices, so
margins are taken from the model and not from one draw.

## 12. Error budget of the falling trip

The first trip budget held four sigma lines: comparator offset 13 mV, emitter currents 5.7 mV,
resistor ratios 4 mV and the pair 4 mV, 15.3 mV in quadrature. Against the terms above at tt:

| budget line | budgeted (mV) | model's terms at tt (mV) |
|---|---|---|
| comparator offset | 13 | input pair 14.4, comparator mirror 7.7, stages 2, 3, latch and degeneration 6.2 in quadrature: 17.4 |
| emitter currents | 5.7 | 5.5 |
| resistor ratios | 4 | string bodies 3.3, heads 1.8, multiplier 0.6: 3.8 |
| pair | 4 | saturation currents 1.6, current gain 1.2: 2.0 |
| total | 15.3 | 18.8 |

The comparator line is still over its 13 mV, by the input pair. Its offset of 0.53 mV at 480 um²
a side is worth 14.4 mV of trip, because each millivolt at the comparator's input moves the trip
by about 27.3 mV, not R_A/R4 = 23.3, as the multiplier's current follows I4 (section 11). The
mirror, which no line held before, is now 7.7 mV. The other three lines hold.

The specification's ±100 mV then splits at each corner's own temperature as follows. Centring is
tt at 27 C against 2.95 V; process and β compare the corner with tt at 27 C, β being the change of
the two base-current terms (I_BM·R1 and ε_B); temperature goes from 27 C to the corner's own.

| mV | tt (27 C) | ss_cold (-40 C) | ff_hot (105 C) |
|---|---|---|---|
| centring, tt at 27 C less 2.95 V | +17.0 | +17.0 | +17.0 |
| process, at 27 C, less beta | +0.0 | +2.6 | -2.4 |
| beta, the base-current terms at 27 C | +0.0 | -9.0 | +9.6 |
| temperature, 27 C to the corner's own | +0.0 | -34.3 | -8.3 |
| mean shift of the draws | -0.1 | -0.2 | -0.0 |
| mean's error, total | +16.9 | -24.0 | +15.9 |
| 3 sigma of the draws | 57.0 | 61.3 | 58.8 |
| mean - 3 sigma / mean + 3 sigma (V) | 2.9099 / 3.0239 | 2.8647 / 2.9873 | 2.9070 / 3.0247 |
| margin to 2.85 V / to 3.05 V | +59.9 / +26.1 | +14.7 / +62.7 | +57.0 / +25.3 |

The aim of mean error plus 3 sigma inside 2.85 to 3.05 V holds at each corner's own temperature,
with 14.7 mV to spare at the bottom at ss_cold and 25 mV at the top at tt and ff_hot. The cold end
is still the temperature line (-34.3 mV from 27 to -40 C at ss), so the trip was centred with the
19 um trim 17 mV above 2.95 V at tt, 27 C. The aim is also read at -40, 27 and 105 C at every
corner. There the record draws the same mismatch table, with its comparator referrals from the
corner's own temperature, on the coefficients of each temperature:

| comparator input offset, sigma (mV) | 0.639 | 0.628 | 0.667 |

| corner | temperature (C) | falling trip, no mismatch (V) | mean (V) / 3 sigma (mV) of the draws | margin to 2.85 V / to 3.05 V (mV) |
|---|---|---|---|---|
| tt | -40 | 2.9278 | 2.9276 / 62.3 | +15.2 / +60.1 |
| tt | 27 | 2.9670 | 2.9669 / 57.0 | +59.9 / +26.1 |
| tt | 105 | 2.9561 | 2.9561 / 57.3 | +48.8 / +36.7 |
| ss_cold | -40 | 2.9262 | 2.9260 / 61.3 | +14.7 / +62.7 |
| ss_cold | 27 | 2.9605 | 2.9604 / 56.7 | +53.8 / +32.9 |
| ss_cold | 105 | 2.9473 | 2.9472 / 57.8 | +39.4 / +44.9 |
| ff_hot | -40 | 2.9296 | 2.9294 / 65.5 | +13.9 / +55.2 |
| ff_hot | 27 | 2.9742 | 2.9741 / 59.3 | +64.8 / +16.6 |
| ff_hot | 105 | 2.9659 | 2.9659 / 58.8 | +57.0 / +25.3 |

Worst edge: +13.9 mV (ff_hot, -40 C).

The worst edges are 13.9 mV at the bottom (ff_hot process at -40 C) and 16.6 mV at the top (ff
at 27 C). The transistor run's 90 seeds (30 at each corner, at its own temperature) span 2.892 to
2.992 V in the clean-clone sign-off run of 1fd116d, core and comparator extracted (README).

Base-current cancellation at TA (the pair's and the replica's base currents returned into the tap)
was tried in the model only; the cells are as built. It removes ε_B, which lifts the trip by 16.0 /
16.8 / 14.9 mV at tt 27 C / ss_cold -40 C / ff_hot 105 C, and with R3 scaled by 0.9867 to keep tt
at 27 C where it is:

| | tt (27 C) | ss_cold (-40 C) | ff_hot (105 C) |
|---|---|---|---|
| falling trip, no mismatch (V) | 2.9670 | 2.9306 | 2.9606 |
| lift by the cancellation alone (mV) | +16.1 | +17.0 | +15.1 |
| change against as built, re-centred (mV) | -0.0 | +4.4 | -5.3 |
| mean (V) / 3 sigma (mV) of the draws | 2.9669 / 56.4 | 2.9304 / 60.7 | 2.9606 / 58.2 |
| margin to 2.85 V / to 3.05 V (mV) | +60.6 / +26.7 | +19.8 / +58.9 | +52.4 / +31.2 |

At these corners the pair's base current hardly changes with temperature (I_E falls with β at
-40 C and rises with it at 105 C), so the cancellation mostly offsets the trip and gains 4.4 mV at
the cold end after re-centring. It is not needed for the aim and was not built.

## 13. Release latency

The release is L + φ + 6.3 us, where L runs from the rail at its static rising trip to OK18,
and φ from OK18 to the next clock edge (0 to 100 ns). The counter keeps its 64 edges (R3-1), so
the 6.3 to 6.5 us window needs L under 100 ns at both phase extremes, and the plan's budget is
85 ns. L hardly changes with the ramp's slope, so it is the sum of the chain's time constants
rather than an overdrive that has to build up:

| ramp (us) | process, supply, temperature | release, worst phase (us) | release range (us) | lag to OK18 (ns) | of which the emitters (ns) | static rising trip (V) |
|---|---|---|---|---|---|---|
| 30 | ff, 3.465 V, 105 C, res low, cap low | 6.697 | 6.597 to 6.697 | 297 | 39 | 3.0125 |
| 30 | ss, 3.135 V, -40 C, res high, cap high | 7.105 | 7.005 to 7.105 | 704 | 273 | 2.9729 |
| 30 | tt, 3.3 V, 27 C | 6.719 | 6.619 to 6.719 | 319 | 41 | 3.0135 |
| 300 | ff, 3.465 V, 105 C, res low, cap low | 6.710 | 6.610 to 6.710 | 310 | 57 | 3.0125 |
| 300 | ss, 3.135 V, -40 C, res high, cap high | 7.037 | 6.937 to 7.037 | 636 | 140 | 2.9729 |
| 300 | tt, 3.3 V, 27 C | 6.743 | 6.643 to 6.743 | 343 | 67 | 3.0134 |

(`make release-record`, commit f2a8051, extracted core; the 100 us ramp is the sign-off row's,
in the README.) On the 30 us ramp at ss_cold the emitters alone take 273 ns. There the pair's
drains sit about 0.19 V from triode at -40 C, so its gate-drain capacitance, multiplied by the
first stage's gain, loads EN.

A fourth attempt used two levers the first three had not: more comparator current while reset
is asserted, and source followers between the emitters and the pair (failure 59). Neither was
adopted. Boosting the input stages made OKR oscillate at the trips, because switching stage 1's
current steps the pair's source, and its 0.64 pF of gates (W = 10 halves then) carries the step onto the unequal
emitter nodes. Boosting only stages 3 to 5 left L at 247 / 387 / 251 ns on the schematic core
and still oscillated at -40 C. The followers' gain of 0.79 multiplies every offset behind them
by 1.27, which the 1 mV offset row does not allow at today's device areas. The row
ramp_release stays pending with four recorded attempts.

The sign-off ramp now rises from 0 to 3.6 V in 100 us at every corner (36 mV/us) and holds at
3.6 V until at least 5 us after the release. Every clocked microsecond costs about 700 time
points, so CLK starts at 69 % of the ramp (2.48 V), below the rising trip of any legal part
with BV still low, and the post refuses a run in which OK18 rises before CLK. Against CLK from
0 on the same deck (before this step's comparator changes) the release moved by at most 0.1 ns,
the lag by 0.06 ns and the phase by 0.07 ns at tt, ss_cold and ff_hot, and a run's cost fell from
6.2 to 7.2 CPU-min to 3.0 to 3.3. The larger input pair of section 7 then moved the release to
6.82 / 7.20 / 6.78 us (failure 64), and the drawn comparator to 6.92 / 7.30 / 6.87 us (failure 66,
clean-clone sign-off run of 1fd116d); the table above predates both.

Transient runs are noiseless. On a real part the trip's noise (the noise bench's estimate,
3.1 / 2.4 / 3.3 mV rms at tt / ss_cold / ff_hot, clean-clone sign-off run) over the ramp's
36 mV/us puts about 86 / 67 / 90 ns rms of jitter on the release, an estimate from .noise.

## 14. Layout of navdet_cmp (layout/navdet_cmp.py)

The comparator is drawn by a second klayout.db script on the same primitives as the core
(layout/draw.py: devices, tap rings, the met2 stubs and the met3 channel), and `make layout`
writes build/gds/navdet_cmp.gds beside the core's. signoff/navdet_cmp.toml (kind analog) runs DRC,
LVS and extraction of both drawn cells, the locked offset row on the extracted comparator with the
extracted core's input pair, and one layout fault (tests/faults/cmp_mirror_drain.patch puts XM4B's
drain on D1, which LVS must catch). The area is 31,313 um² and the picture is
doc/navdet_cmp_layout.png.

The schematic now names every unit that the layout draws, so that LVS compares device for device.
The degeneration resistors are ten 49 um segments each, RG thirty 50 um segments, the stage-2
loads ten 48 um and the stage-3 loads ten 45 um segments (res_high_po, w = 0.35), with the same
width and total length as before, and XM7/XM8 are split into W = 3 halves. On the schematic the
split moved the offset bench's nominal threshold at tt from -0.0368 to -0.0371 mV and the falling
trip at -40 / 27 / 105 C from 2.9291 / 2.9680 / 2.9569 V to 2.9291 / 2.9679 / 2.9569 V
(`signoff sim signoff/navdet.toml offset|trip --corner tt --samples 0 --schematic`, before and
after). The tails keep m = N on the kit device in the schematic and are drawn as N separate NB
units, which LVS merges. The estimated wire loads that the cell carried (2 fF on N1 and D1, 5 fF on
HTAP and MTAP) model wires between the blocks, so they moved to cells/navdet.spice and to the
benches that join the blocks themselves.

| block | arrangement |
|---|---|
| degeneration | 44 segments at 0.8 um: two dummies, 3A 3B 4A 4B 4B 4A 3B 3A five times, two dummies, so all four resistors share one centroid |
| RG | 34 segments: two dummies each end around the thirty units |
| stage loads | X Y Y X five times between single dummies, one array for stage 2 and one for stage 3; the X chains run the other way, so the outputs leave from opposite ends |
| mirror | dummy, XM3A, XM4A, XM4B, XM3B, dummy in one n-well; D1's gates and drains on one met1 track, N1's drains on another |
| stage 2 and 3 | dummy, XM8A, XM7A, XM7B, XM8B, dummy; dummy, XM10, XM9, dummy |
| latch | XM17, dummy, XMBV1, XM12, XM11, XMBV0, dummy, XM18, with the PMOS loads (dummy, XM14, XM16, XM15, XM13, dummy) mirrored over it, so that P4 and Q4 join on short met1 tracks in the gap |
| tails | rows of NB units (W = L = 4) with dummies at both ends |
| logic | the switches, the BV inverter, the NAND, stage 5's loads and the inverter that makes D, in a PMOS and an NMOS row whose facing ends hold D |

N1 and D1 run on narrow buses two tracks apart in the first channel, between a VDD33 bus and a VSS
bus. The tracks between them hold X3 and Y3 only at the far end of the channel, where N1 and D1 do
not run (each couples under 0.3 fF onto them), and only their own stubs, the supplies and Y2's
stub (crossing both alike) cross them. `make coupling` reads each switching net's coupling onto N1 and D1 from the
extraction and signs it by the net's polarity in the chain (charge onto N1 from a net that moves
with the decision helps the edge kick, onto D1 it opposes it):

| net | moves with the decision | onto N1 (fF) | onto D1 (fF) | signed (fF) |
|---|---|---|---|---|
| OKR | up | 0.528 | 0.026 | +0.503 |
| OKB | down | 0.003 | 0.528 | +0.525 |
| D, N5, P4, Q4, BVB | | 0.000 | 0.000 | 0.000 |
| sum | | | | +1.028 |

Both couplings come from the kick capacitors' own gate wiring and add about 10 % to the ~10 fC
kick, in its direction. Nothing couples against it, against the aim of at most 0.3 fF.

The first drawing passed DRC and LVS with every net in a long channel bus and made the comparator
much slower: on the lag bench (lag_cmp_ns at tt) 546 ns against 325 ns on the schematic (failure
66). Adding the extracted wire capacitances to the schematic group by group showed where it went:
the latch's P4 and Q4 (about 25 fF each) cost 70 ns, the stage outputs X2 to Y3 (20 to 44 fF, with
their pairs on neighbouring tracks) 37 ns, N1 and D1 (49 and 69 fF) 30 to 40 ns, and D (18 fF on a
node pulled down by 200 nA) most of the falling decision's extra. The layout was then reworked in
two passes: the latch drawn as one cluster with P4, Q4 and D joined locally, the latch moved next to
stage 3, every differential pair kept off neighbouring tracks, the mirror's source and drain
contacts kept to the channel end (the source diffusion adds about 3 kOhm to each unit's 0.45 MOhm,
the same in all four), and the blocks that share a net placed side by side.

| wiring capacitance (fF) | first drawing | as built |
|---|---|---|
| N1 / D1 (mutual) | 49 / 69 (15.0) | 22.7 / 22.7 (2.6) |
| X2 / Y2 (mutual) | 26 / 27 (7.8) | 11.5 / 11.3 (1.6) |
| X3 / Y3 (mutual) | 44 / 44 (16.5) | 10.0 / 9.8 (1.3) |
| P4 / Q4 (mutual) | 26 / 23 (5.4) | 7.3 / 7.4 (1.0) |
| D | 18 | 4.5 |
| lag_cmp_ns / lag_fall_ns at tt | 546 / 830 | 413 / 572 |

(extraction by `signoff extract signoff/navdet_cmp.toml navdet_cmp`, the C lines summed by net;
lag bench `signoff sim benches/design.toml cmplag --corner tt --samples 0` against the schematic's
325 / 451 ns.)

N1's bus runs on for 45 um past the pair's span, away from the end of the row where Y3 runs, so
that N1 carries the same wiring capacitance as D1 (22.7 fF each). Without it, D1 carried 3.9 fF
more, and a fast power-up that stops just short of the rising trip set OK (failure 67): the
common-mode slew at the end of the rise charges the two nodes unequally, and the difference
current through RG is a differential step of a few millivolts at stage 1's output. The
schematic sets OK when a 20 us rise stops 5 mV short of the rising trip and not at 10 mV; the
first drawn comparator set it at 10 mV and not at 15 mV, and the balanced one again not at 10 mV
at tt, ss_cold and ff_hot. The balance cost 3 ns of lag.
