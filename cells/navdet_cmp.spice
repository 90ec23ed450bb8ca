* navdet_cmp: NAVDET trip comparator
*
* OKR is high when EP > EN (D1 is the EP side, N1 the EN side) and BV is high. The pair itself is
* in navdet_core; this cell holds its tail, its mirror and everything after it. Chain: the 5T core
* with a resistor between the mirror drains, two resistor-loaded pairs, a regenerative pair, a
* small 5T to single ended, then the gated inverters. Polarity for EP rising: N1 up, X2 up,
* X3 up, P4 up, N5 down, D up, OKB down, OKR up.

.subckt navdet_cmp VDD33 VSS D1 N1 NT NB BV HTAP MTAP OKR

* stage 1 tail, eight NB units (1.6 uA at tt)
* More current would speed stage 1 but costs the pair's drain headroom at -40 C.
XMT1 NT NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9 m=8   ; tail units

* mirror, two units a side
* Wide, short units sit in weak inversion with a low VSG, and the headroom that frees at 2.85 V,
* -40 C goes into degeneration, which cuts the units' gm and so their share of the offset. The gate
* area stays that of W = L = 8: with W = L = 20 the gate line lagged a fast rail rise, and when the
* rise stopped 20 mV short of the rising trip stage 1 recovered past zero and set OK.
XM3A D1 D1 S3A VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=32 l=2 ad=9.6 as=9.6 pd=32.6 ps=32.6   ; diode unit, 64 um2
XM3B D1 D1 S3B VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=32 l=2 ad=9.6 as=9.6 pd=32.6 ps=32.6   ; diode unit
XM4A N1 D1 S4A VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=32 l=2 ad=9.6 as=9.6 pd=32.6 ps=32.6   ; mirror output unit
XM4B N1 D1 S4B VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=32 l=2 ad=9.6 as=9.6 pd=32.6 ps=32.6   ; mirror output unit
XR3A VDD33 S3A VSS sky130_fd_pr__res_high_po w=0.35 l=490   ; degeneration, 0.45 MOhm (180 mV)
XR3B VDD33 S3B VSS sky130_fd_pr__res_high_po w=0.35 l=490   ; degeneration
XR4A VDD33 S4A VSS sky130_fd_pr__res_high_po w=0.35 l=490   ; degeneration
XR4B VDD33 S4B VSS sky130_fd_pr__res_high_po w=0.35 l=490   ; degeneration

* drain-to-drain load, 1.4 MOhm
* The difference current flows through RG and D1 stays put, so the slow mirror pole (about 0.5 pF
* of gate) leaves the signal path and the stage settles in RG times the N1 load. No current flows
* in RG at balance, so it adds no offset.
XRG D1 N1 VSS sky130_fd_pr__res_high_po w=0.35 l=1500   ; gain ~9 at tt

* stage 2, 1 uA
XMT2 NT2 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9 m=5   ; tail units
XM7 Y2 N1 NT2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 ad=3 as=3 pd=7 ps=7   ; 36 um2, offset over stage 1's gain
XM8 X2 D1 NT2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 ad=3 as=3 pd=7 ps=7   ; matches XM7
XRL2X VDD33 X2 VSS sky130_fd_pr__res_high_po w=0.35 l=480   ; load 0.45 MOhm, gain ~4
XRL2Y VDD33 Y2 VSS sky130_fd_pr__res_high_po w=0.35 l=480   ; load

* stage 3, 0.8 uA
XMT3 NT3 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9 m=4   ; tail units
XM9 Y3 X2 NT3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=5 ps=5    ; input
XM10 X3 Y2 NT3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=5 ps=5   ; input
XRL3X VDD33 X3 VSS sky130_fd_pr__res_high_po w=0.35 l=450   ; load 0.42 MOhm, gain ~3
XRL3Y VDD33 Y3 VSS sky130_fd_pr__res_high_po w=0.35 l=450   ; load

* stage 4, regenerative, 1 uA
* Cross-coupled loads at 1.25 times the diodes: 0.1 to 0.3 mV of hysteresis at the input, which is
* part of the static trips.
XMT4 NT4 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9 m=5   ; tail units
XM11 P4 Y3 NT4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5   ; input
XM12 Q4 X3 NT4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5   ; input
XM13 P4 P4 VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.5 as=0.5 pd=3 ps=3       ; diode load
XM14 Q4 Q4 VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.5 as=0.5 pd=3 ps=3       ; diode load
XM15 P4 Q4 VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=2 ad=0.63 as=0.63 pd=3.3 ps=3.3 ; cross-coupled
XM16 Q4 P4 VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=2 ad=0.63 as=0.63 pd=3.3 ps=3.3 ; cross-coupled

* BV preset
* While BV is low, XMBV0 takes stage 4's tail on the P4 side, so the latch holds "not OK" and a
* real positive input is needed to leave it when BV rises.
XMBV0 P4 BVB NT4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5   ; steals the tail
XMBV1 Q4 VSS NT4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5   ; off, balances XMBV0's drain
XMBVIP BVB BV VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84   ; BVB = NOT BV
XMBVIN BVB BV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84       ; BVB = NOT BV

* stage 5, 5T to single ended, 0.6 uA
XMT5 NT5 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9 m=3   ; tail units
XM17 D5 Q4 NT5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3       ; input
XM18 N5 P4 NT5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3       ; input
XM19 D5 D5 VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3   ; mirror diode
XM20 N5 D5 VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3   ; mirror output

* INV1, current-starved
* N5 only falls to stage 5's tail node (~1 V), so a plain inverter would crowbar: the pull-down is
* one NB unit.
XMI1P D N5 VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3   ; pull-up
XMI1N D NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9           ; NB sink, 200 nA

* NAND(D, BV) to OKB: BV low holds OK low and both switches open
XMNAP1 OKB D VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMNAP2 OKB BV VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMNAN1 OKB D NX VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMNAN2 NX BV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* INV2 drives OKR
XMI2P OKR OKB VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMI2N OKR OKB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* hysteresis switches, closed while OK
XSWP HTAP OKB VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=8 as=8 pd=33 ps=33   ; shorts R_hys, ~0.45 kOhm at ss -40 C, 2.8 V
XSWN MTAP OKR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13       ; shorts dR1, ~0.4 kOhm at ss -40 C, 2.8 V

* edge kick into stage 1
* Each OKR edge puts ~10 fC onto N1 in the new direction and the same charge of the other sign
* onto D1, so that the mirror's slow common mode is left alone; the kick decays with stage 1
* (~0.1 us) and outlasts the wrong-way transient that the switched slices put on EP - EN, which
* made OKR bounce. It carries no DC, so the static trips do not move.
XMK N1 OKR N1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5    ; gate capacitor
XMKB D1 OKB D1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5   ; gate capacitor, other sign

* wire loads, estimated
CW1 N1 VSS 2f    ; 20 um, pair to mirror
CWD D1 VSS 2f    ; 20 um, pair to mirror
CWH HTAP VSS 5f  ; 50 um, to the string
CWM MTAP VSS 5f  ; 50 um, to the multiplier

.ends navdet_cmp
