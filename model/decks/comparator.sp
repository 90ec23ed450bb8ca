* model blocks: navdet_cmp with navdet_core's input pair, for its thresholds (thresholds.sp) and
* their shift with each device (the bench's referral deck)
* Included after the kit header, the cells and .param vrail cmo ih im inb (the rail at the trip,
* the emitters' distance below it, the string and R1 currents, the reference's NB unit current).
* EP and EN are driven through 1 kOhm at the trip's common mode. The difference steps into OK,
* then ramps down and up at 0.05 mV/us (the input rate of a 1.2 mV/us rail ramp) through both
* thresholds. While OK, the hysteresis switches carry the string's and R1's current beside a kit
* resistor each, which gives their on-resistance.
Vrail VR 0 PWL(0 0 5u {vrail})
VDUT VR VDD33 0
VSTR VR VSTRING 0

* bias stand-in: the reference's own NB unit current (blocks.sp) into an NB diode
* The stage currents follow NB, and with a fixed 200 nA the block read 0.35 mV of hysteresis at
* ff_hot, where the reference gives 290 nA and the comparator 0.15 mV.
Inb VSTRING NB {inb}
XMNB NB NB 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6

VD VDIFF 0 PWL(0 -2m 10u -2m 11u 2m 20u 2m 100u -2m 102u -2m 182u 2m)
BEP EPS 0 V = max(v(VR) - {cmo}, 0) + 0.5*v(VDIFF)
BEN ENS 0 V = max(v(VR) - {cmo}, 0) - 0.5*v(VDIFF)
RSP EPS EP 1k
RSN ENS EN 1k

* core: emitter sources off, string and PNP bases on the rail
XCORE VDD33 0 VDD33 VDD33 VDD33 VDD33 VDD33 EP EN VDD33 DP DN NT navdet_core

VBV BVS 0 PWL(0 0 7u 0 7.01u {vrail})
RBV BVS BV 1k

* hysteresis taps: a kit resistor beside each switch, the switch current by difference
XRH VSTRING HTAPX 0 sky130_fd_pr__res_high_po w=1.41 l=28.7
VHT HTAPX HTAP 0
IST HTAP 0 {ih}
XRM MTAPX 0 0 sky130_fd_pr__res_high_po w=1.41 l=57.6
VMT MTAP MTAPX 0
IMU VSTRING MTAP {im}

* deglitch input as the load
XLP OKRL OKR VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
XLN OKRL OKR 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3

XDUT VDD33 0 DP DN NT NB BV HTAP MTAP OKR navdet_cmp
