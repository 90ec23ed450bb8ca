* NAVDET trip bench: static falling and rising trips at OKR (navdet, CLK low)
.include cells/navdet.spice
.include build/navdet_seq.spice
* coarse pass: 0 -> vdd in 20 us, hold, to 3.12 V in 5 us, down to 2.8 V at fall_rate, back up
* to 3.2 V at rise_rate, hold
* fine pass, the same transient resumed: 10 mV/us to fw + 10 mV, 0.1 mV/us to fw - 10 mV,
* 10 mV/us to rw - 10 mV, 0.1 mV/us to rw + 10 mV (fw, rw: the coarse trips)
.param t18on = 0 tclk = 1
.param fall_rate = 3e3 rise_rate = 5e3
.param t1 = {35u + 0.32/fall_rate}
.param t2 = {t1 + 0.4/rise_rate}
.csparam vtop = {vdd}
.csparam tlow = {t1}
.csparam thigh = {t2}
.csparam tcoarse = {t2 + 5u}
.csparam tfine = {t2 + 10u}
.csparam tstop = {t2 + 500u}
Vrail vrail_src 0 PWL(0 0 20u {vdd} 30u {vdd} 35u 3.12 {t1} 2.8 {t2} 3.2 {t2 + 10u} 3.2
+ {t2 + 600u} 3.2)
.include benches/fixture.spi
.options method=gear klu trtol=1
.control
set wr_singlescale
set wr_vecnames
save v(vdd33) v(xdut.okr) v(xdut.ep)

* coarse pass
stop when time > $&tcoarse
tran 0.1u $&tstop 0 1u
wrdata trip_coarse.dat v(vdd33) v(xdut.okr) v(xdut.ep)
meas tran vfc find v(vdd33) when v(xdut.okr)=1.5 fall=1 td=30u
meas tran vrc find v(vdd33) when v(xdut.okr)=1.5 rise=1 td=$&tlow

* fine pass
* The rail is altered and the run resumed rather than started again, which saves a second
* power-up (most of a pass's time). Altered corners are not breakpoints, so the fine pass
* starts on a corner the first PWL already holds. Where the operating point needed gmin
* stepping, ngspice reports the stop above as "Too many iterations without convergence",
* which is that operating point's stale message, not a failure.
let fine_top = vfc + 0.01
let fine_bottom = vfc - 0.01
let rise_bottom = vrc - 0.01
let rise_top = vrc + 0.01
let tfa = tfine + (3.2 - fine_top)*1e-4
let tfb = tfa + 200u
let tra = tfb + (rise_bottom - fine_bottom)*1e-4
let trb = tra + 200u
alter @vrail[pwl] = [ 0 0 20u $&vtop 30u $&vtop 35u 3.12 $&tlow 2.8 $&thigh 3.2 $&tfine 3.2 $&tfa $&fine_top $&tfb $&fine_bottom $&tra $&rise_bottom $&trb $&rise_top $&tstop $&rise_top ]
delete all
resume
wrdata trip.dat v(vdd33) v(xdut.okr) v(xdut.ep)
.endc
.end
