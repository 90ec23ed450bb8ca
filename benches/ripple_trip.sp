* NAVDET ripple bench at the part's own trip: the ripple's troughs on its own falling trip (F10)
.include cells/navdet.spice
.include build/navdet_seq.spice
* Two transients from 0 V. A falling pass at 1 mV/us from 3.1 V to 2.8 V (CLK low) finds this
* part's own falling trip f. Then 0 -> 3.15 V at 2..3 us, release by 13 us, the DC lowered
* (14 -> 18 us) to f + 0.1 V, and from 20 us to 25 us the 200 mVpp 100 MHz square ripple around
* it, so that its troughs sit on f. The PWL sits on f while the pulse train runs and returns to
* f + 0.1 V after it.
.param t18on = 0 mode = 0 fw = 2.95
.param m0 = {mode < 0.5 ? 1 : 0} m2 = {1 - m0}
.param tclk = {mode < 0.5 ? 1 : 0}
.param vdc = {3.15 + 0}
.csparam tstop = {m0*340u + m2*27u}
Vr0 vrail_src r1 PWL(0 0 20u {m0*vdc} 30u {m0*vdc} 35u {m0*3.1} 335u {m0*2.8} 340u {m0*2.8})
Vr2 r1 r2 PWL(0 0 2u 0 3u {m2*vdc} 14u {m2*vdc} 18u {m2*(fw + 0.1)} 20u {m2*(fw + 0.1)}
+ 20.0005u {m2*fw} 25u {m2*fw} 25.0005u {m2*(fw + 0.1)} 27u {m2*(fw + 0.1)})
Vp2 r2 0 PULSE(0 {m2*0.2} 20u 0.5n 0.5n 4.5n 10n 500)
.include benches/fixture.spi
.options method=gear klu trtol=1
.control
set wr_singlescale
set wr_vecnames
save v(vdd33) v(xdut.okr)
tran 0.1u $&tstop 0 1u
wrdata ripple_trip.dat v(vdd33) v(xdut.okr)
meas tran vfc find v(vdd33) when v(xdut.okr)=1.5 fall=1 td=30u
alterparam fw = $&vfc
alterparam mode = 1
reset
save v(vdd33) v(rst_n) v(vdd18)
tran 0.5n $&tstop 0 5n
wrdata ripple_at_trip.dat v(vdd33) v(rst_n) v(vdd18)
.endc
.end
