* NAVDET start-up bench: bias core with its comparator load (navdet_core). Two transients:
* 1) a 1 us rail step 0 -> vdd (through 1 ohm), 30 us; 2) a 10 ms rail ramp 0 -> vdd, then hold.
* Post: navmeas.py startup prints settle_us: from the start of the step to the last moment that
* any of EP-EN (+-0.5 mV, about 12 mV at the rail), NB (+-1 %), PG (+-1 %) is outside its band
* about its value at 30 us, or BV is low; and slow_ok (1 if after the 10 ms ramp NB and PG sit
* within 1 % of the step's final values, BV and OKR are high).
.param mode = 0 m0 = {mode < 0.5 ? 1 : 0} m1 = {1 - m0}
.csparam tstop = {m0*30u + m1*10.1m}
Vr0 vrail_src r1 PWL(0 0 1u {m0*vdd} 30u {m0*vdd})
Vr1 r1 0 PWL(0 0 10m {m1*vdd} 10.1m {m1*vdd})
Rrail vrail_src VDD33 1
Xcore VDD33 0 pg htap ta vm mb ep en eb dp dn nt navdet_core
Xbias VDD33 0 pg vm mb mtap eb en nb bv 0 navdet_bias   $ OKF low: not released, the rise blank armed as at power-up
Xcmp VDD33 0 dp dn nt nb bv htap mtap okr navdet_cmp
Cw_dp dp 0 2f      $ wire loads between the blocks, estimated as in cells/navdet.spice
Cw_dn dn 0 2f
Cw_htap htap 0 5f
Cw_mtap mtap 0 5f
Cl okr 0 5f   $ deglitch input and wire, estimated
.options method=gear klu trtol=1
.control
set wr_singlescale
set wr_vecnames
save v(ep) v(en) v(nb) v(pg) v(bv) v(okr) v(vdd33)
tran 2n 30u 0 20n
wrdata startup_step.dat v(ep) v(en) v(nb) v(pg) v(bv) v(okr) v(vdd33)
alterparam mode = 1
reset
save v(ep) v(en) v(nb) v(pg) v(bv) v(okr) v(vdd33)
tran 1u $&tstop 0 5u
wrdata startup_ramp.dat v(ep) v(en) v(nb) v(pg) v(bv) v(okr) v(vdd33)
.endc
.end
