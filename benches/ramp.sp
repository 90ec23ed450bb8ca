* NAVDET ramp bench (navdet + counter on kit cells). Three transients, each from a rail at 0 V:
* 1) coarse rising pass (CLK low): 0 -> 2.80 V in 20 us, then up at 1 mV/us to vdd;
* 2) fine rising pass (CLK low): up through the coarse trip +-20 mV at 0.1 mV/us: the static
*    rising trip (rail at OKR's rise);
* 3) the specification's ramp: 0 -> vdd in 100 us with CLK at 10 MHz.
* Post: navmeas.py ramp prints release_us (the release extreme farthest from 6.4 us over the
* whole clock phase, from the measured lag: review case 3), release_min_us, release_max_us,
* lag_ns (rail at the static rising trip -> OK18), phase_ns, rst_n_peak_pct (highest RST_N
* before release, % of vdd18), static_rising_v and bv_lead_us (BV high before the rail reaches
* the static rising trip) and emitter_lag_ns (rail at the static rising trip -> EP - EN at the
* value it had at that trip in the fine pass).
.include cells/navdet.spice
.include build/navdet_seq.spice
.param t18on = 0 vstart = 2.80 rw = 3.01 mode = 0
.param m0 = {mode < 0.5 ? 1 : 0} m1 = {mode > 0.5 && mode < 1.5 ? 1 : 0} m2 = {mode > 1.5 ? 1 : 0}
.param tclk = {mode > 1.5 ? 0 : 1}
.param tup = {30u + (vdd - vstart)*1m}
.csparam tstop = {m0*(tup + 5u) + m1*445u + m2*110u}
* the rail source is three PWLs in series; the mode's own is on, the others are 0 V
Vr0 vrail_src r1 PWL(0 0 20u {m0*vstart} 30u {m0*vstart} {tup} {m0*vdd} {tup + 5u} {m0*vdd})
Vr1 r1 r2 PWL(0 0 20u {m1*(rw - 0.02)} 40u {m1*(rw - 0.02)} 440u {m1*(rw + 0.02)} 445u {m1*(rw + 0.02)})
Vr2 r2 0 PWL(0 0 100u {m2*vdd} 110u {m2*vdd})
.include benches/fixture.spi
.options method=gear klu trtol=1
.control
set wr_singlescale
set wr_vecnames
save v(vdd33) v(xdut.okr)
tran 0.1u $&tstop 0 1u
meas tran vrc find v(vdd33) when v(xdut.okr)=1.5 rise=1 td=30u
alterparam rw = $&vrc
alterparam mode = 1
reset
save v(vdd33) v(xdut.okr) v(xdut.ep) v(xdut.en)
tran 0.1u $&tstop 0 1u
wrdata ramp_static.dat v(vdd33) v(xdut.okr) v(xdut.ep) v(xdut.en)
alterparam mode = 2
reset
save v(vdd33) v(xdut.ok18) v(rst_n) v(clk) v(vdd18) v(xdut.bv) v(xdut.ep) v(xdut.en)
tran 1n $&tstop 0 5n
wrdata ramp.dat v(vdd33) v(xdut.ok18) v(rst_n) v(clk) v(vdd18) v(xdut.bv) v(xdut.ep) v(xdut.en)
.endc
.end
