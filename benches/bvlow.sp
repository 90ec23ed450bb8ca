* NAVDET bias-valid lows: BV pulled low for 5 to 300 ns with the rail up (review R3 repairs)
* Whole circuit with the counter, CLK running. Power-up at 2..3 us, then BV is pulled low for
* 5, 20, 100 and 300 ns at 18, 26, 34 and 42 us. BV bypasses the deglitch on its way to the level
* shifter, so each low must either leave RST_N above 90 % or assert it fully once and release it
* on the 64th edge, with no runt on OK18 or RST_N.
* The low comes from a kit NMOS on BV driven from the bench with 1 ns edges, as a rail notch
* that starves the replica or a coupled glitch would; W=4 out-sinks BV's W=2 pull-up stack.
* Post: navmeas.py bvlow prints sequence_ok, failed_checks and a 0/1 figure a check.
.include cells/navdet.spice
.include build/navdet_seq.spice
.param t18on = 0 tclk = 0
Vrail vrail_src 0 PWL(0 0 2u 0 3u {vdd} 50u {vdd})
.include benches/fixture.spi
Vglitch glitch_src 0 PWL(0 0 18u 0 18.001u {vdd} 18.005u {vdd} 18.006u 0
+ 26u 0 26.001u {vdd} 26.020u {vdd} 26.021u 0
+ 34u 0 34.001u {vdd} 34.100u {vdd} 34.101u 0
+ 42u 0 42.001u {vdd} 42.300u {vdd} 42.301u 0 50u 0)
Rglitch glitch_src glitch 50
Xglitch xdut.bv glitch 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.options method=gear klu trtol=1
.control
set wr_singlescale
set wr_vecnames
save v(vdd33) v(rst_n) v(vdd18) v(xdut.ok18) v(clk) v(xdut.bv)
tran 1n 50u 0 5n
wrdata bvlow.dat v(vdd33) v(rst_n) v(vdd18) v(xdut.ok18) v(clk) v(xdut.bv)
.endc
.end
