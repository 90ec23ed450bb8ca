NAVDET design review
====================

This is the project's review table. It holds every serious finding of the first plan review
(F1 to F10 and one item also noted), the second reading's cases 1 to 4, the review of the
revised plan (R2-1 to R2-5), the third review (R3-1 to R3-4), what the model and the logic
benches showed (M1, M2, L1 to L3), the bias-valid lows and the false OKs after a short loss
of the rail or a dip (B1 to B3), the reset of a released part by a fast rise inside the range (B4), the release in the band after a short brown-out (B5), the fourth review (R4-1 to R4-6) and the fifth (R5-1 to R5-5). Each row gives the failing case, its severity, the fix or the
reason for none, the test or run that covers it, and the status.

Statuses are from the whole monitor with Magic's extraction of the drawn blocks inside the
schematic ones: the clean-clone ``make test`` run of commit 1fd116d (core and comparator
extracted) for the R5 rows, that of fb5ea14 for B3 and B4, that of 87c3c22 for B5, commit 65ac0da (core extracted) for the R4 rows, and earlier clean-clone runs (2e61ebe,
5fa9ffd, fbe256f) where a row gives their figures or names another run. "Met" means shown at tt, ss_cold and ff_hot, not over mismatch unless said.

Severity is high where the part would release reset wrongly, never release it, or miss a locked
row, and medium where a margin or a measurement is at stake.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 18 16

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - F1
     - 100 us ramp at every corner: the comparator lags its static threshold, so reset releases
       about 1 us late.
     - high
     - BV's settling delay taken off the release path, the emitters at 0.6 uA, two comparator
       redesigns (a 5T with a drain resistor, resistor gain stages and a latch; a folded-cascode
       front end, not adopted), and a fourth attempt with current switched up in reset and
       source followers ahead of the pair (not adopted). Failures 31 to 39, 42, 47 and 59.
     - ramp: lag_ns, emitter_lag_ns, release_us (row ramp_release); cmplag: lag_cmp_ns
     - **Missed** after four recorded attempts; the locked row carries out_of_reach records. Best
       figures (attempt 2): lag 349 / 620 / 326 ns and release 6.75 / 7.02 / 6.73 us (tt /
       ss_cold / ff_hot). With the larger input pair of R4-1 the release is 6.82 / 7.20 / 6.78 us
       on the 0 to 3.6 V ramp (failure 64). Pending.
   * - F2
     - Rail held between 1.0 and 2.6 V: the starved pair reads EP = EN, its offset decides and
       reset can release.
     - high
     - Bias-valid flag BV gates OKR and sits in series with the level shifter's pull-down.
     - func: plateaus_low (1.0 to 2.7 V, CLK running); rows function_typical and function
     - Met at tt, ss_cold and ff_hot. BV holds OKR low until the replica has headroom (~1.95 V
       at tt).
   * - F3
     - ss_cold, 1 us fall from 3.3 to 1.0 V: the deglitch and Schmitt stay high and reset never
       asserts.
     - high
     - BV in series with the level shifter's pull-down, bypassing the deglitch. The hand-over
       point of the level shifter is ~1.05 V of gate drive, not the planned 2.3 V, because a
       square-law stack cannot lose at 2.3 V at ff_hot and win at 2.85 V at ss_cold, so the
       deep falls rely on BV.
     - func_deep: fall12_assert, fall10_assert (row deep_falls)
     - Met at tt, ss_cold and ff_hot (asserted within 5 us).
   * - F4
     - -40 C at the trip: EP and EN sit ~0.1 V under the rail and the sources and comparator
       lose saturation.
     - high
     - Lower current density in the multiplier and the pair, sources that work at 0.15 V, a
       comparator that holds its input at rail - 0.15 V.
     - trip: headroom_v (project row cold_headroom, at least 0.15 V)
     - Met: 0.172 / 0.173 / 0.171 V at -40 C at the part's own falling trip (~2.92 V). The op
       bench (``make op``, schematic) shows the sources 9 to 17 mV and the input pair 35 to 72 mV
       in saturation at a 2.85 V rail at -40 C.
   * - F5
     - The multiplier's base current term moves the trip by about -43 / +35 mV across the beta
       corners.
     - high
     - I_R2 at least 15 I_B1, and beta at the multiplier's own current kept in the derivation.
     - coeffs: ib1r1_mv, ir2_over_ib1; trip at ss_cold and ff_hot, 27 C, against tt
     - Met: I_R2/I_B1 = 16.4 at 27 C (30.7 at -40 C, 10.9 at 105 C). Falling trip at 27 C:
       2.952 / 2.958 / 2.964 V (ss_cold / tt / ff_hot), inside +-20 mV.
   * - F6
     - ss_cold: the 5T output cannot fall below its tail node, so a plain inverter after it
       never switches and reset never releases.
     - high
     - Gain stages and a latch after the 5T, then a current-starved inverter.
     - offset: vos_mv, iq_ua; trip at every corner
     - Met: offset sigma 0.87 mV over 30 samples at tt; the comparator draws 5.0 uA.
   * - F7
     - PTAT-only hysteresis leaves 5 to 7 mV of margin; a switch of the wrong sense oscillates;
       one driven from the 5T gives a partial snap.
     - medium
     - A PTAT slice of the string and a CTAT slice of R1, each switch driven full swing with
       the right sense; an edge kick into stage 1 that outlasts the switches' common-mode step.
     - trip: hysteresis_mv, chatter at -40 / 27 / 105 C (rows hysteresis, chatter); planted fault hysteresis_switch_gate
     - Met: hysteresis 52.9 to 58.5 mV, chatter 0 at every corner and temperature. The planted
       fault (the NMOS switch's gate tied to VSS) gives 18 to 33 mV at tt and fails the row.
   * - F8
     - 1 us rail step: sub-uA currents slew the large sources and the input pair for 3 to
       10 us.
     - medium
     - Start-up assist on both gate lines, the emitter sources on their own 1.2 uA gate line,
       a ~2 us power-on delay for BV.
     - startup: settle_us (row startup)
     - Met: 4.20 / 4.33 / 4.26 us (tt / ss_cold / ff_hot).
   * - F9
     - ss_cold, a dip just longer than the deglitch rejects: slow level-shifter edges give
       runts on RST_N and a partial clear.
     - high
     - Regenerative level-shifter output; the counter restarts on any clean low pulse.
     - func_dips: dip200ns_clean to dip320ns_clean, no_runt_ok18, no_runt_rst_n (row
       dip_widths)
     - Met at tt, ss_cold and ff_hot. Each dip is either rejected or a clean assert with a
       release on the 64th edge.
   * - F10
     - A legal part with a 3.05 V trip sees the ripple troughs on its trip, while the bench at
       the nominal trip passes.
     - medium
     - A second ripple pass with the troughs on the part's own measured falling trip.
     - ripple_trip: at_trip_min_pct (project row ripple_at_own_trip)
     - Met: 99.99 / 99.99 / 99.98 % (tt, ss_cold, ff_hot).
   * - Also noted
     - A failed operating point silently becomes a transient one and leaves latches
       metastable.
     - medium
     - Every transient bench starts with the rail ramping from 0 V.
     - every deck in benches/
     - Met by construction.
   * - 1
     - VDD18 arrives after the rail, or drops out with the rail up: OK18 rises with VDD18 and
       the flops come up in any state, skipping the 64-clock count.
     - high
     - The level shifter holds OK18 low until a VDD18 detector (~1.4 V) in the rail domain
       sees VDD18 good, and clamps OK18 low from both domains while either is missing.
     - func_vdd18: vdd18_last_low, vdd18_dip_low (rows vdd18_last, vdd18_dip, vdd18_order)
     - Met at tt, ss_cold and ff_hot.
   * - 2
     - 1 us rise to midway between the part's own trips: an error on the emitters while they
       settle sets OK, closes both hysteresis switches and holds itself.
     - high
     - BV waits for the assist to end and a ~2 us power-on delay, presets the comparator to
       "not OK", and lifts EN by about I_E while low, so every start-up and starved state errs
       to not OK (failure 46). The comparator's mirror is sized so that a fast rise that stops
       between the trips does not set OK (section 7 of the design notes).
     - func_midway: midway_from_zero_low, midway_after_brownout_low (rows midway_from_zero,
       midway_after_brownout, midway_plateaus)
     - Met at tt, ss_cold and ff_hot.
   * - 3
     - The release is lag + phase + 6.3 us for a clock phase of 0 to 100 ns, and one run sees
       one phase.
     - medium
     - The ramp bench computes both phase extremes from the measured lag and prints the one
       farthest from 6.4 us as release_us (benches/navmeas.py, release).
     - ramp: release_us
     - Measurement fixed; the row is missed (F1).
   * - 4
     - The specification sets trip, hysteresis, ripple, fall, ramp and supply current on the
       extracted core, but the locked rows sit in a configuration of kind models.
     - high
     - navdet_core is drawn (layout/navdet_core.py). signoff/navdet.toml gives it its layout key,
       so every bench, every locked row included, simulates Magic's extraction of it, and
       signoff/navdet_core.toml holds DRC, LVS and the core's own trip row.
     - every bench of signoff/navdet.toml; signoff/navdet_core.toml (drc, lvs, core_trip_falling, fault open_emitter)
     - Met: navdet_core.toml is SIGNOFF PASS (core_trip_falling 2.920 to 2.965 V on the layout,
       the planted open emitter caught by LVS).
   * - R2-1
     - A 63-edge counter gives a release of 6.2 us + lag to 6.3 us + lag, which needs a lag of
       at least 100 ns against a 90 ns budget.
     - medium
     - The counter stays at 64 edges and the lag is centred near 50 ns.
     - ramp: both phase extremes at every corner (row ramp_release); every function bench's
       release checks count 64 edges
     - Kept: 64 edges. The lag is not near 50 ns (F1), so the release sits 0.2 to 0.5 us
       late; the release checks of the function benches count 64 edges and pass.
   * - R2-2
     - Sources sized for 1 % matching put ~15 pF on PG, which at ~6 uS settles in ~13 us
       against the 5 us start-up row.
     - high
     - The sources got their own gate line: a W=50 L=10 diode at 1.2 uA, C_PG/gm_PG of about
       0.3 us.
     - startup at every corner (row startup)
     - Fixed: start-up settles in 4.2 to 4.3 us.
   * - R2-3
     - ss, -40 C, EP 0.12 V from the rail: the input pair has ~0.055 V of VDS against ~0.1 V of
       VDSAT and works in triode.
     - high
     - The 0.15 V project row stays. The degeneration drop comes off the diode side, and speed
       comes from emitter current and a load that keeps the pair saturated. A smaller pair in
       stronger inversion does not hold the offset row (a bare pair measured 14.6 mV um/sqrt(WL)
       from weak to strong inversion over 30 seeds at tt).
     - op bench (``make op``, benches/design.toml, schematic) at a 2.85 V rail, -40 C, every corner; offset; cmplag at ss_cold
     - Fixed: the input pair keeps 35 to 72 mV and the sources 9 to 17 mV of VDS - VDSAT at
       2.85 V, -40 C; the emitter current was cut from 0.8 to 0.6 uA for the sources.
   * - R2-4
     - ss_cold, 100 us ramp: the replica starves ~0.12 V under the rail, so BV re-validates near
       2.84 V and its 6.5 us delay sets the release; a part at the lowest legal trip loses
       ~1.75 us more.
     - high
     - The power-on delay is set only by the reference and the assist; the replica is fed at
       I_E/8 and sits where EP does; its valid edge has a short ~0.4 us delay.
     - ramp: BV's lead over the rising trip at every corner
     - Fixed: BV is high 20.1 / 4.1 / 36.5 us before the rising trip (tt / ss_cold / ff_hot,
       ramp: bv_lead_us). A part at the lowest legal trip was not simulated; at ss_cold the
       replica re-validates near 2.8 V.
   * - R2-5
     - After the core split navdet_cmp has no input gates, and a bench behind the old 320 kOhm
       stand-ins also measures the core's emitter mismatch (~1.4 mV against 1.0 mV).
     - high
     - The offset bench holds navdet_cmp and navdet_core side by side, with EP and EN forced
       from sources of 1 kOhm or less at the trip's common mode.
     - offset: 30 samples (row offset_sigma)
     - Fixed: sigma 0.87 mV over 30 samples at tt (row met).
   * - M1
     - ss_cold over mismatch: the model's 1,000 draws from the kit's device sigmas reach 2.785 V,
       and 0.7 % of them fall below 2.85 V; mean - 3 sigma is 2.8355 V. Each millivolt of
       comparator offset is worth about 28 mV of trip (R_A/R4 plus the multiplier's response),
       not 23, and the comparator's PMOS mirror (16 mV of trip sigma at tt) had no budget line.
     - high
     - Fixed with R4-1: the mirror degenerated in weak inversion, the input pair at 480 um² a
       side and the trip centred with the model (failure 64).
     - make model-record (doc/design.md, sections 11 and 12); trip_falling_mismatch at every corner
     - Fixed: model sigma 19.1 / 20.5 / 19.7 mV, mean error plus 3 sigma inside the window at
       -40, 27 and 105 C at every corner with 13.5 mV to spare.
   * - M2
     - ff_hot: the model's hysteresis was 64.1 mV against 58.5 mV from the trip bench.
     - medium
     - The comparator block fed NB from a fixed 200 nA; the reference gives 290 nA at ff and
       105 C, and with it the comparator's internal hysteresis is 0.15 mV, not 0.35 mV. The block
       now copies the reference's NB unit current (doc/failures.md 57).
     - model (row model_agreement), trip
     - Fixed: 58.6 mV from the model against 58.2 mV from the trip bench at ff_hot, 105 C;
       within 0.5 mV at tt and 1.7 mV at ss_cold (sign-off run of 65ac0da).
   * - L1
     - A low on OK18 shorter than the cells' clear time (about 1 ns) that ends within it
       before a clock edge: the gate netlist releases RST_N at once instead of after 64 edges.
     - medium
     - None in the counter. OKR's lows reach OK18 only through the deglitch, which rejects lows
       of about 200 ns. Kept as its own group in the logic bench, outside logic.failures.
     - logic: narrow_low_misses (logic_narrow_tb)
     - Open: 153 of 204 narrow cases missed by the gate netlist, none by the RTL.
   * - L2
     - RST_N = OK AND done, so a very short low on OK leaves a runt high on RST_N before the
       flops have cleared.
     - medium
     - None. The runt is shorter than the cells' clear time (under 1 ns in the gate-level run)
       and the assert that follows holds for 64 edges.
     - logic (gate netlist, seen in the narrow-low group)
     - Open.
   * - L3
     - The flow synthesised the RTL itself, so the counter that was routed and timed was not
       build/navdet_seq.v, the netlist of the logic bench and of the transistor runs.
     - medium
     - The flow places build/navdet_seq.v (SYNTH_NETLIST_FILES). The flow bench proves the
       routed netlist (after CTS, resizing and buffering, without fill, tap and decap cells)
       equal to it with yosys-abc's dsec, and runs the logic benches on it.
     - flow: routed_equivalent, routed_logic_failures, routed_unknown_outputs
     - Fixed: proved equal, 0 failures and 0 unknown outputs (make flow, one run).
   * - R3-1
     - Releasing on edge 64 - k after OK18 to absorb the ramp's ~350 ns of latency: a 1 us
       recovery, a dip just past the deglitch or VDD18 arriving last has tens of ns of latency
       and would release 61 to 63 clocks after the crossing.
     - high
     - The counter keeps 64 edges. The latency itself was attacked a fourth time: current while
       reset is asserted, and source followers between the emitters and the pair (failure 59).
       Neither was adopted: boosting the input stages made OKR oscillate at the trips, the
       stages behind them alone left L at 247 / 387 / 251 ns on the schematic core and still
       oscillated at -40 C, and the followers' gain of 0.79 raises the offset past the 1 mV row.
     - ramp: lag_ns, emitter_lag_ns, release_us (row ramp_release); every function bench's
       release checks count 64 edges; make release-record (30 and 300 us ramps)
     - **Missed**, pending with four recorded attempts; 64 edges kept.
   * - R3-2
     - A latency band not tied to the clock grid: L = 300 / 360 / 295 ns fits a 70 ns band yet
       releases at 6.295 us or 6.56 us, depending on the phase and the edge chosen.
     - medium
     - Withdrawn with R3-1. The budget is L at most 85 ns at every corner with 64 edges, and
       the ramp bench takes both phase extremes from the measured run.
     - ramp: release_us at both phase extremes
     - Closed with R3-1; the row stays missed.
   * - R3-3
     - ss_cold over mismatch: mean 2.920 V and sigma 28.3 mV give mean - 3 sigma = 2.835 V; the
       planned sigma terms add to 15.3 mV against 21.6 mV (30 seeds) and 25 to 28 mV (model).
     - high
     - The model prints sigma by term at each corner, and the budget is split into the mean's
       error and 3 sigma (design notes, sections 11 and 12). The missing line is the
       comparator's PMOS mirror (16.2 mV of trip at tt), with 7 mV more from the stages behind
       it. The aim (mean error plus 3 sigma inside 2.85 to 3.05 V) holds at tt and ff_hot and
       misses at ss_cold by 14.5 mV. No cell was changed for it in this step.
     - make model-record (sigma_<term>_mv, the split); trip rows
     - Fixed with R4-1 and R4-4 (see there).
   * - R3-4
     - CI on 8 cores took 44.5 min and ~345 CPU-min, the function benches timed out at their
       12 minutes, and 345 CPU-min need ~173 min on 2 cores, over CI's 120.
     - high
     - Each bench simulates only what its checks need, each bench's minutes is at least twice
       its longest measured run, and the two configurations share the cores with signoff -j.
     - the clean-clone CI run (README); R4-3
     - Fixed for the whole: clean-clone CI of 65ac0da on 8 cores 22.5 min and 143.9 CPU-min
       summed over the runs, on 2 cores 86.2 min and 163.5 CPU-min (README, CI time); every run
       under half its minutes. Open as budgets by bench: function runs up to 5.2 min (8 cores)
       and 6.4 min (2 cores) against 5 a run, and bvlow 11.6 and 14.1 CPU-min against 8.
   * - B1
     - BV reaches the level shifter's pull-down without the deglitch, so a short BV low could
       leave a runt on OK18 or a partial clear of the counter.
     - high
     - None needed: a new bench pulls BV low for 5, 20, 100 and 300 ns with the rail up.
       The 5 to 100 ns lows leave RST_N high at every corner; the 300 ns low holds OKR low past
       the deglitch, so reset asserts once and releases on the 64th edge.
     - bvlow (project row bv_lows), every corner
     - Met at tt, ss_cold and ff_hot (signoff sim, extracted core).
   * - B2
     - ss_cold: the rail at 0 V for 4 us, then 1 us up to midway between the trips. NB keeps
       its charge, so the reference reads alive and the assist does not run, PG comes down
       over 5 us, and the replica with no current reads valid: OK18 rose for 3.8 us between
       the trips. A rise past the rising trip then would release before 64 edges.
     - high
     - BV's power-on delay waits for the emitter sources too (a PG copy against an NB copy)
       (failure 61).
     - func_midway: midway_from_zero_ok18_low and midway_after_brownout_ok18_low (rows
       midway_plateaus)
     - Fixed: the check fails at ss_cold with the old bias and passes at tt and ss_cold with the
       new one (signoff sim, extracted core).


   * - B3
     - A 5 us dip to 1.5 to 2.5 V, back in 1 us into the band, set OK.
     - high
     - Rail-rise detector holds BV low until the comparator settles (failure 68).
     - func_return (row dip_returns)
     - Met at every corner (clean-clone run of fb5ea14).
   * - B4
     - A released part reset on a 150 mV rail rise in 0.1 to 2 us inside its range.
     - high
     - Blank armed only while not released: NAND(OKF, BV) (failure 69).
     - rise (row rise_stays_released)
     - Met at every corner (run of fb5ea14).
   * - B5
     - Reset released in the band after a fall to 1.5 or 2.0 V with a bottom under 2 us.
     - high
     - Follower clamps the rise sensor through falls (failure 70).
     - func_short (row short_dip_returns)
     - Met at every corner (run of 87c3c22).
   * - R4-1
     - The locked mismatch row ran its 30 seeds at tt alone, while the specification asks for the
       falling trip including the mismatch run at every corner. At ss_cold sample 23 read
       2.8458 V, 4.2 mV under 2.85 V.
     - high
     - Lock copied with the row at tt, ss_cold and ff_hot. The trip's sigma cut where it was
       largest: mirror units W = 32 L = 2 with 0.45 MOhm of degeneration, input pair halves
       W = 15, then the trim segment from 8 to 19 um (+10 mV), centred with the model
       (failure 64).
     - trip_falling_mismatch at tt, ss_cold and ff_hot (90 runs)
     - Met: 2.884 to 3.001 V over the 90 seeds (signoff sim, extracted core; the clean-clone
       sign-off run in the README).
   * - R4-2
     - Rail ramps stopped at the corner's supply, so nothing above 3.465 V was simulated.
     - high
     - The ramp bench rises from 0 to 3.6 V in 100 us and holds there at least 5 us past the
       release; it prints RST_N's lowest level after release and the rail current at 3.6 V. The
       VDD18 detector's threshold against VDD33 has its own design bench (vdd18det).
     - ramp (project row ramp_stays_released); benches/design.toml vdd18det
     - Met: RST_N stays above 99.98 % of VDD18 after release at every corner; 12.0 to 20.5 uA at
       3.6 V. The detector rises at 1.532 V of VDD18 at worst (ss, -40 C, VDD33 = 3.6 V), 88 mV
       under 1.62 V (datasheet).
   * - R4-3
     - Sixty more trip runs at 0.47 CPU-min each would take CI to about 200 CPU-min.
     - high
     - Cheaper passes, each checked against the figures it replaced: one trip transient resumed
       into a +-10 mV fine pass (falling trips within 0.21 mV over 9 corner-temperatures and 30
       seeds, failure 63), and CLK on the ramp from 69 % of it (release, lag and phase within
       0.1 ns of CLK from 0 at every corner, doc/design.md section 13).
     - the clean-clone CI run's CPU-min summed by run folder (README)
     - Fixed: 143.9 CPU-min summed over the runs on 8 cores (22.5 min) and 163.5 on 2 cores
       (86.2 min), clean clones of 65ac0da, with the 99 trip runs at 27.2 CPU-min.
   * - R4-4
     - The lowest seed sits on 2.85 V at ss_cold, and drawing the comparator redraws the seeds,
       so centring on one draw would not survive the layout.
     - high
     - The trip was centred with the model's 1,000 draws, not on the 30 seeds: mean error plus
       3 sigma inside 2.85 to 3.05 V at -40, 27 and 105 C at every corner (aim).
     - make model-record (edge table, doc/design.md section 12); the locked row
     - Aim met with 13.5 mV at the worst edge (ff_hot process, -40 C). The check on an extracted
       comparator belongs to the step that draws it.
   * - R4-5
     - Offset sigma 0.87 mV over 30 samples against 1.0 mV: a fresh draw would exceed the row
       about one time in five.
     - high
     - The mirror first, then the input pair (R4-1). The model record's comparator devices are
       still referred by their schematic names, which is right while navdet_cmp is schematic.
     - offset_sigma; make model-record (comparator input offset)
     - Fixed: model 0.64 / 0.63 / 0.67 mV (aim 0.8 mV or less); the offset bench reads 0.59 mV
       over 30 samples at tt.
   * - R4-6
     - A drawn comparator needs its own locked limits file for its analog configuration.
     - medium
     - The lock's navdet_cmp.limits.toml is copied byte for byte and included by
       signoff/navdet_cmp.toml, which lists the comparator with its layout.
     - the lock check; navdet_cmp.toml
     - Fixed: LOCK PASS, navdet_cmp.toml SIGNOFF PASS (offset sigma 0.50 mV over 30
       samples on the extraction).
   * - R5-1
     - Tilting the trip's temperature curve by R3 spends the cold headroom (about 21 mV a unit at
       -40 C), and R1 raised at a fixed 2.85 V rail takes the emitter sources toward triode.
     - medium
     - None in this step: the tilt belongs to the step that centres the trip's temperature curve,
       which tilts without moving R_A/R4.
     - drift bench; trip.headroom_v and make op at -40 C on three corners
     - Open: the next step's. Drift 40.2 mV at tt in the clean-clone run of 93a167c.
   * - R5-2
     - Extracted coupling onto N1 and D1 from a full-swing net can undo the ~10 fC edge kick and
       make OKR bounce at the trips.
     - high
     - N1 and D1 on narrow buses between supply shields, no switching net beside them, any
       crossing covering both; their wiring matched (22.7 fF each). make coupling reads each
       switching net's coupling from the extraction, signed by polarity: +1.03 fF in the kick's
       direction, nothing against it (aim: no more than 0.3 fF against). Drawing the comparator
       also slowed it and let a fast power-up set OK 10 mV below the rising trip (failures 66
       and 67), both mended in the layout.
     - chatter row (trip bench's slow passes); cmplag at ss_cold and ff_hot; make coupling
     - Met: chatter 0 at -40, 27 and 105 C at every corner on the extraction; cmplag lag
       413 / 493 / 427 ns at tt / ss_cold / ff_hot (schematic 325 / 418 / 317).
   * - R5-3
     - The release row's out_of_reach entries were prose, which signoff reads as file paths.
     - high
     - The lock names doc/records/ramp_release_*.md; one record file for each of the four
       attempts; the pending row keeps its figures and no longer starts with 'tool:'.
     - navdet.toml's spec check
     - Fixed: the row is noted as unmet and recorded as out of reach.
   * - R5-4
     - Bench time-outs sat under twice the longest run on a machine about 1.5 times slower
       (func_deep 9.3 of 18 min), so a slower machine would time out.
     - high
     - Every bench's minutes set to at least three times its longest run on the slowest record
       (func_deep 41, func_midway 36, bvlow 27; the others 2.25 times their old minutes, which
       were twice the longest run on the faster machine).
     - the clean-clone run's longest run by bench against its minutes (README)
     - Minutes fixed: every bench's minutes is at least three times its longest run in the
       clean-clone run of 1fd116d (closest func_midway 6.9 of 36, bvlow 6.7 of 27). The cost is
       not: 233.7 CPU-min summed by run folder against 180, so a two-core CI would sit at its
       120 min limit (README, CI time). Open.
   * - R5-5
     - The bias core settles in 4.25 to 4.93 us against the plan's 4 us.
     - medium
     - None in this step: it belongs to the step that draws the bias.
     - startup row; make crossings
     - Open: the next step's. Start-up 4.30 / 4.97 / 4.37 us in this run.

Other things seen and left open: the trip drift is 40.6 mV at tt, inside the 60 mV row and
outside the 30 mV stretch row (a tilt kept for cold headroom, and curvature; it was 37.8 mV
before this step's comparator and trim changes). The trip jitter estimate from .noise is about 2.4 to 3.3 mV rms, without
the comparator's own noise. The start-up settling at ss_cold moved from 4.32 to 4.75 us with the
larger input pair, inside its 5 us row.
