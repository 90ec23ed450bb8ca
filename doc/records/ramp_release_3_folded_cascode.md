# ramp_release, attempt 3: a folded-cascode front end

## What was tried

A folded cascode on the input pair's drains, into a degenerated NMOS mirror with 1.4 MOhm
between its drains, in front of the third cut's gain stages and latch (doc/failures.md, items
34 to 39). Variants: an integrating chain of high-gain stages, resistor loads on the folded
outputs, latch ratios from 0.6 to 1.25, smaller stage-2 inputs and kick capacitors.

## Run and figures

Comparator bench (benches/cmplag.sp), schematic: 291 / 264 / 271 ns at tt / ss_cold / ff_hot
with W = 10 L = 20 mirror units, against 285 / 374 / 306 ns for attempt 2. The integrating
chain read 927 ns (its stages rested at their rails), the resistor-loaded folded stage 393 ns.
Latch ratios of 1.1, 1.0 and 0.9 left the total at 294 to 296 ns; at 0.6 OKR oscillated.

## Why it was not adopted

It gained nothing at tt and ff_hot and about 100 ns at ss_cold, and it failed the review cases:
after a 1 us rise from 0 V to 2.99 V at tt, and after a 20 us rise that stops 10 mV short of the
rising trip, it set OK between the trips. The third cut (attempt 2) stayed.
