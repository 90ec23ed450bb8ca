* NAVDET function bench: fast rail rises inside the 3.3 V +-5 % range from the released state
* (CLK low; OK18 is watched, so the counter stays idle)
* A released part must stay released while its rail moves inside 3.135 to 3.465 V, far above
* every trip. Power-up at 2..3 us to 3.2 V, released by 16 us; then five rises, each followed
* by a 10 us hold at its top and a slow fall (25 to 27.5 mV/us, no rise) to the next start:
*   a  16 us: 3.2   -> 3.4   V in 0.5 us
*   b  40 us: 3.135 -> 3.35  V in 1 us
*   c  56 us: 3.3   -> 3.45  V in 0.2 us
*   d  80 us: 3.135 -> 3.465 V in 2 us
*   e 100 us: 3.3   -> 3.465 V in 0.1 us, held to 110 us
* The rail levels are the specification's range at every corner, not the corner's vdd.
* Post: navmeas.py rise prints the lowest OK18 level (% of VDD18) from each rise's start to the
* next, the lowest over all five, the number of cases below 90 % and the lowest BV.
.include cells/navdet.spice
.include build/navdet_seq.spice
.param t18on = 0 tclk = 1
Vrail vrail_src 0 PWL(0 0 2u 0 3u 3.2
+ 16u 3.2 16.5u 3.4 26.5u 3.4 36.5u 3.135
+ 40u 3.135 41u 3.35 51u 3.35 53u 3.3
+ 56u 3.3 56.2u 3.45 66.2u 3.45 78.2u 3.135
+ 80u 3.135 82u 3.465 92u 3.465 98u 3.3
+ 100u 3.3 100.1u 3.465 110u 3.465)
.include benches/fixture.spi
.options method=gear klu trtol=1
.control
set wr_singlescale
set wr_vecnames
save v(vdd33) v(vdd18) v(xdut.ok18) v(xdut.okr) v(xdut.bv)
tran 5n 110u 0 20n
wrdata rise.dat v(vdd33) v(vdd18) v(xdut.ok18) v(xdut.okr) v(xdut.bv)
.endc
.end
