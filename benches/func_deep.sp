* NAVDET function bench: deep falls of the rail (F3)
* Whole circuit with the counter, CLK running. Power-up at 2..3 us, then 1 us falls to 2.7 V
* (20 us, 2 us at the bottom), 1.2 V (41 us) and 1.0 V (63 us, 3 us each) and 1 us recoveries.
* Each fall must assert reset within 5 us and each recovery release it on the 64th edge; the
* events are 17 us apart so that the slow corner's release (up to 16 us) comes first.
* Post: navmeas.py func_deep prints sequence_ok, failed_checks and a 0/1 figure a check.
.include cells/navdet.spice
.include build/navdet_seq.spice
.param t18on = 0 tclk = 0
Vrail vrail_src 0 PWL(0 0 2u 0 3u {vdd} 20u {vdd} 21u {2.7 + 0} 23u {2.7 + 0} 24u {vdd}
+ 41u {vdd} 42u {1.2 + 0} 45u {1.2 + 0} 46u {vdd} 63u {vdd} 64u {1.0 + 0} 67u {1.0 + 0}
+ 68u {vdd} 85u {vdd})
.include benches/fixture.spi
.options method=gear klu trtol=1
.control
set wr_singlescale
set wr_vecnames
save v(vdd33) v(rst_n) v(vdd18) v(xdut.ok18) v(clk)
tran 1n 85u 0 5n
wrdata func_deep.dat v(vdd33) v(rst_n) v(vdd18) v(xdut.ok18) v(clk)
.endc
.end
