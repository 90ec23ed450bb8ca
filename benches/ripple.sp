* NAVDET ripple bench (navdet + counter on kit cells, CLK at 10 MHz). Three transients from 0 V:
* 0) a falling pass at 1 mV/us (CLK low) finds this part's own falling trip f;
* 1) the specification's case: 0 -> 3.15 V in 20 us, release, then from 40 us to 46 us a
*    200 mVpp 100 MHz square ripple with 0.5 ns edges centred on 3.15 V, fed through 1 ohm;
* 2) review case F10: the same after the DC is lowered (40 -> 50 us) to f + 0.1 V, so the
*    ripple's troughs sit on the part's own falling trip; ripple from 60 us to 66 us.
* Post: navmeas.py ripple prints rst_n_min_pct (pass 1) and at_trip_min_pct (pass 2): lowest
* RST_N from the ripple's start to 2 us after its end, in % of vdd18, and fails if reset had
* not released before the ripple.
.include cells/navdet.spice
.include build/navdet_seq.spice
.param t18on = 0 mode = 0 vlo = 2.70 fw = 2.95
.param m0 = {mode < 0.5 ? 1 : 0} m1 = {mode > 0.5 && mode < 1.5 ? 1 : 0} m2 = {mode > 1.5 ? 1 : 0}
.param tclk = {mode < 0.5 ? 1 : 0}
.param vdc = {3.15 + 0} tdn = {30u + (vdc - vlo)*1m}
.csparam tstop = {m0*(tdn + 5u) + m1*48u + m2*68u}
* the rail source: three PWLs and two ripple pulses in series; only the mode's own are on
Vr0 vrail_src r1 PWL(0 0 20u {m0*vdc} 30u {m0*vdc} {tdn} {m0*vlo} {tdn + 5u} {m0*vlo})
Vr1 r1 r2 PWL(0 0 20u {m1*vdc} 40u {m1*vdc} 40.0005u {m1*(vdc - 0.1)} 48u {m1*(vdc - 0.1)})
Vp1 r2 r3 PULSE(0 {m1*0.2} 40u 0.5n 0.5n 4.5n 10n 600)
Vr2 r3 r4 PWL(0 0 20u {m2*vdc} 40u {m2*vdc} 50u {m2*(fw + 0.1)} 60u {m2*(fw + 0.1)}
+ 60.0005u {m2*fw} 68u {m2*fw})
Vp2 r4 0 PULSE(0 {m2*0.2} 60u 0.5n 0.5n 4.5n 10n 600)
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
wrdata ripple_nom.dat v(vdd33) v(rst_n) v(vdd18)
alterparam mode = 2
reset
save v(vdd33) v(rst_n) v(vdd18)
tran 0.5n $&tstop 0 5n
wrdata ripple_at_trip.dat v(vdd33) v(rst_n) v(vdd18)
.endc
.end
