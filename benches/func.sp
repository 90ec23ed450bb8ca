* NAVDET function bench: the whole circuit with the counter, main sequence
* A trip pass (1 mV/us down, CLK low) finds this part's own falling trip f; then, with CLK
* running (times in us, rail edges 1 us):
*   plateaus 1.0, 1.5, 2.0, 2.4, 2.7 V, 7 us each (2..41)   reset stays low (F2)
*   power-up to vdd at 42                                   release on the 64th edge
*   brown-out to 2.5 V at 59..63, recovery at 64            asserts, releases
*   slow power-down 81 -> 121 (vdd in 40 us)                asserts at f, stays low
* Post: navmeas.py func prints sequence_ok, failed_checks and a 0/1 figure a check.
* Integration: gear, trtol=1, at most 5 ns a step. Coarser steps made the kit's flops take D on
* the falling clock edge in simulation (doc/failures.md); the release checks catch that.
.include cells/navdet.spice
.include build/navdet_seq.spice
.param mode = 0 vlo = 2.70 t18on = 0
.param m0 = {mode < 0.5 ? 1 : 0} m1 = {1 - m0}
.param tclk = {m0}
.param tdn = {30u + (vdd - vlo)*1m}
.csparam tstop = {m0*(tdn + 5u) + m1*123u}

* rail: two PWLs in series, only the mode's own is on
Vr0 vrail_src r1 PWL(0 0 20u {m0*vdd} 30u {m0*vdd} {tdn} {m0*vlo} {tdn + 5u} {m0*vlo})
Vr1 r1 0 PWL(0 0 2u {m1*1.0} 9u {m1*1.0} 10u {m1*1.5} 17u {m1*1.5} 18u {m1*2.0} 25u {m1*2.0}
+ 26u {m1*2.4} 33u {m1*2.4} 34u {m1*2.7} 41u {m1*2.7} 42u {m1*vdd} 59u {m1*vdd}
+ 60u {m1*2.5} 63u {m1*2.5} 64u {m1*vdd} 81u {m1*vdd} 121u 0 123u 0)
.include benches/fixture.spi
.options method=gear klu trtol=1
.control
set wr_singlescale
set wr_vecnames
save v(vdd33) v(xdut.okr)
tran 0.1u $&tstop 0 1u
wrdata func_trip.dat v(vdd33) v(xdut.okr)
alterparam mode = 1
reset
save v(vdd33) v(rst_n) v(vdd18) v(xdut.ok18) v(clk)
tran 1n $&tstop 0 5n
wrdata func_a.dat v(vdd33) v(rst_n) v(vdd18) v(xdut.ok18) v(clk)
.endc
.end
