* NAVDET fall bench (navdet + counter on kit cells, CLK at 10 MHz): the rail ramps 0 -> 3.3 V
* at 2..3 us, reset releases by 13 us, then at 15 us the rail falls from 3.3 V to 2.7 V in 1 us
* and holds for 6 us. Post: navmeas.py fall prints assert_us, from the start of the fall to RST_N
* below 10 % of vdd18 (fully asserted), and checks that reset had released before the fall.
.include cells/navdet.spice
.include build/navdet_seq.spice
.param t18on = 0 tclk = 0
Vrail vrail_src 0 PWL(0 0 2u 0 3u {3.3 + 0} 15u {3.3 + 0} 16u {2.7 + 0} 22u {2.7 + 0})
.include benches/fixture.spi
.options method=gear klu trtol=1
.control
set wr_singlescale
set wr_vecnames
save v(vdd33) v(rst_n) v(vdd18)
tran 1n 22u 0 5n
wrdata fall.dat v(vdd33) v(rst_n) v(vdd18)
.endc
.end
