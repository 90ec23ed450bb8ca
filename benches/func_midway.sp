* NAVDET function bench: plateaus midway between this part's own trips (review case 2)
* A trip pass at 1 mV/us down and up (CLK low) finds this part's own trips f and r. Then, with
* CLK running (times in us, rail edges 1 us): power-up at 2..3; brown-out to 2.5 V at 20..24,
* up to (f+r)/2 at 24..34, recovery at 34..35; fall to 0 V at 52..57, up to (f+r)/2 at 57..67,
* recovery at 67..68. Reset must stay low on both plateaus and until 6.3 us after each recovery
* starts, then release on the 64th edge.
* Post: navmeas.py func_midway prints sequence_ok, failed_checks and a 0/1 figure a check.
.include cells/navdet.spice
.include build/navdet_seq.spice
.param mode = 0 vlo = 2.70 fw = 2.95 rw = 3.01 t18on = 0
.param m0 = {mode < 0.5 ? 1 : 0} m1 = {1 - m0}
.param tclk = {m0}
.param vmid = {(fw + rw)/2} tdn = {30u + (vdd - vlo)*1m}
.csparam tstop = {m0*(2*tdn - 25u) + m1*86u}

* rail: two PWLs in series, only the mode's own is on
Vr0 vrail_src r1 PWL(0 0 20u {m0*vdd} 30u {m0*vdd} {tdn} {m0*vlo} {2*tdn - 30u} {m0*vdd}
+ {2*tdn - 25u} {m0*vdd})
Vr1 r1 0 PWL(0 0 2u 0 3u {m1*vdd} 20u {m1*vdd} 21u {m1*2.5} 24u {m1*2.5} 25u {m1*vmid}
+ 34u {m1*vmid} 35u {m1*vdd} 52u {m1*vdd} 53u 0 57u 0 58u {m1*vmid} 67u {m1*vmid}
+ 68u {m1*vdd} 86u {m1*vdd})
.include benches/fixture.spi
.options method=gear klu trtol=1
.control
set wr_singlescale
set wr_vecnames
save v(vdd33) v(xdut.okr)
tran 0.1u $&tstop 0 1u
wrdata func_midway_trip.dat v(vdd33) v(xdut.okr)
meas tran vfc find v(vdd33) when v(xdut.okr)=1.5 fall=1 td=30u
let tmid = tstop/2
meas tran vrc find v(vdd33) when v(xdut.okr)=1.5 rise=1 td=$&tmid
alterparam fw = $&vfc
alterparam rw = $&vrc
alterparam mode = 1
reset
save v(vdd33) v(rst_n) v(vdd18) v(xdut.ok18) v(clk)
tran 1n $&tstop 0 5n
wrdata func_midway.dat v(vdd33) v(rst_n) v(vdd18) v(xdut.ok18) v(clk)
.endc
.end
