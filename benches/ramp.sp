* NAVDET ramp bench: release on a 0 to 3.6 V ramp, RST_N after it, rail current at 3.6 V
* The static rising trip is read at VDD33 from OKR on two slow passes. The clocked pass then
* ramps VDD33 from 0 to 3.6 V in tramp (100 us) and holds it, recording RST_N, OK18, CLK and the
* rail source's current. make release-record runs the same deck at 30 and 300 us.
.include cells/navdet.spice
.include build/navdet_seq.spice
.param t18on = 0 rw = 3.01 mode = 0 tramp = 100u clkfrac = 0.69
.param m0 = {mode < 0.5 ? 1 : 0} m1 = {mode > 0.5 && mode < 1.5 ? 1 : 0} m2 = {mode > 1.5 ? 1 : 0}
.param vtop = {3.6 + 0}

* CLK from 69 % of the ramp (2.48 V). Every clocked microsecond costs about 700 time points, and
* the counter is held cleared while OK18 is low anyway. The lowest legal part (falling trip
* 2.85 V) rises near 2.9 V, with BV up 4 us ahead of that (2.76 V), so CLK runs well before both.
* The post refuses a run in which OK18 rises before CLK starts.
.param tck2 = {clkfrac*tramp}
.param tclk = {mode > 1.5 ? tck2 : 1}

* hold at 3.6 V for at least 3 us, and until 14 us after the slowest rising trip (3.05 V)
.param tend = {max(tramp + 3u, tramp*3.05/vtop + 14u)}
.csparam tstop = {m0*400u + m1*245u + m2*tend}

* rail: three PWLs in series, only the mode's own is on
* mode 0, power-up to the corner's supply as on the trip bench, down to 2.8 V (below every legal
* falling trip), then a coarse rising pass at 1 mV/us to 3.15 V, round every legal rising trip
* mode 1, the static rising trip at 0.1 mV/us, +-10 mV around the coarse one
* mode 2, the ramp to 3.6 V with CLK, then the hold
Vr0 vrail_src r1 PWL(0 0 20u {m0*vdd} 30u {m0*vdd} 40u {m0*2.8} 50u {m0*2.8} 400u {m0*3.15})
Vr1 r1 r2 PWL(0 0 20u {m1*(rw - 0.01)} 40u {m1*(rw - 0.01)} 240u {m1*(rw + 0.01)} 245u {m1*(rw + 0.01)})
Vr2 r2 0 PWL(0 0 {tramp} {m2*vtop} {tend} {m2*vtop})
.include benches/fixture.spi
.options method=gear klu trtol=1
.control
set wr_singlescale
set wr_vecnames
save v(vdd33) v(xdut.okr)
tran 0.1u $&tstop 0 1u
meas tran vrc find v(vdd33) when v(xdut.okr)=1.5 rise=1 td=45u
alterparam rw = $&vrc
alterparam mode = 1
reset
save v(vdd33) v(xdut.okr) v(xdut.ep) v(xdut.en)
tran 0.1u $&tstop 0 1u
wrdata ramp_static.dat v(vdd33) v(xdut.okr) v(xdut.ep) v(xdut.en)
alterparam mode = 2
reset
save v(vdd33) v(xdut.ok18) v(rst_n) v(clk) v(vdd18) v(xdut.bv) v(xdut.ep) v(xdut.en) vr2#branch
tran 1n $&tstop 0 5n
wrdata ramp.dat v(vdd33) v(xdut.ok18) v(rst_n) v(clk) v(vdd18) v(xdut.bv) v(xdut.ep) v(xdut.en) i(vr2)
.endc
.end
