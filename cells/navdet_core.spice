* navdet_core: the drawn level of NAVDET: bias core and trip comparator (level only, no devices).
* Ports: VDD33 VSS OKR BV. OKR high = rail above the trip and bias valid.
.subckt navdet_core VDD33 VSS OKR BV
Xbias VDD33 VSS EP EN HTAP MTAP NB BV navdet_bias
Xcmp VDD33 VSS EP EN NB BV HTAP MTAP OKR navdet_cmp
.ends navdet_core
