* NAVDET trip bench: static falling and rising trips of the whole circuit (navdet, CLK low).
* Measures at OKR (the comparator's gated output, v(xdut.okr)). Two transients, each starting
* with the rail ramping from 0 V: a coarse pass locates the trips; a fine pass then crosses each
* within +-20 mV at 0.1 mV/us. Post: benches/navmeas.py trip prints falling_v, hysteresis_mv,
* rising_v, headroom_v (rail - V(EP) at the falling trip, F4), rate_shift_mv (coarse minus fine
* falling trip, F7) and chatter (extra OKR crossings).
.include cells/navdet.spice
.include build/navdet_seq.spice
* coarse pass (mode 0): 0 -> vdd in 20 us, hold, to 3.1 V in 5 us, down to 2.8 V at 1 mV/us and
* back up to 3.2 V at 2 mV/us. The trips lie inside 2.8 to 3.1 V, so the pass skips the rest.
* fine pass (mode 1): 0 -> vdd in 20 us, hold, 10 mV/us to fw + 20 mV, 0.1 mV/us to fw - 20 mV,
* 10 mV/us to rw - 20 mV, 0.1 mV/us to rw + 20 mV (fw, rw: the coarse trips).
.param t18on = 0 tclk = 1 fw = 2.95 rw = 3.01 mode = 0
.param m0 = {mode < 0.5 ? 1 : 0} m1 = {1 - m0}
.param ta = {30u + (vdd - fw - 0.02)*1e-4}
.param tb = {ta + 400u}
.param tc = {tb + (rw - fw)*1e-4}
.param td = {tc + 400u}
.csparam tstop = {m0*540u + m1*(td + 5u)}
* the rail source is two PWLs in series; the mode's own is on, the other is 0 V
Vr0 vrail_src r1 PWL(0 0 20u {m0*vdd} 30u {m0*vdd} 35u {m0*3.1} 335u {m0*2.8} 535u {m0*3.2}
+ 540u {m0*3.2})
Vr1 r1 0 PWL(0 0 20u {m1*vdd} 30u {m1*vdd} {ta} {m1*(fw + 0.02)} {tb} {m1*(fw - 0.02)}
+ {tc} {m1*(rw - 0.02)} {td} {m1*(rw + 0.02)} {td + 5u} {m1*(rw + 0.02)})
.include benches/fixture.spi
.options method=gear klu trtol=1
.control
set wr_singlescale
set wr_vecnames
save v(vdd33) v(xdut.okr) v(xdut.ep)
tran 0.1u $&tstop 0 1u
wrdata trip_coarse.dat v(vdd33) v(xdut.okr) v(xdut.ep)
meas tran vfc find v(vdd33) when v(xdut.okr)=1.5 fall=1 td=30u
meas tran vrc find v(vdd33) when v(xdut.okr)=1.5 rise=1 td=335u
alterparam fw = $&vfc
alterparam rw = $&vrc
alterparam mode = 1
reset
save v(vdd33) v(xdut.okr) v(xdut.ep)
tran 0.1u $&tstop 0 1u
wrdata trip.dat v(vdd33) v(xdut.okr) v(xdut.ep)
.endc
.end
