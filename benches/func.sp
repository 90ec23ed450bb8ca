* NAVDET function bench: the whole circuit with the counter, main sequence
* A trip pass (CLK low; 1 mV/us from 3.1 V down to 2.8 V) finds this part's own falling trip f;
* then, with CLK running (times in us, rail edges 1 us):
*   plateaus 1.0, 1.5, 2.0, 2.4, 2.7 V, 3 us each (2..21)   reset and OK18 stay low (F2)
*   power-up to vdd at 21                                   release on the 64th edge
*   brown-out to 2.5 V at 31..35, recovery at 35            asserts, releases
*   power-down from 45 at vdd/40 us down to 2.4 V,          asserts at f; reset and OK18
*   then to 0 V in 8 us, 2 us at 0 V                        stay low
* BV rises within 0.5 us of the first plateau with enough headroom, so every plateau holds
* its settled state for 2.5 us or more. A false OK shorter than the 64 edges never reaches
* RST_N, so OK18 itself is checked on the plateaus and in the power-down.
* Post: navmeas.py func prints sequence_ok, failed_checks and a 0/1 figure a check, and as design
* data recovery_ok18_us and recovery_release_us: OK18's last rise before RST_N's release after
* the recovery, and that release, in us after the rail arrives at 36 us.
* Integration: gear, trtol=1, at most 5 ns a step. Coarser steps made the kit's flops take D on
* the falling clock edge in simulation (doc/failures.md); the release checks catch that.
.include cells/navdet.spice
.include build/navdet_seq.spice
.param mode = 0 t18on = 0
.param m0 = {mode < 0.5 ? 1 : 0} m1 = {1 - m0}
.param tclk = {m0}
.param tlow = {45u + 40u*(vdd - 2.4)/vdd}
.csparam tstop = {m0*340u + m1*(tlow + 10u)}

* rail: two PWLs in series, only the mode's own is on
Vr0 vrail_src r1 PWL(0 0 20u {m0*vdd} 30u {m0*vdd} 35u {m0*3.1} 335u {m0*2.8} 340u {m0*2.8})
Vr1 r1 0 PWL(0 0 2u {m1*1.0} 5u {m1*1.0} 6u {m1*1.5} 9u {m1*1.5} 10u {m1*2.0} 13u {m1*2.0}
+ 14u {m1*2.4} 17u {m1*2.4} 18u {m1*2.7} 21u {m1*2.7} 22u {m1*vdd} 31u {m1*vdd}
+ 32u {m1*2.5} 35u {m1*2.5} 36u {m1*vdd} 45u {m1*vdd} {tlow} {m1*2.4} {tlow + 8u} 0 {tlow + 10u} 0)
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
