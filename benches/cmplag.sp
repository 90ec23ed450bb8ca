cmplag: navdet_cmp with navdet_core's input pair, ramp lag behind the emitters' source impedance
.include cells/navdet_core.spice

* Rail at the trip, input common mode as the emitters sit there (0.22 V below the rail at -40 C,
* 0.6 V at 27 C, 1.0 V at 105 C). Each emitter is a 43 kOhm source (VT/I_E at 0.6 uA; I_E is
* PTAT, so it holds over temperature). The pair's gates and the reverse-biased emitter junctions of the
* core load EP and EN (EP has eight emitters, EN one): CEP and CEN bring both to 0.8 pF, so that
* the common-mode ramp makes no differential error.
.param vs = {2.95 + 0}
.param rs = 43k

Vrail VR 0 PWL(0 0 5u {vs})
VDUT VR VDD33 0
VSTR VR VSTRING 0

* bias stand-in: 200 nA into an NB diode
Inb VSTRING NB 200n
XMNB NB NB 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9

* differential drive: slow ramps up and down at 0.1 mV/us (static thresholds), then 1.4 mV/us
* up and down; the common mode ramps at 20 mV/us during the fast ramps, as on a 100 us rail ramp
VD VDIFF 0 PWL(0 -1.5m 10u -1.5m 40u 1.5m 70u -1.5m 70.001u -4m 75u -4m 80.7143u 4m 85u 4m
+ 90.7143u -4m 95u -4m)
VC VCM 0 PWL(0 0 74u 0 81u 0.14 84u 0.14 91u 0 95u 0)
BEP EPS 0 V = max(v(VR) - (temper < -10 ? 0.22 : (temper > 70 ? 1.0 : 0.6)), 0) + v(VCM) + 0.5*v(VDIFF)
BEN ENS 0 V = max(v(VR) - (temper < -10 ? 0.22 : (temper > 70 ? 1.0 : 0.6)), 0) + v(VCM) - 0.5*v(VDIFF)
RSP EPS EP {rs}
RSN ENS EN {rs}
CEP EP 0 0.045p
CEN EN 0 0.1p

* core: emitter sources off, string and PNP bases on the rail (the junctions stay reverse biased)
XCORE VDD33 0 VDD33 VDD33 VDD33 VDD33 VDD33 EP EN VDD33 DP DN NT navdet_core

VBV BVS 0 PWL(0 0 8u 0 8.01u {vs})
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

.save v(OKR) v(VDIFF) v(EP) v(EN) v(VR) i(VDUT) i(VHT)
.options reltol=1e-5
.tran 1n 95u 0 2n

.control
run
meas tran vrail find v(VR) at=9u
let half = vrail/2
meas tran t_up when v(OKR)=half rise=1 from=10u to=40u
meas tran t_dn when v(OKR)=half fall=1 from=40u to=70u
meas tran vup find v(VDIFF) at=t_up
meas tran vdn find v(VDIFF) at=t_dn
let vth_up_mv = vup*1000
let vth_dn_mv = vdn*1000
let hyst_mv = vth_up_mv - vth_dn_mv
echo "vth_up_mv = $&vth_up_mv"
echo "vth_dn_mv = $&vth_dn_mv"
echo "hyst_mv = $&hyst_mv"

* rising lag (the release): from the source difference, and from the gates' own difference
let vgd = v(EP) - v(EN)
meas tran t_src when v(VDIFF)=vup rise=1 from=75u to=81u
meas tran t_gate when vgd=vup rise=1 from=75u to=81u
meas tran t_ok when v(OKR)=half rise=1 from=75u to=85u
let lag_ns = (t_ok - t_src)*1e9
let lag_cmp_ns = (t_ok - t_gate)*1e9
let lag_input_ns = (t_gate - t_src)*1e9
echo "lag_ns = $&lag_ns"
echo "lag_cmp_ns = $&lag_cmp_ns"
echo "lag_input_ns = $&lag_input_ns"

* falling lag
meas tran t_srcf when v(VDIFF)=vdn fall=1 from=85u to=91u
meas tran t_nok when v(OKR)=half fall=1 from=85u to=95u
let lag_fall_ns = (t_nok - t_srcf)*1e9
echo "lag_fall_ns = $&lag_fall_ns"

* supply current alone, OK low before the fast ramp (the PMOS switch's HTAP current taken out)
meas tran idut avg i(VDUT) from=72u to=75u
meas tran iht avg i(VHT) from=72u to=75u
let iq_ua = (idut + iht)*1e6
echo "iq_ua = $&iq_ua"
.endc
.end
