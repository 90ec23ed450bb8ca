* navdet_cmp: NAVDET trip comparator (second cut: low-gain fast stages)
*
* OKR = (V(INP) > V(INN)) AND BV, full swing 0/VDD33. OK also drives the two hysteresis switches:
* VDD33-HTAP (PMOS, gate OKB) and MTAP-VSS (NMOS, gate OK); both open while BV is low.
*
* Signal path (polarity: INP > INN -> N1 up, D1 down -> Y2 up, X2 down -> Q3 down, P3 up -> N4 down
* -> D up -> OKB down -> OKR up)
*   Stage 1, 5T core: NMOS pair M1/M2 (2 x W10 L16 a side, 320 um2: the offset), PMOS mirror with
*     a diode shunt: M3A/M3B (diode, 2 units) feed M4 (1 unit, half mirror); M5 (1 unit, diode on
*     N1) takes the other half of M2's current. At zero input N1 = D1 exactly (no systematic
*     offset), and N1 sees 1/gm5 instead of ro: gain N1-D1 ~ 9 instead of ~1000. Every PMOS unit
*     has its own source resistor (0.84 MOhm, ~0.17 V): it cuts the units' gm and so their
*     input-referred mismatch (the kit's pfet Vth mismatch dominates the offset without it).
*   Stage 2: small NMOS pair on N1/D1 with PMOS diode loads (fully differential, gain ~2, fast).
*   Stage 3: NMOS pair with PMOS diode loads plus an equal cross-coupled pair (K = 1): the
*     negative conductance cancels the diodes', so X2/Y2 are integrated onto P3/Q3 with high gain
*     and no intended hysteresis (mismatch of the cross pair gives +-0.05 mV or so at the input).
*   Stage 4: small 5T turns P3/Q3 into the single-ended N4; at balance N4 = D4 ~ VDD33 - 1 V, well
*     above INV1's threshold, so INV1 needs a few mV at P3/Q3 (< 0.01 mV at the input).
*   INV1 (PMOS on N4, NB sink) -> D; NAND(D, BV) -> OKB; INV2 -> OKR; the hysteresis switches as in the first cut.
*   XCB: 18 fF of gate on INN balances the bias core's emitter capacitances (EP 0.12 pF, EN 0.1 pF),
*     so that the rail's common-mode ramp (20 mV/us at EP/EN) does not turn into a differential
*     error behind 320 kOhm (0.13 mV, ~90 ns of release lag without it).
*
* Measured (benches/offset.sp, source 320 kOhm + 0.12 / 0.1 pF, see there):
*   tt: vos 0.00 mV, hysteresis (slow-ramp up - down) 0.25 mV, -10 mV step 0.74 us, iq 2.0 uA,
*   lag on the 1.4 mV/us ramp 1.2 us, of which ~0.3 us is the input RC (kit model: Cgg of the
*   pair ~2 fF/um2 even in weak inversion, so ~0.65 pF per input), the rest stage 1 (N1, ~0.15 us)
*   and stage 3's integration (~0.5 us). sigma(vos) 0.90 mV over the 30-seed run (signoff run).
*   In the whole circuit (ramp bench) the lag is 1.10 / 2.30 / 0.92 us at tt / ss_cold / ff_hot.
* BV preset (MBV0): while BV is low stage 3 is held on its "not OK" side (doc/failures.md 22).
* KNOWN OPEN: the 100 ns ramp-lag target is not reachable with a 320 um2 pair behind 320 kOhm.

.subckt navdet_cmp VDD33 VSS D1 N1 NT NB BV HTAP MTAP OKR

* ---- stage 1 tail: 4 copies of the NB diode, 800 nA at tt ---------------------------------------
XMT1  NT NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9   ; tail unit 1 (200 nA)
XMT2  NT NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9   ; tail unit 2
XMT3  NT NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9   ; tail unit 3
XMT3B NT NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9   ; tail unit 4: 400 nA a side sets gm/C of N1

* ---- input pair: 2 separate instances a side (common centroid ABBA in layout) -------------------

* ---- mirror with diode shunt: four equal degenerated PMOS units (200 nA each) -------------------
XM3A D1 D1 S3A VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9   ; diode unit 1: L=8 keeps gm/I low (mismatch) at moderate Cgs
XM3B D1 D1 S3B VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9   ; diode unit 2
XM4  N1 D1 S4  VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9   ; half mirror: returns half of M1's current to N1
XM5  N1 N1 S5  VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9   ; diode shunt on N1: low gain, small tau; N1 = D1 at balance
XR3A VDD33 S3A VSS sky130_fd_pr__res_high_po w=0.35 l=900   ; R_d 0.84 MOhm: gm_eff ~1/3 of gm, 0.17 V of headroom
XR3B VDD33 S3B VSS sky130_fd_pr__res_high_po w=0.35 l=900   ; R_d of M3B
XR4  VDD33 S4  VSS sky130_fd_pr__res_high_po w=0.35 l=900   ; R_d of M4
XR5  VDD33 S5  VSS sky130_fd_pr__res_high_po w=0.35 l=900   ; R_d of M5

* ---- stage 2: NMOS pair on (N1, D1), PMOS diode loads, 400 nA ------------------------------------
XMT4 NT2 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9   ; tail unit 1
XMT5 NT2 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9   ; tail unit 2
XM7  X2 N1 NT2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4 ad=3 as=3 pd=7 ps=7   ; 24 um2: its 2.4 mV sigma divides by stage 1's gain of ~9
XM8  Y2 D1 NT2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4 ad=3 as=3 pd=7 ps=7   ; matches M7
XM9  X2 X2 VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5   ; diode load, strong inversion: low gm (gain ~2), L=8 keeps Cgs/gm ~10 ns
XM10 Y2 Y2 VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5   ; matches M9

* ---- stage 3: pair with diode + equal cross-coupled loads (K = 1), 600 nA ------------------------
XMT6  NT3 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9   ; tail unit 1
XMT7  NT3 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9   ; tail unit 2
XMT7B NT3 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9   ; tail unit 3: more gm for the integrating node
XM11 P3 X2 NT3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=5 ps=5   ; 8 um2, its sigma divides by stages 1-2 (~20)
XM12 Q3 Y2 NT3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=5 ps=5   ; matches M11
XM13 P3 P3 VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5   ; diode load
* BV preset: while BV is low MBV0 takes stage 3's tail current on the P3 side, which is the
* not-OK side (P3 < Q3), so that when BV rises the comparator starts from "not OK" and must be
* driven to OK by a real positive input; recovering from a large overdrive on the emitters
* during start-up took longer than BV's delay, and OK latched between the trips (review case 2).
XMBV0 P3 BVB NT3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=5 ps=5   ; = M11: steals the tail while BV is low
XMBV1 Q3 VSS NT3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=5 ps=5   ; off, matches MBV0's drain load on Q3
XMBVIP BVB BV VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84   ; BVB = NOT BV
XMBVIN BVB BV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84       ; BVB = NOT BV
XM14 Q3 Q3 VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5   ; diode load
XM15 P3 Q3 VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5   ; cross-coupled, = diode size (K = 1): no designed hysteresis
XM16 Q3 P3 VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5   ; cross-coupled

* ---- stage 4: small 5T to single ended, 200 nA ----------------------------------------------------
XMT8 NT4 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9   ; tail: one NB unit
XM17 D4 Q3 NT4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3   ; small: P3/Q3 swing is large after stage 3
XM18 N4 P3 NT4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3   ; output side
XM19 D4 D4 VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3   ; mirror diode
XM20 N4 D4 VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3   ; mirror output

* ---- INV1: current-starved inverter, full swing from N4 (F6). N4's low level is only the stage-4
* tail node (~1 V, lower at ff 105 C): a plain inverter crowbarred ~4 uA there; the NB sink caps it.
XMI1P D N4 VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3   ; pull-up: on while N4 is low (OK), off at N4 ~ VDD33
XMI1N D NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9           ; pull-down: one NB unit (200 nA), the only static current

* ---- NAND(D, BV) -> OKB: BV low forces OKB high, i.e. OK low and both switches open ------------
XMNAP1 OKB D VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3   ; NAND pull-up (D)
XMNAP2 OKB BV VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3  ; NAND pull-up (BV)
XMNAN1 OKB D NX VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3         ; NAND pull-down (D), series
XMNAN2 NX BV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3        ; NAND pull-down (BV), series

* ---- INV2: OK (= OKR) --------------------------------------------------------------------------
XMI2P OKR OKB VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5   ; OK driver pull-up: deglitch input + NMOS switch gate
XMI2N OKR OKB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3    ; OK driver pull-down

* ---- hysteresis switches (close while OK) --------------------------------------------------
XSWP HTAP OKB VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=8 as=8 pd=33 ps=33   ; shorts R_hys: Ron ~0.45 kOhm at ss -40 C, 2.8 V (<= 1 kOhm)
XSWN MTAP OKR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13       ; shorts dR1: Ron ~0.4 kOhm at ss -40 C, 2.8 V (<= 1 kOhm)

* ---- input capacitance balance -------------------------------------------------------------

* ---- wire loads, estimated ------------------------------------------------------------------
CW1 N1 VSS 2f    ; wire load, estimated (20 um, mirror to stage 2)
CWD D1 VSS 2f    ; wire load, estimated (20 um, pair to mirror)
CWH HTAP VSS 5f  ; wire load, estimated (50 um, to the string)
CWM MTAP VSS 5f  ; wire load, estimated (50 um, to the multiplier)

.ends navdet_cmp
