* NAVDET ripple bench at the part's own trip: the ripple's troughs on its own falling trip (F10)
.include cells/navdet.spice
.include build/navdet_seq.spice
* Two transients from 0 V. A falling pass at 1 mV/us (CLK low) finds this part's own falling
* trip f. Then 0 -> 3.15 V in 20 us, release, the DC lowered (40 -> 50 us) to f + 0.1 V, and from
* 60 us to 66 us the 200 mVpp 100 MHz square ripple around it, so that its troughs sit on f. The
* PWL sits on f while the pulse train runs and returns to f + 0.1 V after it.
.param t18on = 0 mode = 0 vlo = 2.70 fw = 2.95
.param m0 = {mode < 0.5 ? 1 : 0} m2 = {1 - m0}
.param tclk = {mode < 0.5 ? 1 : 0}
.param vdc = {3.15 + 0} tdn = {30u + (vdc - vlo)*1m}
.csparam tstop = {m0*(tdn + 5u) + m2*68u}
Vr0 vrail_src r1 PWL(0 0 20u {m0*vdc} 30u {m0*vdc} {tdn} {m0*vlo} {tdn + 5u} {m0*vlo})
Vr2 r1 r2 PWL(0 0 20u {m2*vdc} 40u {m2*vdc} 50u {m2*(fw + 0.1)} 60u {m2*(fw + 0.1)}
+ 60.0005u {m2*fw} 66u {m2*fw} 66.0005u {m2*(fw + 0.1)} 68u {m2*(fw + 0.1)})
Vp2 r2 0 PULSE(0 {m2*0.2} 60u 0.5n 0.5n 4.5n 10n 600)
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
