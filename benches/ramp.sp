* NAVDET ramp bench: release on the 100 us ramp from 0 V
* tramp sets the ramp's length and clkfrac the fraction of it before CLK starts (make
* release-record runs 30 and 300 us ramps); the sign-off row uses 100 us with CLK from 0.
.include cells/navdet.spice
.include build/navdet_seq.spice
.param t18on = 0 rw = 3.01 mode = 0 tramp = 100u clkfrac = 0
.param m0 = {mode < 0.5 ? 1 : 0} m1 = {mode > 0.5 && mode < 1.5 ? 1 : 0} m2 = {mode > 1.5 ? 1 : 0}
.param tck2 = {clkfrac*tramp}
.param tclk = {mode > 1.5 ? tck2 : 1}
.param vtop = {min(vdd, 3.2)}
.param tup = {30u + (vtop - 2.8)*1m}
.param tend = {max(1.04*tramp, tramp*3.05/vdd + 8u)}
.csparam tstop = {m0*(tup + 10u) + m1*445u + m2*tend}
* rail: three PWLs in series, only the mode's own is on
* mode 0, coarse rising pass at 1 mV/us from 2.8 V (CLK low); mode 1, the static rising trip at
* 0.1 mV/us through the coarse trip; mode 2, the specification's ramp with CLK at 10 MHz, kept
* until about 2 us after the slow corner's release
Vr0 vrail_src r1 PWL(0 0 20u {m0*2.8} 30u {m0*2.8} {tup} {m0*vtop} {tup + 5u} {m0*vdd}
+ {tup + 10u} {m0*vdd})
Vr1 r1 r2 PWL(0 0 20u {m1*(rw - 0.02)} 40u {m1*(rw - 0.02)} 440u {m1*(rw + 0.02)} 445u {m1*(rw + 0.02)})
Vr2 r2 0 PWL(0 0 {tramp} {m2*vdd} {tend} {m2*vdd})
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
