* NAVDET function bench: plateaus midway between this part's own trips (review case 2)
* A trip pass (CLK low; 1 mV/us from 3.1 V down to 2.8 V and back up to 3.2 V) finds this
* part's own trips f and r. Then, with CLK running (times in us, rail edges 1 us): power-up at
* 2..3; brown-out to 2.5 V at 14..18, up to (f+r)/2 at 18..28, recovery at 28..29; fall to 0 V
* at 37..42, up to (f+r)/2 at 42..52, recovery at 52..53. Reset must stay low on both plateaus
* and until 6.3 us after each recovery starts, then release on the 64th edge. The record runs
* 10 us past the last recovery, because the rail-rise blank holds BV low for up to about 2 us.
* Post: navmeas.py func_midway prints sequence_ok, failed_checks and a 0/1 figure a check, and as
* design data recovery1_/recovery2_ok18_us and _release_us: OK18's last rise before RST_N's
* release after each recovery, and that release, in us after the rail arrives (29 and 53 us).
.include cells/navdet.spice
.include build/navdet_seq.spice
.param mode = 0 fw = 2.95 rw = 3.01 t18on = 0
.param m0 = {mode < 0.5 ? 1 : 0} m1 = {1 - m0}
.param tclk = {m0}
.param vmid = {(fw + rw)/2}
.csparam tstop = {m0*740u + m1*63u}

* rail: two PWLs in series, only the mode's own is on
Vr0 vrail_src r1 PWL(0 0 20u {m0*vdd} 30u {m0*vdd} 35u {m0*3.1} 335u {m0*2.8} 735u {m0*3.2}
+ 740u {m0*3.2})
Vr1 r1 0 PWL(0 0 2u 0 3u {m1*vdd} 14u {m1*vdd} 15u {m1*2.5} 18u {m1*2.5} 19u {m1*vmid}
+ 28u {m1*vmid} 29u {m1*vdd} 37u {m1*vdd} 38u 0 42u 0 43u {m1*vmid} 52u {m1*vmid}
+ 53u {m1*vdd} 63u {m1*vdd})
.include benches/fixture.spi
.options method=gear klu trtol=1
.control
set wr_singlescale
set wr_vecnames
save v(vdd33) v(xdut.okr)
tran 0.1u $&tstop 0 1u
wrdata func_midway_trip.dat v(vdd33) v(xdut.okr)
meas tran vfc find v(vdd33) when v(xdut.okr)=1.5 fall=1 td=30u
meas tran vrc find v(vdd33) when v(xdut.okr)=1.5 rise=1 td=335u
alterparam fw = $&vfc
alterparam rw = $&vrc
alterparam mode = 1
reset
save v(vdd33) v(rst_n) v(vdd18) v(xdut.ok18) v(clk)
tran 1n $&tstop 0 5n
wrdata func_midway.dat v(vdd33) v(rst_n) v(vdd18) v(xdut.ok18) v(clk)
.endc
.end
