* NAVDET function bench: returns into the hysteresis band after brown-outs whose bottom is short
* (CLK low; OK18 is watched, so the counter stays idle)
* Trip pass, as the return bench's: coarse (3 mV/us down from 3.12 V to 2.8 V, 5 mV/us up to
* 3.2 V), then fine (0.1 mV/us through +-10 mV about each coarse trip) gives this part's own
* trips f and r. Then, from a power-up at 2..3 us, ten cases of 21 us from 14 us on (times in
* us from the case's start, rail edges 1 us): from vdd down to the dip at 0..1, hold for the
* bottom time b, back at 1+b..2+b to (f + r)/2, hold to 12+b, up to vdd at 12+b..13+b, hold to 21.
*   dips 1.5 and 2.0 V, each with b = 0 (a V-shaped dip), 0.6, 1.0, 1.5 and 2.0 us
* The fall pulls the rail-rise detector's sense node down, so a short bottom tests whether the
* return is still seen as a rise. OK18 must stay below 10 % of VDD18 from the return's start to
* the plateau's end in every case where it was cleared in the dip (a V-shaped dip clears it only
* during the return: that case is judged from 0.1 us after the clear).
* Post: navmeas.py func_short prints the highest OK18 level (% of VDD18) after each return and
* over all cleared cases, and the number of cases above 10 % and not cleared in the dip.
.include cells/navdet.spice
.include build/navdet_seq.spice
.param mode = 0 fw = 2.95 rw = 3.01 t18on = 0 tclk = 1
.param m0 = {mode < 0.5 ? 1 : 0} m1 = {1 - m0}
.param fall_rate = 3e3 rise_rate = 5e3
.param t1 = {35u + 0.32/fall_rate}
.param t2 = {t1 + 0.4/rise_rate}
.param vmid = {(fw + rw)/2}
.csparam vtop = {vdd}
.csparam tlow = {t1}
.csparam thigh = {t2}
.csparam tcoarse = {t2 + 5u}
.csparam tfine = {t2 + 10u}
.csparam tstop = {t2 + 500u}
.csparam tcases = 224u

* rail: two PWLs in series, only the mode's own is on
Vr0 vrail_src r1 PWL(0 0 20u {m0*vdd} 30u {m0*vdd} 35u {m0*3.12} {t1} {m0*2.8} {t2} {m0*3.2}
+ {t2 + 10u} {m0*3.2} {t2 + 600u} {m0*3.2})
Vr1 r1 0 PWL(0 0 2u 0 3u {m1*vdd}
+ 14u {m1*vdd} 15u {m1*1.5} 16u {m1*vmid} 26u {m1*vmid} 27u {m1*vdd}
+ 35u {m1*vdd} 36u {m1*1.5} 36.6u {m1*1.5} 37.6u {m1*vmid} 47.6u {m1*vmid} 48.6u {m1*vdd}
+ 56u {m1*vdd} 57u {m1*1.5} 58u {m1*1.5} 59u {m1*vmid} 69u {m1*vmid} 70u {m1*vdd}
+ 77u {m1*vdd} 78u {m1*1.5} 79.5u {m1*1.5} 80.5u {m1*vmid} 90.5u {m1*vmid} 91.5u {m1*vdd}
+ 98u {m1*vdd} 99u {m1*1.5} 101u {m1*1.5} 102u {m1*vmid} 112u {m1*vmid} 113u {m1*vdd}
+ 119u {m1*vdd} 120u {m1*2.0} 121u {m1*vmid} 131u {m1*vmid} 132u {m1*vdd}
+ 140u {m1*vdd} 141u {m1*2.0} 141.6u {m1*2.0} 142.6u {m1*vmid} 152.6u {m1*vmid} 153.6u {m1*vdd}
+ 161u {m1*vdd} 162u {m1*2.0} 163u {m1*2.0} 164u {m1*vmid} 174u {m1*vmid} 175u {m1*vdd}
+ 182u {m1*vdd} 183u {m1*2.0} 184.5u {m1*2.0} 185.5u {m1*vmid} 195.5u {m1*vmid} 196.5u {m1*vdd}
+ 203u {m1*vdd} 204u {m1*2.0} 206u {m1*2.0} 207u {m1*vmid} 217u {m1*vmid} 218u {m1*vdd}
+ 224u {m1*vdd})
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
wrdata func_short_trip.dat v(vdd33) v(xdut.okr)
meas tran vff find v(vdd33) when v(xdut.okr)=1.5 fall=1 td=$&tfine
meas tran vrf find v(vdd33) when v(xdut.okr)=1.5 rise=1 td=$&tfb

* the ten cases, CLK low
alterparam fw = $&vff
alterparam rw = $&vrf
alterparam mode = 1
reset
save v(vdd33) v(vdd18) v(xdut.ok18) v(xdut.okr) v(xdut.bv)
tran 5n $&tcases 0 20n
wrdata func_short.dat v(vdd33) v(vdd18) v(xdut.ok18) v(xdut.okr) v(xdut.bv)
.endc
.end
