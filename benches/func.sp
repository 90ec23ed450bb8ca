* NAVDET function bench: the whole circuit on transistors (navdet, counter on kit cells, CLK at
* 10 MHz through 50 ohm with 1 ns edges, RST_N into 20 fF and an hd inverter). Three transients
* from 0 V:
* 0) trips: a pass at 1 mV/us down and up (CLK low) finds this part's own trips f and r;
* 1) sequence A (times in us; rail edges 1 us unless said; CLK running throughout):
*      plateaus 1.0, 1.5, 2.0, 2.4, 2.7 V, 7 us each (2..41)       reset stays low (F2)
*      power-up to vdd at 42                                       release on the 64th edge
*      brown-out to 2.5 V at 53, then up to (f+r)/2 at 57..66        asserts; stays low (case 2)
*      recovery to vdd at 67                                       release
*      dip to 2.7 V 78..81                                          asserts, releases
*      falls to 1.2 V (92) and 1.0 V (109), 3 us, recovery           assert within 5 us, release (F3)
*      four dips to 2.6 V, 20 ns edges, 200/240/280/320 ns wide at 125, 134, 143, 152: reset
*      either stays >= 90 % or asserts and releases on the 64th edge, no runt (F9)
*      fall to 0 V at 162, 1 us rise to (f+r)/2 at 167..176            stays low (case 2)
*      recovery at 177, slow power-down 188 -> 228 (83 mV/us)          asserts at f, stays low
* 2) sequence B (review case 1): VDD33 up first (0 -> vdd in 10 us); VDD18 and CLK 0 until
*    12 us, VDD18 0 -> vdd18 in 20 us; then a VDD18 dip to 0.9 V (42..52 us) with the rail up:
*    reset stays low until the 64th edge after OK18 rises, both times.
* Post: navmeas.py func checks every step and prints sequence_ok (1 only if all pass), the
* number of failed checks and one 0/1 figure a check (names in navmeas.py).
* Integration: gear, trtol=1, at most 5 ns a step. Coarser steps made the kit's flops take D on
* the falling clock edge in simulation (docs/failures.md); the release checks catch that.
.include cells/navdet.spice
.include cells/navdet_core.spice
.include build/navdet_seq.spice
.param mode = 0 vlo = 2.70 fw = 2.95 rw = 3.01
.param m0 = {mode < 0.5 ? 1 : 0} m1 = {mode > 0.5 && mode < 1.5 ? 1 : 0} m2 = {mode > 1.5 ? 1 : 0}
.param vmid = {(fw + rw)/2} tdn = {30u + (vdd - vlo)*1m}
.csparam tstop = {m0*(2*tdn - 25u) + m1*230u + m2*62u}
* rail: three PWLs in series; only the mode's own is on
Vr0 vrail_src r1 PWL(0 0 20u {m0*vdd} 30u {m0*vdd} {tdn} {m0*vlo} {2*tdn - 30u} {m0*vdd}
+ {2*tdn - 25u} {m0*vdd})
Vr1 r1 r2 PWL(0 0 2u {m1*1.0} 9u {m1*1.0} 10u {m1*1.5} 17u {m1*1.5} 18u {m1*2.0} 25u {m1*2.0}
+ 26u {m1*2.4} 33u {m1*2.4} 34u {m1*2.7} 41u {m1*2.7} 42u {m1*vdd} 52u {m1*vdd}
+ 53u {m1*2.5} 56u {m1*2.5} 57u {m1*vmid} 66u {m1*vmid} 67u {m1*vdd} 77u {m1*vdd}
+ 78u {m1*2.7} 80u {m1*2.7} 81u {m1*vdd} 91u {m1*vdd}
+ 92u {m1*1.2} 95u {m1*1.2} 96u {m1*vdd} 108u {m1*vdd}
+ 109u {m1*1.0} 112u {m1*1.0} 113u {m1*vdd} 125u {m1*vdd}
+ 125.02u {m1*2.6} 125.22u {m1*2.6} 125.24u {m1*vdd} 134u {m1*vdd}
+ 134.02u {m1*2.6} 134.26u {m1*2.6} 134.28u {m1*vdd} 143u {m1*vdd}
+ 143.02u {m1*2.6} 143.30u {m1*2.6} 143.32u {m1*vdd} 152u {m1*vdd}
+ 152.02u {m1*2.6} 152.34u {m1*2.6} 152.36u {m1*vdd} 161u {m1*vdd}
+ 162u 0 166u 0 167u {m1*vmid} 176u {m1*vmid} 177u {m1*vdd} 188u {m1*vdd}
+ 228u 0 230u 0)
Vr2 r2 0 PWL(0 0 10u {m2*vdd} 62u {m2*vdd})
Rrail vrail_src VDD33 1
* VDD18: up at 0..2 us in modes 0 and 1; late, and dipping, in mode 2
Vd18a vdd18_src d1 PWL(0 0 2u {(1 - m2)*vdd18} 230u {(1 - m2)*vdd18})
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
