* NAVDET operating-point bench: saturation margins at a low rail and at the part's own trip
.include cells/navdet.spice
.include build/navdet_seq.spice
.param t18on = 0 tclk = 1 vlow = 2.85
.param tdn = {30u + (vdd - 3.05)*0.1m}
.param tlow = {tdn + (3.05 - vlow)*0.5m}
.csparam tlow = {tlow}
.csparam tstop = {tdn + (3.05 - 2.80)*0.5m}
Vrail vrail_src 0 PWL(0 0 20u {vdd} 30u {vdd} {tdn} 3.05 {tdn + (3.05 - 2.80)*0.5m} 2.80)
.include benches/fixture.spi
.options method=gear klu trtol=1
.control
set wr_singlescale
save v(vdd33) v(xdut.okr)
save @m.xdut.xcore.xmsp1.msky130_fd_pr__pfet_g5v0d10v5[vds]
save @m.xdut.xcore.xmsp1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xdut.xcore.xmsp2.msky130_fd_pr__pfet_g5v0d10v5[vds]
save @m.xdut.xcore.xmsp2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xdut.xcore.xmsn1.msky130_fd_pr__pfet_g5v0d10v5[vds]
save @m.xdut.xcore.xmsn1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xdut.xcore.xmsn2.msky130_fd_pr__pfet_g5v0d10v5[vds]
save @m.xdut.xcore.xmsn2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xdut.xcore.xm1a.msky130_fd_pr__nfet_g5v0d10v5[vds]
save @m.xdut.xcore.xm1a.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xdut.xcore.xm1b.msky130_fd_pr__nfet_g5v0d10v5[vds]
save @m.xdut.xcore.xm1b.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xdut.xcore.xm2a.msky130_fd_pr__nfet_g5v0d10v5[vds]
save @m.xdut.xcore.xm2a.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xdut.xcore.xm2b.msky130_fd_pr__nfet_g5v0d10v5[vds]
save @m.xdut.xcore.xm2b.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
tran 0.2u $&tstop 0 0.2u
* the part's own falling trip; margins just above it, where the switches are closed
meas tran t_trip when v(xdut.okr)=1.5 fall=1 td=30u
let t_own = t_trip - 0.5u
let m_xmsp1 = abs(@m.xdut.xcore.xmsp1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xmsp1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let m_xmsp2 = abs(@m.xdut.xcore.xmsp2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xmsp2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let m_xmsn1 = abs(@m.xdut.xcore.xmsn1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xmsn1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let m_xmsn2 = abs(@m.xdut.xcore.xmsn2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xmsn2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let m_xm1a = abs(@m.xdut.xcore.xm1a.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xm1a.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let m_xm1b = abs(@m.xdut.xcore.xm1b.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xm1b.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let m_xm2a = abs(@m.xdut.xcore.xm2a.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xm2a.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let m_xm2b = abs(@m.xdut.xcore.xm2b.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xm2b.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
meas tran own_xmsp1 find m_xmsp1 at=$&t_own
meas tran own_xmsp2 find m_xmsp2 at=$&t_own
meas tran own_xmsn1 find m_xmsn1 at=$&t_own
meas tran own_xmsn2 find m_xmsn2 at=$&t_own
meas tran own_xm1a find m_xm1a at=$&t_own
meas tran own_xm1b find m_xm1b at=$&t_own
meas tran own_xm2a find m_xm2a at=$&t_own
meas tran own_xm2b find m_xm2b at=$&t_own
meas tran low_xmsp1 find m_xmsp1 at=$&tlow
meas tran low_xmsp2 find m_xmsp2 at=$&tlow
meas tran low_xmsn1 find m_xmsn1 at=$&tlow
meas tran low_xmsn2 find m_xmsn2 at=$&tlow
meas tran low_xm1a find m_xm1a at=$&tlow
meas tran low_xm1b find m_xm1b at=$&tlow
meas tran low_xm2a find m_xm2a at=$&tlow
meas tran low_xm2b find m_xm2b at=$&tlow
let src_margin_own_mv = 1000*own_xmsp1
if own_xmsp2 < src_margin_own_mv/1000
  let src_margin_own_mv = 1000*own_xmsp2
end
if own_xmsn1 < src_margin_own_mv/1000
  let src_margin_own_mv = 1000*own_xmsn1
end
if own_xmsn2 < src_margin_own_mv/1000
  let src_margin_own_mv = 1000*own_xmsn2
end
echo "src_margin_own_mv = $&src_margin_own_mv"
let pair_margin_own_mv = 1000*own_xm1a
if own_xm1b < pair_margin_own_mv/1000
  let pair_margin_own_mv = 1000*own_xm1b
end
if own_xm2a < pair_margin_own_mv/1000
  let pair_margin_own_mv = 1000*own_xm2a
end
if own_xm2b < pair_margin_own_mv/1000
  let pair_margin_own_mv = 1000*own_xm2b
end
echo "pair_margin_own_mv = $&pair_margin_own_mv"
let src_margin_low_mv = 1000*low_xmsp1
if low_xmsp2 < src_margin_low_mv/1000
  let src_margin_low_mv = 1000*low_xmsp2
end
if low_xmsn1 < src_margin_low_mv/1000
  let src_margin_low_mv = 1000*low_xmsn1
end
if low_xmsn2 < src_margin_low_mv/1000
  let src_margin_low_mv = 1000*low_xmsn2
end
echo "src_margin_low_mv = $&src_margin_low_mv"
let pair_margin_low_mv = 1000*low_xm1a
if low_xm1b < pair_margin_low_mv/1000
  let pair_margin_low_mv = 1000*low_xm1b
end
if low_xm2a < pair_margin_low_mv/1000
  let pair_margin_low_mv = 1000*low_xm2a
end
if low_xm2b < pair_margin_low_mv/1000
  let pair_margin_low_mv = 1000*low_xm2b
end
echo "pair_margin_low_mv = $&pair_margin_low_mv"
meas tran own_trip_v find v(vdd33) at=t_trip
echo "own_trip_v = $&own_trip_v"
.endc
.end
