* NAVDET function bench: the whole circuit on transistors (navdet, counter on kit cells, CLK at
* 10 MHz through 50 ohm with 1 ns edges, RST_N into 20 fF and an hd inverter). Three transients
* from 0 V:
* 0) trips: a pass at 1 mV/us down and up (CLK low) finds this part's own trips f and r;
* 1) sequence A (times in us; rail edges 1 us unless said; CLK running throughout). After an
*    event that drops BV the release needs BV's ~6.5 us delay, the lag and 64 edges: up to
*    ~16 us at ss_cold, so such events are 17 us apart.
*      plateaus 1.0, 1.5, 2.0, 2.4, 2.7 V, 7 us each (2..41)       reset stays low (F2)
*      power-up to vdd at 42                                       release on the 64th edge
*      brown-out to 2.5 V at 60, then up to (f+r)/2 at 64..73        asserts; stays low (case 2)
*      recovery to vdd at 74                                       release
*      dip to 2.7 V 92..95                                          asserts, releases
*      falls to 1.2 V (113) and 1.0 V (135), 3 us, recovery          assert within 5 us, release (F3)
*      four dips to 2.6 V, 20 ns edges, 200/240/280/320 ns wide at 156, 172, 188, 204: reset
*      either stays >= 90 % or asserts and releases on the 64th edge, no runt (F9)
*      fall to 0 V at 221, 1 us rise to (f+r)/2 at 226..235            stays low (case 2)
*      recovery at 236, slow power-down 253 -> 293 (78 mV/us)          asserts at f, stays low
* 2) sequence B (review case 1): VDD33 up first (0 -> vdd in 10 us); VDD18 and CLK 0 until
*    12 us, VDD18 0 -> vdd18 in 20 us; then a VDD18 dip to 0.9 V (42..52 us) with the rail up:
*    reset stays low until the 64th edge after OK18 rises, both times.
* Post: navmeas.py func checks every step and prints sequence_ok (1 only if all pass), the
* number of failed checks and one 0/1 figure a check (names in navmeas.py).
* Integration: gear, trtol=1, at most 5 ns a step. Coarser steps made the kit's flops take D on
* the falling clock edge in simulation (docs/failures.md); the release checks catch that.
.include cells/navdet.spice
.include build/navdet_seq.spice
.param mode = 0 vlo = 2.70 fw = 2.95 rw = 3.01
.param m0 = {mode < 0.5 ? 1 : 0} m1 = {mode > 0.5 && mode < 1.5 ? 1 : 0} m2 = {mode > 1.5 ? 1 : 0}
.param vmid = {(fw + rw)/2} tdn = {30u + (vdd - vlo)*1m}
.csparam tstop = {m0*(2*tdn - 25u) + m1*295u + m2*62u}
* rail: three PWLs in series; only the mode's own is on
Vr0 vrail_src r1 PWL(0 0 20u {m0*vdd} 30u {m0*vdd} {tdn} {m0*vlo} {2*tdn - 30u} {m0*vdd}
+ {2*tdn - 25u} {m0*vdd})
Vr1 r1 r2 PWL(0 0 2u {m1*1.0} 9u {m1*1.0} 10u {m1*1.5} 17u {m1*1.5} 18u {m1*2.0} 25u {m1*2.0}
+ 26u {m1*2.4} 33u {m1*2.4} 34u {m1*2.7} 41u {m1*2.7} 42u {m1*vdd} 59u {m1*vdd}
+ 60u {m1*2.5} 63u {m1*2.5} 64u {m1*vmid} 73u {m1*vmid} 74u {m1*vdd} 91u {m1*vdd}
+ 92u {m1*2.7} 94u {m1*2.7} 95u {m1*vdd} 112u {m1*vdd}
+ 113u {m1*1.2} 116u {m1*1.2} 117u {m1*vdd} 134u {m1*vdd}
+ 135u {m1*1.0} 138u {m1*1.0} 139u {m1*vdd} 156u {m1*vdd}
+ 156.02u {m1*2.6} 156.22u {m1*2.6} 156.24u {m1*vdd} 172u {m1*vdd}
+ 172.02u {m1*2.6} 172.26u {m1*2.6} 172.28u {m1*vdd} 188u {m1*vdd}
+ 188.02u {m1*2.6} 188.30u {m1*2.6} 188.32u {m1*vdd} 204u {m1*vdd}
+ 204.02u {m1*2.6} 204.34u {m1*2.6} 204.36u {m1*vdd} 220u {m1*vdd}
+ 221u 0 225u 0 226u {m1*vmid} 235u {m1*vmid} 236u {m1*vdd} 253u {m1*vdd}
+ 293u 0 295u 0)
Vr2 r2 0 PWL(0 0 10u {m2*vdd} 62u {m2*vdd})
Rrail vrail_src VDD33 1
* VDD18: up at 0..2 us in modes 0 and 1; late, and dipping, in mode 2
Vd18a vdd18_src d1 PWL(0 0 2u {(1 - m2)*vdd18} 295u {(1 - m2)*vdd18})
Vd18b d1 0 PWL(0 0 12u 0 32u {m2*vdd18} 42u {m2*vdd18} 44u {m2*0.9} 46u {m2*0.9}
+ 52u {m2*vdd18} 62u {m2*vdd18})
Rdd18 vdd18_src VDD18 1
* CLK from the 1.8 V domain: held low in mode 0, from 0 in mode 1, from 12 us (VDD18) in mode 2
Vclk clk_src 0 PULSE(0 {vdd18} {m0*1 + m2*12u} 1n 1n 49n 100n)
Rclk clk_src CLK 50
Xdut VDD33 VDD18 0 CLK RST_N navdet
Crst RST_N 0 20f
Xload RST_N 0 0 VDD18 VDD18 rst_load sky130_fd_sc_hd__inv_1
.options method=gear klu trtol=1
.control
set wr_singlescale
set wr_vecnames
save v(vdd33) v(xdut.okr)
tran 0.1u $&tstop 0 1u
wrdata func_trip.dat v(vdd33) v(xdut.okr)
meas tran vfc find v(vdd33) when v(xdut.okr)=1.5 fall=1 td=30u
let tmid = tstop/2
meas tran vrc find v(vdd33) when v(xdut.okr)=1.5 rise=1 td=$&tmid
alterparam fw = $&vfc
alterparam rw = $&vrc
alterparam mode = 1
reset
save v(vdd33) v(rst_n) v(vdd18) v(xdut.ok18) v(clk)
tran 1n $&tstop 0 5n
wrdata func_a.dat v(vdd33) v(rst_n) v(vdd18) v(xdut.ok18) v(clk)
alterparam mode = 2
reset
save v(vdd33) v(rst_n) v(vdd18) v(xdut.ok18) v(clk)
tran 1n $&tstop 0 5n
wrdata func_b.dat v(vdd33) v(rst_n) v(vdd18) v(xdut.ok18) v(clk)
.endc
.end
