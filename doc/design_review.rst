NAVDET design review
====================

This is the project's review table. It holds every serious finding of the first plan review
(F1 to F10 and one item also noted), the second reading's cases 1 to 4, and the review of the
revised plan (R2-1 to R2-5). Each row gives the failing case, its severity, the fix or the
reason for none, the test or run that covers it, and the status.

The status of F1 to F10 and cases 1 to 4 is that of the first cut, from the schematic (kit
devices, junction areas, estimated wire loads) in the ``make test`` run named in the README,
except the coeffs figures (``signoff sim signoff/navdet.toml coeffs --corner tt``) and the
offset bench's tt figures (``signoff sim signoff/navdet.toml offset --corner tt --samples 0``).
Nothing is extracted yet. "Met" means shown at the corners named, not over mismatch unless
said. In that run the function checks were all in one bench (func); they have since been split
into func, func_deep, func_dips, func_midway and func_vdd18, which are named below.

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
     - Low-gain 5T core, gain stages and switched hysteresis with a snap. The second cut still
       lags (input RC of ~0.7 pF per input behind ~320 kOhm, integrating third stage; failures
       7 and 8).
     - ramp: lag_ns, release_us (row ramp_release)
     - **Missed**: lag 1.10 / 2.30 / 0.92 us and release 7.50 / 8.70 / 7.32 us (tt / ss_cold /
       ff_hot) against 6.3 to 6.5 us. Pending.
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
     - Met: 0.22 V at -40 C (tt and ss_cold) at the part's own falling trip (~2.93 V). At the
       lowest legal trip, 2.85 V, it would be ~0.15 V.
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
     - Gain stages after the 5T and a PMOS-on-sink inverter.
     - offset: vos_mv (systematic), iq_ua
     - Met at tt: -0.003 mV without mismatch, 2.2 uA.
   * - F7
     - PTAT-only hysteresis leaves 5 to 7 mV of margin; a switch of the wrong sense oscillates;
       one driven from the 5T gives a partial snap.
     - medium
     - A PTAT slice of the string and a CTAT slice of R1, each switch driven full swing with
       the right sense.
     - trip: hysteresis_mv at -40 / 27 / 105 C (row hysteresis), chatter, rate_shift_mv
     - Hysteresis met: 53.7 / 55.0 / 55.8 mV (tt), switch sense right. **Open**: OKR bounces
       within ~1 us of each trip (2 to 6 extra crossings), and the two ramp rates differ by 2
       to 3.5 mV, not the 1 mV asked.
   * - F8
     - 1 us rail step: sub-uA currents slew the large sources and the input pair for 3 to
       10 us.
     - medium
     - Start-up assist that holds until the reference runs and ~1 us more.
     - startup: settle_us (row startup)
     - **Missed**: 6.9 / 7.3 / 6.8 us (tt / ss_cold / ff_hot) against 5 us. The analog nodes
       settle by ~4.5 us, and BV then withholds OK until the comparator's bias has settled
       (case 2). Pending.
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
     - ripple: at_trip_min_pct (project row ripple_at_own_trip)
     - Met: 99.99 % (tt, ss_cold, ff_hot).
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
     - BV waits for the start-up assist to end (~1 us timer after the reference runs) and ~2 us
       more, and presets the comparator to "not OK" while low.
     - func_midway: midway_from_zero_low, midway_after_brownout_low (rows midway_from_zero,
       midway_after_brownout, midway_plateaus)
     - Met at tt, ss_cold and ff_hot after two fixes (the first run failed: failures 22).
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
     - None yet, because the core is not drawn. The analog configuration of navdet_core will
       run trip (with mismatch), drift, ripple, fall, ramp and iq on navdet with the extracted
       core inside, at the locked limits and corners.
     - signoff/pending: core_extracted_rows
     - Not built yet.
   * - R2-1
     - A 63-edge counter gives a release of 6.2 us + lag to 6.3 us + lag, which needs a lag of
       at least 100 ns against a 90 ns budget.
     - medium
     - The counter stays at 64 edges and the lag is centred near 50 ns.
     - ramp: both phase extremes at every corner (row ramp_release); every function bench's
       release checks count 64 edges
     - Open.
   * - R2-2
     - Sources sized for 1 % matching put ~15 pF on PG, which at ~6 uS settles in ~13 us
       against the 5 us start-up row.
     - high
     - Size the PG diode's current from C_PG (C_PG/gm at most 0.5 us), or give the sources
       their own low-impedance gate line.
     - startup at every corner (row startup)
     - Open.
   * - R2-3
     - ss, -40 C, EP 0.12 V from the rail: the input pair has ~0.055 V of VDS against ~0.1 V of
       VDSAT and works in triode.
     - high
     - The 0.15 V project row stays. The degeneration drop comes off the diode side, and speed
       comes from emitter current and a load that keeps the pair saturated. A smaller pair in
       stronger inversion does not hold the offset row (a bare pair measured 14.6 mV um/sqrt(WL)
       from weak to strong inversion over 30 seeds at tt).
     - an operating-point bench printing saturation margins at a 2.85 V rail at -40 C, every
       corner; offset and comparator lag at ss_cold
     - Open.
   * - R2-4
     - ss_cold, 100 us ramp: the replica starves ~0.12 V under the rail, so BV re-validates near
       2.84 V and its 6.5 us delay sets the release; a part at the lowest legal trip loses
       ~1.75 us more.
     - high
     - BV high at least 1 us before the rising trip on the ramp for a part at the lowest legal
       trip. The long delay is kept for power-on, and the replica starves after the pair (for
       example fed at I_E/8).
     - ramp: BV's lead over the rising trip at every corner
     - Open.
   * - R2-5
     - After the core split navdet_cmp has no input gates, and a bench behind the old 320 kOhm
       stand-ins also measures the core's emitter mismatch (~1.4 mV against 1.0 mV).
     - high
     - The offset bench holds navdet_cmp and navdet_core side by side, with EP and EN forced
       from sources of 1 kOhm or less at the trip's common mode.
     - offset: 30 samples (row offset_sigma)
     - Open.

Other things seen in the first cut and left open: the trip drift of 32.5 mV at tt is curvature,
inside the 60 mV row and outside the 30 mV stretch row. The trip jitter estimate from .noise is
4.5 mV rms at tt (2.5 at ss_cold, 5.2 at ff_hot), without the comparator's own noise, and
signoff notes its operating point as converged by the transient fallback. Over the 30-sample
mismatch run at tt the falling trip spans 2.876 to 3.030 V with a sigma of 33 mV, inside the row
but twice the 16 mV budget, because the comparator's 0.90 mV offset sigma, scaled by the string
ratio (~25), is most of it.
