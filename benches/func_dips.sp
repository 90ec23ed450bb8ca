* NAVDET function bench: short dips of the rail (F9)
* Whole circuit with the counter, CLK running. Power-up at 2..3 us, then four dips to 2.6 V with
* 20 ns edges, 200, 240, 280 and 320 ns at the bottom, at 15, 25, 35 and 45 us. Reset
* must either stay above 90 % or assert fully once and release on the 64th edge within the 10 us
* before the next dip, and neither RST_N nor OK18 may show a runt.
* Post: navmeas.py func_dips prints sequence_ok, failed_checks and a 0/1 figure a check.
.include cells/navdet.spice
.include build/navdet_seq.spice
.param t18on = 0 tclk = 0
Vrail vrail_src 0 PWL(0 0 2u 0 3u {vdd} 15u {vdd}
+ 15.02u {2.6 + 0} 15.22u {2.6 + 0} 15.24u {vdd} 25u {vdd}
+ 25.02u {2.6 + 0} 25.26u {2.6 + 0} 25.28u {vdd} 35u {vdd}
+ 35.02u {2.6 + 0} 35.30u {2.6 + 0} 35.32u {vdd} 45u {vdd}
+ 45.02u {2.6 + 0} 45.34u {2.6 + 0} 45.36u {vdd} 55u {vdd})
.include benches/fixture.spi
.options method=gear klu trtol=1
.control
set wr_singlescale
set wr_vecnames
save v(vdd33) v(rst_n) v(vdd18) v(xdut.ok18) v(clk)
tran 1n 55u 0 5n
wrdata func_dips.dat v(vdd33) v(rst_n) v(vdd18) v(xdut.ok18) v(clk)
.endc
.end
