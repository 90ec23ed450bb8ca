Second review of the plan: cases that held
==========================================

Cases from a reading of the plan and the specification (nothing was simulated by that reading).
Each was checked here with the shortest run that shows it; the outcome and the row that keeps it
are in docs/review.md.

1. **VDD18 after the rail.** The supplies have no required order. With VDD33 up and OKF, BV
   high, a slow VDD18 ramp would lift OK18 with VDD18 through the already-on pull-down, so the
   flops, cleared only by OK18 low, would come up in any state; a 'done' state would skip the
   64-clock reset. The same on a VDD18 dropout with the rail up. Held: the level shifter now
   holds OK18 low until a VDD18 detector (threshold ~1.4 V) in the rail domain sees VDD18 good,
   and clamps OK18 low from both domains while either is missing. Kept as the function bench's
   sequence B and the project rows vdd18_last and vdd18_dip.

2. **A start-up error latching OK between the trips.** A 1 us rise to a level between the part's
   own falling and rising trips must leave reset low; a transient error on the emitters while
   they settle could set OK, close both hysteresis switches and then hold itself. Held: BV now
   waits for the start-up assist to end (a ~1 us timer after the reference runs, during which the
   assist charges EP and EN with the full source current) and then a further ~2 us before it lets
   OKR through. Kept as the function bench's plateaus at (f + r)/2, reached from 0 V and from a
   brown-out, and the project rows midway_from_zero and midway_after_brownout.

3. **Release judged at one clock phase.** The release is lag + phi + 6.3 us for a clock phase phi
   between 0 and 100 ns; one run sees one phase. Held as a measurement case: the ramp bench now
   computes both phase extremes from the measured lag and prints as release_us the one farthest
   from 6.4 us (benches/navmeas.py, release). The row ramp_release is missed (lag ~1.1 us).

4. **Acceptance rows never held to the extracted core.** The specification sets trip,
   hysteresis, ripple, fall, ramp and supply current on the extracted core, but the locked rows
   sit in a configuration of kind models. Held for the plan, not built yet: the core is not drawn.
   The rule for that step: the analog configuration of navdet_core runs trip (with mismatch),
   drift, ripple, fall, ramp and iq on navdet with the extracted navdet_core inside, at the locked
   limits and corners (signoff/pending, key core_extracted_rows).
