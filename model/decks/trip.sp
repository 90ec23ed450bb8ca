* model check: the transistor falling trip of bias, core and comparator at the corner
* Included after the kit header, the cells and .param vhi vlo (a window around the model's trip).
* The rail ramps from 0 V to vdd through 1 ohm, holds, steps down to vhi at 10 mV/us and then
* falls through the window at 1 mV/us (as the drift bench); the trip is the rail at OKR's fall.
.param tw = {40u + (vdd - vhi)*1e-4}
.param tend = {tw + (vhi - vlo)*1e-3}
.csparam tstop = {tend + 2u}
.csparam tw = {tw}
Vrail vrail_src 0 PWL(0 0 20u {vdd} 40u {vdd} {tw} {vhi} {tend} {vlo} {tend + 2u} {vlo})
Rrail vrail_src VDD33 1

Xcore VDD33 0 pg htap ta vm mb ep en eb dp dn nt navdet_core
Xbias VDD33 0 pg vm mb mtap eb en nb bv 0 navdet_bias   $ OKF low: not released, the rise blank armed as at power-up
Xcmp VDD33 0 dp dn nt nb bv htap mtap okr navdet_cmp
Cw_dp dp 0 2f      $ wire loads between the blocks, estimated as in cells/navdet.spice
Cw_dn dn 0 2f
Cw_htap htap 0 5f
Cw_mtap mtap 0 5f

* deglitch input as the load
XLP OKRL okr VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
XLN OKRL okr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3

.options method=gear klu trtol=1
.control
set numdgt=12
save v(VDD33) v(okr) v(bv)
tran 0.1u $&tstop 0 1u
meas tran okr_before find v(okr) at=$&tw
meas tran vrail_before find v(VDD33) at=$&tw
meas tran vtrip find v(VDD33) when v(okr)=1.5 fall=1 td=40u
let okr_high = okr_before/vrail_before
print vtrip okr_high > trip.txt
.endc
