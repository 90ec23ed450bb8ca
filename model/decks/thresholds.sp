* model blocks: both thresholds of the comparator block and the switches' on-resistance
* Included after comparator.sp and a list variable temps.
.csparam ih = {ih}
.csparam im = {im}
.options reltol=1e-5
.control
set numdgt=12
foreach t $temps
  option temp=$t
  save v(OKR) v(VDIFF) v(VR) v(HTAP) v(MTAP) i(VHT) i(VMT)
  tran 5n 182u 0 20n
  meas tran vrail_at find v(VR) at=18u
  let half = vrail_at/2
  meas tran t_dn when v(OKR)=half fall=1 from=20u to=102u
  meas tran t_up when v(OKR)=half rise=1 from=102u to=182u
  meas tran vdn find v(VDIFF) at=t_dn
  meas tran vup find v(VDIFF) at=t_up
  meas tran okr_ok find v(OKR) at=19u
  meas tran vdd33_ok find v(VR) at=19u
  meas tran htap_ok find v(HTAP) at=19u
  meas tran iht_ok find i(VHT) at=19u
  meas tran mtap_ok find v(MTAP) at=19u
  meas tran imt_ok find i(VMT) at=19u
  let ron_top = (vdd33_ok - htap_ok)/(ih - iht_ok)
  let ron_bottom = mtap_ok/(im - imt_ok)
  let okr_high = okr_ok/vrail_at
  set fn = comparator_t{$t}.txt
  print vdn vup ron_top ron_bottom okr_high > $fn
  destroy all
end
echo "comparator done"
.endc
