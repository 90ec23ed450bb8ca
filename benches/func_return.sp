* NAVDET function bench: returns into the hysteresis band after dips that leave the reference
* running (CLK low; OK18 is watched, so the counter stays idle)
* Trip pass, as the trip bench's: coarse (3 mV/us down from 3.12 V to 2.8 V, 5 mV/us up to
* 3.2 V), then fine (0.1 mV/us through +-10 mV about each coarse trip) gives this part's own
* trips f and r. Then, from a power-up at 2..3 us, six cases of 24 us from 14 us on (times in
* us from the case's start, rail edges 1 us): down to the dip at 0..1, hold to 6, back at 6..7
* to the plateau, hold to 17, up to vdd at 17..18, hold to 24.
*   dips 1.5, 2.0, 2.5 V; each back to (f + r)/2 and to r - 15 mV
* OK18 must stay below 10 % of VDD18 on every plateau.
* Post: navmeas.py func_return prints the highest OK18 level (% of VDD18) on each plateau and
* over all six, and the number of plateaus above 10 %.
.include cells/navdet.spice
.include build/navdet_seq.spice
.param mode = 0 fw = 2.95 rw = 3.01 t18on = 0 tclk = 1
.param m0 = {mode < 0.5 ? 1 : 0} m1 = {1 - m0}
.param fall_rate = 3e3 rise_rate = 5e3
.param t1 = {35u + 0.32/fall_rate}
.param t2 = {t1 + 0.4/rise_rate}
.param vmid = {(fw + rw)/2} vbelow = {rw - 0.015}
.csparam vtop = {vdd}
.csparam tlow = {t1}
.csparam thigh = {t2}
.csparam tcoarse = {t2 + 5u}
.csparam tfine = {t2 + 10u}
.csparam tstop = {t2 + 500u}
.csparam tcases = 158u

* rail: two PWLs in series, only the mode's own is on
Vr0 vrail_src r1 PWL(0 0 20u {m0*vdd} 30u {m0*vdd} 35u {m0*3.12} {t1} {m0*2.8} {t2} {m0*3.2}
+ {t2 + 10u} {m0*3.2} {t2 + 600u} {m0*3.2})
Vr1 r1 0 PWL(0 0 2u 0 3u {m1*vdd}
+ 14u {m1*vdd} 15u {m1*1.5} 20u {m1*1.5} 21u {m1*vmid} 31u {m1*vmid} 32u {m1*vdd}
+ 38u {m1*vdd} 39u {m1*1.5} 44u {m1*1.5} 45u {m1*vbelow} 55u {m1*vbelow} 56u {m1*vdd}
+ 62u {m1*vdd} 63u {m1*2.0} 68u {m1*2.0} 69u {m1*vmid} 79u {m1*vmid} 80u {m1*vdd}
+ 86u {m1*vdd} 87u {m1*2.0} 92u {m1*2.0} 93u {m1*vbelow} 103u {m1*vbelow} 104u {m1*vdd}
+ 110u {m1*vdd} 111u {m1*2.5} 116u {m1*2.5} 117u {m1*vmid} 127u {m1*vmid} 128u {m1*vdd}
+ 134u {m1*vdd} 135u {m1*2.5} 140u {m1*2.5} 141u {m1*vbelow} 151u {m1*vbelow} 152u {m1*vdd}
+ 158u {m1*vdd})
.include benches/fixture.spi
.options method=gear klu trtol=1
.control
set wr_singlescale
set wr_vecnames
save v(vdd33) v(xdut.okr)

* coarse pass, then the fine pass resumed on an altered rail (as in the trip bench)
stop when time > $&tcoarse
tran 0.1u $&tstop 0 1u
meas tran vfc find v(vdd33) when v(xdut.okr)=1.5 fall=1 td=30u
meas tran vrc find v(vdd33) when v(xdut.okr)=1.5 rise=1 td=$&tlow
let fine_top = vfc + 0.01
let fine_bottom = vfc - 0.01
let rise_bottom = vrc - 0.01
let rise_top = vrc + 0.01
let tfa = tfine + (3.2 - fine_top)*1e-4
let tfb = tfa + 200u
let tra = tfb + (rise_bottom - fine_bottom)*1e-4
let trb = tra + 200u
alter @vr0[pwl] = [ 0 0 20u $&vtop 30u $&vtop 35u 3.12 $&tlow 2.8 $&thigh 3.2 $&tfine 3.2 $&tfa $&fine_top $&tfb $&fine_bottom $&tra $&rise_bottom $&trb $&rise_top $&tstop $&rise_top ]
delete all
resume
wrdata func_return_trip.dat v(vdd33) v(xdut.okr)
meas tran vff find v(vdd33) when v(xdut.okr)=1.5 fall=1 td=$&tfine
meas tran vrf find v(vdd33) when v(xdut.okr)=1.5 rise=1 td=$&tfb

* the six cases, CLK low
alterparam fw = $&vff
alterparam rw = $&vrf
alterparam mode = 1
reset
save v(vdd33) v(vdd18) v(xdut.ok18) v(xdut.okr) v(xdut.bv)
tran 5n $&tcases 0 20n
wrdata func_return.dat v(vdd33) v(vdd18) v(xdut.ok18) v(xdut.okr) v(xdut.bv)
.endc
.end
