# ramp_release, attempt 1: the bias off the release path

## What was tried

The first cut held BV low until the bias core had settled after every loss of headroom, so on
the 100 us ramp BV's long power-on delay sat between the rising trip and OK18. We moved that
delay to power-on alone (reference alive, assist off), let the replica starve after the pair
instead of with it, and raised the emitter current to 0.54 uA a side to shorten VT/I_E at the
emitter nodes (doc/failures.md, items 41, 42 and 47).

## Run and figures

Ramp bench (benches/ramp.sp) on the schematic core with the first comparator cut, tt and
ss_cold. The lag from the rail at its static rising trip to OK18 fell from 1.10 to 0.88 us at
tt and from 2.30 to 1.35 us at ss_cold. In the clean-clone sign-off run of 65ac0da BV rose
18.7 / 3.7 / 34.0 us before the rising trip (tt / ss_cold / ff_hot), off the release path.

## Why it did not close the row

The 6.3 to 6.5 us window needs the lag under 100 ns. What remained was the comparator, which
took most of a microsecond on a 1.4 mV/us input. The bias changes were kept; the lag moved to
the comparator (attempt 2).
