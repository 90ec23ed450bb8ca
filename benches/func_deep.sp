* NAVDET function bench: deep falls of the rail (F3)
* Whole circuit with the counter, CLK running. Power-up at 2..3 us, then 1 us falls to 2.7 V
* (15 us, 2 us at the bottom), 1.2 V (28 us) and 1.0 V (42 us, 3 us each) and 1 us recoveries.
* Each fall must assert reset within 5 us and each recovery release it on the 64th edge before
* the next event. A brown-out no longer restarts BV's power-on delay, so a release takes lag +
* 6.4 us (7.2 to 9.2 us from the recovery's start over the corners) and the events are 13 to 14
* us apart.
* Post: navmeas.py func_deep prints sequence_ok, failed_checks and a 0/1 figure a check.
.include cells/navdet.spice
.include build/navdet_seq.spice
.param t18on = 0 tclk = 0
Vrail vrail_src 0 PWL(0 0 2u 0 3u {vdd} 15u {vdd} 16u {2.7 + 0} 18u {2.7 + 0} 19u {vdd}
+ 28u {vdd} 29u {1.2 + 0} 32u {1.2 + 0} 33u {vdd} 42u {vdd} 43u {1.0 + 0} 46u {1.0 + 0}
+ 47u {vdd} 58u {vdd})
.include benches/fixture.spi
.options method=gear klu trtol=1
.control
set wr_singlescale
set wr_vecnames
save v(vdd33) v(rst_n) v(vdd18) v(xdut.ok18) v(clk)
tran 1n 58u 0 5n
wrdata func_deep.dat v(vdd33) v(rst_n) v(vdd18) v(xdut.ok18) v(clk)
.endc
.end
