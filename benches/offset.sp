offset: navdet_cmp input offset, delay, ramp lag and supply current at the trip's operating point
* Rail fixed at the trip (2.95 V), input CM = VDD33 - 0.6 V (CM of EP/EN at the trip).
* The sources: EP and EN are PNP emitters fed by ~80 nA PMOS sources, i.e. a driven node behind
* {rs} = 320 kOhm (small signal) with the emitters' own 0.12 pF (EP) / 0.1 pF (EN) to ground.
* These are the bench's stimulus, not part of the IP.
* NB comes from a 200 nA source into a diode-connected nfet_g5v0d10v5 W=4 L=4, as in the bias core.
* HTAP / MTAP: R_hys (7.5 kOhm) from VDD33 with the string's 5 uA drawn from HTAP, and dR1 (12 kOhm)
* to VSS with the multiplier's 2.5 uA fed into MTAP, on their own supply so that the comparator's
* current is read alone.
*
* Timeline (us): 0-5 rail ramps 0 -> 2.95 V, vd = +5 mV; 7 BV rises; 15-19 iq window, OK high;
* 20 vd +5 -> -5 mV (the -10 mV step: delay_ns); 30 vd -5 -> +5 mV (delay_up_ns); 40 vd -> -4 mV;
* 45-205 ramp up to +4 mV, 205-365 ramp down to -4 mV at 0.05 mV/us (static thresholds vos_up_mv,
* vos_dn_mv; vos_mv their mean); 366-370 iq window, OK low; 369-379 common mode ramps +20 mV/us;
* 370 vd ramps -4 -> +4 mV at 1.4 mV/us (the rail's ramp as seen at EP-EN), held to 385.
* lag_ns: OKR rising after vd (at the sources) passes the static rising threshold vos_up_mv; it
* includes the source RC.

.param vs = {2.95 + 0}
.param cmo = 0.6
.param rs = 320k

* rail, ramped from 0 V; the comparator's own supply is read through VDUT
Vrail VR 0 PWL(0 0 5u {vs})
VDUT VR VDD33 0
* string stand-ins on the same rail, read apart
VSTR VR VSTRING 0

* bias: 200 nA into the NB diode (stand-in for the bias core)
Inb VSTRING NB 200n
XMNB NB NB 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9

* differential stimulus vd (V), 1 ns edges; common-mode ramp vc (V); the two emitter stand-ins
VD VDIFF 0 PWL(0 5m 20u 5m 20.001u -5m 30u -5m 30.001u 5m 40u 5m 40.001u -4m 45u -4m 205u 4m 365u -4m 370u -4m 375.7143u 4m 385u 4m)
VC VCM 0 PWL(0 0 369u 0 379u 0.2 385u 0.2)
BEP EPS 0 V = max(v(VR) - {cmo}, 0) + v(VCM) + 0.5*v(VDIFF)
BEN ENS 0 V = max(v(VR) - {cmo}, 0) + v(VCM) - 0.5*v(VDIFF)
RSP EPS INP {rs}
RSN ENS INN {rs}
CEP INP 0 0.12p
CEN INN 0 0.1p

* bias valid: high at 7 us, 10 ns edge, through 1 kOhm
VBV BVS 0 PWL(0 0 7u 0 7.01u {vs})
RBV BVS BV 1k

* hysteresis taps: R_hys from the rail, dR1 to ground, with the string / multiplier currents
VHT HTAPX HTAP 0
XRH VSTRING HTAPX 0 sky130_fd_pr__res_high_po w=1.41 l=32
IST HTAPX 0 5u
XRM MTAP 0 0 sky130_fd_pr__res_high_po w=1.41 l=51.5
IMU VSTRING MTAP 2.5u

* load on OKR: the deglitch's input (a small gate) and a wire
XLP OKRL OKR VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
XLN OKRL OKR 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3

XDUT VDD33 0 INP INN NB BV HTAP MTAP OKR navdet_cmp

.save v(OKR) v(VDIFF) v(INP) v(INN) i(VDUT) i(VHT) v(VR)
.options reltol=1e-5
.tran 2n 385u 0 10n

.control
set num_threads=1
run
meas tran vrail find v(VR) at=10u
let half = vrail/2
* static thresholds: vd at the OKR flips on the slow ramps
meas tran t_up when v(OKR)=half rise=1 from=45u to=205u
meas tran t_dn when v(OKR)=half fall=1 from=205u to=365u
meas tran vup find v(VDIFF) at=t_up
meas tran vdn find v(VDIFF) at=t_dn
let vos_up_mv = vup*1000
let vos_dn_mv = vdn*1000
let vos_mv = (vos_up_mv + vos_dn_mv)/2
echo "vos_up_mv = $&vos_up_mv"
echo "vos_dn_mv = $&vos_dn_mv"
echo "vos_mv = $&vos_mv"
* delays from -10 / +10 mV steps through the source impedance
meas tran t_f when v(OKR)=half fall=1 from=20u to=30u
meas tran t_r when v(OKR)=half rise=1 from=30u to=40u
let delay_ns = (t_f - 20u)*1e9
let delay_up_ns = (t_r - 30u)*1e9
echo "delay_ns = $&delay_ns"
echo "delay_up_ns = $&delay_up_ns"
* supply current of the comparator alone: rail current less what the PMOS switch passes to HTAP
meas tran idut_hi avg i(VDUT) from=15u to=19u
meas tran iht_hi avg i(VHT) from=15u to=19u
meas tran idut_lo avg i(VDUT) from=366u to=370u
meas tran iht_lo avg i(VHT) from=366u to=370u
* (i(VHT) is negative while the switch feeds HTAP from VDD33)
let iq_hi_ua = (idut_hi + iht_hi)*1e6
let iq_lo_ua = (idut_lo + iht_lo)*1e6
let iq_ua = iq_hi_ua
if iq_lo_ua > iq_hi_ua
  let iq_ua = iq_lo_ua
end
echo "iq_hi_ua = $&iq_hi_ua"
echo "iq_lo_ua = $&iq_lo_ua"
echo "iq_ua = $&iq_ua"
* ramp lag at the rail's own rate (1.4 mV/us at EP-EN, CM +20 mV/us) after vd passes the static
* rising threshold
let vth = vup
meas tran t_th when v(VDIFF)=vth rise=1 from=370u to=376u
meas tran t_fl when v(OKR)=half rise=1 from=370u to=385u
let lag_ns = (t_fl - t_th)*1e9
echo "lag_ns = $&lag_ns"
.endc
.end
