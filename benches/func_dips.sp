* NAVDET function bench: short dips of the rail (F9)
* Whole circuit with the counter, CLK running. Power-up at 2..3 us, then four dips to 2.6 V with
* 20 ns edges, 200, 240, 280 and 320 ns at the bottom, at 20, 36, 52 and 68 us. Reset
* must either stay above 90 % or assert fully once and release on the 64th edge, and neither
* RST_N nor OK18 may show a runt.
* Post: navmeas.py func_dips prints sequence_ok, failed_checks and a 0/1 figure a check.
.include cells/navdet.spice
.include build/navdet_seq.spice
.param t18on = 0 tclk = 0
Vrail vrail_src 0 PWL(0 0 2u 0 3u {vdd} 20u {vdd}
+ 20.02u {2.6 + 0} 20.22u {2.6 + 0} 20.24u {vdd} 36u {vdd}
+ 36.02u {2.6 + 0} 36.26u {2.6 + 0} 36.28u {vdd} 52u {vdd}
+ 52.02u {2.6 + 0} 52.30u {2.6 + 0} 52.32u {vdd} 68u {vdd}
+ 68.02u {2.6 + 0} 68.34u {2.6 + 0} 68.36u {vdd} 84u {vdd})
.include benches/fixture.spi
.options method=gear klu trtol=1
.control
set wr_singlescale
set wr_vecnames
save v(vdd33) v(rst_n) v(vdd18) v(xdut.ok18) v(clk)
tran 1n 84u 0 5n
wrdata func_dips.dat v(vdd33) v(rst_n) v(vdd18) v(xdut.ok18) v(clk)
.endc
.end
