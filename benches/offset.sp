offset: input offset of navdet_cmp with navdet_core's input pair, and the comparator's own current
.include cells/navdet_core.spice

* EP and EN are forced through 1 kOhm at the trip's common mode (cmo below the rail), so that
* only the pair and the comparator enter the samples. Low-headroom case: --at vs=2.85,cmo=0.15.
* Slow ramps of the difference up and down at 0.2 mV/us give the two static thresholds; vos_mv is
* their mean and hyst_mv their difference.
.param vs = {2.95 + 0}
.param cmo = 0.6

Vrail VR 0 PWL(0 0 5u {vs})
VDUT VR VDD33 0
VSTR VR VSTRING 0

* bias stand-in: 200 nA into an NB diode
Inb VSTRING NB 200n
XMNB NB NB 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9

VD VDIFF 0 PWL(0 -6m 15u -6m 75u 6m 80u 6m 140u -6m 142u -6m)
BEP EPS 0 V = max(v(VR) - {cmo}, 0) + 0.5*v(VDIFF)
BEN ENS 0 V = max(v(VR) - {cmo}, 0) - 0.5*v(VDIFF)
RSP EPS EP 1k
RSN ENS EN 1k

* core: emitter sources off, string and PNP bases on the rail
XCORE VDD33 0 VDD33 VDD33 VDD33 VDD33 VDD33 EP EN VDD33 DP DN NT navdet_core

VBV BVS 0 PWL(0 0 7u 0 7.01u {vs})
RBV BVS BV 1k

* hysteresis taps on their own supply: R_hys with the string's current, dR1 with the multiplier's
VHT HTAPX HTAP 0
XRH VSTRING HTAPX 0 sky130_fd_pr__res_high_po w=1.41 l=32
IST HTAPX 0 5u
XRM MTAP 0 0 sky130_fd_pr__res_high_po w=1.41 l=51.5
IMU VSTRING MTAP 2.5u

* deglitch input as the load
XLP OKRL OKR VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
XLN OKRL OKR 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3

XDUT VDD33 0 DP DN NT NB BV HTAP MTAP OKR navdet_cmp

.save v(OKR) v(VDIFF) v(VR) i(VDUT) i(VHT)
.options reltol=1e-5
.tran 5n 142u 0 20n

.control
run
meas tran vrail find v(VR) at=10u
let half = vrail/2
meas tran t_up when v(OKR)=half rise=1 from=15u to=80u
meas tran t_dn when v(OKR)=half fall=1 from=80u to=142u
meas tran vup find v(VDIFF) at=t_up
meas tran vdn find v(VDIFF) at=t_dn
let vos_up_mv = vup*1000
let vos_dn_mv = vdn*1000
let vos_mv = (vos_up_mv + vos_dn_mv)/2
let hyst_mv = vos_up_mv - vos_dn_mv
echo "vos_up_mv = $&vos_up_mv"
echo "vos_dn_mv = $&vos_dn_mv"
echo "vos_mv = $&vos_mv"
echo "hyst_mv = $&hyst_mv"

* supply current alone, OK low and OK high (the PMOS switch's HTAP current taken out)
meas tran idut_lo avg i(VDUT) from=10u to=14u
meas tran iht_lo avg i(VHT) from=10u to=14u
meas tran idut_hi avg i(VDUT) from=76u to=80u
meas tran iht_hi avg i(VHT) from=76u to=80u
let iq_lo_ua = (idut_lo + iht_lo)*1e6
let iq_hi_ua = (idut_hi + iht_hi)*1e6
let iq_ua = iq_hi_ua
if iq_lo_ua > iq_hi_ua
  let iq_ua = iq_lo_ua
end
echo "iq_lo_ua = $&iq_lo_ua"
echo "iq_hi_ua = $&iq_hi_ua"
echo "iq_ua = $&iq_ua"
.endc
.end
