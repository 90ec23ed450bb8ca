* NAVDET coefficient bench: kit data for the trip derivation (design data, no locked figure).
* VEB(T) and beta(T) of one pnp_05v5 W3p40 unit at the multiplier's unit current, the pair's
* 1x current and the 8x unit current (1/8 of it); dVBE(T) of the 1:8 pair at equal emitter
* currents; res_high_po R(T) of the string's unit segment. Ideal current sources feed the kit
* devices here: this bench characterises devices, it is not the IP.
.param imu = 375n   $ multiplier unit emitter current at the trip (1.5 uA over 4 units)
.param ipr = 600n   $ pair emitter current (per side) at the trip
Imu 0 em {imu}
XQm 0 0 em sky130_fd_pr__pnp_05v5_W3p40L3p40
Ip1 0 e1 {ipr}
XQ1 0 0 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
Ip8 0 e8 {ipr/8}
XQ8 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
* beta: base held at 0 through an ammeter
Imb 0 emb {imu}
XQmb 0 bmb emb sky130_fd_pr__pnp_05v5_W3p40L3p40
Vbm bmb 0 dc 0
Ip1b 0 e1b {ipr}
XQ1b 0 b1b e1b sky130_fd_pr__pnp_05v5_W3p40L3p40
Vb1 b1b 0 dc 0
* resistor unit: 1 V across, current read back
Vr rt 0 dc 1
XRu rt 0 0 sky130_fd_pr__res_high_po w=1.41 l=28.7
.param vs = 2.95
Vb rb 0 dc {vs + 0}
Xc rb 0 pg htap ta vm mb ep en eb dp dn nt navdet_core
Xb rb 0 pg vm mb mtap eb en nb bv 0 navdet_bias   $ OKF low: not released, the rise blank armed as at power-up
Vsh rb htap dc 0
Vsm mtap 0 dc 0
* the pair's drains on the rail, its tail at ground through a 1 uA sink
Vdp rb dp dc 0
Vdn rb dn dc 0
Int nt 0 1u
.control
* the string at the falling trip, at -40, 27 and 105 C
foreach t -40 27 105
  option temp=$t
  op
  let ib1 = abs(4*@q.xc.xqm1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ib])
  let ie1 = abs(4*@q.xc.xqm1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie])
  let ir2 = abs(@r.xb.xr2.rbody[i])
  let ib1r1_mv = 1000*v(mb)*ib1/(ir2 + ib1)
  let ir2_over_ib1 = ir2/ib1
  let ie1_ua = 1e6*ie1
  let vm = v(vm)
  echo "string_at_$t: vm = $&vm V, ie1 = $&ie1_ua uA, ib1r1 = $&ib1r1_mv mV, ir2/ib1 = $&ir2_over_ib1"
  if $t = 27
    echo "ib1r1_mv = $&ib1r1_mv"
    echo "ir2_over_ib1 = $&ir2_over_ib1"
    echo "ie1_ua = $&ie1_ua"
  end
  destroy all
end
option temp=27
dc temp -40 105 5
let vebm = v(em)
let veb1 = v(e1)
let dvbe = v(e1) - v(e8)
let betam = (375e-9 - i(vbm))/i(vbm)
let beta1 = (600e-9 - i(vb1))/i(vb1)
let ru = -1/i(vr)
meas dc vebm_m40 find vebm at=-40
meas dc vebm_27 find vebm at=27
meas dc vebm_105 find vebm at=105
meas dc veb1_m40 find veb1 at=-40
meas dc veb1_27 find veb1 at=27
meas dc veb1_105 find veb1 at=105
meas dc dvbe_m40 find dvbe at=-40
meas dc dvbe_27 find dvbe at=27
meas dc dvbe_105 find dvbe at=105
meas dc betam_m40 find betam at=-40
meas dc betam_27 find betam at=27
meas dc betam_105 find betam at=105
meas dc beta1_27 find beta1 at=27
meas dc ru_m40 find ru at=-40
meas dc ru_27 find ru at=27
meas dc ru_105 find ru at=105
let dvebm_dt_mv = 1000*(vebm_105 - vebm_m40)/145
let dveb1_dt_mv = 1000*(veb1_105 - veb1_m40)/145
let k2 = 1/(300.15*abs(dvebm_dt_mv)*1e-3)
let k1 = k2/(1 + k2*vebm_27)
let np2 = k1*2.95
echo "vebm_v = $&vebm_27"
echo "k2_per_v = $&k2"
echo "k1_per_v = $&k1"
echo "n_plus_2 = $&np2"
echo "dvebm_dt_mvk = $&dvebm_dt_mv"
echo "veb1_v = $&veb1_27"
echo "dveb1_dt_mvk = $&dveb1_dt_mv"
print vebm_m40 vebm_105 veb1_m40 veb1_105 dvbe_m40 dvbe_27 dvbe_105 betam_m40 betam_27 betam_105 beta1_27 ru_m40 ru_27 ru_105
.endc
.end
