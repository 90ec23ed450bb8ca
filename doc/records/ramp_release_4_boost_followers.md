# ramp_release, attempt 4: more current in reset, and source followers

## What was tried

Two levers that the first three attempts did not use (doc/failures.md, item 59). First, the
comparator's stage currents raised while OKR is low (the quiescent-current row applies after
release) and returned to normal when OKR rises: every stage scaled by four, then a switched
boost of every stage with the gains held within 10 %, then a boost of stages 3 to 5 alone.
Second, matched NMOS source followers (W = 160, L = 4 a side, 2 uA) between EP/EN and the input
pair, to free the emitter nodes from the pair's 0.64 pF and give its drains about a volt.

## Run and figures

Schematic core, a deck derived from benches/cmplag.sp and a whole-monitor deck that ramps the
rail from 2.6 to 3.2 V at 33 mV/us after a slow pass for the static rising trip. Baseline on
that deck: L = 365 / 621 / 293 ns (tt / ss_cold / ff_hot).
- Every stage x4: comparator lag at tt 289 -> 73 ns, but 643 ns at ss_cold and the input
  hysteresis 0.12 -> 1.2 mV (the stages left weak inversion).
- Switched boost of every stage: L = 163 / 260 / 156 ns, but 392 OKR crossings on the trip
  bench's slow pass at tt, -40 C.
- Boost of stages 3 to 5: L = 247 / 387 / 251 ns, still 100 to 130 crossings at -40 C.
- Followers: the input lag at ss_cold 163 -> 55 ns, but a gain of 0.79 that turns the
  comparator's 0.87 mV of offset sigma into 1.10 mV before the followers' own mismatch.

## Why neither was adopted

Switching stage 1's tail steps the pair's source, and the pair's gate capacitance carries the
step onto the unequal emitter nodes (eight emitters on EP, one on EN), which makes OKR
oscillate at the trips. The followers break the 1 mV offset row unless the pair and the
followers grow to about 1,000 um2 a side. The analysis of the remaining lag, the chain's sum of
time constants with stage 1 fixed by the offset row, is in doc/design.md, section 13.
