# ramp_release, attempt 2: a faster comparator chain

## What was tried

The third comparator cut: the 5T core with a 1.4 MOhm resistor between the mirror drains (the
mirror's slow pole out of the signal path), two resistor-loaded gain stages, a regenerative
stage and a small 5T to single ended, with an edge kick against bounce at the trips
(doc/failures.md, items 31 to 33). Emitters at 0.6 uA a side with W = 25 source halves, the
most that the sources' saturation at a 2.85 V rail and -40 C allowed (items 42 and 43).

## Run and figures

Sign-off ramp bench on the extracted core, mirror units at W = L = 8 and the input pair at
W = 10 halves: lag 351 / 620 / 324 ns and release 6.75 / 7.02 / 6.72 us at the worst clock
phase (tt / ss_cold / ff_hot), of which the emitters took 47 / 134 / 42 ns. The comparator's
own bench (benches/cmplag.sp) read 285 / 374 / 306 ns. These are the row's best figures.

## Why it did not close the row

Stage 1's output node holds 80 to 120 fF behind half the pair's gm, and stage 2's gate must be
36 um2 for its offset to stay small behind that gain. The latch needs about 13 mV at its input,
which arrives at about 0.1 mV/ns. At -40 C the pair's drains sit about 0.13 V from triode, so
its gate-drain capacitance is multiplied onto EN. The cut was adopted; the release stays about
0.3 to 0.5 us late. The larger input pair that the trip over mismatch later needed (item 64)
moved the release to 6.82 / 7.20 / 6.78 us.
